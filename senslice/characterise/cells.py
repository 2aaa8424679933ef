"""What the characteriser needs to know of each cell: pins, function, arcs and states."""

from dataclasses import dataclass, field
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
