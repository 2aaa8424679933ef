"""Writes points.json: one figure of each kind from a characterisation at tt by the
methods of commit 2269370, before the searches that follow the margin, the shorter
pin walk and the sources that change without a reset.

    python tests/cases/old_methods/write_points.py BUILD_OF_2269370
"""

import json
import sys
from pathlib import Path

# (cell, job, path into the job's result, kind)
POINTS = [
    ("senslice_csff_1", "setup_rise", ["table", 1, 1], "bisected"),
    ("senslice_csff_1", "hold_fall", ["table", 2, 0], "bisected"),
    ("senslice_csff_1", "still_rise", ["table", 0, 2], "bisected"),
    ("senslice_csff_1", "pulse_high", ["width"], "bisected"),
    ("senslice_csff_1", "setup_rise", ["tcq", 1, 1], "relative"),
    ("senslice_csff_1", "delay", ["cell_rise", 2, 2], "relative"),
    ("senslice_csff_1", "delay", ["rise_transition", 0, 0], "relative"),
    ("senslice_csff_1", "delay", ["fall_energy", 3, 1], "relative"),
    ("senslice_csff_1", "pins", ["CK", "rise_energy"], "relative"),
    ("senslice_csff_1", "pins", ["D", "states", 20, "capacitance"], "relative"),
    ("senslice_csff_1", "leakage", [6, 1], "relative"),
    ("senslice_nand2_1", "arc_B", ["cell_fall", 1, 3], "relative"),
    ("senslice_nand2_1", "arc_B", ["capacitance_states", 1, "rise"], "relative"),
]


def value(result, path):
    for key in path:
        result = result[key]
    return result


def main(build):
    points = []
    for cell, job, path, kind in POINTS:
        result = json.loads((Path(build) / "char/tt" / f"{cell}.json").read_text())
        points.append({"cell": cell, "job": job, "path": path, "kind": kind,
                       "value": value(result["jobs"][job], path)})
    out = Path(__file__).with_name("points.json")
    out.write_text(json.dumps({"corner": "tt", "commit": "2269370", "generator": "tests/cases/old_methods/write_points.py",
                               "points": points}, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
