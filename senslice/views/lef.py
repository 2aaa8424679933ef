"""LEF abstracts of finished cells, and the site LEF of the slice."""

from dataclasses import dataclass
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


def _um2(value: int) -> str:
    # six places hold any area of the 1 nm grid exactly
    return f"{value * template.DBU_UM ** 2:.6f}"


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


@dataclass
class Antenna:
    gate_area: int
    gates: int
    diffusion_area: int
    terminals: int


class Nets:
    """The cell's wiring from GatPoly and diffusion up to Metal2, joined into
    nets, with the gates (GatPoly over Activ) and the source and drain
    diffusion (Activ not under GatPoly) as layers of their own."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def layer(pair, name):
            index = layout.find_layer(*pair)
            return self.l2n.make_layer(name) if index is None else self.l2n.make_layer(index, name)

        activ = layer(template.ACTIV, "activ")
        gatpoly = layer(template.GATPOLY, "gatpoly")
        cont = layer(template.CONT, "cont")
        self.metals = {name: layer(drawn, name) for name, drawn, _, _ in METALS}
        cuts = {name: layer(drawn, name) for name, drawn in CUTS}
        self.gate = gatpoly & activ
        self.diffusion = activ - gatpoly
        self.l2n.register(self.gate, "gate")
        self.l2n.register(self.diffusion, "diffusion")

        # bottom up, each conductor joined to the next one
        stack = [gatpoly, cont, self.metals["Metal1"], cuts["Via1"], self.metals["Metal2"]]
        for conductor in stack + [self.gate, self.diffusion]:
            self.l2n.connect(conductor)
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.connect(self.gate, gatpoly)
        self.l2n.connect(self.diffusion, cont)
        self.l2n.extract_netlist()

        # every channel of the cell, whatever its net, to count the sources and drains beside it
        def flat(pair):
            index = layout.find_layer(*pair)
            return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

        self.channels = flat(template.GATPOLY) & flat(template.ACTIV)

    def antenna(self, places: list) -> Antenna:
        """The gates and diffusion of the nets at the given (metal name, point)
        places, with areas in nm2. A source or drain terminal is a channel
        that the net's diffusion touches."""
        nets = {}
        for name, point in places:
            net = self.l2n.probe_net(self.metals[name], point)
            if net is None:
                raise LefError(f"no {name} net at {point}")
            nets[net.cluster_id] = net
        gates, diffusion = db.Region(), db.Region()
        for net in nets.values():
            gates += self.l2n.shapes_of_net(net, self.gate, True)
            diffusion += self.l2n.shapes_of_net(net, self.diffusion, True)
        gates.merge()
        diffusion.merge()
        return Antenna(gates.area(), gates.count(), diffusion.area(), self.channels.interacting(diffusion).count())


def antenna_lines(gate_area: int, diffusion_area: int, layer: str) -> list:
    """The kit's order: the diffusion first, then the oxide model and the gates
    that it applies to."""
    lines = []
    if diffusion_area:
        lines.append(f"    ANTENNADIFFAREA {_um2(diffusion_area)} LAYER {layer} ;")
    if gate_area:
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines.append(f"      ANTENNAGATEAREA {_um2(gate_area)} LAYER {layer} ;")
    return lines


def macro(gds: Path, schematic: Path, cell: str) -> str:
    try:
        layout, top = open_cell(gds, cell)
    except GdsError as error:
        raise LefError(str(error)) from None
    try:
        directions = port_directions(schematic, cell)
        _, devices = read_subckt(schematic, cell, allow_empty=True)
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
    places = {}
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
            places.setdefault(shape.text.string, []).append((name, db.Point(shape.text.x, shape.text.y)))

    missing = sorted(set(directions) - set(pins))
    if missing:
        raise LefError(f"{gds}: {cell} has no pin for {', '.join(missing)}")
    extra = sorted(set(pins) - set(directions))
    if extra:
        raise LefError(f"{gds}: {cell} labels {', '.join(extra)}, which the schematic does not have")

    # antenna areas of the signal pins, held to the schematic's gates and diffusion
    nets = Nets(layout, top)
    antenna = {}
    for name in directions:
        if name in POWER:
            continue
        found = nets.antenna(places[name])
        # every finger is one channel, which the net meets at its gate or beside it at a source or drain
        gates = sum(d.ng * d.m for d in devices if d.gate == name)
        terminals = sum(d.ng * d.m for d in devices if name in (d.drain, d.source))
        for kind, layout_count, schematic_count in (("gates", found.gates, gates),
                                                    ("sources or drains", found.terminals, terminals)):
            if layout_count != schematic_count:
                raise LefError(f"{gds}: pin {name} of {cell}, {kind} that its net reaches: {layout_count} in the "
                               f"layout, {schematic_count} in the schematic")
        # the areas belong to the whole net, so they stand once, on the pin's lowest layer
        lowest = next(metal for metal, *_ in METALS if metal in {layer for layer, _ in pins[name]})
        antenna[name] = antenna_lines(found.gate_area, found.diffusion_area, lowest)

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
        lines.extend(antenna.get(name, []))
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
