import subprocess
import sys
from pathlib import Path

import pytest

from senslice.characterise import functional, ngspice
from senslice.characterise import run as pool

ROOT = Path(__file__).resolve().parent.parent
TT = ngspice.Corner("tt", "tt", 3.3, 25)
BAND = functional.TOLERANCE * TT.vdd


def chain_values(bits, high=3.3, low=0.0):
    return {f"s{functional.CHAIN_SLICES + k}": (high if b == "1" else low) for k, b in enumerate(bits)}


def test_the_chain_judge_passes_the_pattern_and_fails_one_wrong_bit():
    pattern = functional.CHAIN_PATTERN
    assert functional.judge_chain(chain_values(pattern), TT.vdd)[0]
    wrong = pattern[:5] + ("0" if pattern[5] == "1" else "1") + pattern[6:]
    passed, detail = functional.judge_chain(chain_values(wrong), TT.vdd)
    assert not passed and wrong in detail


def test_the_chain_judge_fails_a_level_between_the_bands():
    values = chain_values(functional.CHAIN_PATTERN)
    key = f"s{functional.CHAIN_SLICES + 3}"
    values[key] = TT.vdd - BAND - 0.01 if values[key] > 1 else BAND + 0.01
    passed, detail = functional.judge_chain(values, TT.vdd)
    assert not passed and "x" in detail


def test_the_pattern_holds_single_bits_and_runs_of_two_and_three():
    runs = []
    for bit in functional.CHAIN_PATTERN:
        if runs and runs[-1][0] == bit:
            runs[-1][1] += 1
        else:
            runs.append([bit, 1])
    lengths = {length for _, length in runs}
    assert {1, 2, 3} <= lengths and max(lengths) == 3
    assert len(functional.CHAIN_PATTERN) == 24


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("moved,passes", [(BAND - 0.01, True), (BAND + 0.01, False)])
def test_a_held_q_just_inside_and_just_past_ten_percent(level, moved, passes):
    rail = level * TT.vdd
    # the larger move above the rail, then below it
    for q_max, q_min in ((rail + moved, rail - 0.001), (rail + 0.001, rail - moved)):
        values = {"q_set": rail, "q_max": q_max, "q_min": q_min}
        assert functional.judge_no_change(values, TT.vdd, level)[0] is passes


def test_a_held_q_that_was_never_set_fails():
    values = {"q_set": TT.vdd / 2, "q_max": TT.vdd / 2, "q_min": TT.vdd / 2}
    assert not functional.judge_no_change(values, TT.vdd, 1)[0]


def test_the_capture_judge_wants_each_level_within_the_band():
    good = {"q_low1": 0.0, "q_high": TT.vdd, "q_low2": 0.0}
    assert functional.judge_capture(good, TT.vdd)[0]
    for key, value in (("q_low1", BAND + 0.01), ("q_high", TT.vdd - BAND - 0.01), ("q_low2", BAND + 0.01)):
        assert not functional.judge_capture(dict(good, **{key: value}), TT.vdd)[0]


def test_the_decks_state_their_step_and_length():
    for cell in functional.FLIP_FLOPS:
        for name, (make, options, _) in functional.cases(cell, TT).items():
            deck, expected = make(cell, ROOT / f"cells/{cell}.spice", TT, **options)
            assert deck.startswith("* ") and f".tran {functional.MAX_STEP_PS}p" in deck
            assert "set num_threads=1" in deck and expected


RESISTOR = """* divider
v1 a 0 2
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
let half = v(b)
echo "half = $&half"
{extra}
.endc
.end
"""


def test_a_run_returns_the_printed_result(tmp_path):
    values = ngspice.run(RESISTOR.format(extra=""), tmp_path, "divider", ["half"])
    assert values["half"] == pytest.approx(1.0)


def test_a_run_without_a_wanted_result_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no result for other"):
        ngspice.run(RESISTOR.format(extra=""), tmp_path, "divider", ["half", "other"])


def test_a_failed_measure_fails(tmp_path):
    deck = """* a measure that finds no crossing
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.tran 10p 2n
.control
run
meas tran late when v(a)=5
.endc
.end
"""
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.run(deck, tmp_path, "late", ["late"])
    assert str(caught.value) == f"{tmp_path / 'late.sp'}: measure late failed"


@pytest.mark.parametrize("line", [" meas tran late when v(a)=5 failed!",
                                  "Error: measure  late  when(WHEN) : out of interval",
                                  "measure late failed", "late: TRIG out of interval"])
def test_each_form_of_a_failed_measure_names_it(line):
    found = [next(name for name in m.groups() if name) for m in ngspice._FAILED.finditer(f"x = 1\n{line}\n")]
    assert found == ["late"]


def test_a_garbled_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* garbled\nr1 a\n.control\nrun\n.endc\n.end\n", tmp_path, "garbled", ["half"])


def test_corners_of_a_missing_or_garbled_limits_file_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such limits file"):
        ngspice.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nvdd = \n')
    with pytest.raises(ngspice.SimulationError, match="cannot read its corners"):
        ngspice.corners(garbled)


def test_the_locked_corners_are_read():
    found = ngspice.corners(ROOT / "signoff/senslice.limits.toml")
    assert (found["ss"].vdd, found["ss"].temp, found["ff"].process) == (3.0, 125, "ff")


@pytest.mark.parametrize("text,ok", [("2", True), ("0", False), ("two", False)])
def test_the_worker_count(monkeypatch, text, ok):
    monkeypatch.setenv("SENSLICE_JOBS", text)
    if ok:
        assert pool.workers() == 2
    else:
        with pytest.raises(ValueError, match="SENSLICE_JOBS"):
            pool.workers()


def test_functional_on_a_missing_netlist_and_an_unknown_corner_fails(tmp_path):
    command = [sys.executable, "-m", "senslice.cli", "--build", str(tmp_path), "functional"]
    result = subprocess.run(command + ["--netlists", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "no such netlist" in result.stderr
    result = subprocess.run(command + ["--corner", "nocorner"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "unknown corner nocorner" in result.stderr
