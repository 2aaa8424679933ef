import json
import re
from pathlib import Path

import numpy as np
import pytest

import second_runs
from senslice.characterise import benches, jobs, liberty, ngspice, search
from senslice.characterise import cells as described
from senslice.characterise.run import map_fresh
from senslice.characterise.session import integral

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
VDD = 3.3


def in_own_process(function, *args):
    """Run a function that opens an ngspice session in a fresh process, as the pool does."""
    return map_fresh(function, [args])[0]


def ramp(time, start, length, low, high):
    return np.clip((time - start) / length, 0, 1) * (high - low) + low


TIME = np.linspace(0, 4e-9, 4001)
CLOCK = ramp(TIME, 1e-9, 0.1e-9, 0, VDD)


@pytest.mark.parametrize("new_level", [0, 1])
def test_a_probe_where_q_never_crosses_fails(new_level):
    q = np.full_like(TIME, (1 - new_level) * VDD)
    assert search.judge_capture(TIME, CLOCK, q, VDD, 0.5e-9, 0.4e-9, new_level, 3.9e-9) == search.FAIL


def test_a_probe_where_q_crosses_and_falls_back_fails():
    # Q is back at its new rail by the window's end, so only the crossing back fails it
    q = ramp(TIME, 1.3e-9, 0.2e-9, 0, VDD) - ramp(TIME, 2.0e-9, 0.3e-9, 0, VDD) + ramp(TIME, 2.8e-9, 0.3e-9, 0, VDD)
    assert q[-1] == VDD
    assert search.judge_capture(TIME, CLOCK, q, VDD, 0.5e-9, 0.4e-9, 1, 3.9e-9) == search.FAIL
    q = ramp(TIME, 1.3e-9, 0.2e-9, 0, VDD)
    assert search.judge_capture(TIME, CLOCK, q, VDD, 0.5e-9, 0.4e-9, 1, 3.9e-9) == search.PASS


def test_the_criteria_are_those_of_the_architecture():
    # the tests below work relative to PUSHOUT and LEVEL, so their values are held here
    assert (search.PUSHOUT, search.LEVEL) == (1.10, 0.10)


def test_a_probe_just_past_the_pushout_fails_and_just_inside_passes():
    tcq = 0.3e-9
    for arrival, expected in ((1.05e-9 + (search.PUSHOUT - 0.01) * tcq, search.PASS),
                              (1.05e-9 + (search.PUSHOUT + 0.01) * tcq, search.FAIL)):
        q = ramp(TIME, arrival - 0.05e-9, 0.1e-9, 0, VDD)
        assert search.judge_capture(TIME, CLOCK, q, VDD, 0.5e-9, tcq, 1, 3.9e-9) == expected


def test_a_garbled_probe_is_an_error_not_a_verdict():
    with pytest.raises(search.SearchError):
        search.judge_capture(TIME, CLOCK, TIME[:10], VDD, 0.5e-9, 0.4e-9, 1, 3.9e-9)
    with pytest.raises(search.SearchError):
        search.judge_capture(TIME, np.zeros_like(TIME), CLOCK, VDD, 0.5e-9, 0.4e-9, 1, 3.9e-9)
    with pytest.raises(search.SearchError):
        search.judge_hold_still(TIME, TIME[:5], VDD, 0, 1e-9, 2e-9)


def test_a_held_q_that_moves_just_past_the_level_fails():
    for bump, expected in (((search.LEVEL - 0.01) * VDD, search.PASS), ((search.LEVEL + 0.01) * VDD, search.FAIL)):
        q = np.where((TIME > 2e-9) & (TIME < 2.2e-9), bump, 0.0)
        assert search.judge_hold_still(TIME, q, VDD, 0, 1e-9, 3.9e-9) == expected


TAU = 30e-12


def curve_probe(limit, margins="all", calls=None):
    """A monotonic clock-to-Q curve whose excess over Tc-q grows exponentially and reaches
    PUSHOUT x Tc-q at offset = limit, with the margin that the bench gives. margins is
    all, none (no probe gives one) or above (only probes above the limit give one, as
    where Q never crosses below it)."""
    tcq = 0.4e-9

    def probe(offset):
        if calls is not None:
            calls.append(offset)
        excess = (search.PUSHOUT - 1) * tcq * np.exp((limit - offset) / TAU)
        verdict = search.PASS if tcq + excess <= search.PUSHOUT * tcq else search.FAIL
        given = margins == "all" or margins == "above" and verdict == search.PASS
        return verdict, float(np.log((search.PUSHOUT - 1) * tcq / excess)) if given else None

    return probe


@pytest.mark.parametrize("margins", ["all", "none", "above"])
@pytest.mark.parametrize("limit,start", [(123.4e-12, 100e-12), (-57.7e-12, 60e-12), (400e-12, 0.0),
                                         (123.4e-12, 123.9e-12), (-57.7e-12, -300e-12)])
def test_the_search_finds_the_pushout_point_within_1_ps(limit, start, margins):
    found, _ = search.search(curve_probe(limit, margins), start)
    assert 0 <= found - limit <= 1e-12


def test_the_search_gives_the_margin_s_slope_at_the_limit():
    # the margin of curve_probe is (offset - limit) / TAU, so its slope is 1 / TAU
    _, slope = search.search(curve_probe(80e-12), 0.0)
    assert slope == pytest.approx(1 / TAU, rel=1e-6)
    _, slope = search.search(curve_probe(80e-12, "none"), 0.0)
    assert slope is None


