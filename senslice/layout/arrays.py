"""The offset arrays: pairs of row cells in rows that share a rail, at the site offsets where their edges meet."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from senslice import slice as template
from senslice.gds import GdsError, open_cell
from senslice.layout.fill import is_fill
from senslice.layout.lcinput import NetlistError, read_subckt

NAME = "senslice_offset_array"
SITE = template.SITE_WIDTH
HEIGHT = template.HEIGHT
RAILS = ("VDD", "VSS")
FLIPS = (False, True)
POWER = ("VDD", "VSS")

# an offset counts while an edge of one cell lies within this many sites of an edge of the other
REACH_SITES = 2

# cells repeated in one row of a block keep this many sites of fill between them
PACK_SITES = 4

# Blocks are separate nets, so their NWells keep NW.b1 (1.80) apart. NWell
# reaches 0.62 past a block's ends and 0.77 past a VDD rail at its top or
# bottom, so ten sites across and one row up and down leave 3.56 and 3.50.
GAP_X = 10 * SITE
GAP_Y = HEIGHT
LINE_LENGTH = 400_000

# An array whose schematic holds more devices than this is split by rail, and
# then by flip. netgen's match takes about six times as long for twice the
# devices; it matched 9,356 in 68 s and 4,678 in 12 s.
DEVICE_BUDGET = 6000


class ArrayError(Exception):
    pass


@dataclass(frozen=True)
class RowCell:
    name: str
    width: int
    ports: tuple
    devices: int = 0

    @property
    def fill(self) -> bool:
        return is_fill(self.name)


@dataclass(frozen=True)
class Place:
    cell: str
    x: int
    upper: bool
    mirrored: bool
    width: int
    closure: bool = False


@dataclass(frozen=True)
class Case:
    rail: str
    lower: str
    upper: str
    mirrored: bool
    offset: int


@dataclass
class Block:
    rail: str
    mirrored: bool
    places: list = field(default_factory=list)
    cases: list = field(default_factory=list)
    left: int = 0
    right: int = 0
    origin: tuple = (0, 0)
    devices: int = 0

    @property
    def width(self) -> int:
        return self.right - self.left


@dataclass
class Array:
    name: str
    lower: str
    rails: tuple
    flips: tuple
    blocks: list

    @property
    def cases(self) -> list:
        return [case for block in self.blocks for case in block.cases]

    @property
    def instances(self) -> int:
        return sum(len(block.places) for block in self.blocks)

    @property
    def devices(self) -> int:
        return sum(block.devices for block in self.blocks)


def _read(config: Path) -> dict:
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise ArrayError(f"{config}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise ArrayError(f"{config}: cannot be read as TOML ({error})") from None
    for entry in data.get("cell", []):
        if "name" not in entry:
            raise ArrayError(f"{config}: a [[cell]] entry has no name")
    return data


def _is_row(entry, library) -> bool:
    return entry.get("row", library.get("row", True)) is not False


def row_cells(config: Path) -> list:
    """The row cells that the sign-off configuration lists, in its order."""
    data = _read(config)
    library = data.get("library", {})
    names = list(library.get("cells", []))
    not_rows = set()
    for entry in data.get("cell", []):
        if not _is_row(entry, library):
            not_rows.add(entry["name"])
        elif entry["name"] not in names:
            names.append(entry["name"])
    cells = [name for name in names if name not in not_rows]
    if not cells:
        raise ArrayError(f"{config}: lists no row cell")
    return cells


def listed_arrays(config: Path) -> list:
    """The offset arrays that the sign-off configuration lists as cells, in its order."""
    data = _read(config)
    library = data.get("library", {})
    return [entry["name"] for entry in data.get("cell", [])
            if not _is_row(entry, library) and (entry["name"] == NAME or entry["name"].startswith(NAME + "_"))]


def load(names, gds_dir: Path, schematic_dir: Path) -> list:
    """Width, ports and devices of each named cell, from its finished layout and its schematic."""
    cells = []
    for name in names:
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.is_file():
            raise ArrayError(f"unknown cell {name}: no layout at {gds}")
        try:
            _, top = open_cell(gds, name)
        except GdsError as error:
            raise ArrayError(f"{name}: {error}") from None
        layer = top.layout().find_layer(*template.PRBOUNDARY)
        box = top.bbox_per_layer(layer) if layer is not None else db.Box()
        if box.empty():
            raise ArrayError(f"{name}: the layout has no boundary on {template.PRBOUNDARY}")
        try:
            ports, devices = read_subckt(Path(schematic_dir) / f"{name}.spice", name, allow_empty=True)
        except NetlistError as error:
            raise ArrayError(f"{name}: {error}") from None
        count = sum(device.ng * device.m for device in devices)
        cells.append(RowCell(name, box.width(), tuple(ports), count))
    check(cells)
    return cells


def check(cells) -> None:
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ArrayError(f"a cell is listed twice: {', '.join(sorted(n for n in set(names) if names.count(n) > 1))}")
    for cell in cells:
        if cell.width <= 0 or cell.width % SITE:
            raise ArrayError(f"{cell.name}: width {cell.width / 1000:.3f} um is not a multiple of the "
                             f"{SITE / 1000:.2f} um site")
        missing = [p for p in POWER if p not in cell.ports]
        if missing:
            raise ArrayError(f"{cell.name}: no {' or '.join(missing)} port")


def offsets(lower_width: int, upper_width: int) -> list:
    """Left edges of the upper cell, from the lower cell's left edge, at which an edge of one
    cell lies within REACH_SITES sites of an edge of the other. Offsets further in meet no edge."""
    reach = REACH_SITES * SITE
    chosen = []
    for x in range(-upper_width - reach, lower_width + reach + 1, SITE):
        near = min(abs(a - b) for a in (0, lower_width) for b in (x, x + upper_width))
        if near <= reach:
            chosen.append(x)
    return chosen


def fill_run(length: int, fills) -> list:
    """Fill cells, the widest first, that cover a stretch of the row exactly."""
    run = []
    for cell in sorted(fills, key=lambda c: -c.width):
        while length >= cell.width:
            run.append(cell)
            length -= cell.width
    if length:
        raise ArrayError(f"the fill cells ({', '.join(c.name for c in fills) or 'none'}) "
                         f"cannot close a gap of {length / 1000:.3f} um")
    return run


def _pack(positions, width) -> list:
    """Positions split into as few groups as will hold them with PACK_SITES between repeats."""
    groups = []
    for x in sorted(positions):
        for group in groups:
            if x >= group[-1] + width + PACK_SITES * SITE:
                group.append(x)
                break
        else:
            groups.append([x])
    return groups


def _close(block, fills) -> None:
    """Fill every empty site of both rows between the block's ends."""
    for upper in (False, True):
        cells = sorted((p.x, p.x + p.width) for p in block.places if p.upper is upper)
        x = block.left
        for start, end in cells + [(block.right, block.right)]:
            for piece in fill_run(start - x, fills):
                block.places.append(Place(piece.name, x, upper, False, piece.width, closure=True))
                x += piece.width
            x = end


