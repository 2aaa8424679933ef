"""Raw layouts from lclayout, run on the schematic's input copy."""

import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

from senslice.layout.lcinput import write_copy

TECH = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_hv.py"


class LayoutError(Exception):
    pass


def raw_layout(cell: str, schematic: Path, placement: Path, build: Path, place: bool = False) -> float:
    """Run lclayout for one cell and return its time in seconds.

    The committed placement file is copied into the build folder first,
    because lclayout rewrites the file that it is given. With place set, a
    missing placement is computed and written back to the committed path.
    """
    build = Path(build)
    copy = write_copy(schematic, cell, build / "lcinput" / f"{cell}.sp")
    raw_dir = build / "raw"
    raw_dir.mkdir(parents=True, exist_ok=True)
    working = build / "placement" / f"{cell}.json"
    working.parent.mkdir(parents=True, exist_ok=True)
    if Path(placement).is_file():
        shutil.copyfile(placement, working)
    elif place:
        working.unlink(missing_ok=True)
    else:
        raise LayoutError(f"{placement}: no committed placement; run 'senslice layout {cell} --place'")

    log = raw_dir / f"{cell}.lclayout.log"
    # lclayout's own LVS compares model names with the device classes NMOS and
    # PMOS that it extracts, so it rejects nmos_hv and pmos_hv whatever the
    # wiring; the kit's LVS in signoff judges the finished cell instead
    command = [sys.executable, "-c", "import sys; from lclayout.standalone import main; sys.exit(main())",
               "--cell", cell, "--netlist", str(copy),
               "--tech", str(TECH), "--output-dir", str(raw_dir), "--placement-file", str(working),
               "--ignore-lvs", "--log", str(log)]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0 or not (raw_dir / f"{cell}.gds").is_file():
        tail = "\n".join((log.read_text() if log.is_file() else result.stderr).splitlines()[-15:])
        raise LayoutError(f"lclayout failed on {cell} (exit {result.returncode}):\n{tail}")
    if place and not Path(placement).is_file():
        Path(placement).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(working, placement)
    (raw_dir / f"{cell}.time.json").write_text(json.dumps({"cell": cell, "lclayout_s": round(seconds, 2)}) + "\n")
    return seconds
