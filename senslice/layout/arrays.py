"""The offset array: pairs of row cells in rows that share a rail, at the site offsets where their edges meet."""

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


class ArrayError(Exception):
    pass


@dataclass(frozen=True)
class RowCell:
    name: str
    width: int
    ports: tuple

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

    @property
    def width(self) -> int:
        return self.right - self.left


def row_cells(config: Path) -> list:
    """The row cells that the sign-off configuration lists, in its order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise ArrayError(f"{config}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise ArrayError(f"{config}: cannot be read as TOML ({error})") from None
    library = data.get("library", {})
    names = list(library.get("cells", []))
    not_rows = set()
    for entry in data.get("cell", []):
        if "name" not in entry:
            raise ArrayError(f"{config}: a [[cell]] entry has no name")
        if entry.get("row", library.get("row", True)) is False:
            not_rows.add(entry["name"])
        elif entry["name"] not in names:
            names.append(entry["name"])
    cells = [name for name in names if name not in not_rows]
    if not cells:
        raise ArrayError(f"{config}: lists no row cell")
    return cells


def load(names, gds_dir: Path, schematic_dir: Path) -> list:
    """Width and ports of each named cell, from its finished layout and its schematic."""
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
            ports, _ = read_subckt(Path(schematic_dir) / f"{name}.spice", name, allow_empty=True)
        except NetlistError as error:
            raise ArrayError(f"{name}: {error}") from None
        cells.append(RowCell(name, box.width(), tuple(ports)))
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


def representatives(cells) -> list:
    """One cell of each width, a cell with devices before a fill cell, else the first listed.

    No cell draws anything within a rule's reach of its rails but the
    template's rails, ties, wells and implants, which are the same in every
    cell. Two cells of one width therefore meet a row that shares their rail
    alike at every offset, and one of them stands for both.
    """
    chosen = {}
    for cell in sorted(cells, key=lambda c: c.fill):
        chosen.setdefault(cell.width, cell)
    return [cell for cell in cells if chosen[cell.width] is cell]


def plan(cells) -> list:
    """The blocks of the array, each closed with fill cells and at its own origin."""
    check(cells)
    fills = [cell for cell in cells if cell.fill]
    paired = representatives(cells)
    blocks = []
    for rail in RAILS:
        for lower in paired:
            for upper in paired:
                for mirrored in (False, True):
                    shifts = offsets(lower.width, upper.width)
                    # the wider cell stands once, the narrower one repeats beside it
                    if lower.width >= upper.width:
                        for group in _pack(shifts, upper.width):
                            block = Block(rail, mirrored)
                            block.places.append(Place(lower.name, 0, False, False, lower.width))
                            block.places += [Place(upper.name, x, True, mirrored, upper.width) for x in group]
                            block.cases += [Case(rail, lower.name, upper.name, mirrored, x) for x in group]
                            blocks.append(block)
                    else:
                        for group in _pack([-x for x in shifts], lower.width):
                            block = Block(rail, mirrored)
                            block.places.append(Place(upper.name, 0, True, mirrored, upper.width))
                            block.places += [Place(lower.name, x, False, False, lower.width) for x in group]
                            block.cases += [Case(rail, lower.name, upper.name, mirrored, -x) for x in group]
                            blocks.append(block)
    for block in blocks:
        block.left = min(p.x for p in block.places)
        block.right = max(p.x + p.width for p in block.places)
        _close(block, fills)
    _arrange(blocks)
    return blocks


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


def write_gds(blocks, cells, gds_dir: Path, out: Path) -> Path:
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    top = layout.create_cell(NAME)
    masters = {}
    for cell in cells:
        _, source = open_cell(Path(gds_dir) / f"{cell.name}.gds", cell.name)
        target = layout.create_cell(cell.name)
        target.copy_tree(source)
        masters[cell.name] = target.cell_index()
    text = layout.layer(*template.METAL1_TEXT)
    for block in blocks:
        for place in block.places:
            top.insert(db.CellInstArray(masters[place.cell], _trans(block, place)))
        ox, oy = block.origin
        for level, net in enumerate(rail_nets(block.rail)):
            top.shapes(text).insert(db.Text(net, ox + block.left + SITE // 4, oy + level * HEIGHT))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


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


def schematic(blocks, cells) -> str:
    """The array's netlist: a subcircuit for each kind of block, called once for each placed
    block. The fill cells that close a block's rows hold no device and are left out."""
    ports = {cell.name: cell.ports for cell in cells}
    lines = [f"* {NAME}: generated by senslice.layout.arrays from the array's placement; run make views"]
    kinds = list(dict.fromkeys(_members(block) for block in blocks))
    for members in kinds:
        lines.append(f".subckt {block_name(members)} VDD VSS")
        for index, (upper, cell) in enumerate(members):
            role = f"{'upper' if upper else 'lower'}{index}"
            nets = [port if port in POWER else f"{role}_{port}" for port in ports[cell]]
            lines.append(f"x{role} {' '.join(nets)} {cell}")
        lines.append(f".ends {block_name(members)}")
    lines.append(f".subckt {NAME} VDD VSS")
    for number, block in enumerate(blocks):
        lines.append(f"x{number} VDD VSS {block_name(_members(block))}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def build(config: Path, gds_dir: Path, schematic_dir: Path, out_dir: Path) -> dict:
    cells = load(row_cells(config), gds_dir, schematic_dir)
    blocks = plan(cells)
    out_dir = Path(out_dir)
    gds = write_gds(blocks, cells, gds_dir, out_dir / f"{NAME}.gds")
    spice = out_dir / f"{NAME}.spice"
    spice.write_text(schematic(blocks, cells))
    return {"cells": [c.name for c in cells], "blocks": len(blocks),
            "offsets": sum(len(block.cases) for block in blocks),
            "instances": sum(len(block.places) for block in blocks), "gds": str(gds), "schematic": str(spice)}
