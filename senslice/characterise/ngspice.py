"""ngspice runs in their own folders, one thread each, with the kit's hv models."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from senslice.kit import check_kit
from senslice.slice import KIT

LIMITS = Path("signoff/senslice.limits.toml")
MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOShv.lib"
OSDI = "libs.tech/ngspice/osdi/psp103.osdi"

_RESULT = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)
# a failed measure, as ngspice 45 reports it (" meas tran late when v(a)=5 failed!" and
# "Error: measure  late  when(WHEN) : out of interval") and in the shorter older forms
_FAILED = re.compile(r"^\s*(?:meas(?:ure)?\s+(?:tran|ac|dc|sp|noise)\s+([a-z_]\w*)\b.*\bfailed"
                     r"|Error:?\s*measure\s+([a-z_]\w*)\s.*out of interval"
                     r"|(?:Error:?\s*)?(?:measure\s+)?([a-z_]\w*)\s*(?:failed|:.*out of interval))", re.M | re.I)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits: Path = LIMITS) -> dict:
    """The corners of the locked specification, by name."""
    limits = Path(limits)
    if not limits.is_file():
        raise SimulationError(f"{limits}: no such limits file")
    try:
        data = tomllib.loads(limits.read_text())
        found = {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                 for c in data["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{limits}: cannot read its corners ({error})") from None
    if not found:
        raise SimulationError(f"{limits}: no corner")
    return found


def chosen_corners(names, limits: Path = LIMITS) -> dict:
    """The named corners of the locked specification; an unknown name is an error."""
    table = corners(limits)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise SimulationError(f"unknown corner {', '.join(unknown)}; the limits give {', '.join(table)}")
    return {name: table[name] for name in names}


def model_lines(corner: Corner) -> list:
    kit = check_kit(KIT)
    return [f".lib {kit / MODEL_LIBRARY} mos_{corner.process}", f".temp {corner.temp:g}"]


def run(deck: str, folder: Path, name: str, expected: list) -> dict:
    """Run one deck in batch mode and return the named results that it prints.

    Every name in expected must be printed as 'name = number'. A missing one,
    a failed measure, an error line or a non-zero exit raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = check_kit(KIT)
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\nosdi '{kit / OSDI}'\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {result.returncode}; see {name}.log")
    failed = sorted({next(name for name in m.groups() if name).lower() for m in _FAILED.finditer(output)}
                    & set(expected))
    if failed:
        raise SimulationError(f"{path}: measure {', '.join(failed)} failed")
    for line in output.splitlines():
        if re.match(r"^\s*(Error|Fatal)", line, re.I):
            raise SimulationError(f"{path}: {line.strip()}")
    values = {m.group(1).lower(): float(m.group(2)) for m in _RESULT.finditer(output)}
    missing = [key for key in expected if key not in values]
    if missing:
        raise SimulationError(f"{path}: no result for {', '.join(missing)}")
    return {key: values[key] for key in expected}
