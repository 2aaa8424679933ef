"""Raw layouts of the flip-flops from the project's own placer and router.

A cell is a row of gate columns on the slice template, read from a committed
placement file. Each column holds at most one NMOS and one PMOS gate, and
neighbouring devices of one type share their diffusion. The router joins the
contacts with Metal1 on horizontal tracks and Metal2 on the Metal2 tracks,
and the finish step adds what every cell gets.
"""

import heapq
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from senslice import slice as template
from senslice.layout import pins
from senslice.layout.generate import LayoutError
from senslice.layout.lcinput import MODELS, NetlistError, read_subckt

POWER = {"n": "VSS", "p": "VDD"}

# The router's grid is half a Metal2 pitch across. Gates and diffusion
# contacts fall on even nodes, the Metal2 tracks on odd ones.
GRID = template.METAL2_PITCH_X // 2
assert template.METAL2_OFFSET_X == GRID

# Metal1 tracks. The lclayout track at 2.52 is moved to 2.70 because a split
# column's two poly ends need Gat.b between contacts at 2.10 and 2.70.
TRACKS = (840, 1260, 1680, 2100, 2700, 3360, 3780, 4200)
N_POLY_Y = 2100
P_POLY_Y = 2700

GATE_HALF = template.GATE_LENGTH // 2
GATE_EXTENSION = template.RULES["Gat.c"]
CONTACT_HALF = template.RULES["Cnt.a"] // 2
CONTACT_ENCLOSURE = template.RULES["Cnt.c"]         # Activ and GatPoly (Cnt.d) alike
ACTIV_REACH = template.ACTIV_REACH
CONTACT_REACH = CONTACT_HALF + CONTACT_ENCLOSURE

METAL1_HALF = 110                                   # 0.22 wires keep M1.b on 0.42 tracks
CONTACT_PAD_HALF = CONTACT_HALF + template.RULES["M1.c1"]
VIA1_HALF = template.RULES["V1.a"] // 2
VIA1_PAD_HALF = VIA1_HALF + template.RULES["V1.c1"]  # along the track
METAL2_HALF = template.RULES["Mn.a"] // 2
METAL2_END = VIA1_HALF + 60                         # Mn.c1, and Mn.d on a one-track hop
METAL2_CLEAR = 2 * METAL2_END + template.RULES["Mn.b"]  # two ends of other nets on one track
STRAP_HALF = METAL1_HALF

# Every device reaches the track nearest its rail, where its power contact
# sits, so a finger here is wider than the template's MIN_WIDTH of one contact.
RAIL_CONTACT_WIDTH = TRACKS[0] + CONTACT_REACH - template.NMOS_BAND[0]
assert template.PMOS_BAND[1] - (TRACKS[-1] - CONTACT_REACH) == RAIL_CONTACT_WIDTH

# search costs
COST_M1_ACROSS = 1.0
COST_M1_UP = 6.0
COST_M2 = 1.0
COST_VIA = 2.0
COST_CONTESTED = 10.0
HISTORY_STEP = 2.0
PRESSURE_GROWTH = 1.5
ROUNDS = 60


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int


@dataclass
class Terminal:
    net: str
    places: list
    kind: str
    column: int = -1
    chosen: tuple = None


@dataclass
class Routed:
    m1_nodes: set = field(default_factory=set)
    m1_edges: set = field(default_factory=set)
    m2_edges: set = field(default_factory=set)
    vias: set = field(default_factory=set)
    states: set = field(default_factory=set)


def gate_node(column: int) -> int:
    return 4 * (column + 1)


def read_placement(path: Path, cell: str) -> list:
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no placement file")
    try:
        data = json.loads(path.read_text())
        columns = data["columns"]
    except (ValueError, KeyError, TypeError):
        raise LayoutError(f"{path}: not a column placement (a JSON object with 'columns')") from None
    if data.get("cell") != cell:
        raise LayoutError(f"{path}: placement of {data.get('cell')!r}, not {cell}")
    if not isinstance(columns, list) or not all(isinstance(c, list) and len(c) == 2 for c in columns):
        raise LayoutError(f"{path}: each column must be [NMOS or null, PMOS or null]")
    return [tuple(c) for c in columns]


