import re
import subprocess
import sys
from pathlib import Path

import pytest

from senslice.characterise import ngspice
from senslice.characterise.cells import SLEWS_NS
from senslice.characterise.search import LEVEL, PUSHOUT
from senslice.study import decks
from senslice.study.decks import CHAIN_PATTERN

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "ideal_flip_flops.spice"
VDD = 3.3
FLOPS = ("csff", "tgff")
EDGES = ("rise", "fall")

# unequal, so that a swapped edge or flip-flop shows
LIMITS_NS = {"csff": {"setup_rise": 0.19, "setup_fall": 0.17, "tcq_rise": 0.5, "tcq_fall": 0.55},
             "tgff": {"setup_rise": 0.2, "setup_fall": 0.18, "tcq_rise": 0.45, "tcq_fall": 0.6}}

# clock-to-Q as a multiple of the nominal Tc-q, levels as fractions of VDD
NOMINAL = {"rise": 1.0, "fall": 1.0, "high": 1.0, "low": 0.0}
INSIDE = {"rise": PUSHOUT - 0.01, "fall": PUSHOUT - 0.01, "high": 1 - LEVEL + 0.01, "low": LEVEL - 0.01}
PAST = {"rise": PUSHOUT + 0.01, "fall": PUSHOUT + 0.01, "high": 1 - LEVEL - 0.01, "low": LEVEL + 0.01}

CAPTURE_FIGURES = [f"{flop}_{name}" for flop in FLOPS
                   for name in ("ok", "cq_rise_ps", "cq_fall_ps", "start", "end_high", "end_low")]
CHAIN_FIGURES = ["csff_ok", "tgff_ok"] + [f"{kind}{k}" for kind in "ct" for k in range(len(CHAIN_PATTERN))]
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def delay_ns(flop, edge, setting):
    return setting[edge] * LIMITS_NS[flop][f"tcq_{edge}"]


def prepared(deck, settings, include=None, netlist=STANDIN, slew_ns=None, extra=()):
    """The deck with VDD, the clock transition, the stand-ins and their settings, and the
    include of limits."""
    words = list(extra)
    for flop in FLOPS:
        setting = settings[flop]
        words += [f"{flop}_delay_{edge}={delay_ns(flop, edge, setting):.6g}n" for edge in EDGES]
        words += [f"{flop}_high={setting['high']:g}", f"{flop}_low={setting['low']:g}"]
    title, body = deck.split("\n", 1)
    if include is not None:
        assert "$ROOT/benches/mc_capture.inc" in body
        body = body.replace("$ROOT/benches/mc_capture.inc", str(include))
    if slew_ns is not None:
        words.append(f"ckslew={slew_ns:g}n")
    return "\n".join([title, f".param vdd={VDD:g}", ".param " + " ".join(words), f".include {netlist}", body])


def limits(folder):
    path = folder / "limits.inc"
    path.write_text("".join(f".param {flop}_{name}={value:g}n\n"
                            for flop in FLOPS for name, value in LIMITS_NS[flop].items()))
    return path


def capture(folder, settings, figures=CAPTURE_FIGURES, netlist=STANDIN):
    deck = prepared(decks.mc_capture_deck(), settings, limits(folder), netlist)
    return ngspice.run(deck, folder, "mc_capture", figures)


def check_capture_stand_in(figures, settings):
    """The stand-ins' delays and levels as set, read from the deck's own measures."""
    for flop in FLOPS:
        setting = settings[flop]
        for edge in EDGES:
            assert figures[f"{flop}_cq_{edge}_ps"] == pytest.approx(1000 * delay_ns(flop, edge, setting), abs=1)
        assert abs(figures[f"{flop}_start"]) < 0.005
        assert figures[f"{flop}_end_high"] == pytest.approx(setting["high"] * VDD, abs=0.005)
        assert figures[f"{flop}_end_low"] == pytest.approx(setting["low"] * VDD, abs=0.005)


