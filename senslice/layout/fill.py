"""Raw layouts of fill cells, which hold no device: the boundary and the labelled rails."""

import re
from pathlib import Path

import klayout.db as db

from senslice import slice as template
from senslice.layout.generate import LayoutError
from senslice.layout.lcinput import NetlistError, read_subckt

FILL_NAME = re.compile(r"senslice_fill_([1-9][0-9]*)")


def is_fill(cell: str) -> bool:
    return FILL_NAME.fullmatch(cell) is not None


def sites(cell: str) -> int:
    """A fill cell is named by its width in sites (senslice_fill_4 is four sites wide)."""
    match = FILL_NAME.fullmatch(cell)
    if not match:
        raise LayoutError(f"{cell}: a fill cell is named senslice_fill_N, N its width in sites")
    return int(match.group(1))


def raw_layout(cell: str, schematic: Path, build: Path) -> Path:
    width = sites(cell) * template.SITE_WIDTH
    try:
        ports, devices = read_subckt(schematic, cell, allow_empty=True)
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    if devices:
        raise LayoutError(f"{schematic}: fill cell {cell} holds {len(devices)} devices, it must hold none")
    if sorted(ports) != ["VDD", "VSS"]:
        raise LayoutError(f"{schematic}: fill cell {cell} has ports {' '.join(ports)}, it must have VDD and VSS only")

    layout = db.Layout()
    layout.dbu = template.DBU_UM
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*template.PRBOUNDARY)).insert(db.Box(0, 0, width, template.HEIGHT))
    half = template.RAIL_WIDTH // 2
    for name, y in (("VSS", template.VSS_Y), ("VDD", template.VDD_Y)):
        top.shapes(layout.layer(*template.METAL1)).insert(db.Box(0, y - half, width, y + half))
        top.shapes(layout.layer(*template.METAL1_TEXT)).insert(db.Text(name, width // 2, y))

    out = Path(build) / "raw" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