def test_a_slope_from_a_search_nearby_takes_the_first_step_to_the_limit():
    calls = []
    found, _ = search.search(curve_probe(80e-12, calls=calls), 50e-12, slope=1 / TAU)
    # the first probe's margin over the slope places the limit exactly, so two probes
    # just either side of it close the bracket
    assert 0 <= found - 80e-12 <= 1e-12 and len(calls) == 3


def test_a_search_that_needs_more_probes_than_allowed_is_an_error():
    calls = []
    search.search(curve_probe(400e-12, "none", calls), 0.0)
    needed = len(calls)
    assert 0 <= search.search(curve_probe(400e-12, "none"), 0.0, probes=needed)[0] - 400e-12 <= 1e-12
    with pytest.raises(search.SearchError, match=f"no limit within {needed - 1} probes"):
        search.search(curve_probe(400e-12, "none"), 0.0, probes=needed - 1)


def test_a_verdict_that_is_neither_pass_nor_fail_is_an_error():
    with pytest.raises(search.SearchError, match="neither pass nor fail"):
        search.search(lambda offset: ("maybe", None), 0.0)


@pytest.mark.parametrize("share,sign", [(search.PUSHOUT - 0.01, 1), (search.PUSHOUT + 0.01, -1)])
def test_the_capture_margin_changes_sign_at_the_pushout_point(share, sign):
    tcq = 0.4e-9
    q = ramp(TIME, 1.05e-9 + share * tcq - 5e-12, 10e-12, 0, VDD)
    margin = search.capture_margin(TIME, CLOCK, q, VDD, 0.5e-9, tcq, 1)
    assert np.sign(margin) == sign
    # by hand: the log of the allowed excess, 0.1 tcq, over the excess
    assert margin == pytest.approx(np.log(0.1 / (share - 1)), abs=0.02)


def test_the_capture_margin_is_none_without_a_crossing_or_an_excess():
    assert search.capture_margin(TIME, CLOCK, np.zeros_like(TIME), VDD, 0.5e-9, 0.4e-9, 1) is None
    early = ramp(TIME, 1.05e-9 + 0.3e-9, 10e-12, 0, VDD)
    assert search.capture_margin(TIME, CLOCK, early, VDD, 0.5e-9, 0.4e-9, 1) is None
    with pytest.raises(search.SearchError, match="never rises"):
        search.capture_margin(TIME, np.zeros_like(TIME), early, VDD, 0.5e-9, 0.4e-9, 1)


@pytest.mark.parametrize("bump,sign", [((search.LEVEL - 0.01) * VDD, 1), ((search.LEVEL + 0.01) * VDD, -1)])
def test_the_still_margin_changes_sign_at_the_level_band(bump, sign):
    q = np.where((TIME > 2e-9) & (TIME < 2.2e-9), bump, 0.0)
    margin = search.still_margin(TIME, q, VDD, 0, 1e-9, 3.9e-9)
    assert np.sign(margin) == sign and margin == pytest.approx(np.log(search.LEVEL * VDD / bump))
    with pytest.raises(search.SearchError):
        search.still_margin(TIME, q[:10], VDD, 0, 1e-9, 3.9e-9)


def test_a_table_search_starts_where_the_points_before_place_it():
    slews = (0.05, 0.2, 1.0)
    assert benches.table_start([], [], slews, 7.0) == 7.0
    assert benches.table_start([], [1.0], slews, 7.0) == 1.0
    # along the first row, a line over the clock slew
    assert benches.table_start([], [1.0, 2.0], slews, 7.0) == pytest.approx(2.0 + 0.8 / 0.15)
    assert benches.table_start([[1.0, 2.0, 3.0]], [], slews, 7.0) == 1.0
    assert benches.table_start([[1.0, 2.0, 3.0], [2.0, 4.0, 6.0]], [], slews, 7.0) == pytest.approx(2.0 + 0.8 / 0.15)
    # inside, the sum of one function of each slew
    assert benches.table_start([[1.0, 2.0, 3.0]], [5.0], slews, 7.0) == 6.0


@pytest.mark.parametrize("order", [0, 1])
def test_liberty_takes_the_larger_hold_in_either_order(order):
    capture = [[0.10, -0.20], [0.05, 0.30]]
    still = [[0.02, -0.10], [0.40, 0.10]]
    pair = (capture, still) if order == 0 else (still, capture)
    assert liberty.larger(*pair) == [[0.10, -0.10], [0.40, 0.30]]


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("wider", ["rise", "fall"])
def test_liberty_takes_the_wider_pulse_of_either_captured_level(high, wider):
    kind = "high" if high else "low"
    found = {f"pulse_{kind}_rise": {"width": 263e-12}, f"pulse_{kind}_fall": {"width": 263e-12}}
    found[f"pulse_{kind}_{wider}"]["width"] = 314e-12
    assert liberty.pulse_width(found, high) == 314e-12


