"""Reading one cell of a GDS file with errors that name the file."""

from pathlib import Path

import klayout.db as db

from senslice import slice as template


class GdsError(Exception):
    pass


def open_cell(path: Path, cell: str):
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: cannot be read as GDS ({error.args[0] if error.args else error})") from None
    top = layout.cell(cell)
    if top is None:
        raise GdsError(f"{path}: no cell named {cell}")
    if abs(layout.dbu - template.DBU_UM) > 1e-9:
        raise GdsError(f"{path}: database unit {layout.dbu} um, expected {template.DBU_UM}")
    return layout, top