def read_devices(schematic: Path, cell: str):
    try:
        ports, devices = read_subckt(schematic, cell)
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    found = {}
    for device in devices:
        name = device.name[1:]
        if device.ng != 1 or device.m != 1:
            raise LayoutError(f"{schematic}: {device.name} has ng or m above 1; draw each finger as a device")
        if round(device.l * 1e9) != template.GATE_LENGTH:
            raise LayoutError(f"{schematic}: {device.name} has L {device.l * 1e6:g} um, the template draws "
                              f"{template.GATE_LENGTH / 1000:g}")
        kind = "n" if MODELS[device.model].startswith("n") else "p"
        band = template.NMOS_BAND if kind == "n" else template.PMOS_BAND
        width = round(device.w * 1e9)
        if not RAIL_CONTACT_WIDTH <= width <= band[1] - band[0]:
            raise LayoutError(f"{schematic}: {device.name} is {width / 1000:g} um wide, a finger here must be "
                              f"{RAIL_CONTACT_WIDTH / 1000:g} to {(band[1] - band[0]) / 1000:g}")
        found[name] = Device(name, kind, device.drain, device.gate, device.source, width)
    return ports, found


def orient(strip: list) -> list:
    """Left and right diffusion nets of each device in a run of neighbours that share diffusion."""
    for first in ((strip[0].drain, strip[0].source), (strip[0].source, strip[0].drain)):
        sides = [first]
        for device in strip[1:]:
            left = sides[-1][1]
            if device.drain == left:
                sides.append((device.drain, device.source))
            elif device.source == left:
                sides.append((device.source, device.drain))
            else:
                break
        if len(sides) == len(strip):
            return sides
    raise LayoutError(f"{' and '.join(d.name for d in strip)}: neighbours share no diffusion net; "
                      "leave an empty column where the diffusion must break")


class Cell:
    """The placed devices of one cell and the terminals that the router must join."""

    def __init__(self, cell: str, schematic: Path, placement: Path):
        self.name = cell
        self.ports, devices = read_devices(schematic, cell)
        self.columns = read_placement(placement, cell)
        used = [name for column in self.columns for name in column if name is not None]
        unknown = sorted(set(used) - set(devices))
        twice = sorted({name for name in used if used.count(name) > 1})
        left_out = sorted(set(devices) - set(used))
        if unknown or twice or left_out:
            raise LayoutError(f"{placement}: unknown {unknown}, placed twice {twice}, not placed {left_out}")
        for index, column in enumerate(self.columns):
            for slot, kind in zip(column, ("n", "p")):
                if slot is not None and devices[slot].kind != kind:
                    raise LayoutError(f"{placement}: column {index} puts {slot} in the {kind.upper()}MOS row")
        self.devices = devices
        self.width = (len(self.columns) + 1) * template.GATE_PITCH
        self.nodes = self.width // GRID - 1
        self.sides = {}
        for kind, slot in (("n", 0), ("p", 1)):
            run = []
            for index, column in enumerate(self.columns + [(None, None)]):
                if column[slot] is not None:
                    run.append((index, devices[column[slot]]))
                    continue
                if run:
                    for (place, device), side in zip(run, orient([d for _, d in run])):
                        self.sides[device.name] = (place, side)
                run = []
        self._terminals()

    def band(self, device: Device) -> tuple:
        if device.kind == "n":
            return template.NMOS_BAND[0], template.NMOS_BAND[0] + device.width
        return template.PMOS_BAND[1] - device.width, template.PMOS_BAND[1]

    def contact_tracks(self, low: int, high: int) -> list:
        return [t for t, y in enumerate(TRACKS) if low + CONTACT_REACH <= y and y + CONTACT_REACH <= high]

    def _terminals(self):
        places = {}
        diffusion = {}
        for device in self.devices.values():
            column, (left, right) = self.sides[device.name]
            for net, node in ((left, gate_node(column) - 2), (right, gate_node(column) + 2)):
                key = (device.kind, node)
                low, high = self.band(device)
                if key in diffusion:
                    other = diffusion[key]
                    if other[0] != net:
                        raise LayoutError(f"{self.name}: diffusion at node {node} is both {other[0]} and {net}")
                    diffusion[key] = (net, min(low, other[1]), max(high, other[2]))
                else:
                    diffusion[key] = (net, low, high)
        for (kind, node), (net, low, high) in diffusion.items():
            places.setdefault(net, []).append(("diffusion", kind, node, low, high))
        self.gates = {}
        for index, (n_name, p_name) in enumerate(self.columns):
            n_gate = self.devices[n_name].gate if n_name else None
            p_gate = self.devices[p_name].gate if p_name else None
            if n_gate and p_gate and n_gate != p_gate:
                self.gates[index] = "split"
                places.setdefault(n_gate, []).append(("poly", "n", index))
                places.setdefault(p_gate, []).append(("poly", "p", index))
            elif n_gate or p_gate:
                self.gates[index] = "shared" if n_gate and p_gate else ("n" if n_gate else "p")
                places.setdefault(n_gate or p_gate, []).append(("poly", "both", index))

        self.power = []
        self.terminals = []
        for net, found in sorted(places.items()):
            wanted = net in self.ports or len(found) > 1
            for place in found:
                if place[0] == "diffusion":
                    _, kind, node, low, high = place
                    if net == POWER[kind]:
                        self.power.append((net, kind, node, low, high))
                        continue
                    if net in POWER.values():
                        raise LayoutError(f"{self.name}: {net} reaches {kind.upper()}MOS diffusion")
                    if not wanted:
                        continue
                    tracks = self.contact_tracks(low, high)
                    self.terminals.append(Terminal(net, [(node, t) for t in tracks], "diffusion"))
                else:
                    _, kind, column = place
                    node = gate_node(column)
                    if kind == "n":
                        tracks = [TRACKS.index(N_POLY_Y)]
                    elif kind == "p":
                        tracks = [TRACKS.index(P_POLY_Y)]
                    else:
                        tracks = [TRACKS.index(N_POLY_Y), TRACKS.index(P_POLY_Y)]
                    self.terminals.append(Terminal(net, [(node, t) for t in tracks], "poly", column))
        for port in self.ports:
            if port not in POWER.values() and port not in places:
                raise LayoutError(f"{self.name}: port {port} reaches no device")


