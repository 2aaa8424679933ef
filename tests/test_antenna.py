import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from senslice.block import antenna
from senslice.library import CSFF, NAND2

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "build/gds/senslice_inv_1.gds"
CORE = ROOT / "build/core/core.odb"


def generator():
    spec = importlib.util.spec_from_file_location("antenna_inverter", ROOT / "tests/cases/antenna_inverter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def report(path, rules=antenna.RULES, markers=()):
    """A report database as the kit's deck writes it, with one item for each marker's rule."""
    categories = "".join(f"<category><name>{rule}</name><description>7.1 {rule}</description>"
                         f"<categories></categories></category>" for rule in rules)
    items = "".join(f"<item><tags/><category>'{rule}'</category><cell>top</cell><values>"
                    f"<value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>" for rule in markers)
    path.write_text(f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><top-cell>top</top-cell>'
                    f"<categories>{categories}</categories><cells></cells><items>{items}</items></report-database>")
    return path


def test_a_clean_report_has_every_rule_and_no_marker(tmp_path):
    counts = antenna.read_report(report(tmp_path / "r.lyrdb"))
    assert set(counts) == set(antenna.RULES) and len(antenna.RULES) == 31
    assert antenna.deck_markers(counts) == {}


def test_markers_are_counted_by_rule(tmp_path):
    counts = antenna.read_report(report(tmp_path / "r.lyrdb", markers=("Ant.b_Metal1", "Ant.b_Metal1", "Ant.c")))
    assert antenna.deck_markers(counts) == {"Ant.b_Metal1": 2, "Ant.c": 1}


def test_a_report_that_lacks_a_rule_means_the_deck_did_not_finish(tmp_path):
    rules = [rule for rule in antenna.RULES if rule != "Ant.i"]
    with pytest.raises(antenna.AntennaError, match="Ant.i"):
        antenna.read_report(report(tmp_path / "r.lyrdb", rules=rules))


def test_a_marker_of_an_unknown_rule_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="unknown rule"):
        antenna.read_report(report(tmp_path / "r.lyrdb", markers=("Ant.z",)))


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no antenna report"):
        antenna.read_report(tmp_path / "absent.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text(report(tmp_path / "r.lyrdb").read_text()[:200])
    with pytest.raises(antenna.AntennaError, match="not a report database"):
        antenna.read_report(garbled)
    other = tmp_path / "other.xml"
    other.write_text("<netlist><categories/><items/></netlist>")
    with pytest.raises(antenna.AntennaError, match="not a report database"):
        antenna.read_report(other)


def test_the_deck_on_a_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no such layout"):
        antenna.run_deck(tmp_path / "absent.gds", "top", tmp_path)


def check_antennas_files(tmp_path, log, pins=("u1/A 0.855 0", "u2/D 0 0.648"), reported=("u1/A",)):
    (tmp_path / "log").write_text(log)
    (tmp_path / "rpt").write_text("Net: n1\n" + "".join(f"  Pin:   {pin} (senslice_inv_1)\n    Layer: Metal2\n"
                                                        for pin in reported))
    (tmp_path / "pins").write_text("".join(f"{pin}\n" for pin in pins))
    return tmp_path / "log", tmp_path / "rpt", tmp_path / "pins"


CLEAN_LOG = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"


def test_check_antennas_reads_both_counts_and_every_pin(tmp_path):
    found = antenna.read_check_antennas(*check_antennas_files(tmp_path, CLEAN_LOG))
    assert found == {"net": 0, "pin": 0, "pins": 2, "gated": 1, "no_antenna_data": [], "not_reported": []}
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    found = antenna.read_check_antennas(*check_antennas_files(tmp_path, log))
    assert (found["net"], found["pin"]) == (3, 4)


def test_a_gate_pin_missing_from_the_report_and_a_pin_without_data_are_named(tmp_path):
    pins = ("u1/A 0.855 0", "u2/A 0.855 0", "u3/A 0 0")
    found = antenna.read_check_antennas(*check_antennas_files(tmp_path, CLEAN_LOG, pins=pins))
    assert found["not_reported"] == ["u2/A"] and found["no_antenna_data"] == ["u3/A"]


@pytest.mark.parametrize("log", ["", "[INFO ANT-0002] Found 0 net violations.\n",
                                 "[INFO ANT-0002] Found O net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
                                 CLEAN_LOG + CLEAN_LOG])
def test_a_log_without_exactly_one_count_of_each_kind_fails(tmp_path, log):
    with pytest.raises(antenna.AntennaError):
        antenna.read_check_antennas(*check_antennas_files(tmp_path, log))


@pytest.mark.parametrize("line", ["u1/A 0.855", "u1/A 0.855 0 7", "u1/A x 0", "u1/A -0.1 0", ""])
def test_a_garbled_pin_line_fails(tmp_path, line):
    with pytest.raises(antenna.AntennaError, match="not a pin"):
        antenna.read_check_antennas(*check_antennas_files(tmp_path, CLEAN_LOG, pins=("u1/A 0.855 0", line)))


def test_check_antennas_on_no_gate_pins_or_missing_files_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no input pin with a gate area"):
        antenna.read_check_antennas(*check_antennas_files(tmp_path, CLEAN_LOG, pins=("u2/D 0 0.648",)))
    log, rpt, pins = check_antennas_files(tmp_path, CLEAN_LOG)
    rpt.unlink()
    with pytest.raises(antenna.AntennaError, match="did not run"):
        antenna.read_check_antennas(log, rpt, pins)


def judged(tmp_path, markers=(), **files):
    """The judging step on a made-up deck report and check_antennas outputs; its lines, or its error's text."""
    log, rpt, pins = check_antennas_files(tmp_path, **files)
    try:
        return antenna.judge(report(tmp_path / "r.lyrdb", markers=markers), "senslice_core", log, rpt, pins)
    except antenna.AntennaError as error:
        return str(error)


DECK_CLEAN = "antenna: the kit's deck ran 31 rules on senslice_core, 0 markers"
CHECK_CLEAN = ("antenna: check_antennas found 0 net and 0 pin violations over 2 input pins, "
               "1 of them with a gate area")


def test_a_clean_block_passes_with_both_summaries(tmp_path):
    assert judged(tmp_path, log=CLEAN_LOG) == [DECK_CLEAN, CHECK_CLEAN]


def test_deck_markers_are_listed_by_rule(tmp_path):
    text = judged(tmp_path, markers=("Ant.c", "Ant.b_Metal1", "Ant.b_Metal1"), log=CLEAN_LOG)
    assert text == "\n".join(["antenna: the kit's deck ran 31 rules on senslice_core, 3 markers", CHECK_CLEAN,
                              "antenna: faults", "  Ant.b_Metal1: 2 markers", "  Ant.c: 1 markers"])


def test_net_violations_fail_and_name_the_report(tmp_path):
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    text = judged(tmp_path, log=log)
    assert text == "\n".join([DECK_CLEAN, CHECK_CLEAN.replace("found 0 net", "found 3 net"), "antenna: faults",
                              f"  check_antennas: 3 net and 0 pin violations, see {tmp_path / 'rpt'}"])


def test_pin_violations_fail_and_name_the_report(tmp_path):
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    text = judged(tmp_path, log=log)
    assert text == "\n".join([DECK_CLEAN, CHECK_CLEAN.replace("0 pin", "4 pin"), "antenna: faults",
                              f"  check_antennas: 0 net and 4 pin violations, see {tmp_path / 'rpt'}"])


def test_input_pins_without_antenna_data_fail_and_the_first_five_are_named(tmp_path):
    pins = ("u1/A 0.855 0",) + tuple(f"b{i}/A 0 0" for i in range(6))
    text = judged(tmp_path, log=CLEAN_LOG, pins=pins)
    assert text == "\n".join([DECK_CLEAN, CHECK_CLEAN.replace("over 2", "over 7"), "antenna: faults",
                              "  6 input pins have no antenna area in their LEF (b0/A, b1/A, b2/A, b3/A, b4/A)"])


def test_a_gated_pin_missing_from_the_verbose_report_fails(tmp_path):
    pins = ("u1/A 0.855 0", "u2/A 0.855 0", "u3/D 0 0.648")
    text = judged(tmp_path, log=CLEAN_LOG, pins=pins)
    assert text == "\n".join([DECK_CLEAN, CHECK_CLEAN.replace("over 2", "over 3").replace("1 of", "2 of"),
                              "antenna: faults",
                              "  check_antennas did not report 1 input pins with a gate area (u2/A)"])


def test_every_fault_is_listed_at_once(tmp_path):
    log = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n"
    text = judged(tmp_path, markers=("Ant.g",), log=log, pins=("u1/A 0.855 0", "u2/A 0.855 0", "u3/A 0 0"))
    assert text.splitlines()[2:] == ["antenna: faults", "  Ant.g: 1 markers",
                                     f"  check_antennas: 1 net and 2 pin violations, see {tmp_path / 'rpt'}",
                                     "  1 input pins have no antenna area in their LEF (u3/A)",
                                     "  check_antennas did not report 1 input pins with a gate area (u2/A)"]


def lef_inputs(cell):
    """The signal input pins of a committed LEF as {pin: (gate area, diffusion area)}, the gate area
    taken under ANTENNAMODEL OXIDE1 only."""
    areas, pin = {}, None
    for line in (ROOT / f"lef/{cell}.lef").read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin, model, direction, use, gate, diffusion = words[1], "OXIDE1", None, None, 0.0, 0.0
        elif pin is None or not words:
            continue
        elif words == ["END", pin]:
            if direction == "INPUT" and use == "SIGNAL":
                areas[pin] = (gate, diffusion)
            pin = None
        elif words[0] == "DIRECTION":
            direction = words[1]
        elif words[0] == "USE":
            use = words[1]
        elif words[0] == "ANTENNAMODEL":
            model = words[1]
        elif words[0] == "ANTENNAGATEAREA" and model == "OXIDE1":
            gate += float(words[1])
        elif words[0] == "ANTENNADIFFAREA":
            diffusion += float(words[1])
    return areas


def test_the_pin_list_of_the_routed_block_carries_each_lef_area_in_its_own_column(tmp_path):
    """flow/antenna.py on the core block; csff_0's D has only a diffusion area and CK only a gate
    area, so a swap of the two columns shows."""
    assert CORE.is_file(), f"{CORE}: no routed block, run make core"
    antenna.run_check_antennas(CORE, tmp_path)
    listed = {}
    for line in (tmp_path / "gate_pins.txt").read_text().splitlines():
        name, gate, diffusion = line.split()
        listed[name] = (float(gate), float(diffusion))

    csff = lef_inputs(CSFF)
    assert csff["D"][0] == 0 < csff["D"][1] and csff["CK"][1] == 0 < csff["CK"][0]
    for instance, cell in (("csff_0", CSFF), ("ro_nand", NAND2)):
        expected = lef_inputs(cell)
        assert expected
        found = {name.split("/", 1)[1]: areas for name, areas in listed.items() if name.startswith(f"{instance}/")}
        assert set(found) == set(expected), instance
        for pin, (gate, diffusion) in expected.items():
            assert found[pin] == pytest.approx((gate, diffusion), abs=1e-6), f"{instance}/{pin}"


def test_the_planted_inverters_straddle_ant_b(tmp_path):
    """The kit's deck on the library's inverter with a Metal1 wire on A, 1 % past and 1 % under Ant.b."""
    drawn = generator().draw(INVERTER, tmp_path / "cases")
    assert 201.5 < drawn["antenna_past"]["ratio"] < 202.5
    assert 197.5 < drawn["antenna_under"]["ratio"] < 198.5

    past = antenna.read_report(antenna.run_deck(drawn["antenna_past"]["path"], "antenna_past", tmp_path / "past"))
    markers = antenna.deck_markers(past)
    assert "Ant.b_Metal1" in markers
    assert all(rule.startswith("Ant.b_") for rule in markers)

    under = antenna.read_report(antenna.run_deck(drawn["antenna_under"]["path"], "antenna_under",
                                                 tmp_path / "under"))
    assert antenna.deck_markers(under) == {}


def test_the_command_on_a_missing_block_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "senslice.cli", "antenna", str(tmp_path / "absent.gds"),
                             "--top", "senslice_core", "--odb", str(tmp_path / "absent.odb"),
                             "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "no such layout" in result.stderr
