"""What the characteriser needs to know of each cell: pins, function, arcs and states."""

from collections import deque
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from senslice import library

# input transition (20 % to 80 %) and output load of the delay, slew and energy tables
SLEWS_NS = (0.05, 0.1, 0.2, 0.5, 1.0)
LOADS_PF = (0.002, 0.005, 0.01, 0.02, 0.05)
# data and clock transition of the setup and hold tables, at one load
CONSTRAINT_SLEWS_NS = (0.05, 0.2, 1.0)
CONSTRAINT_LOAD_PF = 0.005
# the point of each table at which the pin capacitance and the pulse widths are taken
MIDDLE_SLEW_NS = 0.1
MIDDLE_LOAD_PF = 0.01

SLEW_LOW, SLEW_HIGH = 0.2, 0.8


@dataclass(frozen=True)
class Combinational:
    name: str
    inputs: tuple
    output: str
    function: str
    # for each input, the levels that make the output follow it
    sides: dict = field(default_factory=dict)


@dataclass(frozen=True)
class FlipFlop:
    name: str

    def initial(self, d: int, master: int, q: int, clock: int) -> dict:
        """Levels (0 or 1) of the internal nodes for .ic: d at the D pin, master the
        value that the master holds (D while CK is low), q the stored value."""
        if self.name == "senslice_tgff_1":
            # DN = !D, M = !master, MN = master, S = q, SN = !q, CKN = !CK, CKI = CK
            return {"dn": 1 - d, "m": 1 - master, "mn": master, "s": q, "sn": 1 - q,
                    "ckn": 1 - clock, "cki": clock, "q": q}
        if self.name == "senslice_csff_1":
            # M = master, MN = !master, S = !q, CKB = !CK; CS high and CSB low, as
            # after a precharge or an edge that changed nothing
            return {"m": master, "mn": 1 - master, "s": 1 - q, "ckb": 1 - clock, "cs": 1, "csb": 0,
                    "q": q}
        raise KeyError(self.name)


# The pin run of a flip-flop steps CK or D, one at a time, from the state that its
# preamble leaves (CK low, D and Q at 0, the last edge a capture): first the steps of
# its energy windows, then on to every state in which a pin can move.
PIN_WALK_START = {"CK": 0, "D": 0, "Q": 0, "capture": True, "moved": False}
PIN_WALK_LEAD = ("CK", "CK", "D", "D", "CK", "D", "D", "CK")


def pin_step(state: dict, pin: str):
    """The state after one pin of a flip-flop toggles, and the state in which it moved:
    the pin, its edge, the levels of CK, D and Q before it, whether the last rising edge
    of CK captured, and whether D has moved since that edge."""
    level = 1 - state[pin]
    moved = {"pin": pin, "edge": "rise" if level else "fall", "CK": state["CK"], "D": state["D"],
             "Q": state["Q"], "capture": state["capture"], "moved": state["moved"]}
    after = dict(state, **{pin: level})
    if pin == "CK" and level:
        after.update(Q=state["D"], capture=state["D"] != state["Q"], moved=False)
    elif pin == "D":
        after["moved"] = True
    return after, pin_label(moved)


def pin_label(moved: dict) -> tuple:
    """What sets a pin's load: for D, the clock, Q and the history since the last
    rising edge; for CK, D and Q, and as it falls the last rising edge."""
    if moved["pin"] == "D":
        keys = ("CK", "Q", "capture", "moved")
    elif moved["edge"] == "rise":
        keys = ("D", "Q")
    else:
        keys = ("D", "Q", "capture")
    return (moved["pin"], moved["edge"]) + tuple((key, moved[key]) for key in keys)


def pin_states() -> set:
    """Every state in which CK or D of a flip-flop can move, as pin_step labels it."""
    found, start = set(), tuple(PIN_WALK_START.items())
    seen, queue = {start}, deque([start])
    while queue:
        state = dict(queue.popleft())
        for pin in ("CK", "D"):
            after, label = pin_step(state, pin)
            found.add(label)
            key = tuple(after.items())
            if key not in seen:
                seen.add(key)
                queue.append(key)
    return found


def pin_walk() -> list:
    """The pins that toggle in turn in a flip-flop's pin run, and the state of each
    step: the lead steps, then the shortest way on to the nearest state not yet met,
    until every state of pin_states is met."""
    wanted, met, walk = pin_states(), set(), []
    state = dict(PIN_WALK_START)

    def take(pin):
        nonlocal state
        state, label = pin_step(state, pin)
        met.add(label)
        walk.append((pin, label))

    for pin in PIN_WALK_LEAD:
        take(pin)
    while met != wanted:
        # breadth first from the present state to the first step into an unmet state
        queue, seen, route = deque([(tuple(state.items()), [])]), {tuple(state.items())}, None
        while route is None:
            here, path = queue.popleft()
            for pin in ("CK", "D"):
                after, label = pin_step(dict(here), pin)
                if label not in met:
                    route = path + [pin]
                    break
                key = tuple(after.items())
                if key not in seen:
                    seen.add(key)
                    queue.append((key, path + [pin]))
        for pin in route:
            take(pin)
    return walk


def side_states(cell: "Combinational", pin: str) -> list:
    """Every level of a gate's other inputs while one input moves, the sensitising
    levels first."""
    others = [name for name in cell.inputs if name != pin]
    first = cell.sides[pin]
    found = [dict(zip(others, levels)) for levels in product((0, 1), repeat=len(others))]
    return [first] + [levels for levels in found if levels != first]


CELLS = {
    "senslice_inv_1": Combinational("senslice_inv_1", ("A",), "Y", "!A", {"A": {}}),
    "senslice_nand2_1": Combinational("senslice_nand2_1", ("A", "B"), "Y", "!(A & B)",
                                      {"A": {"B": 1}, "B": {"A": 1}}),
    "senslice_tgff_1": FlipFlop("senslice_tgff_1"),
    "senslice_csff_1": FlipFlop("senslice_csff_1"),
}


def logic_cells(config: Path = library.CONFIG) -> tuple:
    """The library's logic cells, in the configuration's order, each of which must be described here."""
    names = library.logic_cells(config)
    missing = [name for name in names if name not in CELLS]
    if missing:
        raise library.LibraryError(f"{config} lists {', '.join(missing)}, which senslice.characterise.cells "
                                   f"does not describe")
    unlisted = [name for name in CELLS if name not in names]
    if unlisted:
        raise library.LibraryError(f"senslice.characterise.cells describes {', '.join(unlisted)}, which "
                                   f"{config} does not list")
    return names


LOGIC_CELLS = logic_cells()
FLIP_FLOPS = tuple(name for name in LOGIC_CELLS if isinstance(CELLS[name], FlipFlop))


def describe(name: str):
    if name not in CELLS:
        raise KeyError(f"no characterisation description for {name}")
    return CELLS[name]