def plan(cells, lower=None, rails=RAILS, flips=FLIPS) -> list:
    """The blocks of every pair whose lower cell is the one named (every row cell when None), at the
    rails and flips of the upper cell given, each closed with fill cells and at its own origin."""
    check(cells)
    fills = [cell for cell in cells if cell.fill]
    lowers = [cell for cell in cells if lower is None or cell.name == lower]
    if not lowers:
        raise ArrayError(f"{lower} is not one of the row cells")
    blocks = []
    for rail in rails:
        for below in lowers:
            for above in cells:
                for mirrored in flips:
                    blocks += _pair(rail, below, above, mirrored)
    for block in blocks:
        block.left = min(p.x for p in block.places)
        block.right = max(p.x + p.width for p in block.places)
        _close(block, fills)
    _arrange(blocks)
    return blocks


def _pair(rail, lower, upper, mirrored) -> list:
    """The blocks of one ordered pair: the wider cell stands once, the narrower one repeats beside it."""
    shifts = offsets(lower.width, upper.width)
    blocks = []
    if lower.width >= upper.width:
        for group in _pack(shifts, upper.width):
            block = Block(rail, mirrored, devices=lower.devices + len(group) * upper.devices)
            block.places.append(Place(lower.name, 0, False, False, lower.width))
            block.places += [Place(upper.name, x, True, mirrored, upper.width) for x in group]
            block.cases += [Case(rail, lower.name, upper.name, mirrored, x) for x in group]
            blocks.append(block)
    else:
        for group in _pack([-x for x in shifts], lower.width):
            block = Block(rail, mirrored, devices=upper.devices + len(group) * lower.devices)
            block.places.append(Place(upper.name, 0, True, mirrored, upper.width))
            block.places += [Place(lower.name, x, False, False, lower.width) for x in group]
            block.cases += [Case(rail, lower.name, upper.name, mirrored, -x) for x in group]
            blocks.append(block)
    return blocks


