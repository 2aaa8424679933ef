import json
import re
import shutil
from pathlib import Path

import pytest

from senslice import cli
from senslice.characterise import compare

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/compare"
CONFIG = CASES / "signoff.toml"
BUILD = ROOT / "build"


def run(*argv):
    """The exit status of senslice compare."""
    try:
        return cli.main(["compare", *argv])
    except SystemExit as stop:
        return stop.code


def builds(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    shutil.copytree(CASES / "build", before)
    shutil.copytree(CASES / "build", after)
    return before, after


def edit(build, corner, cell, change):
    path = build / "char" / corner / f"{cell}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def characterise(tmp_path, before, after):
    out = tmp_path / "report.rst"
    return run("--before", str(before), "--after", str(after), "--out", str(out)), out


def spec_runs(tmp_path):
    """Both sides' spec folders, with the case logs (run.out, which git would ignore as *.log) as run.log."""
    sides = []
    for side in ("before", "after"):
        for case in (CASES / "spec").glob("*/*/run.out"):
            folder = tmp_path / side / case.parent.relative_to(CASES / "spec")
            folder.mkdir(parents=True)
            shutil.copy(case, folder / "run.log")
        sides.append(tmp_path / side)
    return sides


def set_figure(folder, bench, run_name, name, value):
    log = folder / bench / run_name / "run.log"
    text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", log.read_text())
    assert count == 1
    log.write_text(text)


def compare_benches(tmp_path, before, after, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "report.rst"
    return run("--benches-before", str(before), "--benches-after", str(after), "--config", str(CONFIG),
               "--out", str(out)), out


def test_equal_cases_hold_and_the_report_names_both_folders(tmp_path):
    before, after = builds(tmp_path)
    status, out = characterise(tmp_path, before, after)
    assert status == 0
    first = out.read_text().split("\n")[0]
    assert "senslice compare" in first and str(before) in first and str(after) in first


@pytest.mark.parametrize("step, holds", [(1e-12, True), (-1e-12, True), (1.001e-12, False), (-1.001e-12, False)])
@pytest.mark.parametrize("job, key", [("setup_rise", "table"), ("still_rise", "table"), ("pulse_high", "width")])
def test_a_bisected_entry_may_move_by_one_step(tmp_path, job, key, step, holds):
    before, after = builds(tmp_path)

    def move(data):
        if key == "table":
            data["jobs"][job]["table"][1][0] += step
        else:
            data["jobs"][job][key] += step
    edit(after, "tt", "senslice_tgff_1", move)
    status, out = characterise(tmp_path, before, after)
    assert status == (0 if holds else 1)
    row = compare.characterisation(before, after).rows["tt", job.split("_")[0], "1 ps"]
    assert row.change == pytest.approx(abs(step) * 1e12) and row.failures == (0 if holds else 1)


@pytest.mark.parametrize("share, holds", [(0.002, True), (-0.002, True), (0.00201, False), (-0.00201, False)])
@pytest.mark.parametrize("cell, job, key", [("senslice_tgff_1", "setup_rise", "tcq"),
                                            ("senslice_tgff_1", "pulse_high", "tcq"),
                                            ("senslice_tgff_1", "delay", "cell_rise"),
                                            ("senslice_tgff_1", "pins", "states"),
                                            ("senslice_tgff_1", "leakage", None),
                                            ("senslice_nand2_1", "arc_A", "fall_energy"),
                                            ("senslice_nand2_1", "arc_A", "capacitance_states")])
def test_other_figures_may_move_by_a_fifth_of_a_percent(tmp_path, cell, job, key, share, holds):
    before, after = builds(tmp_path)

    def move(data):
        found = data["jobs"][job]
        if job == "pulse_high":
            found["tcq"] *= 1 + share
        elif job == "leakage":
            found[1][1] *= 1 + share
        elif job == "pins":
            found["CK"]["states"][1]["capacitance"] *= 1 + share
        elif key == "capacitance_states":
            found[key][0]["fall"] *= 1 + share
        else:
            # the NAND2's fall energy is negative
            found[key][0][1] *= 1 + share
    edit(after, "tt", cell, move)
    status, _ = characterise(tmp_path, before, after)
    assert status == (0 if holds else 1)
    row = compare.characterisation(before, after).rows["tt", job.split("_")[0], "0.2 %"]
    assert row.change == pytest.approx(100 * abs(share)) and row.failures == (0 if holds else 1)


@pytest.mark.parametrize("order", [(0.5e-12, 0.9e-12), (0.9e-12, 0.5e-12)])
def test_the_largest_change_and_its_place_are_reported_in_either_order(tmp_path, order):
    before, after = builds(tmp_path)

    def move(data):
        data["jobs"]["setup_rise"]["table"][0][0] += order[0]
        data["jobs"]["setup_rise"]["table"][0][1] += order[1]
    edit(after, "tt", "senslice_tgff_1", move)
    row = compare.characterisation(before, after).rows["tt", "setup", "1 ps"]
    assert row.change == pytest.approx(0.9)
    assert row.where == f"senslice_tgff_1 setup_rise.table[0][{order.index(0.9e-12)}]"


def test_a_label_that_differs_fails(tmp_path):
    before, after = builds(tmp_path)
    edit(after, "ss", "senslice_nand2_1", lambda data: data["jobs"]["arc_A"].update(sense="positive_unate"))
    status, out = characterise(tmp_path, before, after)
    assert status == 1
    assert "senslice_nand2_1 arc_A.sense is 'positive_unate'" in out.read_text()


def test_the_job_seconds_are_reported_and_never_gate(tmp_path):
    before, after = builds(tmp_path)

    def slower(data):
        data["seconds"] = {name: 10 * seconds for name, seconds in data["seconds"].items()}
    edit(after, "tt", "senslice_tgff_1", slower)
    status, out = characterise(tmp_path, before, after)
    assert status == 0
    text = out.read_text()
    # setup: 40.25 s before and 402.5 s after; all: 153 s and 1530 s of the TGFF, 37 s of the NAND2
    assert re.search(r"(?m)^setup +- +40 / 402 \(10\.00\) +40 / 402 \(10\.00\)$", text)
    assert re.search(r"(?m)^all +.* 190 / 1567 \(8\.25\)$", text)


def remove_job(data):
    del data["jobs"]["pins"]


def longer_table(data):
    data["jobs"]["setup_rise"]["table"][1].append(7.0e-11)


def text_entry(data):
    data["jobs"]["setup_rise"]["table"][0][0] = "fast"


def null_tcq(data):
    data["jobs"]["setup_rise"]["tcq"][0][0] = None


def remove_tcq(data):
    del data["jobs"]["pulse_high"]["tcq"]


def flat_table(data):
    data["jobs"]["setup_rise"]["table"] = 6.85e-11


def other_version(data):
    data["version"] = 3


@pytest.mark.parametrize("change, message", [(remove_job, "jobs.pins: a job present on one side only"),
                                             (remove_tcq, "jobs.pulse_high.tcq: present on one side only"),
                                             (flat_table, "jobs.setup_rise.table: differs in shape"),
                                             (longer_table, r"table\[1\]: (3 entries, 2|2 entries, 3) in"),
                                             (text_entry, r"table\[0\]\[0\]: 'fast' is not a number"),
                                             (null_tcq, r"tcq\[0\]\[0\]: None is not a number"),
                                             (other_version, "version is (3, 2|2, 3) in")])
@pytest.mark.parametrize("side", ["before", "after"])
def test_a_result_that_cannot_be_compared_is_an_error(tmp_path, capsys, change, message, side):
    before, after = builds(tmp_path)
    edit(before if side == "before" else after, "tt", "senslice_tgff_1", change)
    status, out = characterise(tmp_path, before, after)
    error = capsys.readouterr().err
    assert status == 2 and not out.exists()
    assert re.search(message, error) and "senslice_tgff_1.json" in error


@pytest.mark.parametrize("side", ["before", "after"])
def test_a_missing_or_garbled_file_or_corner_is_an_error(tmp_path, capsys, side):
    before, after = builds(tmp_path)
    changed = before if side == "before" else after
    (changed / "char/tt/senslice_nand2_1.json").unlink()
    assert characterise(tmp_path, before, after)[0] == 2
    assert "senslice_nand2_1.json: the result of corner/cell tt/senslice_nand2_1 has no counterpart" \
        in capsys.readouterr().err

    before, after = builds(tmp_path / "garbled")
    changed = before if side == "before" else after
    shutil.copy(CASES / "garbled.json", changed / "char/tt/senslice_nand2_1.json")
    assert characterise(tmp_path, before, after)[0] == 2
    assert "senslice_nand2_1.json: garbled JSON" in capsys.readouterr().err

    before, after = builds(tmp_path / "corner")
    changed = before if side == "before" else after
    shutil.rmtree(changed / "char/ss")
    assert characterise(tmp_path, before, after)[0] == 2
    assert "ss/senslice_nand2_1 has no counterpart" in capsys.readouterr().err

    assert characterise(tmp_path, tmp_path / "absent", after)[0] == 2
    assert "no characterisation results" in capsys.readouterr().err


def test_the_project_results_compared_with_themselves_hold_with_no_change(tmp_path):
    assert (BUILD / "char").is_dir(), f"{BUILD}/char: no characterisation results, run make characterise"
    status, out = characterise(tmp_path, BUILD, BUILD)
    assert status == 0
    found = compare.characterisation(BUILD, BUILD)
    assert len({corner for corner, _, _ in found.rows}) == 3
    assert all(row.change == 0 and row.share == 0 and row.entries for row in found.rows.values())
    assert not found.unequal


def test_the_spec_figures_come_from_the_configuration_and_its_include(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert compare.spec_figures(CONFIG) == {"capture": {"csff_ok", "tgff_ok"},
                                            "mc_capture": {"csff_ok", "csff_cq_rise_ps"}}
    figures = compare.spec_figures()
    assert "csff_ok" in figures["capture"] and "tgff_ok" in figures["chain"]


def test_equal_spec_runs_hold(tmp_path, monkeypatch):
    before, after = spec_runs(tmp_path)
    status, out = compare_benches(tmp_path, before, after, monkeypatch)
    assert status == 0
    first = out.read_text().split("\n")[0]
    assert "senslice compare" in first and str(before) in first and str(after) in first


@pytest.mark.parametrize("run_name, name, value", [("tt", "csff_ok", 0), ("ss", "tgff_ok", 1)])
def test_a_pass_fail_figure_that_flips_fails(tmp_path, monkeypatch, run_name, name, value):
    before, after = spec_runs(tmp_path)
    set_figure(after, "capture", run_name, name, value)
    status, out = compare_benches(tmp_path, before, after, monkeypatch)
    assert status == 1
    row = compare.benches(before, after, CONFIG).rows["capture", name, "pass/fail"]
    assert row.failures == 1 and row.where == run_name and row.entries == 2


@pytest.mark.parametrize("value, holds", [(559.0141, True), (559.0060, True), (559.0239, False),
                                          (558.9939, False), (559.005, False)])
def test_a_spec_figure_must_agree_to_five_digits(tmp_path, monkeypatch, value, holds):
    before, after = spec_runs(tmp_path)
    set_figure(after, "mc_capture", "tt_sample_1", "csff_cq_rise_ps", value)
    status, _ = compare_benches(tmp_path, before, after, monkeypatch)
    assert status == (0 if holds else 1)
    row = compare.benches(before, after, CONFIG).rows["mc_capture", "csff_cq_rise_ps", "5 digits"]
    assert row.change == pytest.approx(abs(value - 559.0139)) and row.where == "tt_sample_1"


@pytest.mark.parametrize("order", [(0.003, 0.006), (0.006, 0.003)])
def test_the_largest_change_of_a_spec_figure_is_found_in_either_order(tmp_path, order):
    before, after = spec_runs(tmp_path)
    set_figure(after, "mc_capture", "tt_sample_1", "csff_cq_rise_ps", 559.0139 - order[0])
    set_figure(after, "mc_capture", "tt_sample_2", "csff_cq_rise_ps", 563.2514 - order[1])
    row = compare.benches(before, after, CONFIG).rows["mc_capture", "csff_cq_rise_ps", "5 digits"]
    assert row.change == pytest.approx(0.006) and row.where == f"tt_sample_{order.index(0.006) + 1}"
    assert row.failures == 0


@pytest.mark.parametrize("changes, failing", [((0.0013, -0.006), 1), ((-0.0085, 0.004), 2)])
def test_a_spec_figure_that_prints_differently_is_reported_before_a_larger_change(tmp_path, changes, failing):
    before, after = spec_runs(tmp_path)
    set_figure(after, "mc_capture", "tt_sample_1", "csff_cq_rise_ps", round(559.0139 + changes[0], 6))
    set_figure(after, "mc_capture", "tt_sample_2", "csff_cq_rise_ps", round(563.2514 + changes[1], 6))
    row = compare.benches(before, after, CONFIG).rows["mc_capture", "csff_cq_rise_ps", "5 digits"]
    assert row.failures == 1 and row.where == f"tt_sample_{failing}"
    assert row.change == pytest.approx(abs(changes[failing - 1]))


def test_a_figure_outside_the_spec_rows_gates_nothing(tmp_path, monkeypatch):
    before, after = spec_runs(tmp_path)
    set_figure(after, "capture", "ss", "csff_error_mv", 8.26e-01)
    status, out = compare_benches(tmp_path, before, after, monkeypatch)
    assert status == 0
    assert "csff_error_mv by 100 % at ss" in out.read_text()


def remove_log(folder):
    (folder / "mc_capture/tt_sample_2/run.log").unlink()


def remove_run(folder):
    shutil.rmtree(folder / "mc_capture/tt_sample_2")


def remove_spec_figure(folder):
    log = folder / "capture/tt/run.log"
    log.write_text(log.read_text().replace("tgff_ok = 1.0000000000e+00\n", ""))


def failed_spec_figure(folder):
    set_figure(folder, "mc_capture", "tt_sample_1", "csff_cq_rise_ps", "failed")


@pytest.mark.parametrize("change, message", [(remove_log, "tt_sample_2/run.log: No such file"),
                                             (remove_run, "the run mc_capture/tt_sample_2 has no counterpart"),
                                             (remove_spec_figure, "capture.tgff_ok is missing"),
                                             (failed_spec_figure, "csff_cq_rise_ps is missing or not a number")])
@pytest.mark.parametrize("side", ["before", "after"])
def test_spec_runs_that_cannot_be_compared_are_an_error(tmp_path, monkeypatch, capsys, change, message, side):
    before, after = spec_runs(tmp_path)
    change(before if side == "before" else after)
    status, out = compare_benches(tmp_path, before, after, monkeypatch)
    assert status == 2 and not out.exists()
    assert message in capsys.readouterr().err


def test_a_missing_folder_or_configuration_is_an_error(tmp_path, monkeypatch, capsys):
    before, after = spec_runs(tmp_path)
    assert compare_benches(tmp_path, tmp_path / "absent", after, monkeypatch)[0] == 2
    assert "no spec runs" in capsys.readouterr().err
    out = tmp_path / "report.rst"
    assert run("--benches-before", str(before), "--benches-after", str(after), "--config",
               str(tmp_path / "absent.toml"), "--out", str(out)) == 2
    assert run("--before", str(before), "--benches-after", str(after), "--out", str(out)) == 2