def test_liberty_refuses_a_missing_or_garbled_result(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no characterisation result"):
        jobs.load(tmp_path, "tt", "senslice_inv_1")
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / "senslice_inv_1.json").write_text('{"version": 1, "cell": "senslice_inv_1", "jobs": {')
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        jobs.load(tmp_path, "tt", "senslice_inv_1")
    (folder / "senslice_inv_1.json").write_text(json.dumps({"version": jobs.RESULT_VERSION,
                                                            "cell": "senslice_inv_1", "jobs": {"leakage": []}}))
    with pytest.raises(ngspice.SimulationError, match="no result for arc_A"):
        jobs.load(tmp_path, "tt", "senslice_inv_1")
    # a result written before the pins were taken in every state
    (folder / "senslice_inv_1.json").write_text(json.dumps({"version": 1, "cell": "senslice_inv_1",
                                                            "jobs": {"leakage": []}}))
    with pytest.raises(ngspice.SimulationError, match="not a characterisation result of senslice_inv_1"):
        jobs.load(tmp_path, "tt", "senslice_inv_1")
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty._values([[0.1, float("nan")]], 1)


def setup_against_a_dense_sweep(folder):
    corner = ngspice.corners(ROOT / "signoff/senslice.limits.toml")["tt"]
    cell = "senslice_tgff_1"
    bench = benches._ConstraintBench(cell, corner, EXTRACTED / f"{cell}.spice", folder, "setup", True)
    bench.point(0.05e-9, 0.05e-9)
    found, _ = search.search(bench.probe, benches.SETUP_GUESS_S)
    # clock-to-Q on 2 ps steps around the answer, and where it crosses PUSHOUT x Tc-q
    offsets, delays = [], []
    for offset in np.arange(found - 20e-12, found + 21e-12, 2e-12):
        time, clock, q, stop = bench.run(offset)
        edge = search.crossing(time, clock, VDD / 2, True, bench.edge - 1e-12)
        arrive = search.crossing(time, q, VDD / 2, True, edge)
        offsets.append(offset)
        delays.append(np.inf if arrive is None else arrive - edge)
    target = search.PUSHOUT * bench.tcq
    for (o0, d0), (o1, d1) in zip(zip(offsets, delays), zip(offsets[1:], delays[1:])):
        if d0 > target >= d1:
            swept = o0 + (o1 - o0) * (d0 - target) / (d0 - d1) if np.isfinite(d0) else o1
            return found, swept
    return found, None


def test_the_bisected_setup_agrees_with_a_dense_sweep(tmp_path):
    found, swept = in_own_process(setup_against_a_dense_sweep, tmp_path)
    assert swept is not None and abs(found - swept) <= 3e-12


def _liberty_arc(cell, output, related, kind, lib=ROOT / "build/lib/senslice_tt.lib"):
    from senslice.views import verilog
    library = verilog.read_liberty(lib)
    for group in verilog._pin(verilog._cell(library, cell), output)["groups"]:
        if group["kind"] == kind and group["attributes"].get("related_pin") == related:
            return {g["kind"]: verilog.table(group, g["kind"]) for g in group["groups"]}
    raise AssertionError(f"{cell} has no {kind} of {output} related to {related}")


@pytest.mark.parametrize("cell", ["senslice_tgff_1", "senslice_csff_1"])
def test_clock_to_q_agrees_with_a_separately_written_bench(cell):
    tables = _liberty_arc(cell, "Q", "CK", "timing")
    slew, load = described.SLEWS_NS.index(0.2), described.LOADS_PF.index(0.01)
    rise, fall = tables["cell_rise"][slew][load] * 1e-9, tables["cell_fall"][slew][load] * 1e-9
    bench_rise, bench_fall = second_runs.clock_to_q(cell, transition_ns=0.2, load_ff=10)
    assert abs(rise - bench_rise) <= 0.01 * bench_rise and abs(fall - bench_fall) <= 0.01 * bench_fall
    if cell == "senslice_tgff_1":
        # the TGFF's edges differ by far more than the tolerance, so a swap would show
        assert abs(bench_rise - bench_fall) > 0.1 * bench_rise


def _liberty_setup(cell, d_rises):
    """The tt Liberty's setup of one D edge at 0.2 ns data and clock transitions, in s."""
    from senslice.views import verilog
    library = verilog.read_liberty(ROOT / "build/lib/senslice_tt.lib")
    data = verilog._pin(verilog._cell(library, cell), "D")
    limits = {timing["attributes"]["timing_type"]: timing for timing in verilog._timings(data)}
    point = described.CONSTRAINT_SLEWS_NS.index(0.2)
    table = verilog.table(limits["setup_rising"], "rise_constraint" if d_rises else "fall_constraint")
    return table[point][point] * 1e-9


@pytest.mark.parametrize("d_rises", [True, False])
@pytest.mark.parametrize("cell", ["senslice_tgff_1", "senslice_csff_1"])
def test_the_setup_agrees_within_2_ps_with_a_bench_that_clocks_the_state(cell, d_rises):
    setup = _liberty_setup(cell, d_rises)
    assert second_runs.captures_within_pushout(cell, d_rises, setup + 2e-12)
    assert not second_runs.captures_within_pushout(cell, d_rises, setup - 2e-12)


