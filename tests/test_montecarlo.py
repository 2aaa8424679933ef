import subprocess
import sys
from pathlib import Path

import pytest

from senslice.study import montecarlo

ROOT = Path(__file__).resolve().parent.parent
LIMITS = """* mc_capture limits: a test include
.param csff_setup_rise=0.19n
.param csff_tcq_rise=0.5n
.param csff_tcq_fall=0.5n
.param tgff_tcq_rise=0.45n
.param tgff_tcq_fall=0.55n
"""


def sample(folder: Path, seed, csff=(1, 530.0, 540.0), tgff=(1, 480.0, 580.0), cut=False):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed}\n")
    lines = [f"csff_ok = {csff[0]:.10e}", f"tgff_ok = {tgff[0]:.10e}",
             f"csff_cq_rise_ps = {csff[1]:.10e}", f"csff_cq_fall_ps = {csff[2]:.10e}",
             f"tgff_cq_rise_ps = {tgff[1]:.10e}", f"tgff_cq_fall_ps = {tgff[2]:.10e}"]
    (folder / "run.log").write_text("\n".join(lines[:3] if cut else lines) + "\n")


def five_runs(base: Path, reverse: bool):
    seeds = [1, 2, 3, 4, 5]
    misses = {2: dict(csff=(0, 540.0, 600.0)), 4: dict(tgff=(0, 520.0, 585.0))}
    for index, seed in enumerate(reversed(seeds) if reverse else seeds):
        # folder names that sort against the seeds when reversed
        sample(base / f"tt_sample_{index}", seed, **misses.get(seed, {}))
    (base.parent / "limits.inc").write_text(LIMITS)
    return base, base.parent / "limits.inc"


@pytest.mark.parametrize("reverse", [False, True])
def test_two_misses_among_five_are_printed_in_seed_order(tmp_path, reverse):
    runs, limits = five_runs(tmp_path / "runs", reverse)
    lines = montecarlo.report(runs, limits)
    misses = [line for line in lines if line.startswith("miss:")]
    assert len(misses) == 2
    assert "seed    2 csff Q fall clock-to-Q   600.0 ps (limit 550.0 ps), late" in misses[0]
    assert "seed    4 tgff Q rise clock-to-Q   520.0 ps (limit 495.0 ps), late" in misses[1]
    assert "csff: 4 of 5 samples captured" in lines[-2] and "tgff: 4 of 5 samples captured" in lines[-1]


def test_a_miss_without_a_crossing_or_at_its_levels_names_its_reason(tmp_path):
    runs = tmp_path / "runs"
    sample(runs / "tt_sample_1", 1, csff=(0, 0.0, 540.0))
    sample(runs / "tt_sample_2", 2, csff=(1, 531.0, 541.0), tgff=(0, 481.0, 581.0))
    (tmp_path / "limits.inc").write_text(LIMITS)
    lines = montecarlo.report(runs, tmp_path / "limits.inc")
    assert lines[:3] == [
        "miss: seed    1 csff Q rise clock-to-Q     0.0 ps (limit 550.0 ps), Q did not cross after the edge",
        "miss: seed    2 tgff Q rise clock-to-Q   481.0 ps (limit 495.0 ps), Q did not start or end at its rail",
        "miss: seed    2 tgff Q fall clock-to-Q   581.0 ps (limit 605.0 ps), Q did not start or end at its rail"]


def test_a_cut_off_log_fails(tmp_path):
    runs, limits = five_runs(tmp_path / "runs", False)
    sample(runs / "tt_sample_9", 9, cut=True)
    with pytest.raises(montecarlo.ReportError, match="cut off"):
        montecarlo.report(runs, limits)


def test_an_empty_folder_fails_with_a_non_zero_exit(tmp_path):
    (tmp_path / "runs").mkdir()
    (tmp_path / "limits.inc").write_text(LIMITS)
    command = [sys.executable, "-m", "senslice.cli", "mc-report", "--runs", str(tmp_path / "runs"),
               "--limits", str(tmp_path / "limits.inc")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "holds no run" in result.stderr
    result = subprocess.run(command[:-4] + ["--runs", str(tmp_path / "none")], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode != 0 and "no runs of mc_capture" in result.stderr


def test_samples_that_all_agree_fail_as_carrying_no_mismatch(tmp_path):
    runs = tmp_path / "runs"
    for seed in (1, 2, 3):
        sample(runs / f"tt_sample_{seed}", seed)
    (tmp_path / "limits.inc").write_text(LIMITS)
    with pytest.raises(montecarlo.ReportError, match=r"no spread of clock-to-Q \(csff Q rise, csff Q fall, "
                                                     r"tgff Q rise, tgff Q fall\)"):
        montecarlo.report(runs, tmp_path / "limits.inc")
    command = [sys.executable, "-m", "senslice.cli", "mc-report", "--runs", str(runs),
               "--limits", str(tmp_path / "limits.inc")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "carried no mismatch" in result.stderr


@pytest.mark.parametrize("flat", ["csff", "tgff"])
def test_one_flip_flop_without_spread_fails(tmp_path, flat):
    runs = tmp_path / "runs"
    for seed, shift in ((1, 0.0), (2, 3.0)):
        moved = dict(csff=(1, 530.0 + shift, 540.0 + shift), tgff=(1, 480.0 + shift, 580.0 + shift))
        moved[flat] = (1, 530.0, 540.0) if flat == "csff" else (1, 480.0, 580.0)
        sample(runs / f"tt_sample_{seed}", seed, **moved)
    (tmp_path / "limits.inc").write_text(LIMITS)
    with pytest.raises(montecarlo.ReportError, match=f"no spread of clock-to-Q \\({flat} Q rise, {flat} Q fall\\)"):
        montecarlo.report(runs, tmp_path / "limits.inc")


def test_a_miss_just_past_the_limit_is_listed_and_one_just_inside_is_not(tmp_path):
    runs = tmp_path / "runs"
    # csff Q rising: limit 110 % of 500 ps; tgff Q falling: limit 110 % of 550 ps
    sample(runs / "tt_sample_1", 1, csff=(0, 550.1, 540.0), tgff=(1, 480.0, 604.9))
    sample(runs / "tt_sample_2", 2, csff=(1, 549.9, 536.0), tgff=(0, 486.0, 605.1))
    sample(runs / "tt_sample_3", 3, csff=(1, 540.0, 538.0), tgff=(1, 483.0, 600.0))
    (tmp_path / "limits.inc").write_text(LIMITS)
    lines = montecarlo.report(runs, tmp_path / "limits.inc")
    assert lines[:2] == ["miss: seed    1 csff Q rise clock-to-Q   550.1 ps (limit 550.0 ps), late",
                         "miss: seed    2 tgff Q fall clock-to-Q   605.1 ps (limit 605.0 ps), late"]
    # sample standard deviations by hand: rise 550.1, 549.9 and 540.0 have a mean of 546.67
    # and squared deviations of 11.79, 10.45 and 44.44, so sigma = sqrt(66.69 / 2) = 5.77
    assert lines[2] == ("csff: 2 of 3 samples captured; clock-to-Q rise 540.0 to 550.1 ps (sigma 5.77 ps), "
                        "fall 536.0 to 540.0 ps (sigma 2.00 ps)")
    assert lines[3] == ("tgff: 2 of 3 samples captured; clock-to-Q rise 480.0 to 486.0 ps (sigma 3.00 ps), "
                        "fall 600.0 to 605.1 ps (sigma 2.89 ps)")
    assert len(lines) == 4
