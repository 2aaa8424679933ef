import re
from pathlib import Path

import pytest

from senslice.characterise import ngspice
from senslice.characterise.benches import RAMP
from senslice.characterise.cells import SLEWS_NS
from senslice.study import decks

ROOT = Path(__file__).resolve().parent.parent
RING_CELLS = ROOT / "tests" / "cases" / "ideal_ring_cells.spice"
VDD = 3.3
SCALES = {"p": 1e-12, "n": 1e-9}
PASS_FAIL = ("capture", "no_change", "falling_edge", "chain", "retention")


def seconds(word):
    number, scale = re.fullmatch(r"([0-9.]+)([pn])", word).groups()
    return float(number) * SCALES[scale]


def stated(deck):
    """The maximum step, the simulated length and the grid windows that the deck's header
    line states, in seconds; the grid as (spacing, [(start, stop)]) or None."""
    [line] = [line for line in deck.splitlines() if line.startswith("* ") and "maximum step" in line]
    step = re.search(r"maximum step ([0-9.]+) (ps|ns)", line)
    length = re.search(r"simulated length ([0-9.]+) ns", line)
    assert step and length, line
    grid = re.search(r"a breakpoint every ([0-9.]+) ps ((?:(?: and )?from [0-9.]+ to [0-9.]+ ns)+)", line)
    if grid:
        windows = [(float(a) * 1e-9, float(b) * 1e-9) for a, b in re.findall(r"from ([0-9.]+) to ([0-9.]+)", grid[2])]
        grid = (float(grid[1]) * 1e-12, windows)
    return seconds(step[1] + step[2][0]), float(length[1]) * 1e-9, grid


