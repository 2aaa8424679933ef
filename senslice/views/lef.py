"""LEF abstracts of finished cells, and the site LEF of the slice."""

from pathlib import Path

import klayout.db as db

from senslice import slice as template
from senslice.gds import GdsError, open_cell
from senslice.layout.lcinput import NetlistError, read_subckt

POWER = {"VDD": "POWER", "VSS": "GROUND"}

# GDS layer of each routing layer, with its pin purpose
METALS = (
    ("Metal1", template.METAL1, template.METAL1_PIN, template.METAL1_TEXT),
    ("Metal2", template.METAL2, template.METAL2_PIN, template.METAL2_TEXT),
)
CUTS = (("Via1", template.VIA1),)


class LefError(Exception):
    pass


def _um(value: int) -> str:
    return f"{value * template.DBU_UM:.3f}"


def _rects(region: db.Region) -> list:
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise LefError(f"a shape at {piece.bbox()} is not rectilinear")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def _rect_lines(region: db.Region, indent: str) -> list:
    return [f"{indent}RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in _rects(region)]


def port_directions(schematic: Path, cell: str) -> dict:
    """OUTPUT for ports that a device joins to a supply through its channel, INPUT for
    the others, which reach only gates or pass gates (the CSFF's D)."""
    ports, devices = read_subckt(schematic, cell, allow_empty=True)
    driven = set()
    for d in devices:
        for one, other in ((d.drain, d.source), (d.source, d.drain)):
            if other in POWER:
                driven.add(one)
    directions = {}
    for port in ports:
        if port in POWER:
            directions[port] = "INOUT"
        else:
            directions[port] = "OUTPUT" if port in driven else "INPUT"
    return directions


def macro(gds: Path, schematic: Path, cell: str) -> str:
    try:
        layout, top = open_cell(gds, cell)
    except GdsError as error:
        raise LefError(str(error)) from None
    try:
        directions = port_directions(schematic, cell)
    except NetlistError as error:
        raise LefError(str(error)) from None

    def region(pair, recursive=True):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)) if recursive else db.Region(top.shapes(index))

    boundary = region(template.PRBOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{gds}: {cell} has no boundary on {template.PRBOUNDARY}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0 or box.height() != template.HEIGHT:
        raise LefError(f"{gds}: {cell} boundary {box} is not on the {_um(template.HEIGHT)} um slice")

    pins = {}
    for name, drawn, pin, text in METALS:
        metal = region(drawn)
        pin_shapes = region(pin)
        index = layout.find_layer(*text)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            under = pin_shapes.interacting(db.Region(point)) & metal
            if under.is_empty():
                raise LefError(f"{gds}: label {shape.text.string} has no pin shape on {name}")
            pins.setdefault(shape.text.string, []).append((name, under))

    missing = sorted(set(directions) - set(pins))
    if missing:
        raise LefError(f"{gds}: {cell} has no pin for {', '.join(missing)}")
    extra = sorted(set(pins) - set(directions))
    if extra:
        raise LefError(f"{gds}: {cell} labels {', '.join(extra)}, which the schematic does not have")

    spacer = set(pins) == set(POWER)
    lines = [f"MACRO {cell}",
             "  CLASS CORE SPACER ;" if spacer else "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {template.SITE_NAME} ;"]
    # the schematic's port order, which signoff's LVS holds the LEF to
    for name in directions:
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {directions[name]} ;")
        lines.append(f"    USE {POWER.get(name, 'SIGNAL')} ;")
        if name in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer_name, shapes in pins[name]:
            lines.append(f"      LAYER {layer_name} ;")
            lines.extend(_rect_lines(shapes, "        "))
        lines.append("    END")
        lines.append(f"  END {name}")

    obstruction = []
    for name, drawn, pin, _ in METALS:
        covered = db.Region()
        for pin_name, places in pins.items():
            for layer_name, shapes in places:
                if layer_name == name:
                    covered += shapes
        rest = region(drawn) - covered
        if not rest.is_empty():
            obstruction.append(f"    LAYER {name} ;")
            obstruction.extend(_rect_lines(rest, "      "))
    for name, drawn in CUTS:
        cuts = region(drawn)
        if not cuts.is_empty():
            obstruction.append(f"    LAYER {name} ;")
            obstruction.extend(_rect_lines(cuts, "      "))
    if obstruction:
        lines.append("  OBS")
        lines.extend(obstruction)
        lines.append("  END")
    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def _header(source: str) -> list:
    return [f"# Generated by senslice.views.lef from {source}. Do not edit: run make.",
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;']


def cell_lef(gds: Path, schematic: Path, cell: str) -> str:
    return "\n".join(_header(Path(gds).name) + [macro(gds, schematic, cell), "END LIBRARY"]) + "\n"


def site_lef() -> str:
    lines = _header("senslice.slice")
    lines += [f"SITE {template.SITE_NAME}",
              "  CLASS CORE ;",
              "  SYMMETRY Y ;",
              f"  SIZE {_um(template.SITE_WIDTH)} BY {_um(template.HEIGHT)} ;",
              f"END {template.SITE_NAME}",
              "END LIBRARY"]
    return "\n".join(lines) + "\n"
