import re
import shutil
from pathlib import Path

import pytest

from senslice import cli
from senslice.block import timing

ROOT = Path(__file__).resolve().parent.parent
# Paths picked from the reports of 'make timing' on commit 64cac6e (the other reports
# whole), and the lines that 'signoff sim signoff/senslice.toml chain --corner ss'
# printed on commit 4c84835, in chain_ss.txt.
CASES = ROOT / "tests" / "cases" / "timing"
REPORTS = sorted(path.name for path in CASES.glob("*.rpt"))


@pytest.fixture
def reports(tmp_path):
    folder = tmp_path / "timing"
    folder.mkdir()
    for name in REPORTS:
        shutil.copy(CASES / name, folder / name)
    return folder


def edit(folder, name, old, new, count=1):
    text = (folder / name).read_text()
    assert text.count(old) >= count, (name, old)
    (folder / name).write_text(text.replace(old, new, count))


def paths_of(text):
    return [block for block in re.split(r"(?m)^(?=Startpoint: )", text) if block.startswith("Startpoint: ")]


def test_the_committed_reports_pass_with_their_worst_slacks():
    result = timing.check(CASES)
    assert result.failures == []
    found = {key: (round(path.slack, 4), path.name()) for key, path in result.worst.items()}
    assert found == {("setup", "ss"): (4.1747, "csff_15 to Q_CSFF"), ("hold", "ss"): (0.6891, "tgff_9 to tgff_10"),
                     ("hold", "ff"): (0.3255, "tgff_9 to tgff_10")}
    assert result.groups[("setup", "ss", "ring")].slack == 7.2351
    assert result.between_flip_flops[("setup", "ss")].name() == "csff_14 to csff_15"
    assert [(pins[0], cut) for pins, cut in result.loops] == [("ro_nand/Y", timing.RING_CUT)]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_the_least_of_two_unequal_slacks_is_taken_in_either_order(order):
    blocks = paths_of((CASES / "hold_ss.rpt").read_text())
    assert len(blocks) == 2
    text = "".join(blocks if order == "as written" else blocks[::-1])
    paths = timing.read_paths(text, "hold_ss.rpt")
    assert sorted(path.slack for path in paths) == [0.6891, 0.7902]
    worst = timing.worst(paths, "hold", "ss")
    assert (worst.slack, worst.name()) == (0.6891, "tgff_9 to tgff_10")


@pytest.mark.parametrize("text", ["No paths found.\n", "", "\n\n"])
def test_a_report_with_no_path_fails(reports, text):
    with pytest.raises(timing.TimingError, match="no path"):
        timing.read_paths(text, "hold_ff.rpt")
    (reports / "hold_ff.rpt").write_text(text)
    with pytest.raises(timing.TimingError, match="hold_ff.rpt: no path"):
        timing.check(reports)


# a digit turned into a letter, a line cut short, a row that OpenSTA does not print, a stray word
GARBLED = {"number": ("0.6418   data arrival time", "0.64l8   data arrival time"),
           "cut short": ("0.6279    0.6414 ^ tgff_9/Q (senslice_tgff_1)", "0.6279    0.6414 ^ tgff_9/Q (senslice_tg"),
           "unknown row": ("library hold time", "library hold margin"),
           "stray word": ("Path Group: CK\n", "Path Group: CK\nfound\n")}


@pytest.mark.parametrize("case", list(GARBLED))
def test_a_garbled_line_fails(reports, case):
    edit(reports, "hold_ss.rpt", *GARBLED[case])
    with pytest.raises(timing.TimingError, match=r"hold_ss.rpt:\d+: unparsed line"):
        timing.check(reports)


@pytest.mark.parametrize("missing", ["Corner: ss\n", "                                 0.6891   slack (MET)\n"])
def test_a_path_without_its_corner_or_slack_fails(reports, missing):
    edit(reports, "hold_ss.rpt", missing, "")
    with pytest.raises(timing.TimingError, match="lacks"):
        timing.check(reports)