def test_an_inverter_edge_energy_agrees_with_a_separate_integration():
    tables = _liberty_arc("senslice_inv_1", "Y", "A", "internal_power")
    slew, load = described.SLEWS_NS.index(0.05), described.LOADS_PF.index(0.002)
    rise, fall = tables["rise_power"][slew][load] * 1e-12, tables["fall_power"][slew][load] * 1e-12
    bench_rise, bench_fall = second_runs.inverter_edge_energy(transition_ns=0.05, load_ff=2)
    assert abs(rise - bench_rise) <= 0.03 * abs(bench_rise)
    assert abs(fall - bench_fall) <= 0.03 * abs(bench_fall)
    # a swapped edge or a doubled energy lies far outside 3 %
    assert abs(bench_rise - bench_fall) > 0.5 * abs(bench_rise)


# A synthetic supply current for the energy window from 0 to 8 ns draws STATIC_A throughout,
# PULSE_C over the edge's first ns, and a step more or less in the ns before the window's
# last one, which is the drift that the settled check reads.
WINDOW = (0.0, 8e-9)
ENERGY_TIME = np.linspace(-1e-9, 10e-9, 11001)
STATIC_A = 2e-6
PULSE_C = 30e-15


def supply_of(step_a, pulse_c=PULSE_C):
    """The branch current of VDD, negative where it gives current, with each segment's
    ramps of 1 ps inside the segment."""
    pulse = (ramp(ENERGY_TIME, 1e-9, 1e-12, 0, 1) - ramp(ENERGY_TIME, 2e-9 - 1e-12, 1e-12, 0, 1)) * pulse_c / 1e-9
    late = (ramp(ENERGY_TIME, 6e-9, 1e-12, 0, 1) - ramp(ENERGY_TIME, 7e-9 - 1e-12, 1e-12, 0, 1)) * step_a
    return -(STATIC_A + pulse + late)


def step_for(share, sign, pulse_c=PULSE_C):
    """The step whose drift over the window is share of the window's energy, which the
    step itself raises or lowers by VDD step 1 ns."""
    length = WINDOW[1] - WINDOW[0]
    return sign * share * VDD * pulse_c / (VDD * (length - sign * share * 1e-9))


def energy_of(current, window=WINDOW):
    return benches._energy(ENERGY_TIME, current, VDD, *window, "synthetic")


def test_a_settled_window_reads_the_edge_less_its_static_share():
    assert energy_of(supply_of(0.0)) == pytest.approx(VDD * PULSE_C, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, settled", [(0.99 * benches.SETTLED_SHARE, True),
                                            (1.01 * benches.SETTLED_SHARE, False)])
def test_a_current_just_past_the_settled_share_fails_in_either_direction(share, settled, sign):
    current = supply_of(step_for(share, sign))
    if settled:
        assert energy_of(current) == pytest.approx(VDD * (PULSE_C + step_for(share, sign) * 1e-9), rel=1e-3)
    else:
        with pytest.raises(ngspice.SimulationError, match="has not settled"):
            energy_of(current)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, settled", [(0.99, True), (1.01, False)])
def test_a_small_edge_is_held_to_the_floor_in_either_direction(scale, settled, sign):
    # no edge: the step alone, whose drift over the window is scale times the floor
    step = sign * scale * benches.SETTLED_FLOOR_J / (VDD * (WINDOW[1] - WINDOW[0]))
    current = supply_of(step, pulse_c=0.0)
    if settled:
        assert abs(energy_of(current)) < benches.SETTLED_FLOOR_J
    else:
        with pytest.raises(ngspice.SimulationError, match="has not settled"):
            energy_of(current)


def test_a_window_too_short_for_two_static_reads_or_a_garbled_current_fails():
    with pytest.raises(ngspice.SimulationError, match="too short"):
        energy_of(supply_of(0.0), (0.0, 1.9e-9))
    garbled = supply_of(0.0)
    garbled[7500] = np.nan
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        energy_of(garbled)
    with pytest.raises(ngspice.SimulationError, match="outside the run"):
        energy_of(supply_of(0.0), (0.0, 11e-9))


def settled_leakage_at(cell, states, after_s, folder):
    corner = ngspice.corners(ROOT / "signoff/senslice.limits.toml")["tt"]
    return benches.settled_leakage(cell, corner, EXTRACTED / f"{cell}.spice", folder, after_s, states)


# CK parked high after a capture of a 1: the CSFF's CS floats between the rails
FLOATING = [{"CK": 1, "D": 0, "Q": 1}, {"CK": 1, "D": 1, "Q": 1}]


def test_the_floating_state_reads_alike_100_and_200_us_after_the_last_edge(tmp_path):
    found = in_own_process(settled_leakage_at, "senslice_csff_1", FLOATING, (100e-6, 200e-6), tmp_path)
    for state, (early, late) in found:
        # microwatts, not the picowatts of a state held by its devices
        assert late > 1e-6, state
        assert abs(early - late) <= 0.05 * late, state


def _stored_leakage(cell, state):
    found = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())["jobs"]["leakage"]
    return dict((tuple(sorted(s.items())), watts) for s, watts in found)[tuple(sorted(state.items()))]


@pytest.mark.parametrize("cell", ["senslice_tgff_1", "senslice_csff_1"])
def test_leakage_agrees_with_a_separately_written_run(cell):
    state = {"CK": 1, "D": 0, "Q": 1}
    stored = _stored_leakage(cell, state)
    bench = second_runs.held_leakage(cell, state["CK"], state["D"], state["Q"])
    assert abs(stored - bench) <= 0.03 * bench


