from pathlib import Path

import pytest

from senslice.characterise import ngspice
from senslice.characterise import run as pool

ROOT = Path(__file__).resolve().parent.parent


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
