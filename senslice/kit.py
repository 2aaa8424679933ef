"""The process kit that the library is drawn for."""

import os
from pathlib import Path

from senslice.slice import KIT


class KitError(Exception):
    pass


def check_kit(name: str) -> Path:
    """The kit's folder under PDK_ROOT, or an error that says what is wrong."""
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported: senslice is drawn for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} is not installed under PDK_ROOT ({root})")
    return path