def leakage_of(netlist, folder):
    corner = ngspice.corners(ROOT / "signoff/senslice.limits.toml")["tt"]
    try:
        benches.leakage("senslice_csff_1", corner, netlist, folder)
    except ngspice.SimulationError as error:
        return str(error)
    return None


def test_leakage_of_a_missing_or_garbled_netlist_fails(tmp_path):
    assert "no such netlist" in leakage_of(tmp_path / "missing.spice", tmp_path / "missing")
    other = tmp_path / "other.spice"
    other.write_text((ROOT / "tests/cases/garbled.spice").read_text())
    assert "no subcircuit senslice_csff_1" in leakage_of(other, tmp_path / "other")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt senslice_csff_1 D CK Q VDD VSS\nXMN Q D VSS sg13_hv_nmos w=0.6u l=0.45u\n"
                       ".ends senslice_csff_1\n")
    assert "ngspice failed" in in_own_process(leakage_of, garbled, tmp_path / "garbled")


def test_leakage_of_a_flip_flop_that_never_captures_fails(tmp_path):
    netlist = tmp_path / "never_captures.spice"
    words = [f"{flop}_delay_{edge}=0.5n" for flop in ("csff", "tgff") for edge in ("rise", "fall")]
    words += ["csff_high=0", "csff_low=0", "tgff_high=1", "tgff_low=0"]
    netlist.write_text(f".param {' '.join(words)}\n" + (ROOT / "tests/cases/ideal_flip_flops.spice").read_text())
    message = in_own_process(leakage_of, netlist, tmp_path / "run")
    assert message is not None and "did not hold 1" in message


def first_point_of(netlist, folder):
    """The Tc-q run of a setup search for a falling D, whose preamble must store a 1."""
    corner = ngspice.corners(ROOT / "signoff/senslice.limits.toml")["tt"]
    bench = benches._ConstraintBench("senslice_csff_1", corner, netlist, folder, "setup", False)
    try:
        bench.point(0.2e-9, 0.2e-9)
    except ngspice.SimulationError as error:
        return str(error)
    return None


@pytest.mark.parametrize("high, stored", [(0.89, False), (0.91, True)])
def test_a_preamble_that_leaves_q_just_outside_its_level_band_stops_the_run(tmp_path, high, stored):
    netlist = tmp_path / "weak_one.spice"
    words = [f"{flop}_delay_{edge}=0.5n" for flop in ("csff", "tgff") for edge in ("rise", "fall")]
    words += [f"csff_high={high}", "csff_low=0", "tgff_high=1", "tgff_low=0"]
    netlist.write_text(f".param {' '.join(words)}\n" + (ROOT / "tests/cases/ideal_flip_flops.spice").read_text())
    message = in_own_process(first_point_of, netlist, tmp_path / "run")
    if stored:
        assert message is None
    else:
        assert message is not None and "the preamble cycle left Q" in message


def test_the_verilog_specify_comes_from_the_liberty_middle_entries():
    from senslice.views import verilog
    library = verilog.read_liberty(ROOT / "lib/senslice_tt.lib")
    cell = verilog._cell(library, "senslice_tgff_1")
    arc = verilog._timings(verilog._pin(cell, "Q"))[0]
    rise = verilog.table(arc, "cell_rise")[2][2]
    text = verilog.model("senslice_tgff_1", library, "senslice_tt.lib")
    assert f"(posedge CK => (Q +: D)) = ({rise:.4g}," in text and "$setuphold(posedge CK, D," in text