def test_a_negative_slack_fails(reports):
    edit(reports, "hold_ff.rpt", "0.3255   slack (MET)", "-0.0123   slack (VIOLATED)")
    result = timing.check(reports)
    assert result.failures == ["hold_ff.rpt: hold slack -0.0123 ns at ff from tgff_9 to tgff_10"]
    assert cli.main(["timing", "--reports", str(reports)]) == 1


def test_an_unconstrained_endpoint_fails(reports):
    (reports / "constraints.rpt").write_text("Warning: There is 1 unconstrained endpoint.\n  RO_OUT\n")
    result = timing.check(reports)
    assert result.failures == ["constraints.rpt: Warning: There is 1 unconstrained endpoint.; RO_OUT"]


def test_a_corner_that_times_with_another_corner_s_liberty_fails(reports):
    # what OpenSTA does when the ff Liberty is not read: ff times with the ss cells
    shutil.copy(reports / "liberty_ss.rpt", reports / "liberty_ff.rpt")
    failures = timing.check(reports).failures
    assert len(failures) == len(timing.TIMED_CELLS)
    assert all("3 V 125 C, not at the ff corner's 3.6 V -40 C" in failure for failure in failures)


def test_a_cell_without_an_arc_at_a_corner_fails(reports):
    text = (reports / "liberty_ss.rpt").read_text()
    (reports / "liberty_ss.rpt").write_text(text[:text.index("Library: senslice_inv_1")])
    assert timing.check(reports).failures == [
        "liberty_ss.rpt: no arc of senslice_inv_1, so the ss Liberty is not shown to load"]


def liberty_failure(corner, cell, seen):
    vdd, temp = {"ss": ("3", "125"), "ff": ("3.6", "-40")}[corner]
    return (f"liberty_{corner}.rpt: {cell} times at {seen}, not at the {corner} corner's {vdd} V {temp} C, "
            "so its Liberty did not load")


@pytest.mark.parametrize("corner,supply,temperature,seen", [
    ("ff", "3.6000", "-40.0000", None), ("ff", "3.6000", "25.0000", "3.6 V 25 C"),
    ("ff", "3.6000", "125.0000", "3.6 V 125 C"), ("ff", "3.6000", "-39.9000", "3.6 V -39.9 C"),
    ("ss", "3.0000", "125.0000", None), ("ss", "3.0000", "-40.0000", "3 V -40 C")])
def test_a_corner_whose_cells_time_at_its_supply_but_another_temperature_fails(reports, corner, supply, temperature,
                                                                                seen):
    # every arc of the corner timed with a Liberty of the right supply but another temperature
    right = {"ss": "125.0000", "ff": "-40.0000"}[corner]
    edit(reports, f"liberty_{corner}.rpt", f"P = 1.0000 V = {supply} T = {right}",
         f"P = 1.0000 V = {supply} T = {temperature}", count=2 * len(timing.TIMED_CELLS))
    expected = [] if seen is None else [liberty_failure(corner, cell, seen) for cell in timing.TIMED_CELLS]
    assert timing.check(reports).failures == expected


# the CSFF's second arc at ff, CK to a falling Q, and its conditions
CSFF_FALL_FF = "Ceff=0.0129\nP = 1.0000 V = 3.6000 T = -40.0000\n"


@pytest.mark.parametrize("other,seen", [
    ("V = 3.6000 T = -40.0000", None), ("V = 3.0000 T = 125.0000", "3 V 125 C, 3.6 V -40 C"),
    ("V = 3.6000 T = 25.0000", "3.6 V -40 C, 3.6 V 25 C")])
def test_a_cell_timed_under_two_sets_of_conditions_at_one_corner_fails(reports, other, seen):
    # the CSFF's first arc at ff keeps the ff conditions; its second takes others
    edit(reports, "liberty_ff.rpt", CSFF_FALL_FF, f"Ceff=0.0129\nP = 1.0000 {other}\n")
    conditions = timing.read_conditions((reports / "liberty_ff.rpt").read_text(), "liberty_ff.rpt")
    assert len(conditions[timing.CSFF]) == (1 if seen is None else 2)
    expected = [] if seen is None else [liberty_failure("ff", timing.CSFF, seen)]
    assert timing.check(reports).failures == expected