@pytest.mark.parametrize("rule", ["rise", "fall", "high", "low"])
@pytest.mark.parametrize("failing", FLOPS)
def test_capture_passes_just_inside_and_fails_just_past_one_limit(tmp_path, failing, rule):
    settings = {flop: dict(INSIDE) for flop in FLOPS}
    settings[failing][rule] = PAST[rule]
    figures = capture(tmp_path, settings)
    check_capture_stand_in(figures, settings)
    for flop in FLOPS:
        assert figures[f"{flop}_ok"] == (0 if flop == failing else 1), flop


@pytest.fixture(scope="module")
def never_captures(tmp_path_factory):
    """An mc_capture run whose CSFF holds Q at VSS: the helper's error, if any, and the figures
    printed in the log."""
    folder = tmp_path_factory.mktemp("never_captures")
    settings = {"csff": dict(NOMINAL, high=0.0), "tgff": dict(NOMINAL)}
    try:
        capture(folder, settings, ["csff_ok", "tgff_ok"])
        error = None
    except ngspice.SimulationError as caught:
        error = caught
    log = (folder / "mc_capture.log").read_text()
    return error, {name.lower(): float(value) for name, value in PRINTED.findall(log)}


def test_a_flip_flop_that_never_captures_never_passes(never_captures):
    error, printed = never_captures
    assert error is not None and "csff_cq_rise" in str(error)
    assert printed.get("csff_ok") != 1


def test_a_flip_flop_that_never_captures_prints_ok_0(never_captures):
    _, printed = never_captures
    assert printed.get("csff_ok") == 0
    assert printed.get("tgff_ok") == 1
    assert printed.get("tgff_cq_rise_ps") == pytest.approx(1000 * LIMITS_NS["tgff"]["tcq_rise"], abs=1)


def test_a_q_that_moves_before_the_edge_fails(tmp_path):
    settings = {flop: dict(NOMINAL) for flop in FLOPS}
    figures = capture(tmp_path, settings, netlist=CASES / "transparent_flip_flops.spice")
    for flop in FLOPS:
        assert figures[f"{flop}_ok"] == 0, flop


CHAIN_CASES = {
    "csff_inside_tgff_high_past": ({"csff": INSIDE, "tgff": dict(NOMINAL, high=PAST["high"])}, {"csff": 1, "tgff": 0}),
    "csff_low_past_tgff_inside": ({"csff": dict(NOMINAL, low=PAST["low"]), "tgff": INSIDE}, {"csff": 0, "tgff": 1}),
}


@pytest.mark.parametrize("case", list(CHAIN_CASES))
def test_chain_passes_a_level_just_inside_and_fails_one_just_past(tmp_path, case):
    settings, wanted = CHAIN_CASES[case]
    figures = ngspice.run(prepared(decks.chain_deck(), settings), tmp_path, "chain", CHAIN_FIGURES)

    # the last slice's samples at the stand-ins' levels, at VSS before its first 1
    for flop, kind in zip(FLOPS, "ct"):
        setting = settings[flop]
        for k, bit in enumerate(CHAIN_PATTERN):
            level = setting["high"] if bit == "1" else setting["low"] if "1" in CHAIN_PATTERN[:k] else 0.0
            assert figures[f"{kind}{k}"] == pytest.approx(level * VDD, abs=0.005), (flop, k)

    for flop in FLOPS:
        assert figures[f"{flop}_ok"] == wanted[flop], flop


def test_the_chain_s_clock_to_d_is_the_stand_ins_delay_of_each_flip_flop_and_edge(tmp_path):
    settings = {flop: dict(NOMINAL) for flop in FLOPS}
    names = [f"{flop}_ck_d_{edge}_ps" for flop in FLOPS for edge in EDGES]
    figures = ngspice.run(prepared(decks.chain_deck(), settings), tmp_path, "chain", names)
    for flop in FLOPS:
        for edge in EDGES:
            wanted = 1000 * delay_ns(flop, edge, settings[flop])
            assert figures[f"{flop}_ck_d_{edge}_ps"] == pytest.approx(wanted, abs=1), (flop, edge)


