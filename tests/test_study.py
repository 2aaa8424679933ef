import json
import re
from pathlib import Path

import numpy as np
import pytest

from senslice.characterise import benches, ngspice, search
from senslice.characterise.jobs import load
from senslice.characterise.run import map_fresh
from senslice.study import decks, study
from senslice.views import verilog

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"


def test_the_power_pattern_has_exactly_25_percent_activity():
    bits = decks.power_pattern()
    assert len(bits) == 64 and decks.activity(bits) == 0.25
    assert sum(a != b for a, b in zip(bits, bits[1:])) == 16
    assert decks.power_pattern() == bits


@pytest.mark.parametrize("share", [0.3, 0.0101])
def test_an_activity_that_is_no_whole_number_of_changes_fails(share):
    with pytest.raises(decks.DeckError, match="no whole number"):
        decks.power_pattern(activity=share)


def test_the_committed_decks_are_the_generator_s():
    for name, make in decks.DECKS.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == make()


def test_the_study_fails_on_a_missing_or_garbled_measurement(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no characterisation result"):
        study.flop_figures(tmp_path, "senslice_tgff_1")
    data = json.loads((ROOT / "build/char/tt/senslice_tgff_1.json").read_text())
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    broken = json.loads(json.dumps(data))
    broken["jobs"]["setup_rise"]["table"][1][1] = None
    (folder / "senslice_tgff_1.json").write_text(json.dumps(broken))
    with pytest.raises(study.StudyError):
        study.flop_figures(tmp_path, "senslice_tgff_1")
    del broken["jobs"]["delay"]
    (folder / "senslice_tgff_1.json").write_text(json.dumps(broken))
    with pytest.raises(ngspice.SimulationError, match="no result for delay"):
        study.flop_figures(tmp_path, "senslice_tgff_1")
    with pytest.raises(study.StudyError, match="garbled"):
        bad = tmp_path / "wave.txt"
        bad.write_text("0 1 x\n")
        study.power_plot(bad, tmp_path / "out.svg")


def data_to_q_in_one_run():
    """D rises exactly the setup before CK; D to Q is measured from D's 50 % to Q's 50 %."""
    corner = ngspice.corners(ROOT / "signoff/senslice.limits.toml")["tt"]
    cell = "senslice_tgff_1"
    jobs = load(ROOT / "build", "tt", cell)["jobs"]
    setup, tcq = jobs["setup_rise"]["table"][1][1], jobs["setup_rise"]["tcq"][1][1]
    bench = benches._ConstraintBench(cell, corner, EXTRACTED / f"{cell}.spice", ROOT / "build/test/data_to_q",
                                     "setup", True)
    bench.point(0.2e-9, 0.2e-9)
    time, clock, q, stop = bench.run(setup)
    d = bench.session.vector("v(d)")
    t_d = search.crossing(time, d, corner.vdd / 2, True)
    t_q = search.crossing(time, q, corner.vdd / 2, True, t_d)
    return t_q - t_d, setup + search.PUSHOUT * tcq


def test_data_to_q_agrees_with_one_run_at_the_setup():
    measured, figure = map_fresh(data_to_q_in_one_run, [()])[0]
    assert abs(measured - figure) <= 3e-12


def test_average_power_against_a_sum_of_liberty_energies(tmp_path):
    """One cycle with no change costs a CK rise and fall; a cycle that changes Q costs the
    CK-to-Q arc, a CK fall, a D edge and half of C V2 of the load; every cycle charges the
    CK pin at VDD."""
    library = verilog.read_liberty(ROOT / "lib/senslice_tt.lib")
    power = study.run_power(EXTRACTED, tmp_path / "power")
    vdd, frequency, load, share = 3.3, 100e6, decks.POWER_LOAD_FF * 1e-15, decks.POWER_ACTIVITY
    for cell, key in (("senslice_tgff_1", "tgff_uw"), ("senslice_csff_1", "csff_uw")):
        group = verilog._cell(library, cell)
        clock, data = verilog._pin(group, "CK"), verilog._pin(group, "D")

        def scalar(pin, kind):
            power_group = [g for g in pin["groups"] if g["kind"] == "internal_power"][0]
            table = [g for g in power_group["groups"] if g["kind"] == kind][0]
            return float(table["attributes"]["values"][0][0]) * 1e-12

        arc = {g["kind"]: g for g in study._arc(library, cell, "Q", "CK", "internal_power")["groups"]}
        q_edge = (study.lookup(library, arc["rise_power"], 0.1, 0.01)
                  + study.lookup(library, arc["fall_power"], 0.1, 0.01)) / 2 * 1e-12
        clock_pair = scalar(clock, "rise_power") + scalar(clock, "fall_power")
        data_edge = (scalar(data, "rise_power") + scalar(data, "fall_power")) / 2
        pin = float(clock["attributes"]["capacitance"]) * 1e-12
        per_cycle = ((1 - share) * clock_pair + share * (q_edge + scalar(clock, "fall_power") + data_edge
                                                        + load * vdd * vdd / 2) + pin * vdd * vdd)
        assert 0.75 <= power[key] / (per_cycle * frequency) <= 1.33, cell


def test_each_pdp_is_the_power_times_the_delay():
    text = (ROOT / "doc/study.rst").read_text()

    def row(label):
        match = re.search(rf"   \* - {re.escape(label)}\n     - ([-0-9.]+)\n     - ([-0-9.]+)", text)
        assert match, label
        return float(match.group(1)), float(match.group(2))

    power = row("Average power (uW)")
    for delay_label, pdp_label in (("Clock-to-Q (ps)", "PDP of clock-to-Q (fJ)"),
                                   ("Data-to-Q (ps)", "PDP of data-to-Q (fJ)")):
        delay, pdp = row(delay_label), row(pdp_label)
        for p, t, product in zip(power, delay, pdp):
            assert abs(p * t * 1e-3 - product) <= 0.02 + 0.002 * product


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_the_study_takes_the_larger_setup_and_hold_of_either_edge(tmp_path, larger):
    data = json.loads((ROOT / "build/char/tt/senslice_tgff_1.json").read_text())
    smaller = "fall" if larger == "rise" else "rise"
    data["jobs"][f"setup_{larger}"]["table"][1][1] = 300e-12
    data["jobs"][f"setup_{smaller}"]["table"][1][1] = 100e-12
    data["jobs"][f"still_{larger}"]["table"][1][1] = 90e-12
    for kind, edge in (("hold", "rise"), ("hold", "fall"), ("still", smaller)):
        data["jobs"][f"{kind}_{edge}"]["table"][1][1] = -50e-12
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / "senslice_tgff_1.json").write_text(json.dumps(data))
    figures = study.flop_figures(tmp_path, "senslice_tgff_1")
    assert figures["setup"] == 300e-12 and figures["hold"] == 90e-12