# as OpenSTA 3.1.0's report_parasitic_annotation -report_unannotated prints a count above 0:
# each driver pin on a line of its own after one space, and under a partially annotated
# driver each load pin that its parasitic network lacks after two
PARTIAL = "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n ro_inv_29/Y\n  ro_nand/B\n"


def test_a_driver_partly_annotated_with_parasitics_fails(reports):
    assert timing.read_unannotated(PARTIAL, "parasitics.rpt") == 1
    (reports / "parasitics.rpt").write_text(PARTIAL)
    assert timing.check(reports).failures == ["parasitics.rpt: a driver lacks extracted parasitics"]


def test_a_second_count_of_one_kind_of_driver_fails(reports):
    (reports / "parasitics.rpt").write_text(PARTIAL + "Found 0 partially unannotated drivers.\n")
    with pytest.raises(timing.TimingError, match="parasitics.rpt:5: a second count of partially unannotated"):
        timing.check(reports)


def test_a_pin_after_a_count_of_0_fails(reports):
    (reports / "parasitics.rpt").write_text(PARTIAL.replace("Found 1 partially", "Found 0 partially"))
    with pytest.raises(timing.TimingError, match="parasitics.rpt:3: unparsed line ' ro_inv_29/Y'"):
        timing.check(reports)


@pytest.mark.parametrize("name", REPORTS)
def test_a_missing_report_fails(reports, name):
    (reports / name).unlink()
    with pytest.raises(timing.TimingError, match=f"{name}: no such report"):
        timing.check(reports)


def test_a_net_without_parasitics_fails(reports):
    edit(reports, "parasitics.rpt", "Found 0 unannotated", "Found 1 unannotated")
    assert timing.check(reports).failures == ["parasitics.rpt: a driver lacks extracted parasitics"]
    (reports / "parasitics.rpt").write_text("Found 0 unannotated drivers.\n")
    with pytest.raises(timing.TimingError, match="lacks the count"):
        timing.check(reports)


def test_a_loop_cut_elsewhere_than_the_ring_s_nand2_fails(reports):
    edit(reports, "loops.rpt", "  ro_nand/B\n  | loop cut point\n", "  | loop cut point\n  ro_nand/B\n")
    assert timing.check(reports).failures == [
        f"loops.rpt: a loop through ro_nand/Y is cut at ro_inv_29/Y, not at the ring's {timing.RING_CUT}"]


def test_a_loop_count_that_disagrees_with_the_loops_listed_fails(reports):
    edit(reports, "loops.rpt", "There is 1 combinational loop", "There are 2 combinational loops")
    with pytest.raises(timing.TimingError, match="2 loops declared, 1 listed"):
        timing.check(reports)


def test_the_bench_s_figures_are_read_once_each():
    text = (CASES / "chain_ss.txt").read_text()
    figures = timing.read_bench(text, "chain_ss.txt")
    assert figures[("csff", "rise")] == pytest.approx(0.7649944)
    with pytest.raises(timing.TimingError, match="printed twice"):
        timing.read_bench(text + "tgff_ck_d_fall_ps = 7.0e+02\n", "chain_ss.txt")
    with pytest.raises(timing.TimingError, match="no tgff_ck_d_fall_ps"):
        timing.read_bench(text.replace("tgff_ck_d_fall_ps", "tgff_ck_d_fell_ps"), "chain_ss.txt")


def clock_to_d(name=timing.CLOCK_TO_D):
    paths = timing.read_paths((CASES / name).read_text(), name)
    return {(delay.flop, delay.sense): delay for delay in (timing.clock_to_d(path) for path in paths)}