def test_the_chain_times_the_middle_slice_at_its_first_rise_and_fall_once_every_slice_is_set():
    # slice 4 holds bit e - 3 after edge e: bits 5 and 6 are 1 and 0, bits 8 and 9 are 0 and 1
    assert decks.chain_q_edges(CHAIN_PATTERN, 8, 4) == {"fall": 9, "rise": 12}
    with pytest.raises(decks.DeckError, match="only rise"):
        decks.chain_q_edges("0000000000001111", 8, 4)


def test_the_decks_judge_by_the_characterisation_s_criteria():
    # changed before the decks are imported, so that only a deck that reads the criteria follows
    script = "\n".join(["from senslice.characterise import search", "search.LEVEL, search.PUSHOUT = 0.2, 1.3",
                         "from senslice.study import decks",
                         "print(decks.chain_deck(), decks.retention_deck(), decks.mc_capture_deck(),"
                         " decks.capture_deck(), decks.no_change_deck(), decks.falling_edge_deck(),"
                         " decks.parked_deck())"])
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("> 0.2 * supply") > 10 and "> 1.3 * csff_tcq_rise" in result.stdout
    assert "0.1 * supply" not in result.stdout and "1.1 *" not in result.stdout


# the functional cases: capture, and Q held through no-change edges and after a falling edge
CASE_FIGURES = ["csff_ok", "tgff_ok", "csff_error_mv", "tgff_error_mv"]
HELD = {"no_change": decks.no_change_deck, "falling_edge": decks.falling_edge_deck}


def built_of_ideal(folder, name):
    """The ideal flip-flop of the stand-ins followed by the flip-flops of tests/cases/NAME.spice."""
    ideal = STANDIN.read_text()
    ideal = ideal[:ideal.index(".ends ideal_flip_flop")] + ".ends ideal_flip_flop\n"
    path = folder / f"{name}.spice"
    path.write_text(ideal + (CASES / f"{name}.spice").read_text())
    return path


def dual_edge(folder):
    return built_of_ideal(folder, "dual_edge_flip_flops")


def run_case(folder, name, settings, netlist=STANDIN, slew_ns=None):
    make = decks.capture_deck if name == "capture" else HELD[name]
    deck = prepared(make(), settings, netlist=netlist, slew_ns=slew_ns)
    return ngspice.run(deck, folder, name, CASE_FIGURES)


@pytest.mark.parametrize("name,slew_ns", [("capture", None), ("no_change", 0.05), ("no_change", 1.0),
                                          ("falling_edge", 0.05), ("falling_edge", 1.0)])
def test_each_case_passes_ideal_flip_flops(tmp_path, name, slew_ns):
    figures = run_case(tmp_path, name, {flop: dict(NOMINAL) for flop in FLOPS}, slew_ns=slew_ns)
    for flop in FLOPS:
        assert figures[f"{flop}_ok"] == 1 and figures[f"{flop}_error_mv"] < 5, flop


@pytest.mark.parametrize("name", ["capture", "no_change", "falling_edge"])
@pytest.mark.parametrize("failing", FLOPS)
def test_each_case_passes_a_high_level_just_inside_and_fails_one_just_past(tmp_path, name, failing):
    slew_ns = None if name == "capture" else 0.2
    inside = run_case(tmp_path / "inside", name, {flop: dict(NOMINAL, high=INSIDE["high"]) for flop in FLOPS},
                      slew_ns=slew_ns)
    settings = {flop: dict(NOMINAL) for flop in FLOPS}
    settings[failing]["high"] = PAST["high"]
    past = run_case(tmp_path / "past", name, settings, slew_ns=slew_ns)
    for flop in FLOPS:
        assert inside[f"{flop}_ok"] == 1, flop
        assert past[f"{flop}_ok"] == (0 if flop == failing else 1), flop


def test_the_largest_error_is_the_distance_of_a_level_from_its_rail(tmp_path):
    settings = {"csff": dict(NOMINAL, high=0.95), "tgff": dict(NOMINAL, high=0.97)}
    figures = run_case(tmp_path, "falling_edge", settings, slew_ns=0.2)
    assert figures["csff_error_mv"] == pytest.approx(0.05 * VDD * 1000, abs=3)
    assert figures["tgff_error_mv"] == pytest.approx(0.03 * VDD * 1000, abs=3)