def split(cells, budget=DEVICE_BUDGET) -> list:
    """The arrays: one for each row cell in the lower row, split by rail and then by the upper
    cell's flip wherever an array would hold more devices than the budget."""
    check(cells)
    result = []
    for lower in cells:
        result += _parts(cells, lower.name, f"{NAME}_{lower.name.removeprefix('senslice_')}", RAILS, FLIPS, budget)
    names = [array.name for array in result]
    if len(set(names)) != len(names):
        raise ArrayError(f"two arrays would share a name: {', '.join(sorted(n for n in set(names) if names.count(n) > 1))}")
    return result


def _parts(cells, lower, name, rails, flips, budget) -> list:
    blocks = plan(cells, lower, rails, flips)
    if sum(block.devices for block in blocks) <= budget or len(rails) == len(flips) == 1:
        return [Array(name, lower, rails, flips, blocks)]
    if len(rails) > 1:
        return [part for rail in rails for part in _parts(cells, lower, f"{name}_{rail.lower()}", (rail,), flips, budget)]
    return [part for mirrored in flips
            for part in _parts(cells, lower, f"{name}_{'mirrored' if mirrored else 'unmirrored'}", rails, (mirrored,), budget)]


def _arrange(blocks) -> None:
    x = y = 0
    for block in blocks:
        if x and x + block.width > LINE_LENGTH:
            x, y = 0, y + 2 * HEIGHT + GAP_Y
        block.origin = (x - block.left, y)
        x += block.width + GAP_X


def _trans(block, place) -> db.Trans:
    """Placement of a cell of the block: the upper row is flipped about the shared rail."""
    ox, oy = block.origin
    x = ox + place.x
    width = place.width
    if block.rail == "VDD":
        if not place.upper:
            return db.Trans(db.Trans.R0, x, oy)
        return db.Trans(db.Trans.R180, x + width, oy + 2 * HEIGHT) if place.mirrored \
            else db.Trans(db.Trans.M0, x, oy + 2 * HEIGHT)
    if not place.upper:
        return db.Trans(db.Trans.M0, x, oy + HEIGHT)
    return db.Trans(db.Trans.M90, x + width, oy + HEIGHT) if place.mirrored \
        else db.Trans(db.Trans.R0, x, oy + HEIGHT)


def rail_nets(rail: str) -> tuple:
    """The nets of a block's rails from the bottom up."""
    return ("VSS", "VDD", "VSS") if rail == "VDD" else ("VDD", "VSS", "VDD")