def test_a_garbled_or_missing_liberty_fails(tmp_path):
    from senslice.views import verilog
    with pytest.raises(verilog.VerilogError, match="no such Liberty file"):
        verilog.read_liberty(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (a) {\n    area : 1;\n")
    with pytest.raises(verilog.VerilogError, match="ends inside a group"):
        verilog.read_liberty(garbled)
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        liberty.areas_from_lef(tmp_path, ["senslice_inv_1"])


@pytest.mark.parametrize("end,expected", [(0.89 * VDD, search.FAIL), (0.91 * VDD, search.PASS)])
def test_a_capture_that_ends_just_outside_and_inside_its_rail(end, expected):
    q = ramp(TIME, 1.3e-9, 0.2e-9, 0, end)
    assert search.judge_capture(TIME, CLOCK, q, VDD, 0.5e-9, 0.4e-9, 1, 3.9e-9) == expected


def _set_middle(timing, kind, value):
    group = [g for g in timing["groups"] if g["kind"] == kind][0]
    rows = [row.split(",") for row in group["attributes"]["values"][0]]
    rows[len(rows) // 2][len(rows[0]) // 2] = f"{value:g}"
    group["attributes"]["values"][0] = [", ".join(row) for row in rows]


@pytest.mark.parametrize("larger", ["rise_constraint", "fall_constraint"])
def test_the_verilog_setuphold_takes_the_larger_of_rise_and_fall(larger):
    from senslice.views import verilog
    library = verilog.read_liberty(ROOT / "lib/senslice_tt.lib")
    cell = verilog._cell(library, "senslice_tgff_1")
    limits = {t["attributes"]["timing_type"]: t for t in verilog._timings(verilog._pin(cell, "D"))}
    smaller = "fall_constraint" if larger == "rise_constraint" else "rise_constraint"
    _set_middle(limits["setup_rising"], larger, 0.123)
    _set_middle(limits["setup_rising"], smaller, 0.045)
    _set_middle(limits["hold_rising"], larger, 0.031)
    _set_middle(limits["hold_rising"], smaller, -0.067)
    text = verilog.model("senslice_tgff_1", library, "senslice_tt.lib")
    assert "$setuphold(posedge CK, D, 0.123, 0.031);" in text


def whole_runs_and_one_stopped_at_half_way(folder):
    deck = "* a ramp into a resistor\nv1 a 0 pwl(0 0 2n 2)\nr1 a 0 1k\n"
    session = benches.Session(deck, folder)
    # stop times that six digits would round up and down, read to their very end
    ends = []
    for stop_ns in (1.23456789, 1.234564):
        time = session.tran(10, stop_ns, 10)
        ends.append((time[-1], integral(time, session.vector("v(a)"), 0, stop_ns * 1e-9)))
    # a breakpoint halts the transient at about 1 ns with no error line
    session.command("stop when v(a) > 1")
    try:
        session.tran(10, 2, 10)
    except ngspice.SimulationError as error:
        return ends, str(error)
    return ends, None


def test_a_transient_ends_at_its_stop_time_or_fails(tmp_path):
    ends, message = in_own_process(whole_runs_and_one_stopped_at_half_way, tmp_path)
    for (end, area), stop in zip(ends, (1.23456789e-9, 1.234564e-9)):
        assert stop <= end <= stop + 1.001e-15
        # a ramp of 1 V/ns from 0: the area up to the stop is half its square
        assert area == pytest.approx(0.5 * stop * stop * 1e9, rel=1e-6, abs=0)
    assert message is not None and "short of its stop time of 2 ns" in message


def test_the_settled_leakage_of_a_state_whose_stop_six_digits_round_down(tmp_path):
    # the last edge of the TGFF's single state CK=1, D=1, Q=1 ends at 6.1667 ns, and
    # 100 us on the stop of 100006.1667 ns has six digits of 100006
    state = {"CK": 1, "D": 1, "Q": 1}
    found = in_own_process(settled_leakage_at, "senslice_tgff_1", [state], (100e-6,), tmp_path)
    assert [found_state for found_state, _ in found] == [state]
    assert 0 < found[0][1][0] < 1e-9


@pytest.mark.parametrize("start,stop", [(-0.1e-9, 1e-9), (1e-9, 4.1e-9), (2e-9, 1e-9)])
def test_an_integral_outside_the_run_fails(start, stop):
    with pytest.raises(ngspice.SimulationError, match="outside the run"):
        integral(TIME, CLOCK, start, stop)
    assert integral(TIME, np.ones_like(TIME), 1e-9, 4e-9) == pytest.approx(3e-9)


@pytest.mark.parametrize("time,wave", [(TIME[:1], CLOCK[:1]), (TIME, CLOCK[:-1])])
def test_an_integral_over_empty_or_unequal_waveforms_fails(time, wave):
    with pytest.raises(ngspice.SimulationError, match="empty or unequal"):
        integral(time, wave, 0.0, 0.0)


SINGLE_VALUES = [("pins", "CK", "capacitance", "rise"), ("pins", "D", "capacitance", "fall"),
                 ("pins", "D", "states", 5, "capacitance"), ("pins", "CK", "states", 0, "capacitance"),
                 ("pins", "CK", "fall_energy"), ("pins", "D", "rise_energy"), ("pulse_high_rise", "width"),
                 ("pulse_high_fall", "width"), ("pulse_low_rise", "width"), ("pulse_low_fall", "width"),
                 ("leakage", 3, 1)]


@pytest.mark.parametrize("path", SINGLE_VALUES, ids=["-".join(map(str, p)) for p in SINGLE_VALUES])
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "garbled"])
def test_liberty_refuses_a_single_value_that_is_no_number(tmp_path, path, bad):
    cell = "senslice_tgff_1"
    data = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{cell}.json").write_text(json.dumps(data))
    assert "cell (senslice_tgff_1)" in liberty.library("tt", [cell], {cell: 91.93}, tmp_path)
    place = data["jobs"]
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = bad
    (folder / f"{cell}.json").write_text(json.dumps(data))
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.library("tt", [cell], {cell: 91.93}, tmp_path)


def liberty_of(tmp_path, cell, data):
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps(data))
    return liberty.library("tt", [cell], {cell: 91.93}, tmp_path)


def d_pin(text):
    return text[text.index("pin (D)"):text.index("timing ()", text.index("pin (D)"))]


@pytest.mark.parametrize("first_is_greatest", [True, False])
def test_the_d_capacitance_range_spans_every_state_in_either_order(tmp_path, first_is_greatest):
    cell = "senslice_csff_1"
    data = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())
    states = data["jobs"]["pins"]["D"]["states"]
    for state in states:
        state["capacitance"] = 5e-15
    rises = [state for state in states if state["edge"] == "rise"]
    falls = [state for state in states if state["edge"] == "fall"]
    # the least and greatest of each edge at the two ends of the walk, in either order
    for group, (least, greatest) in ((rises, (1.2e-15, 11.3e-15)), (falls, (1.25e-15, 12.8e-15))):
        first, last = (greatest, least) if first_is_greatest else (least, greatest)
        group[0]["capacitance"], group[-1]["capacitance"] = first, last
    pin = d_pin(liberty_of(tmp_path, cell, data))
    assert "rise_capacitance_range (0.0012, 0.0113);" in pin
    assert "fall_capacitance_range (0.00125, 0.0128);" in pin
    # the nominal figure stays that of the first D edges with CK low
    nominal = data["jobs"]["pins"]["D"]["capacitance"]
    assert f"rise_capacitance : {nominal['rise'] * 1e12:.6g};" in pin