# the stored 1 lies 5 % below VDD and the stored 0 2 % above VSS, and the other way round
@pytest.mark.parametrize("high,low,largest", [(0.95, 0.02, 0.05), (0.98, 0.04, 0.04)])
def test_the_error_is_the_larger_of_the_two_stored_levels(tmp_path, high, low, largest):
    settings = {flop: dict(NOMINAL, high=high, low=low) for flop in FLOPS}
    figures = run_case(tmp_path, "falling_edge", settings, slew_ns=0.2)
    for flop in FLOPS:
        assert figures[f"{flop}_error_mv"] == pytest.approx(largest * VDD * 1000, abs=3), flop


@pytest.mark.parametrize("name,slew_ns", [("capture", None), ("no_change", 0.05), ("falling_edge", 0.05),
                                          ("falling_edge", 1.0)])
def test_each_case_fails_flip_flops_that_pass_d_whatever_ck_does(tmp_path, name, slew_ns):
    figures = run_case(tmp_path, name, {flop: dict(NOMINAL) for flop in FLOPS},
                       netlist=CASES / "transparent_flip_flops.spice", slew_ns=slew_ns)
    for flop in FLOPS:
        assert figures[f"{flop}_ok"] == 0, flop


@pytest.mark.parametrize("slew_ns", [0.05, 1.0])
def test_only_the_falling_edge_case_fails_flip_flops_that_take_d_at_both_edges(tmp_path, slew_ns):
    netlist = dual_edge(tmp_path)
    settings = {flop: dict(NOMINAL) for flop in FLOPS}
    found = {name: run_case(tmp_path / name, name, settings, netlist, None if name == "capture" else slew_ns)
             for name in ("capture", "no_change", "falling_edge")}
    for flop in FLOPS:
        assert found["capture"][f"{flop}_ok"] == 1 and found["no_change"][f"{flop}_ok"] == 1, flop
        assert found["falling_edge"][f"{flop}_ok"] == 0, flop


def test_the_held_cases_run_at_every_clock_transition_of_the_liberty_tables():
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff/senslice.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"].split(".")[0] in HELD and "samples" not in row]
    assert {row["figure"] for row in rows} == {f"{name}.{flop}_ok" for name in HELD for flop in FLOPS}
    for row in rows:
        assert [float(value.removesuffix("n")) for value in row["at"]["ckslew"]] == list(SLEWS_NS), row["name"]


# the bench power on stand-ins whose CK pins and supplies draw known charges
POWER_FIGURES = ["csff_uw", "tgff_uw", "csff_vdd_uw", "tgff_vdd_uw", "csff_ck_uw", "tgff_ck_uw", "csff_over_tgff"]
CLOCK_LOADS = {"csff": {"cap": 15e-15, "res": 2e6, "echo": 5e-15, "supply": 500e3},
               "tgff": {"cap": 4e-15, "res": 1e6, "echo": 3e-15, "supply": 300e3}}


def clock_load_power(load):
    """Supply and CK power in uW: each rising edge and high phase costs C VDD and the
    resistor's current over 4.95 ns at VDD, and the echo gives back in the high phase what
    it took at the edge."""
    per_cycle = load["cap"] * VDD + VDD / load["res"] * 4.95e-9
    return VDD * VDD / load["supply"] * 1e6, per_cycle * VDD / (decks.POWER_PERIOD_NS * 1e-9) * 1e6


@pytest.mark.parametrize("method", ["trap", "gear"])
def test_the_power_bench_counts_the_clock_pin_s_net_charge_under_either_method(tmp_path, method):
    words = " ".join(f"{flop}_{name}={value:g}" for flop, load in CLOCK_LOADS.items()
                     for name, value in load.items())
    title, body = decks.power_deck().split("\n", 1)
    deck = "\n".join([title, f".param vdd={VDD:g}", f".param {words}",
                      f".include {CASES / 'clock_load_flip_flops.spice'}", f".options method={method}", body])
    figures = ngspice.run(deck, tmp_path, "power", POWER_FIGURES)
    totals = {}
    for flop, load in CLOCK_LOADS.items():
        supply, clock = clock_load_power(load)
        assert figures[f"{flop}_vdd_uw"] == pytest.approx(supply, rel=1e-4), flop
        assert figures[f"{flop}_ck_uw"] == pytest.approx(clock, rel=5e-3), flop
        totals[flop] = supply + clock
    assert figures["csff_over_tgff"] == pytest.approx(totals["csff"] / totals["tgff"], rel=5e-3)


