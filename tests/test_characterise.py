import json
from pathlib import Path

import numpy as np
import pytest

import second_runs
from senslice.characterise import benches, jobs, liberty, ngspice, search
from senslice.characterise import cells as described
from senslice.characterise.run import map_fresh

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


def curve_probe(limit):
    """A monotonic clock-to-Q curve that reaches PUSHOUT x Tc-q at offset = limit."""
    tcq = 0.4e-9

    def clock_to_q(offset):
        return tcq * (1 + (search.PUSHOUT - 1) * np.exp((limit - offset) / 30e-12))

    return lambda offset: search.PASS if clock_to_q(offset) <= search.PUSHOUT * tcq else search.FAIL


@pytest.mark.parametrize("limit,start", [(123.4e-12, 100e-12), (-57.7e-12, 60e-12), (400e-12, 0.0)])
def test_the_search_finds_the_pushout_point_within_1_ps(limit, start):
    found = search.search(curve_probe(limit), start)
    assert abs(found - limit) <= 1e-12 and found >= limit - 1e-18


def test_a_bracket_whose_safe_end_fails_is_an_error():
    with pytest.raises(search.SearchError, match="safe end"):
        search.bisect(curve_probe(100e-12), safe=90e-12, tight=20e-12)
    with pytest.raises(search.SearchError, match="tight end"):
        search.bisect(curve_probe(100e-12), safe=200e-12, tight=150e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_liberty_takes_the_larger_hold_in_either_order(order):
    capture = [[0.10, -0.20], [0.05, 0.30]]
    still = [[0.02, -0.10], [0.40, 0.10]]
    pair = (capture, still) if order == 0 else (still, capture)
    assert liberty.larger(*pair) == [[0.10, -0.10], [0.40, 0.30]]


def test_liberty_refuses_a_missing_or_garbled_result(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no characterisation result"):
        jobs.load(tmp_path, "tt", "senslice_inv_1")
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / "senslice_inv_1.json").write_text('{"version": 1, "cell": "senslice_inv_1", "jobs": {')
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        jobs.load(tmp_path, "tt", "senslice_inv_1")
    (folder / "senslice_inv_1.json").write_text(json.dumps({"version": 1, "cell": "senslice_inv_1",
                                                            "jobs": {"leakage": []}}))
    with pytest.raises(ngspice.SimulationError, match="no result for arc_A"):
        jobs.load(tmp_path, "tt", "senslice_inv_1")
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty._values([[0.1, float("nan")]], 1)


def setup_against_a_dense_sweep():
    corner = ngspice.corners(ROOT / "signoff/senslice.limits.toml")["tt"]
    cell = "senslice_tgff_1"
    bench = benches._ConstraintBench(cell, corner, EXTRACTED / f"{cell}.spice", ROOT / "build/test/setup_sweep",
                                     "setup", True)
    bench.point(0.05e-9, 0.05e-9)
    found = search.search(bench.probe, benches.SETUP_GUESS_S)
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


def test_the_bisected_setup_agrees_with_a_dense_sweep():
    found, swept = in_own_process(setup_against_a_dense_sweep)
    assert swept is not None and abs(found - swept) <= 3e-12


def _liberty_arc(cell, output, related, kind):
    from senslice.views import verilog
    library = verilog.read_liberty(ROOT / "build/lib/senslice_tt.lib")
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


def settled_leakage_at(cell, states, after_s):
    corner = ngspice.corners(ROOT / "signoff/senslice.limits.toml")["tt"]
    return benches.settled_leakage(cell, corner, EXTRACTED / f"{cell}.spice", ROOT / "build/test/leakage_settled",
                                   after_s, states)


# CK parked high after a capture of a 1: the CSFF's CS floats between the rails
FLOATING = [{"CK": 1, "D": 0, "Q": 1}, {"CK": 1, "D": 1, "Q": 1}]


def test_the_floating_state_reads_alike_100_and_200_us_after_the_last_edge():
    found = in_own_process(settled_leakage_at, "senslice_csff_1", FLOATING, (100e-6, 200e-6))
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


def test_a_bracket_more_shifts_away_than_allowed_is_an_error():
    # eight shifts of 64 ps reach 544 ps from a start at 0; 600 ps lies past them
    assert abs(search.search(curve_probe(500e-12), 0.0) - 500e-12) <= 1e-12
    with pytest.raises(search.SearchError, match="no bracket"):
        search.search(curve_probe(600e-12), 0.0)


def test_bisection_that_runs_out_of_steps_is_an_error():
    # six halvings of 64 ps leave 1 ps and a rounding error, so seven are needed
    assert abs(search.bisect(curve_probe(100e-12), 132e-12, 68e-12, steps=7) - 100e-12) <= 1e-12
    with pytest.raises(search.SearchError, match="6 steps left the bracket 1.0 ps wide"):
        search.bisect(curve_probe(100e-12), 132e-12, 68e-12, steps=6)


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


def a_whole_run_and_one_stopped_at_half_way(folder):
    deck = "* a ramp into a resistor\nv1 a 0 pwl(0 0 2n 2)\nr1 a 0 1k\n"
    session = benches.Session(deck, folder)
    # a stop time that the command rounds to six digits ends where the command says
    whole = session.tran(10, 1.23456789, 10)[-1]
    # a breakpoint halts the transient at about 1 ns with no error line
    session.command("stop when v(a) > 1")
    try:
        session.tran(10, 2, 10)
    except ngspice.SimulationError as error:
        return whole, str(error)
    return whole, None


def test_a_transient_that_stops_short_of_its_end_fails(tmp_path):
    whole, message = in_own_process(a_whole_run_and_one_stopped_at_half_way, tmp_path)
    assert whole == pytest.approx(1.23457e-9, rel=1e-9)
    assert message is not None and "short of its stop time of 2 ns" in message


@pytest.mark.parametrize("start,stop", [(-0.1e-9, 1e-9), (1e-9, 4.1e-9), (2e-9, 1e-9)])
def test_an_integral_outside_the_run_fails(start, stop):
    from senslice.characterise.session import integral
    with pytest.raises(ngspice.SimulationError, match="outside the run"):
        integral(TIME, CLOCK, start, stop)
    assert integral(TIME, np.ones_like(TIME), 1e-9, 4e-9) == pytest.approx(3e-9)


@pytest.mark.parametrize("time,wave", [(TIME[:1], CLOCK[:1]), (TIME, CLOCK[:-1])])
def test_an_integral_over_empty_or_unequal_waveforms_fails(time, wave):
    from senslice.characterise.session import integral
    with pytest.raises(ngspice.SimulationError, match="empty or unequal"):
        integral(time, wave, 0.0, 0.0)


SINGLE_VALUES = [("pins", "CK", "capacitance", "rise"), ("pins", "D", "capacitance", "fall"),
                 ("pins", "D", "capacitance_clock_high", "rise"),
                 ("pins", "CK", "fall_energy"), ("pins", "D", "rise_energy"), ("pulse_high", "width"),
                 ("pulse_low", "width"), ("leakage", 3, 1)]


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


@pytest.mark.parametrize("high_is_less", [True, False])
def test_the_d_capacitance_range_spans_both_clock_states_in_either_order(tmp_path, high_is_less):
    cell = "senslice_csff_1"
    data = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())
    low, high = (11e-15, 1.25e-15) if high_is_less else (3.5e-15, 4.5e-15)
    data["jobs"]["pins"]["D"]["capacitance"] = {"rise": low, "fall": low + 0.1e-15}
    data["jobs"]["pins"]["D"]["capacitance_clock_high"] = {"rise": high, "fall": high + 0.2e-15}
    text = liberty_of(tmp_path, cell, data)
    pin = text[text.index("pin (D)"):text.index("timing ()", text.index("pin (D)"))]
    least, greatest = sorted((low, high))
    assert f"rise_capacitance_range ({least * 1e12:.6g}, {greatest * 1e12:.6g});" in pin
    least, greatest = sorted((low + 0.1e-15, high + 0.2e-15))
    assert f"fall_capacitance_range ({least * 1e12:.6g}, {greatest * 1e12:.6g});" in pin
    assert f"rise_capacitance : {low * 1e12:.6g};" in pin


def test_liberty_refuses_a_flip_flop_without_d_s_capacitance_while_ck_is_high(tmp_path):
    cell = "senslice_tgff_1"
    data = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())
    del data["jobs"]["pins"]["D"]["capacitance_clock_high"]
    with pytest.raises(liberty.LibertyError, match="while CK is high"):
        liberty_of(tmp_path, cell, data)


def test_liberty_refuses_an_input_capacitance_of_a_gate_that_is_no_number(tmp_path):
    cell = "senslice_nand2_1"
    data = json.loads((ROOT / "build/char/tt" / f"{cell}.json").read_text())
    data["jobs"]["arc_B"]["capacitance"]["rise"] = float("nan")
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{cell}.json").write_text(json.dumps(data))
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.library("tt", [cell], {cell: 10.0}, tmp_path)
