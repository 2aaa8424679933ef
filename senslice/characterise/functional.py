"""Functional cases of the flip-flops, simulated on a netlist of each.

Every case prints its figures as 'name = number' and is judged here against
the rails: a level is good within 10 % of VDD of its rail, and a held Q must
not move by 10 % of VDD.
"""

from dataclasses import dataclass
from pathlib import Path

from senslice.characterise import ngspice
from senslice.characterise.cells import FLIP_FLOPS
CHAIN_PATTERN = "010011000111010110011101"
CHAIN_SLICES = 8
CHAIN_PERIOD_NS = 2.0
MAX_STEP_PS = 10
EDGE_NS = 0.1
LOAD_FF = 5
TOLERANCE = 0.1


class CheckError(Exception):
    pass


@dataclass
class Outcome:
    case: str
    cell: str
    corner: str
    passed: bool
    detail: str


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4g}" for t, v in points) + ")"


def _clock(vdd, first_rise, period, count, slew=EDGE_NS, duty=0.5):
    points = [(0.0, 0.0)]
    for k in range(count):
        rise = first_rise + k * period
        fall = rise + duty * period
        points += [(rise, 0.0), (rise + slew, vdd), (fall, vdd), (fall + slew, 0.0)]
    return points


def _steps(vdd, start_level, changes):
    """A waveform that starts at start_level and steps to each (time, level) with the edge time."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for time, new in changes:
        if new == level:
            continue
        points += [(time, level * vdd), (time + EDGE_NS, new * vdd)]
        level = new
    return points


def _header(title, netlist, corner, cell):
    return [f"* {title}", *ngspice.model_lines(corner), f".include {Path(netlist).resolve()}",
            f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0"]


def _control(stop_ns, measures):
    return [f".tran {MAX_STEP_PS}p {stop_ns:g}n 0 {MAX_STEP_PS}p", ".control", "set num_threads=1", "run",
            *measures, ".endc", ".end", ""]


def capture_deck(cell, netlist, corner):
    """D low, high, low at three edges 10 ns apart; Q is read 8 ns after each edge."""
    vdd = corner.vdd
    lines = _header(f"{cell} captures a rising and a falling D", netlist, corner, cell)
    lines += [f"vck ck 0 {_pwl(_clock(vdd, 5, 10, 3))}",
              f"vd d 0 {_pwl(_steps(vdd, 0, [(11, 1), (21, 0)]))}",
              f"xff d ck q vdd vss {cell}", f"cq q 0 {LOAD_FF}f"]
    measures = [f"meas tran q_low1 find v(q) at=13n", f"meas tran q_high find v(q) at=23n",
                f"meas tran q_low2 find v(q) at=33n"]
    return "\n".join(lines + _control(35, measures)), ["q_low1", "q_high", "q_low2"]


def judge_capture(values, vdd):
    band = TOLERANCE * vdd
    good = values["q_low1"] < band and values["q_high"] > vdd - band and values["q_low2"] < band
    return good, f"Q after 0/1/0: {values['q_low1']:.3f} {values['q_high']:.3f} {values['q_low2']:.3f} V"


def no_change_deck(cell, netlist, corner, level):
    """Q is set to level at the edge at 5 ns; at the edge at 15 ns D equals Q, and
    D then toggles every 0.25 ns while CK is high, ending at level before CK falls.
    Q is watched from 16 ns to just before the next edge at 25 ns."""
    vdd = corner.vdd
    changes = [(1, level)]
    time, value = 15.3, level
    while time < 19.5:
        value = 1 - value
        changes.append((time, value))
        time += 0.25
    if value != level:
        changes.append((time, level))
    lines = _header(f"{cell} holds Q={level} while D toggles after an edge with D equal to Q",
                    netlist, corner, cell)
    lines += [f"vck ck 0 {_pwl(_clock(vdd, 5, 10, 3))}",
              f"vd d 0 {_pwl(_steps(vdd, 1 - level, changes))}",
              f"xff d ck q vdd vss {cell}", f"cq q 0 {LOAD_FF}f"]
    measures = ["meas tran q_set find v(q) at=13n", "meas tran q_max max v(q) from=16n to=24.9n",
                "meas tran q_min min v(q) from=16n to=24.9n"]
    return "\n".join(lines + _control(26, measures)), ["q_set", "q_max", "q_min"]


def judge_no_change(values, vdd, level):
    band = TOLERANCE * vdd
    rail = level * vdd
    set_ok = abs(values["q_set"] - rail) < band
    moved = max(abs(values["q_max"] - rail), abs(values["q_min"] - rail))
    return set_ok and moved < band, f"Q set to {values['q_set']:.3f} V, moved {moved * 1000:.1f} mV at most"


def falling_edge_deck(cell, netlist, corner, level, clock_slew_ns):
    """Q takes level at the edge at 15 ns, D goes back 0.8 ns later while CK is high,
    and Q must hold through the falling edge and the low phase to 24.9 ns."""
    vdd = corner.vdd
    lines = _header(f"{cell} holds Q={level} through the falling edge after D went back, "
                    f"clock slew {clock_slew_ns:g} ns", netlist, corner, cell)
    lines += [f"vck ck 0 {_pwl(_clock(vdd, 5, 10, 3, slew=clock_slew_ns))}",
              f"vd d 0 {_pwl(_steps(vdd, 1 - level, [(11, level), (15.8 + clock_slew_ns, 1 - level)]))}",
              f"xff d ck q vdd vss {cell}", f"cq q 0 {LOAD_FF}f"]
    measures = [f"meas tran q_set find v(q) at={19:g}n",
                f"meas tran q_max max v(q) from={17 + clock_slew_ns:g}n to=24.9n",
                f"meas tran q_min min v(q) from={17 + clock_slew_ns:g}n to=24.9n"]
    return "\n".join(lines + _control(26, measures)), ["q_set", "q_max", "q_min"]


def chain_deck(cell, netlist, corner, pattern=CHAIN_PATTERN, slices=CHAIN_SLICES, period=CHAIN_PERIOD_NS):
    """slices abutted flip-flops with Q wired to the next D. The first D takes bit k
    0.4 ns after edge k - 1, and the last Q is read 50 ps before every edge."""
    vdd = corner.vdd
    first = 2.0
    changes = [(first + (k - 1) * period + 0.4, int(bit)) for k, bit in enumerate(pattern) if k]
    edges = len(pattern) + slices + 1
    lines = _header(f"{slices} slices of {cell} shift a {len(pattern)}-bit pattern at "
                    f"{1000 / period:g} MHz", netlist, corner, cell)
    lines += [f"vck ck 0 {_pwl(_clock(vdd, first, period, edges))}",
              f"vd q0 0 {_pwl(_steps(vdd, int(pattern[0]), changes))}"]
    lines += [f"x{i + 1} q{i} ck q{i + 1} vdd vss {cell}" for i in range(slices)]
    lines.append(f"cq q{slices} 0 {LOAD_FF}f")
    names = [f"s{k}" for k in range(slices, slices + len(pattern))]
    measures = [f"meas tran s{k} find v(q{slices}) at={first + k * period - 0.05:.3f}n"
                for k in range(slices, slices + len(pattern))]
    return "\n".join(lines + _control(first + edges * period, measures)), names


def judge_chain(values, vdd, pattern=CHAIN_PATTERN, slices=CHAIN_SLICES):
    band = TOLERANCE * vdd
    bits, bad = [], 0
    for k, expected in enumerate(pattern):
        value = values[f"s{slices + k}"]
        if value > vdd - band:
            bits.append("1")
        elif value < band:
            bits.append("0")
        else:
            bits.append("x")
        bad += bits[-1] != expected
    return bad == 0, f"out {''.join(bits)} against {pattern}"


def cases(cell, corner, clock_slews=(0.1, 1.0)):
    """The deck, result names and judge of every case, keyed by case name."""
    found = {"capture": (capture_deck, {}, judge_capture)}
    for level in (0, 1):
        found[f"no_change_q{level}"] = (no_change_deck, {"level": level},
                                        lambda v, vdd, level=level: judge_no_change(v, vdd, level))
        for slew in clock_slews:
            found[f"falling_edge_q{level}_slew{slew:g}"] = (
                falling_edge_deck, {"level": level, "clock_slew_ns": slew},
                lambda v, vdd, level=level: judge_no_change(v, vdd, level))
    found["chain"] = (chain_deck, {}, judge_chain)
    return found


def run_case(cell, netlist, corner, name, folder):
    table = cases(cell, corner)
    if name not in table:
        raise CheckError(f"unknown case {name}; cases are {', '.join(table)}")
    make, options, judge = table[name]
    deck, expected = make(cell, netlist, corner, **options)
    values = ngspice.run(deck, Path(folder), f"{cell}.{corner.name}.{name}", expected)
    passed, detail = judge(values, corner.vdd)
    return Outcome(name, cell, corner.name, passed, detail)