def test_a_garbled_power_pattern_fails():
    with pytest.raises(decks.DeckError, match="not a string of 0 and 1"):
        decks.power_deck("0110x")


@pytest.mark.parametrize("bits", ["0110", "1001"])
def test_both_cells_in_the_power_bench_start_holding_the_first_bit(bits):
    start = [line for line in decks.power_deck(bits).splitlines() if line.startswith(".ic ")]
    assert len(start) == 1
    levels = dict(word.split("=") for word in start[0].split()[1:])
    level = "{vdd}" if bits[0] == "1" else "0"
    other = "0" if bits[0] == "1" else "{vdd}"
    # Q and the master at the first bit; the CSFF's S and the TGFF's SN are its complement
    for node in ("v(qc)", "v(qt)", "v(xc.m)", "v(xt.mn)"):
        assert levels[node] == level, node
    for node in ("v(xc.s)", "v(xt.sn)"):
        assert levels[node] == other, node


# the bench parked: the supply current of each case, the largest of the four per flip-flop
PARKED_CASES = ("high1", "high0", "low1", "low0")
PARKED_NA = (7.0, 5.0, 3.0, 1.0)
PARKED_FIGURES = [f"{flop}_{case}_na" for flop in FLOPS for case in PARKED_CASES]


def parked(folder, currents, settings=None, figures=None):
    settings = settings or {flop: dict(NOMINAL) for flop in FLOPS}
    words = [f"{flop}_{case}={value:g}" for flop in FLOPS for case, value in currents[flop].items()]
    deck = prepared(decks.parked_deck(), settings, netlist=built_of_ideal(folder, "leaky_flip_flops"), extra=words)
    return ngspice.run(deck, folder, "parked", figures or ["csff_na", "tgff_na"] + PARKED_FIGURES)


@pytest.mark.parametrize("largest", range(len(PARKED_CASES)))
def test_parked_prints_the_largest_of_its_four_cases(tmp_path, largest):
    # each case carries the largest current in turn, the CSFF's and the TGFF's in opposite orders
    orders = {"csff": largest, "tgff": len(PARKED_CASES) - 1 - largest}
    currents = {flop: {case: PARKED_NA[(index - first) % len(PARKED_NA)] for index, case in enumerate(PARKED_CASES)}
                for flop, first in orders.items()}
    figures = parked(tmp_path, currents)
    for flop in FLOPS:
        for case, value in currents[flop].items():
            assert figures[f"{flop}_{case}_na"] == pytest.approx(value, rel=1e-3), (flop, case)
        assert figures[f"{flop}_na"] == pytest.approx(max(PARKED_NA), rel=1e-3), flop
        assert currents[flop][PARKED_CASES[orders[flop]]] == max(PARKED_NA)


def test_parked_prints_no_current_for_a_flip_flop_that_never_captures(tmp_path):
    settings = {"csff": dict(NOMINAL, high=0.0), "tgff": dict(NOMINAL)}
    currents = {flop: dict(zip(PARKED_CASES, PARKED_NA)) for flop in FLOPS}
    figures = parked(tmp_path, currents, settings, ["tgff_na", "csff_ok", "tgff_ok"])
    assert figures["csff_ok"] == 0 and figures["tgff_ok"] == 1
    assert figures["tgff_na"] == pytest.approx(max(PARKED_NA), rel=1e-3)
    printed = {name.lower() for name, _ in PRINTED.findall((tmp_path / "parked.log").read_text())}
    assert "csff_na" not in printed and "tgff_na" in printed
