import json
import re
from pathlib import Path

import pytest

import second_runs
from senslice.characterise import cells as described
from senslice.characterise import ngspice, search
from senslice.characterise.jobs import load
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


def test_the_study_s_clock_to_q_is_the_mean_of_a_separately_measured_rise_and_fall():
    figures = study.flop_figures(ROOT / "build", "senslice_tgff_1")
    rise, fall = second_runs.clock_to_q("senslice_tgff_1", transition_ns=0.2, load_ff=10)
    assert abs(figures["cq"] - (rise + fall) / 2) <= 0.01 * (rise + fall) / 2


def _larger_data_to_q(cell):
    """D to Q in one run for each D edge, D at the tt setup of that edge, and the larger."""
    jobs = load(ROOT / "build", "tt", cell)["jobs"]
    point = described.CONSTRAINT_SLEWS_NS.index(0.2)
    return max(second_runs.data_to_q(cell, edge == "rise", jobs[f"setup_{edge}"]["table"][point][point],
                                     transition_ns=0.2, load_ff=described.CONSTRAINT_LOAD_PF * 1000)
               for edge in ("rise", "fall"))


@pytest.mark.parametrize("cell", ["senslice_csff_1", "senslice_tgff_1"])
def test_the_study_s_data_to_q_agrees_with_one_run_at_the_setup(cell):
    figures = study.flop_figures(ROOT / "build", cell)
    assert abs(figures["dq"] - _larger_data_to_q(cell)) <= 3e-12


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


# one capture of each level and one edge at each level that changes nothing
POWER_POINT = "0110"


@pytest.fixture(scope="module")
def power_at_the_point(tmp_path_factory):
    return study.run_power(EXTRACTED, tmp_path_factory.mktemp("power"), POWER_POINT)


@pytest.mark.parametrize("cell,key", [("senslice_csff_1", "csff_ck_uw"), ("senslice_tgff_1", "tgff_ck_uw")])
def test_the_clock_pin_s_power_is_what_an_inverter_driving_ck_draws(power_at_the_point, cell, key):
    """The bench's net charge of CK under the default integration against the draw of an
    inverter in front of CK, less the same inverter's own, in a separately written run with
    Gear integration."""
    driven = second_runs.clock_pin_power(cell, POWER_POINT)
    assert abs(power_at_the_point[key] - driven) <= 0.02 * driven


POWER_PRINTED = {"csff_uw": 38.0, "tgff_uw": 40.0, "csff_vdd_uw": 22.0, "tgff_vdd_uw": 36.0, "csff_ck_uw": 16.0,
                 "tgff_ck_uw": 4.0, "csff_over_tgff": 0.95}


def test_the_study_reads_the_power_bench_s_figures_in_watts():
    figures = study.power_figures(dict(POWER_PRINTED))
    assert figures["csff_uw"] == pytest.approx(38e-6) and figures["tgff_ck_uw"] == pytest.approx(4e-6)
    assert figures["csff_over_tgff"] == 0.95


@pytest.mark.parametrize("change,message", [
    ({"csff_over_tgff": None}, "printed no csff_over_tgff"),
    ({"tgff_ck_uw": float("nan")}, "tgff_ck_uw is not a number"),
    ({"csff_ck_uw": 17.0}, "csff_uw is not its supply plus its CK pin"),
    ({"tgff_vdd_uw": 35.0}, "tgff_uw is not its supply plus its CK pin"),
    ({"csff_over_tgff": 40.0 / 38.0}, "not the ratio of its totals"),
    ({"csff_uw": 0.0, "csff_vdd_uw": 0.0, "csff_ck_uw": 0.0, "csff_over_tgff": 0.0}, "supply plus its CK pin")])
def test_a_missing_or_garbled_power_figure_fails(change, message):
    printed = dict(POWER_PRINTED, **change)
    printed = {name: value for name, value in printed.items() if value is not None}
    with pytest.raises(study.StudyError, match=message):
        study.power_figures(printed)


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
    # the setup of either edge plus PUSHOUT x its Tc-q, the larger one the data-to-Q
    data["jobs"][f"setup_{larger}"]["tcq"][1][1] = 400e-12
    data["jobs"][f"setup_{smaller}"]["tcq"][1][1] = 550e-12
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / "senslice_tgff_1.json").write_text(json.dumps(data))
    figures = study.flop_figures(tmp_path, "senslice_tgff_1")
    assert figures["setup"] == 300e-12 and figures["hold"] == 90e-12
    assert figures["dq"] == pytest.approx(300e-12 + search.PUSHOUT * 400e-12, abs=1e-16)
    data["jobs"][f"setup_{smaller}"]["tcq"][1][1] = 700e-12
    (folder / "senslice_tgff_1.json").write_text(json.dumps(data))
    assert study.flop_figures(tmp_path, "senslice_tgff_1")["dq"] == pytest.approx(
        100e-12 + search.PUSHOUT * 700e-12, abs=1e-16)


def test_the_study_s_clock_to_q_reads_its_point_of_the_table(tmp_path):
    data = json.loads((ROOT / "build/char/tt/senslice_tgff_1.json").read_text())
    slew, load = described.SLEWS_NS.index(0.2), described.LOADS_PF.index(0.01)
    for kind, value in (("cell_rise", 400e-12), ("cell_fall", 600e-12)):
        table = data["jobs"]["delay"][kind]
        for i, row in enumerate(table):
            for j in range(len(row)):
                row[j] = value if (i, j) == (slew, load) else 10 * value
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / "senslice_tgff_1.json").write_text(json.dumps(data))
    assert study.flop_figures(tmp_path, "senslice_tgff_1")["cq"] == pytest.approx(500e-12, abs=1e-16)


def test_a_table_without_its_template_or_variable_fails():
    library = verilog.read_liberty(ROOT / "lib/senslice_tt.lib")
    table = study._arc(library, "senslice_inv_1", "Y", "A", "timing")["groups"][0]
    assert study.lookup(library, table, 0.1, 0.01) > 0
    templates = [g for g in library["groups"] if g["name"] == table["name"]]
    del templates[0]["attributes"]["variable_1"]
    with pytest.raises(study.StudyError, match="has no variable_1"):
        study.lookup(library, table, 0.1, 0.01)
    library["groups"].remove(templates[0])
    with pytest.raises(study.StudyError, match="which the library lacks"):
        study.lookup(library, table, 0.1, 0.01)
