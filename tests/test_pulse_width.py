import math
from pathlib import Path

import numpy as np
import pytest

import second_runs
from senslice.characterise import cells as described
from senslice.characterise import ngspice
from senslice.characterise.search import PUSHOUT
from senslice.views import verilog

ROOT = Path(__file__).resolve().parent.parent
CORNERS = tuple(ngspice.corners(ROOT / "signoff/senslice.limits.toml"))
VDD = 3.3


def published_width(lib, cell, high):
    """A flip-flop's min_pulse_width_high or min_pulse_width_low on CK, in s."""
    library = verilog.read_liberty(lib)
    if library["attributes"].get("time_unit") != "1ns":
        raise verilog.VerilogError(f"{lib}: time_unit is {library['attributes'].get('time_unit')!r}, not 1ns")
    attribute = f"min_pulse_width_{'high' if high else 'low'}"
    text = verilog._pin(verilog._cell(library, cell), "CK")["attributes"].get(attribute)
    if text is None:
        raise verilog.VerilogError(f"{lib}: {cell} has no {attribute} on CK")
    try:
        value = float(text)
    except ValueError:
        raise verilog.VerilogError(f"{lib}: {cell} {attribute} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise verilog.VerilogError(f"{lib}: {cell} {attribute} is {text!r}, not a width")
    return value * 1e-9


CASES = [(cell, corner, high) for cell in described.FLIP_FLOPS for corner in CORNERS for high in (True, False)]
IDS = [f"{cell}-{corner}-{'high' if high else 'low'}" for cell, corner, high in CASES]
# A pulse this much narrower than the published width must lose a capture or push its
# clock-to-Q past PUSHOUT x that of a pulse of SETTLED_S, the criterion of the search.
SHORTER_S = 5e-12
SETTLED_S = 2e-9


@pytest.mark.parametrize("cell, corner, high", CASES, ids=IDS)
def test_a_pulse_of_the_published_width_captures_either_level(cell, corner, high):
    width = published_width(ROOT / f"lib/senslice_{corner}.lib", cell, high)
    delays = second_runs.pulse_captures(cell, high, width, corner_name=corner)
    lost = [level for level, delay in enumerate(delays) if delay is None]
    assert not lost, f"a {'high' if high else 'low'} pulse of {width * 1e12:.1f} ps loses a capture of {lost}"


SHORT_CASES = [(cell, high) for cell in described.FLIP_FLOPS for high in (True, False)]


@pytest.mark.parametrize("cell, high", SHORT_CASES,
                         ids=[f"{cell}-{'high' if high else 'low'}" for cell, high in SHORT_CASES])
def test_a_pulse_just_short_of_the_published_width_fails_a_capture_at_tt(cell, high):
    width = published_width(ROOT / "lib/senslice_tt.lib", cell, high) - SHORTER_S
    settled = second_runs.pulse_captures(cell, high, SETTLED_S)
    assert None not in settled
    short = second_runs.pulse_captures(cell, high, width)
    assert any(delay is None or delay > PUSHOUT * tcq for delay, tcq in zip(short, settled)), (short, settled)


# A lost capture alone is not the search's criterion. Where the pushout sets the width, both
# levels still capture 5 ps short of it: the CSFF's low pulse at tt, ss and ff and the TGFF's
# high pulse at ss, in a run outside the tests. The case at tt is a listed miss.
PUSHED_OUT = "the pushout sets the CSFF's low pulse width, and 5 ps short of it both levels still capture"
LOSS_CASES = [pytest.param(cell, high, marks=pytest.mark.xfail(strict=True, reason=PUSHED_OUT))
              if (cell, high) == ("senslice_csff_1", False) else (cell, high) for cell, high in SHORT_CASES]


@pytest.mark.parametrize("cell, high", LOSS_CASES,
                         ids=[f"{cell}-{'high' if high else 'low'}" for cell, high in SHORT_CASES])
def test_a_pulse_just_short_of_the_published_width_loses_a_capture_at_tt(cell, high):
    width = published_width(ROOT / "lib/senslice_tt.lib", cell, high) - SHORTER_S
    assert None in second_runs.pulse_captures(cell, high, width)


@pytest.mark.parametrize("width_ns", [0.3, 0.1])
@pytest.mark.parametrize("high", [True, False])
def test_the_drawn_pulse_is_its_width_wide_from_50_to_50(high, width_ns):
    ramp = 0.1 / 0.6
    points = second_runs.pulse_points(high, width_ns, ramp, VDD)
    time = np.linspace(0, points[-1][0] + 1, 200001)
    clock = np.interp(time, *zip(*points))
    start = second_runs.PULSE_START_NS[high]
    first = second_runs._first_crossing(time, clock, VDD / 2, high, start - 0.01)
    second = second_runs._first_crossing(time, clock, VDD / 2, not high, first)
    assert first == pytest.approx(start + ramp / 2, abs=1e-4)
    assert second - first == pytest.approx(width_ns, abs=1e-4)
    # a pulse narrower than its ramp turns back at width / ramp of the swing
    after = clock[time > start]
    peak = after.max() if high else VDD - after.min()
    assert peak == pytest.approx(VDD * min(width_ns / ramp, 1.0), rel=1e-6)


TIME = np.linspace(0, 4e-9, 4001)
CLOCK = np.clip((TIME - 1e-9) / 0.1e-9, 0, 1) * VDD


def edge(start, low, high):
    return np.clip((TIME - start) / 0.1e-9, 0, 1) * (high - low) + low


@pytest.mark.parametrize("new", [0, 1])
@pytest.mark.parametrize("end, captured", [(0.09, True), (0.11, False)])
def test_a_capture_that_ends_just_inside_or_outside_its_level_band(new, end, captured):
    rail, other = new * VDD, (1 - new) * VDD
    q = edge(1.4e-9, other, rail + (other - rail) * end)
    delay = second_runs.capture_of(TIME, CLOCK, q, VDD, new, 0.5e-9)
    assert (delay is not None) == captured
    if captured:
        assert delay == pytest.approx(0.4e-9 + 0.1e-9 * 0.5 / (1 - end) - 0.05e-9, abs=2e-12)


@pytest.mark.parametrize("new", [0, 1])
def test_a_q_that_crosses_back_or_never_crosses_is_no_capture(new):
    rail, other = new * VDD, (1 - new) * VDD
    back = edge(1.4e-9, other, rail) - edge(2.0e-9, 0, rail - other) + edge(3.0e-9, 0, rail - other)
    assert abs(back[-1] - rail) < 1e-9
    assert second_runs.capture_of(TIME, CLOCK, back, VDD, new, 0.5e-9) is None
    assert second_runs.capture_of(TIME, CLOCK, np.full_like(TIME, other), VDD, new, 0.5e-9) is None
    # the other level's capture is not this one
    assert second_runs.capture_of(TIME, CLOCK, edge(1.4e-9, rail, other), VDD, new, 0.5e-9) is None


def test_a_run_without_a_rising_clock_fails():
    with pytest.raises(ngspice.SimulationError, match="does not rise in the measured window"):
        second_runs.capture_of(TIME, np.zeros_like(TIME), CLOCK, VDD, 1, 0.5e-9)


def liberty_with(tmp_path, old, new):
    text = (ROOT / "lib/senslice_tt.lib").read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_the_width_is_read_from_the_flip_flop_s_own_ck_pin():
    lib = ROOT / "lib/senslice_tt.lib"
    widths = {(cell, high): published_width(lib, cell, high) for cell in described.FLIP_FLOPS for high in (True, False)}
    assert len(set(widths.values())) == 4 and all(100e-12 < width < 1e-9 for width in widths.values())


@pytest.mark.parametrize("old, new, message", [
    ("min_pulse_width_low :", "min_pulse_width_lo :", "no min_pulse_width_low"),
    ("min_pulse_width_low : 0.", "min_pulse_width_low : x0.", "not a number"),
    ("min_pulse_width_low : 0.", "min_pulse_width_low : -0.", "not a width"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "not 1ns"),
    ("cell (senslice_tgff_1) {", "cell (senslice_tgff_1) {{", "cannot read")])
def test_a_missing_or_garbled_width_fails(tmp_path, old, new, message):
    with pytest.raises(verilog.VerilogError, match=message):
        published_width(liberty_with(tmp_path, old, new), "senslice_tgff_1", False)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no such Liberty file"):
        published_width(tmp_path / "none.lib", "senslice_tgff_1", True)
