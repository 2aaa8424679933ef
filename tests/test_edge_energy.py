from pathlib import Path

import pytest

import second_runs
from senslice.characterise import cells as described
from senslice.views import verilog
from test_characterise import _liberty_arc

ROOT = Path(__file__).resolve().parent.parent
# the slowest clock transition and the heaviest load of the tables, where Q's edge lasts longest
TRANSITION_NS = 1.0
LOAD_FF = 50
TOLERANCE = 0.03


def clock_to_q_energy(lib, cell, slew_ns, load_ff):
    """A flip-flop's rise_power and fall_power of Q related to CK at one point of its
    tables, in J."""
    library = verilog.read_liberty(lib)
    units = library["attributes"]
    if units.get("voltage_unit") != "1V" or units.get("capacitive_load_unit") != [["1", "pf"]]:
        raise verilog.VerilogError(f"{lib}: energies are not in pJ (voltage_unit {units.get('voltage_unit')!r}, "
                                   f"capacitive_load_unit {units.get('capacitive_load_unit')!r})")
    tables = _liberty_arc(cell, "Q", "CK", "internal_power", lib)
    missing = sorted({"rise_power", "fall_power"} - set(tables))
    if missing:
        raise verilog.VerilogError(f"{lib}: {cell} has no {' or '.join(missing)} of Q related to CK")
    slew, load = described.SLEWS_NS.index(slew_ns), described.LOADS_PF.index(load_ff / 1000)
    return tuple(tables[kind][slew][load] * 1e-12 for kind in ("rise_power", "fall_power"))


@pytest.mark.parametrize("cell", described.FLIP_FLOPS)
def test_the_ss_clock_to_q_energy_at_the_slowest_point_agrees_with_a_settled_second_run(cell):
    rise, fall = clock_to_q_energy(ROOT / "lib/senslice_ss.lib", cell, TRANSITION_NS, LOAD_FF)
    bench_rise, bench_fall = second_runs.clock_to_q_energy(cell, TRANSITION_NS, LOAD_FF, "ss")
    assert abs(rise - bench_rise) <= TOLERANCE * abs(bench_rise), (rise, bench_rise)
    assert abs(fall - bench_fall) <= TOLERANCE * abs(bench_fall), (fall, bench_fall)
    if cell == "senslice_tgff_1":
        # the TGFF's edges differ by far more than the tolerance, so a swap would show
        assert abs(bench_rise - bench_fall) > 3 * TOLERANCE * abs(bench_rise)


def charges(short_j, long_j, vdd=3.0, static_a=1e-6):
    """The charges of a clock-to-Q energy run whose rise edge reads short_j over the shorter
    window and long_j over the longer one, with no load."""
    found = {"rise_static": -static_a * 1e-9}
    for window, energy in zip(second_runs.ENERGY_WINDOWS_NS, (short_j, long_j)):
        found[f"rise_{window}"] = -(energy / vdd + static_a * window * 1e-9)
    return found


def test_an_energy_is_the_longer_window_less_its_static_share_and_load():
    found = charges(100e-15, 100e-15)
    assert second_runs.settled_energy(found, "rise", 3.0, 0.0, "run") == pytest.approx(100e-15, rel=1e-9)
    assert second_runs.settled_energy(found, "rise", 3.0, 40e-15, "run") == pytest.approx(60e-15, rel=1e-9)


@pytest.mark.parametrize("short, long, settled", [
    (100.49, 100.0, True), (100.0, 100.49, True), (100.51, 100.0, False), (100.0, 100.51, False),
    (-100.51, -100.0, False)])
def test_windows_just_past_the_settled_limit_fail_in_either_order(short, long, settled):
    found = charges(short * 1e-15, long * 1e-15)
    if settled:
        assert second_runs.settled_energy(found, "rise", 3.0, 0.0, "run") == pytest.approx(long * 1e-15, rel=1e-9)
    else:
        with pytest.raises(second_runs.ngspice.SimulationError, match="has not settled"):
            second_runs.settled_energy(found, "rise", 3.0, 0.0, "run")


def test_the_energies_are_read_from_the_clock_to_q_arc_of_the_cell():
    lib = ROOT / "lib/senslice_ss.lib"
    found = {cell: clock_to_q_energy(lib, cell, TRANSITION_NS, LOAD_FF) for cell in described.FLIP_FLOPS}
    # a wrong cell or edge would repeat a figure, and another point of the table reads otherwise
    assert len({energy for pair in found.values() for energy in pair}) == 4
    assert clock_to_q_energy(lib, "senslice_tgff_1", 0.05, 2) != found["senslice_tgff_1"]


def liberty_with(tmp_path, old, new, cell="senslice_tgff_1"):
    """The ss Liberty with the first old after the start of a cell's group, or of the file
    where cell is None, made new."""
    text = (ROOT / "lib/senslice_ss.lib").read_text()
    start = 0 if cell is None else text.index(f"cell ({cell})")
    assert old in text[start:]
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "not in pJ"),
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";', "not in pJ"),
    ("internal_power () {\n        related_pin", "internal_powers () {\n        related_pin",
     "no internal_power of Q related to CK"),
    ('related_pin : "CK";\n        rise_power', 'related_pin : "D";\n        rise_power',
     "no internal_power of Q related to CK"),
    ("rise_power (energy_template)", "rise_powers (energy_template)", "no rise_power of Q"),
    ("cell (senslice_tgff_1) {", "cell (senslice_tgff_1) {{", "cannot read")])
def test_a_missing_or_garbled_energy_fails(tmp_path, old, new, message):
    # the units lie in the library's header, before the first cell
    cell = None if "unit" in old else "senslice_tgff_1"
    with pytest.raises((verilog.VerilogError, AssertionError), match=message):
        clock_to_q_energy(liberty_with(tmp_path, old, new, cell), "senslice_tgff_1", TRANSITION_NS, LOAD_FF)


def test_an_energy_that_is_not_a_number_fails(tmp_path):
    lib = liberty_with(tmp_path, 'rise_power (energy_template) {\n          values ( \\\n            "',
                       'rise_power (energy_template) {\n          values ( \\\n            "x')
    with pytest.raises(ValueError):
        clock_to_q_energy(lib, "senslice_tgff_1", TRANSITION_NS, LOAD_FF)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no such Liberty file"):
        clock_to_q_energy(tmp_path / "none.lib", "senslice_tgff_1", TRANSITION_NS, LOAD_FF)