def test_clock_to_d_is_the_time_at_d_less_the_time_at_the_launching_ck_pin():
    delay = clock_to_d()[("csff", "fall")]
    assert (delay.launch, delay.capture) == ("csff_7", "csff_8")
    # csff_7/CK at 0.0080 ns, csff_7/Q 0.8880 ns later, csff_8/D 0.0010 ns after that
    assert delay.ns == pytest.approx(0.8969 - 0.0080)
    assert (delay.cell_ns, delay.wire_ns, delay.clock_slew_ns) == (0.8880, 0.0010, 0.0759)


CSFF_MISS = ("the setup path loads the slice before with the greatest of the CSFF's D capacitance range (11 fF at "
             "ss in these reports), taken with CK low and the master's pass gate open, but a chain switches D while "
             "CK is high and the gate closed, where D takes 1.3 fF at ss; STA's setup clock-to-Q is about 0.13 ns "
             "longer than the bench's at ss")


@pytest.mark.parametrize("flop,sense", [
    pytest.param("csff", "rise", marks=pytest.mark.xfail(strict=True, reason=CSFF_MISS)),
    pytest.param("csff", "fall", marks=pytest.mark.xfail(strict=True, reason=CSFF_MISS)),
    ("tgff", "rise"), ("tgff", "fall")])
def test_sta_s_clock_to_d_at_ss_is_within_5_percent_of_the_chain_bench(flop, sense):
    delays = clock_to_d()
    bench = timing.read_bench((CASES / "chain_ss.txt").read_text(), "chain_ss.txt")
    rows = {(delay.flop, delay.sense): (difference, within)
            for delay, _, difference, within in timing.compare(list(delays.values()), bench)}
    difference, within = rows[(flop, sense)]
    assert within, f"STA is {100 * difference:+.1f} % off the bench"


@pytest.mark.parametrize("flop,sense", [("csff", "rise"), ("csff", "fall"), ("tgff", "rise"), ("tgff", "fall")])
def test_sta_s_hold_path_clock_to_d_at_ss_is_within_5_percent_of_the_chain_bench(flop, sense):
    delays = clock_to_d(timing.CLOCK_TO_D_MIN)
    bench = timing.read_bench((CASES / "chain_ss.txt").read_text(), "chain_ss.txt")
    rows = {(delay.flop, delay.sense): (difference, within)
            for delay, _, difference, within in timing.compare(list(delays.values()), bench)}
    difference, within = rows[(flop, sense)]
    assert within, f"STA is {100 * difference:+.1f} % off the bench"


def test_the_hold_path_loads_the_csff_s_q_less_than_the_setup_path():
    setup, hold = clock_to_d(), clock_to_d(timing.CLOCK_TO_D_MIN)
    for sense in ("rise", "fall"):
        assert hold[("csff", sense)].cell_ns < setup[("csff", sense)].cell_ns - 0.05
        assert hold[("tgff", sense)].cell_ns == pytest.approx(setup[("tgff", sense)].cell_ns, abs=0.001)


@pytest.mark.parametrize("scale,status", [(1.04, 0), (0.96, 0), (1.06, 1), (0.94, 1)])
def test_the_command_fails_when_sta_and_the_bench_differ_by_more_than_5_percent(tmp_path, capsys, scale, status):
    # the bench's figures set to those of STA's hold paths, scaled
    lines = [f"{flop}_ck_d_{sense}_ps = {1000 * delay.ns / scale:.6e}"
             for (flop, sense), delay in clock_to_d(timing.CLOCK_TO_D_MIN).items()]
    bench = tmp_path / "chain.txt"
    bench.write_text("\n".join(lines) + "\n")
    assert cli.main(["timing", "--reports", str(CASES), "--chain", str(bench)]) == status
    if status:
        assert "more than 5 %" in capsys.readouterr().err


def test_the_command_passes_the_committed_reports(capsys):
    assert cli.main(["timing", "--reports", str(CASES)]) == 0
    printed = capsys.readouterr().out
    assert "timing: hold at ff, worst slack 0.3255 ns, tgff_9 to tgff_10" in printed
    assert "timing: ff times 4 cells at 3.6 V -40 C" in printed
