"""Finish a raw lclayout cell on the slice template."""

from pathlib import Path

import klayout.db as db

from senslice import slice as template
from senslice.gds import GdsError, open_cell
from senslice.layout import pins


class FinishError(Exception):
    pass


def _layer(layout, pair):
    return layout.layer(*pair)


def _boundary(layout, top):
    region = db.Region(top.begin_shapes_rec(_layer(layout, template.PRBOUNDARY)))
    if region.is_empty():
        raise FinishError(f"{top.name}: the raw layout has no boundary on {template.PRBOUNDARY}")
    box = region.bbox()
    if box.bottom != 0 or box.top != template.HEIGHT or box.left != 0:
        raise FinishError(f"{top.name}: boundary {box} is not 0 to W by 0 to {template.HEIGHT} nm")
    if box.width() <= 0 or box.width() % template.SITE_WIDTH:
        raise FinishError(f"{top.name}: width {box.width()} nm is not a multiple of the site")
    gates = layout.find_layer(*template.GATPOLY)
    if gates is not None and not top.bbox_per_layer(gates).empty() and box.width() % template.GATE_PITCH:
        raise FinishError(f"{top.name}: width {box.width()} nm is not a multiple of the gate pitch")
    return box


def _tie(width, y_range):
    low, high = y_range
    activ = db.Box(template.TIE_INSET, low, width - template.TIE_INSET, high)
    centre = (low + high) // 2
    half = template.RULES["Cnt.a"] // 2
    reach = half + template.RULES["Cnt.c"]
    contacts = [db.Box(x - half, centre - half, x + half, centre + half)
                for x in range(template.TIE_CONTACT_OFFSET, width, template.TIE_CONTACT_PITCH)
                if activ.left + reach <= x <= activ.right - reach]
    return activ, contacts


def _ports(layout, top):
    """Port labels that lclayout wrote, with the Metal1 polygon under each."""
    metal1 = db.Region(top.shapes(_layer(layout, template.METAL1)))
    metal1.merge()
    ports = {}
    for shape in top.shapes(_layer(layout, template.METAL1_TEXT)).each():
        if not shape.is_text():
            continue
        point = db.Point(shape.text.x, shape.text.y)
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = metal1.interacting(probe)
        if under.is_empty():
            raise FinishError(f"{top.name}: label {shape.text.string} at {point} is on no Metal1")
        ports.setdefault(shape.text.string, []).append((point, under))
    return ports


def finish(raw: Path, out: Path, cell: str) -> dict:
    out = Path(out)
    try:
        layout, top = open_cell(raw, cell)
    except GdsError as error:
        raise FinishError(str(error)) from None

    box = _boundary(layout, top)
    width = box.width()

    # implants, wells and oxide
    top.shapes(_layer(layout, template.THICKGATEOX)).insert(
        db.Box(-template.TGO_OVERHANG, template.TGO_Y[0], width + template.TGO_OVERHANG, template.TGO_Y[1]))
    top.shapes(_layer(layout, template.NWELL)).insert(
        db.Box(-template.NWELL_OVERHANG, template.NWELL_Y[0], width + template.NWELL_OVERHANG, template.NWELL_Y[1]))
    psd = top.shapes(_layer(layout, template.PSD))
    psd.insert(db.Box(0, template.PSD_PMOS_Y[0], width, template.PSD_PMOS_Y[1]))
    psd.insert(db.Box(-template.PSD_TIE_OVERHANG, template.PSD_TIE_Y[0],
                      width + template.PSD_TIE_OVERHANG, template.PSD_TIE_Y[1]))

    # ties under the rails
    for y_range in (template.SUBSTRATE_TIE_Y, template.WELL_TIE_Y):
        activ, contacts = _tie(width, y_range)
        top.shapes(_layer(layout, template.ACTIV)).insert(activ)
        for contact in contacts:
            top.shapes(_layer(layout, template.CONT)).insert(contact)

    # pins: the labelled Metal1 of each port, and the rails whole
    ports = _ports(layout, top)
    for name in ("VDD", "VSS"):
        if name not in ports:
            raise FinishError(f"{cell}: the raw layout has no {name} label")
    metal1_shapes = top.shapes(_layer(layout, template.METAL1))
    pin_shapes = top.shapes(_layer(layout, template.METAL1_PIN))
    pin_shapes.clear()
    text_shapes = top.shapes(_layer(layout, template.METAL1_TEXT))
    text_shapes.clear()
    for name, places in sorted(ports.items()):
        point, under = places[0]
        if name not in ("VDD", "VSS"):
            stubs = pins.add_access(db.Region(metal1_shapes), under, width)
            for stub in stubs:
                metal1_shapes.insert(stub)
                under = (under + db.Region(stub)).merged()
            reached = len(pins.covered(under, width))
            if reached < pins.CROSSINGS_PER_PIN:
                raise FinishError(f"{cell}: pin {name} reaches {reached} Metal1/Metal2 track "
                                  f"crossings, the template asks for {pins.CROSSINGS_PER_PIN}")
        pin_shapes.insert(under)
        text_shapes.insert(db.Text(name, point.x, point.y))

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return {"cell": cell, "width_nm": width, "ports": sorted(ports)}