def write_gds(array, cells, gds_dir: Path, out: Path) -> float:
    """Write the array's layout and return the area of its bounding box in square micrometres."""
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    top = layout.create_cell(array.name)
    used = {place.cell for block in array.blocks for place in block.places}
    masters = {}
    for cell in cells:
        if cell.name not in used:
            continue
        _, source = open_cell(Path(gds_dir) / f"{cell.name}.gds", cell.name)
        target = layout.create_cell(cell.name)
        target.copy_tree(source)
        masters[cell.name] = target.cell_index()
    text = layout.layer(*template.METAL1_TEXT)
    for block in array.blocks:
        for place in block.places:
            top.insert(db.CellInstArray(masters[place.cell], _trans(block, place)))
        ox, oy = block.origin
        for level, net in enumerate(rail_nets(block.rail)):
            top.shapes(text).insert(db.Text(net, ox + block.left + SITE // 4, oy + level * HEIGHT))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.dbbox().area()


def _members(block) -> tuple:
    """The cells of a block but the fill that closes its rows, lower row first, each row from left to right."""
    return tuple((p.upper, p.cell) for p in sorted(block.places, key=lambda p: (p.upper, p.x)) if not p.closure)


def block_name(members) -> str:
    words = []
    for upper in (False, True):
        names = [cell.removeprefix("senslice_") for up, cell in members if up is upper]
        if names:
            words.append(names[0] if len(names) == 1 else f"{len(names)}x{names[0]}")
    return "pair_" + "_".join(words)


def schematic(array, cells) -> str:
    """The array's netlist: a subcircuit for each kind of block, called once for each placed
    block. The fill cells that close a block's rows hold no device and are left out."""
    ports = {cell.name: cell.ports for cell in cells}
    lines = [f"* {array.name}: generated by senslice.layout.arrays from the array's placement; run make views"]
    kinds = list(dict.fromkeys(_members(block) for block in array.blocks))
    for members in kinds:
        lines.append(f".subckt {block_name(members)} VDD VSS")
        for index, (upper, cell) in enumerate(members):
            role = f"{'upper' if upper else 'lower'}{index}"
            nets = [port if port in POWER else f"{role}_{port}" for port in ports[cell]]
            lines.append(f"x{role} {' '.join(nets)} {cell}")
        lines.append(f".ends {block_name(members)}")
    lines.append(f".subckt {array.name} VDD VSS")
    for number, block in enumerate(array.blocks):
        lines.append(f"x{number} VDD VSS {block_name(_members(block))}")
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def build(config: Path, gds_dir: Path, schematic_dir: Path, out_dir: Path) -> list:
    """Write every array's layout and schematic, once the configuration lists exactly these arrays."""
    cells = load(row_cells(config), gds_dir, schematic_dir)
    planned = split(cells)
    names = [array.name for array in planned]
    listed = listed_arrays(config)
    missing = [name for name in names if name not in listed]
    stale = [name for name in listed if name not in names]
    if missing or stale:
        words = [f"add a [[cell]] entry for {', '.join(missing)}"] if missing else []
        words += [f"remove the entry for {', '.join(stale)}"] if stale else []
        raise ArrayError(f"{config}: the row cells give the arrays {', '.join(names)}; {' and '.join(words)}")
    out_dir = Path(out_dir)
    for old in [*out_dir.glob(f"{NAME}*.gds"), *out_dir.glob(f"{NAME}*.spice")]:
        if old.stem not in names:
            old.unlink()
    result = []
    for array in planned:
        gds = out_dir / f"{array.name}.gds"
        area = write_gds(array, cells, gds_dir, gds)
        spice = out_dir / f"{array.name}.spice"
        spice.write_text(schematic(array, cells))
        result.append({"name": array.name, "offsets": len(array.cases), "blocks": len(array.blocks),
                       "instances": array.instances, "devices": array.devices, "area_um2": area,
                       "gds": str(gds), "schematic": str(spice)})
    return result
