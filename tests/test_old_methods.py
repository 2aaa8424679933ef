import json
from pathlib import Path

import pytest

from senslice.characterise import compare, search

ROOT = Path(__file__).resolve().parent.parent
POINTS = json.loads((ROOT / "tests/cases/old_methods/points.json").read_text())


# the old methods searched each pulse width with D rising only, as the jobs named _rise still do
RENAMED = {"pulse_high": "pulse_high_rise", "pulse_low": "pulse_low_rise"}


def value(result, path):
    for key in path:
        result = result[key]
    return result


def holds(kind, old, new):
    limit = search.RESOLUTION_S if kind == "bisected" else compare.RELATIVE * abs(old)
    return compare._share(abs(new - old), limit) <= 1


@pytest.mark.parametrize("point", POINTS["points"], ids=lambda p: f"{p['cell']}-{p['job']}-{p['path'][0]}")
def test_the_build_holds_the_old_methods_figure(point):
    path = ROOT / "build/char" / POINTS["corner"] / f"{point['cell']}.json"
    if not path.is_file():
        pytest.fail(f"{path}: no characterisation result; run make characterise")
    job = RENAMED.get(point["job"], point["job"])
    new = value(json.loads(path.read_text())["jobs"][job], point["path"])
    assert holds(point["kind"], point["value"], new), (point, new)


@pytest.mark.parametrize("kind,old,new,expected", [
    ("bisected", 100e-12, 101e-12, True), ("bisected", 101e-12, 100e-12, True),
    ("bisected", 100e-12, 101.001e-12, False), ("bisected", 101.001e-12, 100e-12, False),
    ("relative", 1.0, 1.002, True), ("relative", 1.002, 1.0, True),
    ("relative", 1.0, 1.00201, False), ("relative", 1.00201, 1.0, False),
    ("relative", -1.0, -1.0021, False)])
def test_a_figure_just_past_its_limit_fails_in_either_order(kind, old, new, expected):
    assert holds(kind, old, new) == expected


def test_every_kind_of_figure_has_a_point():
    kinds = {(point["kind"], point["path"][0] if point["job"] != "leakage" else "leakage") for point in POINTS["points"]}
    assert {name for _, name in kinds} >= {"table", "width", "tcq", "cell_rise", "rise_transition", "fall_energy",
                                          "CK", "D", "leakage", "cell_fall", "capacitance_states"}
