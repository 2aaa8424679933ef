"""The library's cells, as the sign-off configuration lists them under [library] cells."""

import tomllib
from pathlib import Path

from senslice.layout.fill import is_fill

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "senslice.toml"

# the cell that takes each part in the core block, the benches and the study
INV = "senslice_inv_1"
NAND2 = "senslice_nand2_1"
TGFF = "senslice_tgff_1"
CSFF = "senslice_csff_1"
ROLES = (INV, NAND2, TGFF, CSFF)


class LibraryError(Exception):
    pass


def cells(config: Path = CONFIG) -> tuple:
    """Every cell of the library, in the configuration's order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise LibraryError(f"{config}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{config}: cannot be read as TOML ({error})") from None
    names = data.get("library", {}).get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise LibraryError(f"{config}: [library] cells is not a list of cell names")
    if len(set(names)) != len(names):
        raise LibraryError(f"{config}: [library] cells names a cell twice")
    missing = [name for name in ROLES if name not in names]
    if missing:
        raise LibraryError(f"{config}: [library] cells lacks {', '.join(missing)}, which the core block, the benches and the study use")
    return tuple(names)


def logic_cells(config: Path = CONFIG) -> tuple:
    """The cells that are not fill, in the configuration's order."""
    return tuple(name for name in cells(config) if not is_fill(name))