def _without(data, pin, drop):
    data["jobs"]["pins"][pin]["states"] = [state for state in data["jobs"]["pins"][pin]["states"]
                                          if not drop(state)]
    return data


@pytest.mark.parametrize("case,message", [
    ("no states", "no capacitance of D by state"),
    ("no CK-high state", "no capacitance of D in the state D fall, CK=1, Q=0, capture=False, moved=True"),
    ("no first fall after a capture", "no capacitance of D in the state D fall, CK=0, Q=1, capture=True, "
                                      "moved=False"),
    ("a state the walk does not reach", "a capacitance of D in the state D rise, CK=0, Q=1, capture=False, "
                                        "moved=False, which the pin run does not reach"),
    ("a state without its levels", "a state of D without its levels"),
    ("no CK state", "no capacitance of CK in the state CK fall, D=0, Q=0, capture=False")])
def test_liberty_refuses_a_flip_flop_without_a_pin_s_capacitance_in_every_state(tmp_path, case, message):
    cell = "senslice_csff_1"
    data = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())
    pins = data["jobs"]["pins"]
    if case == "no states":
        del pins["D"]["states"]
    elif case == "no CK-high state":
        _without(data, "D", lambda state: state["CK"] == 1 and state["edge"] == "fall" and not state["Q"])
    elif case == "no first fall after a capture":
        _without(data, "D", lambda state: not state["CK"] and state["capture"] and not state["moved"]
                 and state["Q"])
    elif case == "a state the walk does not reach":
        # D rising as its first edge after CK rose on a 1 cannot happen: D equals Q then
        pins["D"]["states"].append({"edge": "rise", "CK": 0, "D": 0, "Q": 1, "capture": False, "moved": False,
                                    "capacitance": 1e-15})
    elif case == "a state without its levels":
        del pins["D"]["states"][3]["Q"]
    else:
        _without(data, "CK", lambda state: state["edge"] == "fall" and not state["D"] and not state["Q"]
                 and not state["capture"])
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty_of(tmp_path, cell, data)


def test_the_pin_walk_meets_every_state_and_keeps_the_energy_steps_first():
    walk = described.pin_walk()
    assert {label for _, label in walk} == described.pin_states()
    assert tuple(pin for pin, _ in walk[:8]) == described.PIN_WALK_LEAD
    # D and CK each move in every level of the other and of Q, CK falls after an edge
    # that captured and after one that did not, and D moves first after both
    assert len(described.pin_states()) == 36
    assert walk[2][1] == ("D", "rise", ("CK", 0), ("Q", 0), ("capture", False), ("moved", False))
    assert walk[5][1] == ("D", "rise", ("CK", 1), ("Q", 0), ("capture", False), ("moved", False))


@pytest.mark.parametrize("pin,state", [
    ("D", {"CK": 0, "D": 1, "Q": 0, "capture": True, "moved": True}),
    ("CK", {"CK": 0, "D": 1, "Q": 0, "capture": False, "moved": True}),
    ("CK", {"CK": 1, "D": 0, "Q": 1, "capture": True, "moved": True})])
def test_a_pin_step_follows_the_flip_flop(pin, state):
    after, label = described.pin_step(state, pin)
    if pin == "D":
        assert after == dict(state, D=0, moved=True)
        assert label == ("D", "fall", ("CK", 0), ("Q", 0), ("capture", True), ("moved", True))
    elif not state["CK"]:
        # a rising edge with D unlike Q captures D
        assert after == {"CK": 1, "D": 1, "Q": 1, "capture": True, "moved": False}
        assert label == ("CK", "rise", ("D", 1), ("Q", 0))
    else:
        assert after == dict(state, CK=0)
        assert label == ("CK", "fall", ("D", 0), ("Q", 1), ("capture", True))


def pins_of(netlist, folder):
    """The pin run on a netlist, or the text of the error that stopped it."""
    corner = ngspice.corners(ROOT / "signoff/senslice.limits.toml")["tt"]
    try:
        benches.flip_flop_pins("senslice_csff_1", corner, netlist, folder)
    except ngspice.SimulationError as error:
        return str(error)
    return None


@pytest.mark.parametrize("high, message", [(0.91, None), (0.89, "not at 3.3 V")])
def test_a_pin_run_whose_capture_ends_just_outside_its_level_band_stops(tmp_path, high, message):
    netlist = tmp_path / "weak_one.spice"
    words = [f"{flop}_delay_{edge}=0.5n" for flop in ("csff", "tgff") for edge in ("rise", "fall")]
    words += [f"csff_high={high}", "csff_low=0", "tgff_high=1", "tgff_low=0"]
    netlist.write_text(f".param {' '.join(words)}\n" + (ROOT / "tests/cases/ideal_flip_flops.spice").read_text())
    found = in_own_process(pins_of, netlist, tmp_path / "run")
    if message is None:
        assert found is None
    else:
        assert found is not None and message in found