class Router:
    """Negotiated routing: every net is routed against the others' present use
    and a history of contested places, until no two nets come too close."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.tracks = len(TRACKS)
        self.nets = {}
        for terminal in cell.terminals:
            self.nets.setdefault(terminal.net, []).append(terminal)
        # a terminal with one place keeps it from the start, as do the power contacts
        self.kept = {}
        for terminal in cell.terminals:
            if len(terminal.places) == 1:
                self.kept[(1, *terminal.places[0])] = terminal.net
        for net, kind, node, low, high in cell.power:
            self.kept[(1, node, TRACKS.index(840 if kind == "n" else 4200))] = net
        self.users = {}
        self.history = {}
        self.routes = {}
        self.pressure = 1.0

    def near(self, state):
        """The places whose use by another net would come too close to state."""
        layer, node, track = state
        if layer == 1:
            return [(1, node + step, track) for step in (-1, 0, 1)]
        return [(2, node, other) for other in range(self.tracks)
                if abs(TRACKS[other] - TRACKS[track]) < METAL2_CLEAR]

    def allowed(self, net, state):
        layer, node, track = state
        if not 1 <= node <= self.cell.nodes or (layer == 2 and node % 2 == 0):
            return False
        return all(self.kept.get(place, net) == net for place in self.near(state))

    def contested(self, net, state):
        others = set()
        for place in self.near(state):
            others |= self.users.get(place, set())
        others.discard(net)
        return len(others)

    def _neighbours(self, state):
        layer, node, track = state
        if layer == 1:
            for step in (-1, 1):
                yield (1, node + step, track), COST_M1_ACROSS
                if 0 <= track + step < self.tracks:
                    yield (1, node, track + step), COST_M1_UP
            if node % 2:
                yield (2, node, track), COST_VIA
        else:
            for step in (-1, 1):
                if 0 <= track + step < self.tracks:
                    yield (2, node, track + step), COST_M2
            yield (1, node, track), COST_VIA

    def _search(self, net, sources, targets):
        best = {state: 0.0 for state in sources}
        back = {}
        queue = [(0.0, state) for state in sorted(sources)]
        heapq.heapify(queue)
        while queue:
            cost, state = heapq.heappop(queue)
            if cost > best.get(state, float("inf")):
                continue
            if state in targets:
                path = [state]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            for following, step in self._neighbours(state):
                if not self.allowed(net, following):
                    continue
                total = (cost + step + self.history.get(following, 0.0)
                         + self.pressure * COST_CONTESTED * self.contested(net, following))
                if total < best.get(following, float("inf")):
                    best[following] = total
                    back[following] = state
                    heapq.heappush(queue, (total, following))
        return None

    def _route_net(self, net):
        terminals = self.nets[net]
        routed = Routed()
        states = set()
        for terminal in terminals:
            terminal.chosen = None
        places = [[(1, *p) for p in t.places if self.allowed(net, (1, *p))] for t in terminals]
        if not all(places):
            blocked = terminals[[bool(p) for p in places].index(False)]
            raise LayoutError(f"{self.cell.name}: every place of a {blocked.kind} terminal of {net} is kept "
                              "by another net")
        tree = set(places[0])
        left = list(range(1, len(terminals)))
        if not left:
            terminals[0].chosen = places[0][0][1:]
            states.add(places[0][0])
        while left:
            targets = {place: index for index in left for place in places[index]}
            path = self._search(net, tree, targets)
            if path is None:
                raise LayoutError(f"{self.cell.name}: no path joins the terminals of {net}")
            if terminals[0].chosen is None:
                terminals[0].chosen = path[0][1:]
                tree = {path[0]}
            index = targets[path[-1]]
            terminals[index].chosen = path[-1][1:]
            left.remove(index)
            states |= set(path)
            tree |= set(path)
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    routed.vias.add(a[1:])
                elif a[0] == 1:
                    routed.m1_edges.add(tuple(sorted((a[1:], b[1:]))))
                else:
                    routed.m2_edges.add(tuple(sorted((a[1:], b[1:]))))
        routed.m1_nodes = {state[1:] for state in states if state[0] == 1}
        routed.states = states
        return routed

    def _remove(self, net):
        for state in getattr(self.routes.get(net), "states", ()):
            self.users[state].discard(net)

    def _add(self, net):
        for state in self.routes[net].states:
            self.users.setdefault(state, set()).add(net)

    def conflicts(self) -> set:
        found = set()
        for net, routed in self.routes.items():
            for state in routed.states:
                if self.contested(net, state):
                    found.add(state)
        return found

    def route(self) -> int:
        order = sorted(self.nets, key=lambda net: (-len(self.nets[net]), net))
        contested = set()
        for round_ in range(1, ROUNDS + 1):
            for net in order:
                self._remove(net)
                self.routes[net] = self._route_net(net)
                self._add(net)
            contested = self.conflicts()
            if not contested:
                return round_
            for state in contested:
                self.history[state] = self.history.get(state, 0.0) + HISTORY_STEP
            self.pressure *= PRESSURE_GROWTH
        nets = sorted({net for net, routed in self.routes.items() if routed.states & contested})
        raise LayoutError(f"{self.cell.name}: after {ROUNDS} rounds of routing, nets {', '.join(nets)} "
                          "still come too close")


def _box(layout, top, pair, left, bottom, right, upper):
    top.shapes(layout.layer(*pair)).insert(db.Box(left, bottom, right, upper))


def draw(cell: Cell, router: Router, out: Path) -> Path:
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    top = layout.create_cell(cell.name)
    width = cell.width
    _box(layout, top, template.PRBOUNDARY, 0, 0, width, template.HEIGHT)

    # rails and their labels
    half = template.RAIL_WIDTH // 2
    for name, y in (("VSS", template.VSS_Y), ("VDD", template.VDD_Y)):
        _box(layout, top, template.METAL1, 0, y - half, width, y + half)
        top.shapes(layout.layer(*template.METAL1_TEXT)).insert(db.Text(name, width // 2, y))

    # diffusion
    for device in cell.devices.values():
        column, _ = cell.sides[device.name]
        x = gate_node(column) * GRID
        low, high = cell.band(device)
        _box(layout, top, template.ACTIV, x - ACTIV_REACH, low, x + ACTIV_REACH, high)

    # gates, with the poly contact where the router landed
    chosen = {}
    for terminal in cell.terminals:
        if terminal.kind == "poly":
            chosen.setdefault(terminal.column, []).append(TRACKS[terminal.chosen[1]])
    n_low = template.NMOS_BAND[0] - GATE_EXTENSION
    p_high = template.PMOS_BAND[1] + GATE_EXTENSION
    pad = CONTACT_HALF + CONTACT_ENCLOSURE
    for column, kind in cell.gates.items():
        x = gate_node(column) * GRID
        ys = chosen[column]
        if kind == "split":
            spans = [(n_low, N_POLY_Y + pad), (P_POLY_Y - pad, p_high)]
        elif kind == "shared":
            spans = [(n_low, p_high)]
        elif kind == "n":
            spans = [(n_low, max(ys) + pad)]
        else:
            spans = [(min(ys) - pad, p_high)]
        for low, high in spans:
            _box(layout, top, template.GATPOLY, x - GATE_HALF, low, x + GATE_HALF, high)

    # contacts
    contacts = [t.chosen for t in cell.terminals]
    for net, kind, node, low, high in cell.power:
        track = TRACKS.index(840 if kind == "n" else 4200)
        contacts.append((node, track))
        x = node * GRID
        if kind == "n":
            _box(layout, top, template.METAL1, x - STRAP_HALF, 0, x + STRAP_HALF, TRACKS[track] + METAL1_HALF)
        else:
            _box(layout, top, template.METAL1, x - STRAP_HALF, TRACKS[track] - METAL1_HALF, x + STRAP_HALF,
                 template.HEIGHT)
    for node, track in contacts:
        x, y = node * GRID, TRACKS[track]
        _box(layout, top, template.CONT, x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF)
        _box(layout, top, template.METAL1, x - CONTACT_PAD_HALF, y - METAL1_HALF, x + CONTACT_PAD_HALF,
             y + METAL1_HALF)

    # wires
    for net, routed in router.routes.items():
        for node, track in routed.m1_nodes:
            x, y = node * GRID, TRACKS[track]
            _box(layout, top, template.METAL1, x - METAL1_HALF, y - METAL1_HALF, x + METAL1_HALF, y + METAL1_HALF)
        for (a_node, a_track), (b_node, b_track) in routed.m1_edges:
            _box(layout, top, template.METAL1, a_node * GRID - METAL1_HALF, TRACKS[a_track] - METAL1_HALF,
                 b_node * GRID + METAL1_HALF, TRACKS[b_track] + METAL1_HALF)
        for (a_node, a_track), (b_node, b_track) in routed.m2_edges:
            _box(layout, top, template.METAL2, a_node * GRID - METAL2_HALF, TRACKS[a_track] - METAL2_END,
                 b_node * GRID + METAL2_HALF, TRACKS[b_track] + METAL2_END)
        for node, track in routed.vias:
            x, y = node * GRID, TRACKS[track]
            _box(layout, top, template.VIA1, x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)
            _box(layout, top, template.METAL1, x - VIA1_PAD_HALF, y - METAL1_HALF, x + VIA1_PAD_HALF,
                 y + METAL1_HALF)
            _box(layout, top, template.METAL2, x - METAL2_HALF, y - METAL2_END, x + METAL2_HALF, y + METAL2_END)

    # port labels, each on the piece of its net's Metal1 that holds the most track crossings
    for port in cell.ports:
        if port in POWER.values():
            continue
        routed = router.routes[port]
        metal1 = db.Region()
        for node, track in routed.m1_nodes:
            metal1.insert(db.Box(node * GRID - VIA1_PAD_HALF, TRACKS[track] - METAL1_HALF,
                                 node * GRID + VIA1_PAD_HALF, TRACKS[track] + METAL1_HALF))
        for (a_node, a_track), (b_node, b_track) in routed.m1_edges:
            metal1.insert(db.Box(a_node * GRID - METAL1_HALF, TRACKS[a_track] - METAL1_HALF,
                                 b_node * GRID + METAL1_HALF, TRACKS[b_track] + METAL1_HALF))
        drawn = db.Region(top.shapes(layout.layer(*template.METAL1))).merged()
        pieces = [piece for piece in drawn.each() if not (db.Region(piece) & metal1).is_empty()]
        best = max(pieces, key=lambda piece: (len(pins.covered(db.Region(piece), width)), piece.area()))
        node, track = min((n, t) for n, t in routed.m1_nodes
                          if best.inside(db.Point(n * GRID, TRACKS[t])))
        top.shapes(layout.layer(*template.METAL1_TEXT)).insert(db.Text(port, node * GRID, TRACKS[track]))

    # Internal nets are named on TEXT, which no check reads as a pin, at the
    # contact of their first diffusion terminal in the schematic's device order.
    for net in router.nets:
        if net in cell.ports:
            continue
        terminals = router.nets[net]
        first = next((t for t in terminals if t.kind == "diffusion"), terminals[0])
        node, track = first.chosen
        top.shapes(layout.layer(*template.TEXT)).insert(db.Text(net, node * GRID, TRACKS[track]))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def is_column_placement(path: Path) -> bool:
    """True for a placement file of this generator, False for one of lclayout's or none."""
    path = Path(path)
    if not path.is_file():
        return False
    try:
        data = json.loads(path.read_text())
    except ValueError:
        raise LayoutError(f"{path}: not JSON") from None
    return isinstance(data, dict) and "columns" in data


def raw_layout(cell: str, schematic: Path, placement: Path, build: Path) -> dict:
    start = time.monotonic()
    placed = Cell(cell, schematic, placement)
    router = Router(placed)
    rounds = router.route()
    out = draw(placed, router, Path(build) / "raw" / f"{cell}.gds")
    seconds = time.monotonic() - start
    (Path(build) / "raw" / f"{cell}.time.json").write_text(
        json.dumps({"cell": cell, "columns_s": round(seconds, 2)}) + "\n")
    return {"cell": cell, "columns": len(placed.columns), "width_nm": placed.width, "rounds": rounds,
            "seconds": seconds, "gds": str(out)}