def tran(deck):
    """The maximum step and the stop of the deck's .tran, in seconds."""
    found = re.findall(r"^\.tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert len(found) == 1, found
    return seconds(found[0][2]), seconds(found[0][1])


def grids(deck):
    """(spacing, start, stop) of each breakpoint source, from its points after the first."""
    found = []
    for source in re.findall(r"^vgrid\w* \w+ 0 pwl\((.*?)\)$", deck, re.M | re.S):
        times = [seconds(word) for word in source.replace("+", " ").split()[2::2]]
        spacings = {round((b - a) * 1e15) for a, b in zip(times, times[1:])}
        assert len(spacings) == 1, spacings
        found.append((spacings.pop() * 1e-15, times[0], times[-1]))
    return found


def measured_times(deck):
    """Every time that a measure of the deck names outright (at=, from=, to=), in seconds."""
    return [seconds(word) for line in deck.splitlines() if line.startswith("meas tran ")
            for word in re.findall(r"\b(?:at|from|to)=([0-9.]+[pn])", line)]


@pytest.mark.parametrize("name", list(decks.DECKS))
def test_each_deck_states_the_maximum_step_length_and_grid_that_it_runs(name):
    deck = decks.DECKS[name]()
    step, length, grid = stated(deck)
    assert tran(deck) == pytest.approx((step, length), rel=1e-9)
    if grid is None:
        assert grids(deck) == []
    else:
        spacing, windows = grid
        assert grids(deck) == [pytest.approx((spacing, start, stop), rel=1e-9) for start, stop in windows]


@pytest.mark.parametrize("name", PASS_FAIL)
def test_a_pass_fail_bench_ends_at_its_last_measured_time(name):
    deck = decks.DECKS[name]()
    _, stop = tran(deck)
    assert max(measured_times(deck)) == pytest.approx(stop, rel=1e-9)


def test_the_falling_edge_run_ends_where_its_watch_ends_before_the_third_edge():
    deck = decks.falling_edge_deck()
    _, stop = tran(deck)
    assert stop == pytest.approx((decks.CASE_EDGES_NS[2] - 0.1) * 1e-9)
    assert set(re.findall(r"^meas tran \w+ (?:max|min) .* to=(\S+)$", deck, re.M)) == {f"{stop * 1e9:g}n"}


def test_the_falling_edge_grid_runs_from_the_capture_past_the_slowest_falling_ramp():
    _, second, _ = decks.CASE_EDGES_NS
    falling = second + decks.CASE_PERIOD_NS / 2
    [(spacing, start, stop)] = grids(decks.falling_edge_deck())
    assert spacing == pytest.approx(decks.GRID_PS * 1e-12)
    assert start <= (second - 0.2) * 1e-9 + 1e-15
    assert stop >= (falling + max(SLEWS_NS) * RAMP + 0.5) * 1e-9 - 1e-15


def test_the_chain_times_each_edge_on_a_grid_for_half_a_period():
    period, first = decks.CHAIN_PERIOD_NS, 2.0
    edges = sorted(first + edge * period for edge in decks.chain_q_edges().values())
    found = grids(decks.chain_deck())
    assert len(found) == len(edges)
    for (spacing, start, stop), edge in zip(found, edges):
        assert spacing == pytest.approx(decks.GRID_PS * 1e-12)
        assert start <= (edge - 0.05) * 1e-9 + 1e-15 and stop >= (edge + period / 2) * 1e-9 - 1e-15, edge


def test_retention_steps_each_phase_s_clock_edge_and_its_first_toggles_on_a_grid():
    found = grids(decks.retention_deck())
    events = [edge + 10.0 * k for edge in (30.0, 1030.0) for k in range(decks.RETENTION_GRID_TOGGLES + 1)]
    assert decks.RETENTION_GRID_TOGGLES >= 1 and len(found) == len(events)
    for (spacing, start, stop), event in zip(found, events):
        assert spacing == pytest.approx(decks.GRID_PS * 1e-12)
        assert start <= (event - 0.05) * 1e-9 + 1e-15 and stop >= (event + 1.5) * 1e-9 - 1e-15, event


@pytest.mark.parametrize("window,spacing_ps,start,stop", [((19.95, 21.0), 40, 19.92, 21.0),
                                                          ((11.8, 19.1667), 50, 11.8, 19.2),
                                                          ((20.01, 20.07), 50, 20.0, 20.1)])
def test_a_grid_moves_both_ends_out_to_its_spacing(window, spacing_ps, start, stop):
    lines, words = decks._grids([window], spacing_ps)
    assert words == f"a breakpoint every {spacing_ps} ps from {start:g} to {stop:g} ns"
    [(spacing, first, last)] = grids("\n".join(lines))
    assert spacing == pytest.approx(spacing_ps * 1e-12)
    assert (first, last) == pytest.approx((start * 1e-9, stop * 1e-9), rel=1e-9)


@pytest.mark.parametrize("window", [(21.0, 19.95), (20.0, 20.0)])
def test_a_grid_that_spans_no_time_fails(window):
    with pytest.raises(decks.DeckError, match="spans no time"):
        decks._grids([window])


def run_ring(folder, deck):
    title, body = deck.split("\n", 1)
    text = "\n".join([title, f".param vdd={VDD:g}", f".include {RING_CELLS}", body])
    figures = ngspice.run(text, folder, "ring", ["first", "last", "frequency_mhz"])
    return figures, (folder / "ring.log").read_text()


def test_the_ring_stops_at_the_first_point_past_its_last_measured_crossing_and_keeps_its_figures(tmp_path):
    deck = decks.ring_deck()
    figures, log = run_ring(tmp_path / "stopped", deck)
    full_deck = "\n".join(line for line in deck.splitlines()
                          if line not in (".options autostop", "quit") and not line.startswith(".meas"))
    full, full_log = run_ring(tmp_path / "full", full_deck)

    # the same figures to every printed digit, from one run that ends within a step of the crossing
    assert figures == full
    stopped = re.findall(r"Autostop after (\S+) s", log)
    assert len(stopped) == 1 and 0 < float(stopped[0]) - figures["last"] <= 10e-12
    assert log.count("No. of Data Rows") == 1 and "Autostop" not in full_log