def test_a_pin_run_on_a_transparent_flip_flop_stops(tmp_path):
    found = in_own_process(pins_of, ROOT / "tests/cases/transparent_flip_flops.spice", tmp_path / "run")
    assert found is not None and "Q left 0" in found


def _liberty_d_ranges(cell, corner_name="tt"):
    """The rise and fall capacitance ranges of D in a built Liberty, in F."""
    text = (ROOT / f"build/lib/senslice_{corner_name}.lib").read_text()
    pin = d_pin(text[text.index(f"cell ({cell})"):])
    found = {}
    for edge in ("rise", "fall"):
        low, high = re.search(rf"{edge}_capacitance_range \(([^,]+), ([^)]+)\);", pin).groups()
        found[edge] = (float(low) * 1e-12, float(high) * 1e-12)
    return found


def test_both_ends_of_the_csff_d_ranges_agree_with_a_second_run():
    ranges = _liberty_d_ranges("senslice_csff_1")
    bench = second_runs.d_capacitance("senslice_csff_1")
    # the greatest with CK low and Q = 1, at D's first fall after the capture or at a later rise
    assert ranges["fall"][1] == pytest.approx(bench["low_first_fall"], rel=0.03, abs=0)
    assert ranges["rise"][1] == pytest.approx(bench["low_later_rise"], rel=0.03, abs=0)
    # the least with CK high and the master's pass gate closed
    assert ranges["fall"][0] == pytest.approx(bench["high_fall"], rel=0.03, abs=0)
    assert ranges["rise"][0] == pytest.approx(bench["high_rise"], rel=0.03, abs=0)
    # the first fall after a capture lies far outside 3 % of the later edges
    assert bench["low_first_fall"] > 1.1 * bench["low_later_rise"]


def test_the_nand2_input_range_spans_both_levels_of_the_other_input(tmp_path):
    cell = "senslice_nand2_1"
    data = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())
    states = data["jobs"]["arc_A"]["capacitance_states"]
    assert [state["sides"] for state in states] == [{"B": 1}, {"B": 0}]
    for order in ((5.5e-15, 3.3e-15), (3.3e-15, 5.5e-15)):
        for state, value in zip(states, order):
            state["rise"], state["fall"] = value, value + 0.1e-15
        text = liberty_of(tmp_path, cell, data)
        pin = text[text.index("pin (A)"):text.index("pin (B)")]
        assert "rise_capacitance_range (0.0033, 0.0055);" in pin
        assert "fall_capacitance_range (0.0034, 0.0056);" in pin
    del states[1]
    with pytest.raises(liberty.LibertyError, match="not given once at each level of the other inputs"):
        liberty_of(tmp_path, cell, data)


def test_an_inverter_input_has_one_state_and_no_range():
    text = (ROOT / "build/lib/senslice_tt.lib").read_text()
    cell = text[text.index("cell (senslice_inv_1)"):]
    assert "capacitance_range" not in cell[:cell.index("pin (Y)")]


def test_liberty_refuses_an_input_capacitance_of_a_gate_that_is_no_number(tmp_path):
    cell = "senslice_nand2_1"
    data = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())
    data["jobs"]["arc_B"]["capacitance"]["rise"] = float("nan")
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{cell}.json").write_text(json.dumps(data))
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.library("tt", [cell], {cell: 10.0}, tmp_path)


def _add(first, second, *given):
    return first + second + sum(given)


def _fail_on(value, *given):
    if value == 2:
        raise ValueError("job 2 fails")
    return value


def test_a_job_that_needs_another_s_result_gets_it():
    from senslice.characterise.run import map_fresh_after
    assert map_fresh_after(_add, [(1, 2), (10, 20), (100, 200)], [None, 0, 1]) == [3, 33, 333]
    assert map_fresh_after(_add, [(1, 2), (10, 20), (100, 200)], [2, None, None]) == [303, 30, 300]


@pytest.mark.parametrize("needs", [[None, 5], [None, 1], [1, 0], [None]])
def test_needs_outside_the_list_on_itself_or_in_a_circle_are_refused(needs):
    from senslice.characterise.run import map_fresh_after
    with pytest.raises(ValueError):
        map_fresh_after(_add, [(1, 2), (3, 4)], needs)


def test_the_first_failing_job_stops_the_rest():
    from senslice.characterise.run import map_fresh_after
    with pytest.raises(ValueError, match="job 2 fails"):
        map_fresh_after(_fail_on, [(1,), (2,), (3,)], [None, None, 1])


def test_a_search_at_another_corner_starts_from_the_reference_and_the_differences():
    slews = (0.05, 0.2, 1.0)
    reference = [[100.0, 120.0, 200.0], [150.0, 170.0, 260.0], [300.0, 330.0, 450.0]]
    # the first point scales the reference's by the ratio of the Tc-q
    assert benches.reference_start([], [], slews, reference, 1.5) == 150.0
    assert benches.reference_start([], [160.0], slews, reference, 1.5) == 180.0
    # inside, the reference plus the differences extended as a table
    assert benches.reference_start([[160.0, 185.0, 300.0]], [220.0], slews, reference, 1.5) == 245.0
