from functools import lru_cache
from pathlib import Path

from senslice.characterise import ngspice
from senslice.characterise.search import LEVEL

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
RUNS = ROOT / "build/test/second_runs"
MAX_STEP_PS = 1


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
