from functools import lru_cache
from pathlib import Path

import numpy as np

from senslice.characterise import ngspice
from senslice.characterise.search import LEVEL, PUSHOUT

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
# the folder of the runs, which conftest.py sets apart for each pytest process
RUNS = None
MAX_STEP_PS = 1
# a capture run lasts 9.5 ns at 2 ps steps, to keep the twelve runs of the setup test short, and
# the D capacitance run 12.5 ns
CAPTURE_STEP_PS = 2
SETTLED_NS = 5
# the clock pin's runs last 40 ns and more, so they take 5 ps steps, which read within 0.2 % of 1 ps ones
CLOCK_PIN_STEP_PS = 5


def _corner(name):
    return ngspice.corners(ROOT / "signoff/senslice.limits.toml")[name]


def _ramp_ns(transition_ns):
    # a 20 % to 80 % transition on a straight ramp from rail to rail
    return transition_ns / 0.6


def _pwl(steps, ramp_ns, vdd, level=0):
    """(time in ns, level) steps from the given level, each the start of a ramp of ramp_ns."""
    points = [f"0 {level * vdd:g}"]
    for time, new in steps:
        points += [f"{time:.6g}n {level * vdd:g}", f"{time + ramp_ns:.6g}n {new * vdd:g}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def _run(title, corner, cells, body, name, expected):
    lines = [f"* {title}", *ngspice.model_lines(corner)]
    lines += [f".include {EXTRACTED / f'{cell}.spice'}" for cell in cells]
    lines += [f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", *body, ".end", ""]
    return ngspice.run("\n".join(lines), RUNS / name, name, expected)


@lru_cache
def clock_to_q(cell, transition_ns=0.2, load_ff=10, corner_name="tt"):
    """CK to Q of a rising and a falling Q, in s. The edge at 1 ns stores a 0, the edge at
    5 ns a 1 and the edge at 9 ns a 0 again; D moves 0.5 ns after CK falls."""
    corner = _corner(corner_name)
    vdd, ramp = corner.vdd, _ramp_ns(transition_ns)
    half = vdd / 2
    body = [f"vck ck 0 {_pwl([(1, 1), (3, 0), (5, 1), (7, 0), (9, 1), (11, 0)], ramp, vdd)}",
            f"vd d 0 {_pwl([(3.5, 1), (7.5, 0)], ramp, vdd)}",
            f"x1 d ck q vdd vss {cell}", f"cl q 0 {load_ff}f",
            f".tran 1p 12n 0 {MAX_STEP_PS}p", ".control", "run",
            "meas tran before find v(q) at=4.9n",
            f"meas tran cq_rise trig v(ck) val={half:g} td=4.5n rise=1 targ v(q) val={half:g} td=4.5n rise=1",
            "meas tran high find v(q) at=8.9n",
            f"meas tran cq_fall trig v(ck) val={half:g} td=8.5n rise=1 targ v(q) val={half:g} td=8.5n fall=1",
            "meas tran after find v(q) at=11.9n",
            "print before cq_rise high cq_fall after", ".endc"]
    name = f"clock_to_q_{cell}_{corner_name}"
    found = _run(f"{cell} CK to Q", corner, [cell], body, name, ["before", "cq_rise", "high", "cq_fall", "after"])
    levels = (found["before"], found["high"] - vdd, found["after"])
    if max(abs(level) for level in levels) > LEVEL * vdd:
        raise ngspice.SimulationError(f"{name}: Q did not store 0, 1 and 0 ({levels})")
    return found["cq_rise"], found["cq_fall"]


@lru_cache
def data_to_q(cell, d_rises, setup_s, transition_ns=0.2, load_ff=5, corner_name="tt"):
    """D to Q, in s, of a D edge whose 50 % point lies setup_s before CK's 50 % point at the
    edge at 5 ns; the edge at 1 ns stores the other level."""
    corner = _corner(corner_name)
    vdd, ramp = corner.vdd, _ramp_ns(transition_ns)
    half = vdd / 2
    old, new = (0, 1) if d_rises else (1, 0)
    sense = "rise" if d_rises else "fall"
    # the ramps of D and CK are equal, so their starts lie the setup apart
    body = [f"vck ck 0 {_pwl([(1, 1), (3, 0), (5, 1), (7, 0)], ramp, vdd)}",
            f"vd d 0 {_pwl([(5 - setup_s * 1e9, new)], ramp, vdd, old)}",
            f"x1 d ck q vdd vss {cell}", f"cl q 0 {load_ff}f",
            f".tran 1p 8n 0 {MAX_STEP_PS}p", ".control", "run",
            "meas tran before find v(q) at=3n",
            f"meas tran dq trig v(d) val={half:g} td=3n {sense}=1 targ v(q) val={half:g} td=3n {sense}=1",
            "meas tran after find v(q) at=7.9n",
            "print before dq after", ".endc"]
    name = f"data_to_q_{cell}_{sense}_{corner_name}"
    found = _run(f"{cell} D to Q", corner, [cell], body, name, ["before", "dq", "after"])
    if abs(found["before"] - old * vdd) > LEVEL * vdd or abs(found["after"] - new * vdd) > LEVEL * vdd:
        raise ngspice.SimulationError(f"{name}: Q did not go from {old} to {new}")
    return found["dq"]


@lru_cache
def inverter_edge_energy(transition_ns=0.05, load_ff=2, corner_name="tt"):
    """The supply energy of the inverter's rising and falling output edge, in J, less the
    load's C V2 on the rising one: A rises at 1 ns and falls at 6 ns."""
    corner = _corner(corner_name)
    vdd, ramp = corner.vdd, _ramp_ns(transition_ns)
    body = [f"va a 0 {_pwl([(1, 1), (6, 0)], ramp, vdd)}", "x1 a y vdd vss senslice_inv_1",
            f"cl y 0 {load_ff}f", f".tran 1p 10n 0 {MAX_STEP_PS}p", ".control", "run",
            "meas tran charge_fall integ i(vdd) from=0.5n to=4n",
            "meas tran charge_rise integ i(vdd) from=5.5n to=9n",
            "print charge_fall charge_rise", ".endc"]
    found = _run("senslice_inv_1 edge energy", corner, ["senslice_inv_1"], body, f"edge_energy_{corner_name}",
                 ["charge_fall", "charge_rise"])
    return -vdd * found["charge_rise"] - load_ff * 1e-15 * vdd * vdd, -vdd * found["charge_fall"]


# The clock-to-Q energy run holds CK high, and then low, ENERGY_HOLD_NS after each measured
# edge. Each edge's energy is read over ENERGY_WINDOWS_NS from 0.1 ns before it, less the
# mean supply current over the last 1 ns of the hold that follows, when the cell has long
# settled, times the window. The two windows must agree within ENERGY_SETTLED.
ENERGY_HOLD_NS = 12
ENERGY_WINDOWS_NS = (8, 10)
ENERGY_SETTLED = 0.005
ENERGY_STEP_PS = 2


@lru_cache
def clock_to_q_energy(cell, transition_ns=1.0, load_ff=50, corner_name="ss"):
    """The supply energy, in J, of the clock edge at which Q rises less the load's C V2,
    and of the edge at which Q falls. The edge at 1 ns stores a 0 and CK falls at 5 ns; D
    rises at 7 ns, 2 ns before the edge at 9 ns; CK falls ENERGY_HOLD_NS later, D falls
    2 ns after that and the edge 2 ns later again captures the 0."""
    corner = _corner(corner_name)
    vdd, ramp = corner.vdd, _ramp_ns(transition_ns)
    rise_at = 9
    back = rise_at + ENERGY_HOLD_NS
    fall_at = back + 4
    stop = fall_at + ENERGY_HOLD_NS
    body = [f"vck ck 0 {_pwl([(1, 1), (5, 0), (rise_at, 1), (back, 0), (fall_at, 1)], ramp, vdd)}",
            f"vd d 0 {_pwl([(rise_at - 2, 1), (back + 2, 0)], 0.05, vdd)}",
            f"x1 d ck q vdd vss {cell}", f"cl q 0 {load_ff}f",
            f".tran 1p {stop}n 0 {ENERGY_STEP_PS}p", ".control", "run",
            f"meas tran before find v(q) at={rise_at - 0.1:g}n",
            f"meas tran high find v(q) at={back:g}n",
            f"meas tran after find v(q) at={stop:g}n"]
    names = ["before", "high", "after"]
    for edge, at, end in (("rise", rise_at, back), ("fall", fall_at, stop)):
        body.append(f"meas tran {edge}_static integ i(vdd) from={end - 1:g}n to={end:g}n")
        names.append(f"{edge}_static")
        for window in ENERGY_WINDOWS_NS:
            body.append(f"meas tran {edge}_{window} integ i(vdd) from={at - 0.1:g}n to={at - 0.1 + window:g}n")
            names.append(f"{edge}_{window}")
    body += [f"print {' '.join(names)}", ".endc"]
    name = f"clock_to_q_energy_{cell}_{corner_name}_{transition_ns:g}ns_{load_ff:g}fF"
    found = _run(f"{cell} clock-to-Q energy", corner, [cell], body, name, names)
    levels = (found["before"], found["high"] - vdd, found["after"])
    if max(abs(level) for level in levels) > LEVEL * vdd:
        raise ngspice.SimulationError(f"{name}: Q did not store 0, 1 and 0 ({levels})")
    load_energy = load_ff * 1e-15 * vdd * vdd
    return (settled_energy(found, "rise", vdd, load_energy, name), settled_energy(found, "fall", vdd, 0.0, name))


def settled_energy(found, edge, vdd, load_energy, name):
    """An edge's energy in J from the charges of a clock-to-Q energy run: over the longer
    window, less the static share and load_energy, and an error unless the shorter window
    reads within ENERGY_SETTLED of it."""
    static = found[f"{edge}_static"] / 1e-9
    short, long = (-vdd * (found[f"{edge}_{window}"] - static * window * 1e-9) - load_energy
                   for window in ENERGY_WINDOWS_NS)
    if abs(short - long) > ENERGY_SETTLED * abs(long):
        raise ngspice.SimulationError(f"{name}: the {edge} energy reads {short:.4g} J over {ENERGY_WINDOWS_NS[0]} ns "
                                      f"and {long:.4g} J over {ENERGY_WINDOWS_NS[1]} ns; the edge has not settled")
    return long


def _waves(path):
    """Time, CK and Q from a wrdata file of v(ck) and v(q)."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: unreadable waveform ({error})") from None
    if rows.shape[0] < 2 or rows.shape[1] != 4:
        raise ngspice.SimulationError(f"{path}: not a waveform of two vectors")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def _first_crossing(time, wave, level, rising, after):
    sign = 1 if rising else -1
    above = sign * (wave - level) >= 0
    for index in np.flatnonzero(above[1:] & ~above[:-1]) + 1:
        if time[index] > after:
            t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def capture_of(time, clock, q, vdd, new, edge_after):
    """CK to Q of a capture of the level new at the first rising CK after edge_after: Q
    crosses 50 % toward it, never crosses back, and ends within the level band of its
    rail. None where it does not."""
    clock_edge = _first_crossing(time, clock, vdd / 2, True, edge_after)
    if clock_edge is None:
        raise ngspice.SimulationError("the clock does not rise in the measured window")
    arrive = _first_crossing(time, q, vdd / 2, new == 1, clock_edge)
    if arrive is None or _first_crossing(time, q, vdd / 2, new != 1, arrive) is not None:
        return None
    if abs(q[-1] - new * vdd) > LEVEL * vdd:
        return None
    return arrive - clock_edge


@lru_cache
def capture_delay(cell, d_rises, setup_s, transition_ns=0.2, load_ff=5, corner_name="tt"):
    """CK to Q, in s, of a capture of D's new level at the edge at 8 ns, D's 50 % point
    setup_s before CK's, or None when Q does not end at the new level. The edge at 0.5 ns
    stores the old level and CK falls at 2.5 ns, so the measured edge follows a whole
    clock cycle."""
    corner = _corner(corner_name)
    vdd, ramp = corner.vdd, _ramp_ns(transition_ns)
    old, new = (0, 1) if d_rises else (1, 0)
    edge, stop = 8.0, 9.5
    # the ramps of D and CK are equal, so their starts lie the setup apart
    body = [f"vck ck 0 {_pwl([(0.5, 1), (2.5, 0), (edge, 1)], ramp, vdd)}",
            f"vd d 0 {_pwl([(edge - setup_s * 1e9, new)], ramp, vdd, old)}",
            f"x1 d ck q vdd vss {cell}", f"cl q 0 {load_ff}f",
            f".tran 1p {stop}n 0 {CAPTURE_STEP_PS}p", ".control", "run",
            "meas tran stored find v(q) at=2.9n", "wrdata wave.txt v(ck) v(q)", "print stored", ".endc"]
    name = f"capture_{cell}_{'rise' if d_rises else 'fall'}_{corner_name}_{round(setup_s * 1e15)}fs"
    found = _run(f"{cell} capture after one cycle", corner, [cell], body, name, ["stored"])
    if abs(found["stored"] - old * vdd) > LEVEL * vdd:
        raise ngspice.SimulationError(f"{name}: the first edge did not store {old}")
    time, clock, q = _waves(RUNS / name / "wave.txt")
    return capture_of(time, clock, q, vdd, new, (edge - 0.5) * 1e-9)


def captures_within_pushout(cell, d_rises, setup_s, transition_ns=0.2, load_ff=5, corner_name="tt"):
    """Whether D setup_s before CK still reaches Q within PUSHOUT x the delay of a capture
    with D settled 5 ns before the edge."""
    arguments = (transition_ns, load_ff, corner_name)
    settled = capture_delay(cell, d_rises, SETTLED_NS * 1e-9, *arguments)
    if settled is None:
        raise ngspice.SimulationError(f"{cell}: no capture with D settled")
    delay = capture_delay(cell, d_rises, setup_s, *arguments)
    return delay is not None and delay <= PUSHOUT * settled
@lru_cache
def clock_pin_power(cell, bits, load_ff=10, corner_name="tt"):
    """The power of CK at 100 MHz, in W, as a driver of one senslice_inv_1 draws it: the
    driver's supply with the cell on its output less that of a like driver without it.
    Both inverters take an inverted clock of 0.1 ns edges. A lead-in edge at 2 ns stores
    bits[0], then CK rises at 10 ns and every 10 ns after, and D takes bit k 7 ns after
    edge k - 1. The power is averaged from 1 ns before the first of these edges over
    one period a bit, with Gear integration."""
    corner = _corner(corner_name)
    vdd = corner.vdd
    edges = [10.0 + 10.0 * k for k in range(len(bits))]
    stop = edges[0] - 1 + 10.0 * len(bits)
    inverted = [(2, 0), (6, 1)] + [step for edge in edges for step in ((edge, 0), (edge + 5, 1))]
    data = [(edges[k - 1] + 7, int(bit)) for k, bit in enumerate(bits) if k and bit != bits[k - 1]]
    body = [f"vckb ckb 0 {_pwl(inverted, 0.1, vdd, 1)}", f"vd d 0 {_pwl(data, 0.1, vdd, int(bits[0]))}",
            f"vdrive vdrive 0 {vdd:g}", "xdrive ckb ck vdrive vss senslice_inv_1",
            f"vlone vlone 0 {vdd:g}", "xlone ckb lone vlone vss senslice_inv_1",
            f"x1 d ck q vdd vss {cell}", f"cl q 0 {load_ff}f",
            ".options method=gear", f".tran 1p {stop + 1:g}n 0 {CLOCK_PIN_STEP_PS}p", ".control", "run",
            f"meas tran drive integ i(vdrive) from={edges[0] - 1:g}n to={stop:g}n",
            f"meas tran lone integ i(vlone) from={edges[0] - 1:g}n to={stop:g}n",
            f"meas tran before find v(q) at={edges[0] - 1:g}n",
            f"meas tran after find v(q) at={stop:g}n",
            "print drive lone before after", ".endc"]
    name = f"clock_pin_{cell}_{bits}_{corner_name}"
    found = _run(f"{cell} CK pin power through an inverter", corner, ["senslice_inv_1", cell], body, name,
                 ["drive", "lone", "before", "after"])
    for level, bit in ((found["before"], bits[0]), (found["after"], bits[-1])):
        if abs(level - int(bit) * vdd) > LEVEL * vdd:
            raise ngspice.SimulationError(f"{name}: Q did not hold {bits[0]} before the first edge and "
                                          f"{bits[-1]} after the last")
    return (found["lone"] - found["drive"]) * vdd / ((stop - edges[0] + 1) * 1e-9)


@lru_cache
def held_leakage(cell, ck, d, q, transition_ns=0.1, corner_name="tt"):
    """Supply power in W of a flip-flop 200 us after it was clocked into the state (CK, D,
    Q): the edge at 1 ns stores the other level of Q, the edge at 5 ns captures Q, D then
    moves to its level, and CK falls at 7 ns where it is low. Gear integration at tight
    tolerances sets the steps, up to 100 ns."""
    corner = _corner(corner_name)
    vdd, ramp = corner.vdd, _ramp_ns(transition_ns)
    clock = [(1, 1), (3, 0), (5, 1)] + ([] if ck else [(7, 0)])
    data = [(3.5, q)] + ([(6.5, d)] if d != q else [])
    last = max(time for time, _ in clock + data) + ramp
    read = last * 1e-9 + 200e-6
    body = [".options method=gear reltol=1e-6 abstol=1e-15",
            f"vck ck 0 {_pwl(clock, ramp, vdd)}", f"vd d 0 {_pwl(data, ramp, vdd, 1 - q)}",
            f"x1 d ck q vdd vss {cell}", f".ic v(q)={(1 - q) * vdd:g}",
            f".tran 10p {read * 1e9:.6g}n 0 100n", ".control", "run",
            "meas tran before find v(q) at=4.9n", f"meas tran after find v(q) at={read * 1e9:.6g}n",
            f"meas tran charge integ i(vdd) from={(read - 1e-6) * 1e9:.6g}n to={read * 1e9:.6g}n",
            "print before after charge", ".endc"]
    name = f"held_leakage_{cell}_{ck}{d}{q}_{corner_name}"
    found = _run(f"{cell} leakage after a capture", corner, [cell], body, name, ["before", "after", "charge"])
    if abs(found["before"] - (1 - q) * vdd) > LEVEL * vdd or abs(found["after"] - q * vdd) > LEVEL * vdd:
        raise ngspice.SimulationError(f"{name}: Q did not go from {1 - q} to {q}")
    return -vdd * found["charge"] / 1e-6


@lru_cache
def d_capacitance(cell, transition_ns=0.1, corner_name="tt"):
    """D's capacitance in F, as the charge that its source gives over each edge divided by
    VDD, from 0.1 ns before the edge to 0.5 ns after its ramp: the edge at 0.5 ns stores a
    0, D rises at 2.5 ns, the edge at 3.5 ns captures the 1 and CK falls at 5 ns. D then
    falls at 6 ns, its first edge after the capture with CK low, and rises at 7.5 ns. CK
    rises at 9 ns with D equal to Q, and D falls at 10 ns and rises at 11 ns while CK is
    high. The run takes steps of up to 2 ps."""
    corner = _corner(corner_name)
    vdd, ramp = corner.vdd, _ramp_ns(transition_ns)
    data = {"low_first_fall": (6, 0), "low_later_rise": (7.5, 1), "high_fall": (10, 0), "high_rise": (11, 1)}
    body = [f"vck ck 0 {_pwl([(0.5, 1), (2, 0), (3.5, 1), (5, 0), (9, 1), (12, 0)], ramp, vdd)}",
            f"vd d 0 {_pwl([(2.5, 1)] + sorted(data.values()), ramp, vdd)}",
            f"x1 d ck q vdd vss {cell}", "cl q 0 10f",
            f".tran 1p 12.5n 0 {CAPTURE_STEP_PS}p", ".control", "run",
            "meas tran stored find v(q) at=3.4n", "meas tran captured find v(q) at=5.9n",
            "meas tran held find v(q) at=12.4n"]
    for name, (time, _) in data.items():
        body.append(f"meas tran {name} integ i(vd) from={time - 0.1:g}n to={time + ramp + 0.5:.6g}n")
    body += [f"print stored captured held {' '.join(data)}", ".endc"]
    name = f"d_capacitance_{cell}_{corner_name}"
    found = _run(f"{cell} D capacitance", corner, [cell], body, name, ["stored", "captured", "held", *data])
    if abs(found["stored"]) > LEVEL * vdd or max(abs(found[key] - vdd) for key in ("captured", "held")) > LEVEL * vdd:
        raise ngspice.SimulationError(f"{name}: Q did not store 0, then 1, and hold it")
    # the source's current flows into its positive node, out of D, while D rises
    return {key: (-found[key] if level else found[key]) / vdd for key, (_, level) in data.items()}


def _pulse(start_ns, width_ns, ramp_ns, vdd, high):
    """PWL points of a CK pulse that starts at start_ns and is width_ns wide from 50 % to 50 %,
    drawn as the sum of a ramp at its start and one back width_ns later, so that a pulse
    narrower than its ramp turns back short of the other rail."""
    rest, top = (0.0, vdd) if high else (vdd, 0.0)
    peak = rest + (top - rest) * min(width_ns / ramp_ns, 1.0)
    return [(start_ns, rest), (start_ns + min(width_ns, ramp_ns), peak),
            (start_ns + max(width_ns, ramp_ns), peak), (start_ns + width_ns + ramp_ns, rest)]


PULSE_START_NS = {True: 9.0, False: 7.0}


def pulse_points(high, width_ns, ramp_ns, vdd):
    """CK as (time in ns, volts) of a pulse-width run: CK rises at 0.5 ns and stores the old
    level, falls at 2.5 ns and rises again at 4.5 ns with D still at the old level. A high
    pulse follows at 9 ns, after CK fell at 6.5 ns. A low pulse starts at 7 ns, so the edge
    that ends it captures."""
    clock = [(0, 0.0)]
    for time, level in ((0.5, vdd), (2.5, 0.0), (4.5, vdd)):
        clock += [(time, vdd - level), (time + ramp_ns, level)]
    if high:
        clock += [(6.5, vdd), (6.5 + ramp_ns, 0.0)]
    return clock + _pulse(PULSE_START_NS[high], width_ns, ramp_ns, vdd, high)


@lru_cache
def pulse_captures(cell, high, width_s, transition_ns=0.1, load_ff=5, corner_name="tt"):
    """CK to Q, in s, of a capture of 0 and of a capture of 1 by a CK pulse of width_s
    (pulse_points), each None where Q does not take the new level. One instance of the cell
    captures each level from the same clock, with D moving from the old level 2 ns before
    the pulse starts, and the run ends 3 ns after the pulse."""
    corner = _corner(corner_name)
    vdd, ramp = corner.vdd, _ramp_ns(transition_ns)
    start, width = PULSE_START_NS[high], width_s * 1e9
    clock = pulse_points(high, width, ramp, vdd)
    # the edge that captures starts the high pulse and ends the low one
    edge_after = start - 0.1 if high else start + width / 2
    stop = start + width + ramp + 3
    points = " ".join(f"{time:.6g}n {level:.6g}" for time, level in clock)
    body = [f"vck ck 0 pwl({points})"]
    for new in (0, 1):
        body += [f"vd{new} d{new} 0 {_pwl([(start - 2, new)], ramp, vdd, 1 - new)}",
                 f"x{new} d{new} ck q{new} vdd vss {cell}", f"cl{new} q{new} 0 {load_ff}f"]
    body += [f".tran 1p {stop:.6g}n 0 {CAPTURE_STEP_PS}p", ".control", "run"]
    for new in (0, 1):
        body += [f"meas tran stored{new} find v(q{new}) at={start - 2.1:g}n", f"wrdata wave{new}.txt v(ck) v(q{new})"]
    body += ["print stored0 stored1", ".endc"]
    name = f"pulse_{cell}_{'high' if high else 'low'}_{corner_name}_{round(width_s * 1e15)}fs"
    found = _run(f"{cell} pulse width", corner, [cell], body, name, ["stored0", "stored1"])
    delays = []
    for new in (0, 1):
        if abs(found[f"stored{new}"] - (1 - new) * vdd) > LEVEL * vdd:
            raise ngspice.SimulationError(f"{name}: the first edges did not store {1 - new}")
        time, clock_wave, q = _waves(RUNS / name / f"wave{new}.txt")
        delays.append(capture_of(time, clock_wave, q, vdd, new, edge_after * 1e-9))
    return tuple(delays)
