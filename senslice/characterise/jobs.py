"""The characterisation of the library: every job of every cell at the chosen corners,
run by a pool of workers, with each cell's results written as JSON."""

import json
import time
from itertools import product
from pathlib import Path

from senslice.characterise import benches
from senslice.characterise import cells as described
from senslice.characterise.ngspice import SimulationError, chosen_corners
from senslice.characterise.run import map_fresh_after

RESULT_VERSION = 2


def cell_jobs(cell: str) -> list:
    """The jobs of one cell at one corner, as (name, function, extra arguments)."""
    info = described.describe(cell)
    jobs = [("leakage", "leakage", ())]
    if isinstance(info, described.FlipFlop):
        jobs += [("delay", "flip_flop_delay", ()), ("pins", "flip_flop_pins", ())]
        for kind in ("setup", "hold", "still"):
            for d_rises in (True, False):
                jobs.append((f"{kind}_{'rise' if d_rises else 'fall'}", "flip_flop_constraint", (kind, d_rises)))
        for high, d_rises in product((True, False), repeat=2):
            jobs.append((f"pulse_{'high' if high else 'low'}_{'rise' if d_rises else 'fall'}", "flip_flop_pulse",
                         (high, d_rises)))
    else:
        jobs += [(f"arc_{pin}", "combinational", (pin,)) for pin in info.inputs]
    return jobs


def _run(cell, corner, netlist, folder, function, extra, reference=None):
    """One job, in a process of its own; returns its result and its wall time. A constraint
    job at a corner after the first takes the first corner's (result, seconds) of the same
    table as the reference that its searches start from."""
    start = time.monotonic()
    more = {} if reference is None else {"reference": reference[0]}
    result = getattr(benches, function)(cell, corner, netlist, folder, *extra, **more)
    return result, time.monotonic() - start


def characterise(cell_names, corner_names, netlists: Path, build: Path, limits=None) -> dict:
    """Run every job and write build/char/CORNER/CELL.json. Returns the wall time and run count."""
    table = chosen_corners(corner_names, limits) if limits else chosen_corners(corner_names)
    planned = []
    for corner_name in corner_names:
        for cell in cell_names:
            netlist = Path(netlists) / f"{cell}.spice"
            if not netlist.is_file():
                raise SimulationError(f"{netlist}: no such netlist; run make extract")
            for name, function, extra in cell_jobs(cell):
                folder = Path(build) / "char" / corner_name / cell / name
                planned.append((corner_name, cell, name, (cell, table[corner_name], netlist, folder, function, extra)))
    # the longest jobs first, so that the last ones to finish are short, and the constraint
    # tables of the first corner ahead of the others, which start their searches from them
    weight = {"flip_flop_constraint": 3, "leakage": 3, "flip_flop_pulse": 2, "flip_flop_delay": 2, "combinational": 1}
    first = corner_names[0]
    planned.sort(key=lambda job: (-weight.get(job[3][4], 0), job[0] != first))
    index = {(corner_name, cell, name): k for k, (corner_name, cell, name, _) in enumerate(planned)}
    needs = [index[first, cell, name] if corner_name != first and arguments[4] == "flip_flop_constraint" else None
             for corner_name, cell, name, arguments in planned]
    start = time.monotonic()
    results = {}
    seconds = {}
    done = map_fresh_after(_run, [arguments for _, _, _, arguments in planned], needs)
    for (corner_name, cell, name, _), (result, spent) in zip(planned, done):
        results.setdefault((corner_name, cell), {})[name] = result
        seconds[(corner_name, cell, name)] = spent
    for (corner_name, cell), found in results.items():
        corner = table[corner_name]
        out = Path(build) / "char" / corner_name / f"{cell}.json"
        spent = {name: round(seconds[(corner_name, cell, name)], 2) for name in found}
        out.write_text(json.dumps({"version": RESULT_VERSION, "cell": cell, "corner": corner_name,
                                   "vdd": corner.vdd, "temp": corner.temp, "process": corner.process,
                                   "seconds": spent, "jobs": found}, indent=1) + "\n")
    return {"seconds": time.monotonic() - start, "jobs": len(planned),
            "job_seconds": sum(seconds.values())}


def load(build: Path, corner: str, cell: str) -> dict:
    """A cell's results at a corner, or an error that names what is missing or garbled."""
    path = Path(build) / "char" / corner / f"{cell}.json"
    if not path.is_file():
        raise SimulationError(f"{path}: no characterisation result; run make characterise")
    try:
        data = json.loads(path.read_text())
    except ValueError:
        raise SimulationError(f"{path}: not a characterisation result (garbled JSON)") from None
    if not isinstance(data, dict) or data.get("version") != RESULT_VERSION or data.get("cell") != cell \
            or not isinstance(data.get("jobs"), dict):
        raise SimulationError(f"{path}: not a characterisation result of {cell}")
    wanted = {name for name, _, _ in cell_jobs(cell)}
    missing = sorted(wanted - set(data["jobs"]))
    if missing:
        raise SimulationError(f"{path}: no result for {', '.join(missing)}")
    return data
