"""The characterisation jobs. Each is one ngspice session on one cell's netlist at
one corner, which steps its parameters with alterparam and reset, and returns
plain numbers in seconds, farads, joules and watts."""

from itertools import product
from pathlib import Path

import numpy as np

from senslice.characterise import cells as described
from senslice.characterise import search
from senslice.characterise.ngspice import SimulationError
from senslice.characterise.session import Session, crossing, header, integral

MAX_STEP_PS = 10
RAMP = 1 / (described.SLEW_HIGH - described.SLEW_LOW)
SETUP_GUESS_S = 0.2e-9
HOLD_GUESS_S = 0.0
PULSE_GUESS_S = 0.4e-9
# Every run opens with a preamble cycle that brings the flip-flop to its state: the
# clock rises at PREAMBLE_EDGE_S, stays high PREAMBLE_HIGH_S and falls again.
PREAMBLE_EDGE_S = 0.1e-9
PREAMBLE_HIGH_S = 1.0e-9
# The preamble's clock edges are the fastest of the tables, whatever the point's. Edges
# at the point's own transition moved no constraint by more than 3 ps and lengthened
# every run.
PREAMBLE_RAMP_S = described.SLEWS_NS[0] * 1e-9 * RAMP
# a hold probe's D returns to the old level as the preamble's clock has fallen, and
# is settled this long before the probe may start
PREAMBLE_SETTLE_S = 0.5e-9
# D moves this long before each measured edge of the runs that are not searches,
# nearly three times the largest setup of the tables
DATA_SETTLE_S = 2e-9
# A probe's clock edge comes as early as lets D start its ramp LEAD_S after the
# preamble, and no earlier than EDGE_S after it. The Tc-q run has D settled
# SETTLED_S before its edge, which comes SETTLED_EDGE_S after the preamble, and runs
# WINDOW_S past it; a CSFF's Tc-q still shrinks by up to 1.4 ps between 2 and 5 ns.
EDGE_S = 0.5e-9
LEAD_S = 0.2e-9
SETTLED_S = 5e-9
SETTLED_EDGE_S = 6e-9
WINDOW_S = 3e-9
# a gate's input rises at GATE_EDGE_S and falls GATE_WINDOW_S later, and the run goes on
# GATE_TAIL_S past the last energy window
GATE_EDGE_S = 1e-9
GATE_WINDOW_S = 8e-9
GATE_TAIL_S = 3e-9
# The CK-to-Q run's clock stays high CLOCK_HIGH_S after each measured edge, and the run
# ends as long after the last. D moves in DATA_EDGE_S. The pin run's edges come
# PINS_WINDOW_S apart through its four energy windows and PINS_STATE_S apart after them,
# where only each edge's charge over its first 0.5 ns is read. The windows are as long as
# GATE_WINDOW_S, CLOCK_HIGH_S and PINS_WINDOW_S, which _energy checks for a settled current.
CLOCK_HIGH_S = 8e-9
DATA_EDGE_S = 0.05e-9
PINS_WINDOW_S = 8e-9
PINS_STATE_S = 3e-9
PINS_WINDOWS = 4
# after the Tc-q run, a probe runs this many Tc-q past the edge, and at least WINDOW_MIN_S
WINDOW_TCQ = 2.0
WINDOW_MIN_S = 1.0e-9
# The static share of an energy window is the mean current over its last STATIC_S. The
# window is read only where the edge's current has settled: over the window's length, the
# mean current of its last STATIC_S and that of the STATIC_S before it differ by at most
# SETTLED_SHARE of the edge's energy, or SETTLED_FLOOR_J where that is larger.
STATIC_S = 1.0e-9
SETTLED_SHARE = 0.01
SETTLED_FLOOR_J = 0.1e-15
# A CSFF parked with CK high after a capture leaves CS floating at a level that the edges
# set, and F, N1 and N2 carry charge from the cycle before. Every edge is therefore stepped
# on a breakpoint every BREAKPOINT_S, and only then is the state held for HOLD_S with a
# maximum step of HOLD_MAX_STEP_S.
LEAKAGE_EDGES_NS = (1.0, 6.0)
LEAKAGE_PERIOD_NS = 5.0
LEAKAGE_DATA_LEAD_NS = 1.5
LEAKAGE_DATA_AFTER_NS = 1.5
LEAKAGE_GRID_NS = (0.2, 2.0)
BREAKPOINT_S = 10e-12
HOLD_S = 200e-6
HOLD_MAX_STEP_S = 100e-9
READ_S = 1e-6


def ports_of(netlist, cell):
    """The port order of a cell's .subckt line in a netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"{path}: no such netlist; run make extract")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SimulationError(f"{path}: no subcircuit {cell}")


def _deck(title, corner, netlist, cell, body, initial=None):
    ports = ports_of(netlist, cell)
    lines = [f"* {title}", *header(corner, [netlist]), f".param vdd={corner.vdd:g}",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += body
    lines.append(f"x1 {' '.join(p.lower() for p in ports)} {cell}")
    if initial:
        lines.append(".ic " + " ".join(f"v({node if node == 'q' else 'x1.' + node})={level * corner.vdd:g}"
                                       for node, level in sorted(initial.items())))
    return "\n".join(lines) + "\n"


def _energy(time, current, vdd, start, stop, folder):
    """Energy that the supply gives between start and stop, less its static share, taken
    as the mean current of the window's last STATIC_S; an error where the current has
    not settled by then."""
    if stop - start < 2 * STATIC_S:
        raise SimulationError(f"{folder}: an energy window of {(stop - start) * 1e9:.4g} ns is too short to "
                              f"read its static share twice")
    total = -vdd * integral(time, current, start, stop)
    # a single point would read the step-to-step ringing of trapezoidal integration,
    # which is about 70 nA in the inverter's supply after an edge; a mean cancels it
    static = -vdd * integral(time, current, stop - STATIC_S, stop) / STATIC_S
    before = -vdd * integral(time, current, stop - 2 * STATIC_S, stop - STATIC_S) / STATIC_S
    energy = total - static * (stop - start)
    drift = abs(before - static) * (stop - start)
    window = f"the energy window from {start * 1e9:.4g} to {stop * 1e9:.4g} ns"
    if not (np.isfinite(energy) and np.isfinite(drift)):
        raise SimulationError(f"{folder}: the supply current in {window} is not a number")
    if drift > max(SETTLED_SHARE * abs(energy), SETTLED_FLOOR_J):
        raise SimulationError(f"{folder}: the supply current has not settled by the end of {window}: the static "
                              f"shares read over its last ns and the ns before differ by {drift * 1e15:.3g} fJ, "
                              f"against an energy of {energy * 1e15:.4g} fJ")
    return energy


def _transition(time, wave, vdd, rising, after):
    low = crossing(time, wave, described.SLEW_LOW * vdd, rising, after)
    high = crossing(time, wave, described.SLEW_HIGH * vdd, rising, after)
    if low is None or high is None:
        return None
    return abs(high - low)


def _required(value, what, folder):
    if value is None:
        raise SimulationError(f"{folder}: {what} never crossed its threshold")
    return value


def combinational(cell_name, corner, netlist, folder, pin):
    """Delay, transition and internal energy of one input to the output, over the
    slew and load grid, and the input's capacitance at the middle point."""
    cell = described.describe(cell_name)
    vdd = corner.vdd
    source = f"v{pin.lower()}"

    rise_at, fall_at = GATE_EDGE_S, GATE_EDGE_S + GATE_WINDOW_S
    run = fall_at + GATE_WINDOW_S + GATE_TAIL_S

    def edges(slew):
        ramp = slew * RAMP
        return [(0.0, 0.0), (rise_at, 0.0), (rise_at + ramp, vdd), (fall_at, vdd), (fall_at + ramp, 0.0)]

    body = [f"{source} {pin.lower()} 0 pwl({_points(edges(0.1e-9))})"]
    sides = described.side_states(cell, pin)
    for side, level in sides[0].items():
        name = side.lower()
        body += [f".param side_{name}={level}", f"v{name} {name} 0 {{side_{name}*vdd}}"]
    out = cell.output.lower()
    body.append(f"cl {out} 0 10f")
    session = Session(_deck(f"{cell_name} {pin} to {cell.output}", corner, netlist, cell_name, body), folder)
    ramp = described.MIDDLE_SLEW_NS * 1e-9 * RAMP

    def capacitance(time):
        current = session.vector(f"{source}#branch")
        rise = -integral(time, current, rise_at - 0.1e-9, rise_at + ramp + 0.5e-9) / vdd
        fall = integral(time, current, fall_at - 0.1e-9, fall_at + ramp + 0.5e-9) / vdd
        return {"rise": rise, "fall": fall}

    # the output falls when the input rises: every cell here inverts
    result = {"pin": pin, "sense": "negative_unate", "cell_rise": [], "cell_fall": [], "rise_transition": [],
              "fall_transition": [], "rise_energy": [], "fall_energy": []}
    for slew in described.SLEWS_NS:
        rows = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                     "rise_energy", "fall_energy")}
        session.pwl(source, edges(slew * 1e-9))
        for load in described.LOADS_PF:
            session.set("cl", load * 1e-12)
            # the run goes 3 ns past the last energy window, whose static share is
            # read at its end; a window that ends with the run reads up to 9 % lower
            time = session.tran(1, run * 1e9, MAX_STEP_PS)
            wave_in = session.vector(f"v({pin.lower()})")
            wave_out = session.vector(f"v({out})")
            supply = session.vector("vdd#branch")
            t_in_rise = _required(crossing(time, wave_in, vdd / 2, True), "the input", folder)
            t_in_fall = _required(crossing(time, wave_in, vdd / 2, False, t_in_rise), "the input", folder)
            t_out_fall = _required(crossing(time, wave_out, vdd / 2, False, t_in_rise - 1e-9), "the output", folder)
            t_out_rise = _required(crossing(time, wave_out, vdd / 2, True, t_in_fall - 1e-9), "the output", folder)
            rows["cell_fall"].append(t_out_fall - t_in_rise)
            rows["cell_rise"].append(t_out_rise - t_in_fall)
            rows["fall_transition"].append(_required(_transition(time, wave_out, vdd, False, t_in_rise - 1e-9),
                                                     "the output", folder))
            rows["rise_transition"].append(_required(_transition(time, wave_out, vdd, True, t_in_fall - 1e-9),
                                                     "the output", folder))
            load_energy = load * 1e-12 * vdd * vdd
            rows["fall_energy"].append(_energy(time, supply, vdd, rise_at - 0.1e-9, fall_at - 0.1e-9, folder))
            rows["rise_energy"].append(_energy(time, supply, vdd, fall_at - 0.1e-9, fall_at + GATE_WINDOW_S, folder)
                                       - load_energy)
            if slew == described.MIDDLE_SLEW_NS and load == described.MIDDLE_LOAD_PF:
                result["capacitance"] = capacitance(time)
        for key, row in rows.items():
            result[key].append(row)

    # the input's capacitance at every level of the other inputs, the first as above
    result["capacitance_states"] = [dict(result["capacitance"], sides=sides[0])]
    for levels in sides[1:]:
        # alter reloads the circuit, so the middle point's slew and load are set again after it
        session.alter(**{f"side_{side.lower()}": level for side, level in levels.items()})
        session.pwl(source, edges(described.MIDDLE_SLEW_NS * 1e-9))
        session.set("cl", described.MIDDLE_LOAD_PF * 1e-12)
        result["capacitance_states"].append(dict(capacitance(session.tran(1, run * 1e9, MAX_STEP_PS)), sides=levels))
    return result


def leakage(cell_name, corner, netlist, folder):
    """Static power from VDD in every state, one instance and one supply source a state:
    inputs held, and for a flip-flop, Q captured and the state held for HOLD_S. Returns
    (state, watts) pairs."""
    if isinstance(described.describe(cell_name), described.FlipFlop):
        return [(state, readings[-1]) for state, readings in settled_leakage(cell_name, corner, netlist, folder)]
    return _static_leakage(cell_name, corner, netlist, folder)


def _static_leakage(cell_name, corner, netlist, folder):
    """A gate's states from the DC operating point of its held inputs, which is already the
    settled state, so a short transient reads it."""
    vdd = corner.vdd
    ports = ports_of(netlist, cell_name)
    states = leakage_states(cell_name)
    lines = [f"* {cell_name} leakage in {len(states)} states", *header(corner, [netlist]), "vss vss 0 0"]
    for index, state in enumerate(states):
        nets = {port: f"{port.lower()}{index}" for port in ports}
        nets["VSS"] = "vss"
        lines.append(f"vdd{index} {nets['VDD']} 0 {vdd:g}")
        for pin, level in state.items():
            lines.append(f"v{pin.lower()}{index} {nets[pin]} 0 {level * vdd:g}")
        lines.append(f"x{index} {' '.join(nets[port] for port in ports)} {cell_name}")
    session = Session("\n".join(lines) + "\n", folder)
    time = session.tran(10, 20, 100)
    return [(state, -vdd * integral(time, session.vector(f"vdd{index}#branch"), 15e-9, 20e-9) / 5e-9)
            for index, state in enumerate(states)]


def hold_edges(ck, d, q):
    """The CK and D steps (time in ns, level) that bring a flip-flop seeded with the
    other level of q into the state: the first edge takes the seeded level, D moves to q
    in the low phase, the second edge captures it, D moves to d while CK is high, and CK
    falls where the state has it low."""
    first, second = LEAKAGE_EDGES_NS
    clock = [(first, 1), (first + LEAKAGE_PERIOD_NS / 2, 0), (second, 1)]
    if not ck:
        clock.append((second + LEAKAGE_PERIOD_NS / 2, 0))
    data = [(second - LEAKAGE_DATA_LEAD_NS, q)]
    if d != q:
        data.append((second + LEAKAGE_DATA_AFTER_NS, d))
    return clock, data


def breakpoint_source(name, start_s, stop_s, spacing_s=BREAKPOINT_S):
    """A source on a node of its own with a point every spacing_s from start_s to stop_s.
    ngspice sets a breakpoint at each point and takes its next step no longer than a tenth
    of the spacing, so the steps there stay within the spacing whatever the maximum step."""
    first, count = int(round(start_s / spacing_s)), int(round((stop_s - start_s) / spacing_s))
    words = ["0 0"] + [f"{(first + k) * spacing_s * 1e12:.0f}p {k % 2}m" for k in range(count + 1)]
    lines, line = [], f"v{name} {name} 0 pwl("
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return lines


def _steps(start, steps, ramp_ns, vdd):
    points, level = [f"0 {start * vdd:g}"], start
    for time, new in steps:
        if new != level:
            points += [f"{time:.6g}n {level * vdd:g}", f"{time + ramp_ns:.6g}n {new * vdd:g}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def settled_leakage(cell_name, corner, netlist, folder, after_s=(HOLD_S,), states=None):
    """Static power of a flip-flop in each state, reached by clocking (hold_edges), as
    the mean over READ_S that ends each time of after_s past the last edge of the deck.
    Returns (state, [watts at each time]) pairs."""
    cell = described.describe(cell_name)
    vdd = corner.vdd
    ramp_ns = described.MIDDLE_SLEW_NS * RAMP
    ports = ports_of(netlist, cell_name)
    states = leakage_states(cell_name) if states is None else states
    last_ns = 0.0
    lines = [f"* {cell_name} leakage in {len(states)} states, each captured and held",
             *header(corner, [netlist]), ".options method=gear", "vss vss 0 0"]
    initial = {}
    for index, state in enumerate(states):
        nets = {port: f"{port.lower()}{index}" for port in ports}
        nets["VSS"] = "vss"
        clock, data = hold_edges(state["CK"], state["D"], state["Q"])
        last_ns = max(last_ns, *(time + ramp_ns for time, _ in clock + data))
        seeded = 1 - state["Q"]
        lines += [f"vdd{index} {nets['VDD']} 0 {vdd:g}",
                  f"vck{index} {nets['CK']} 0 {_steps(0, clock, ramp_ns, vdd)}",
                  f"vd{index} {nets['D']} 0 {_steps(seeded, data, ramp_ns, vdd)}",
                  f"x{index} {' '.join(nets[port] for port in ports)} {cell_name}"]
        for node, level in cell.initial(seeded, seeded, seeded, 0).items():
            initial[nets["Q"] if node == "q" else f"x{index}.{node}"] = level
    lines.append(".ic " + " ".join(f"v({node})={level * vdd:g}" for node, level in sorted(initial.items())))
    lines += breakpoint_source("grid", (LEAKAGE_EDGES_NS[0] - LEAKAGE_GRID_NS[0]) * 1e-9,
                               (last_ns + LEAKAGE_GRID_NS[1]) * 1e-9)
    session = Session("\n".join(lines) + "\n", folder)
    last = last_ns * 1e-9
    time = session.tran(10, (last + max(after_s)) * 1e9, HOLD_MAX_STEP_S * 1e12)
    before = (LEAKAGE_EDGES_NS[1] - 0.1) * 1e-9
    found = []
    for index, state in enumerate(states):
        q = session.vector(f"v(q{index})")
        held = {"before the capture": (before, 1 - state["Q"]), "at the end": (time[-1], state["Q"])}
        for moment, (at, level) in held.items():
            if abs(float(np.interp(at, time, q)) - level * vdd) > search.LEVEL * vdd:
                raise SimulationError(f"{folder}: the flip-flop for state {state} did not hold {level} "
                                      f"{moment}")
        supply = session.vector(f"vdd{index}#branch")
        found.append((state, [-vdd * integral(time, supply, last + at - READ_S, last + at) / READ_S
                              for at in after_s]))
    return found


def _preamble():
    """The end of the preamble cycle's falling clock ramp, and the time at which that
    fall starts."""
    fall = PREAMBLE_EDGE_S + PREAMBLE_RAMP_S + PREAMBLE_HIGH_S
    return fall + PREAMBLE_RAMP_S, fall


def _preamble_points(vdd):
    """The (time, level) points of the preamble cycle's clock, which is low again at its end."""
    ready, fall = _preamble()
    return [(0.0, 0.0), (PREAMBLE_EDGE_S, 0.0), (PREAMBLE_EDGE_S + PREAMBLE_RAMP_S, vdd), (fall, vdd),
            (ready, 0.0)]


def _points(points):
    """(time, level) pairs as the words of a PWL source."""
    return " ".join(f"{time!r} {level!r}" for time, level in points)


def _preamble_clock():
    """The PWL points of the preamble cycle's clock, which is low again at its end."""
    ready, fall = _preamble()
    return (f"0 0 {PREAMBLE_EDGE_S:.6g} 0 {PREAMBLE_EDGE_S + PREAMBLE_RAMP_S:.6g} {{vdd}} {fall:.6g} {{vdd}} "
            f"{ready:.6g} 0")


def _stored(time, q, vdd, level, at, folder):
    """An error unless Q lies within the level band of its rail at a given time."""
    value = float(np.interp(at, time, q))
    if abs(value - level * vdd) > search.LEVEL * vdd:
        raise SimulationError(f"{folder}: Q is at {value:.3g} V at {at * 1e9:.3g} ns, not at {level * vdd:g} V")


def flip_flop_delay(cell_name, corner, netlist, folder, slews=described.SLEWS_NS, loads=described.LOADS_PF,
                    max_step_ps=MAX_STEP_PS):
    """CK to Q delay, transition and energy over the clock slew and load grid. A preamble
    cycle stores 0; D rises as its clock has fallen, Q rises at the next edge 2 ns later,
    D falls after the clock's fall CLOCK_HIGH_S on, and Q falls at the edge 2 ns after
    that. Each edge's energy window ends 0.1 ns before the clock's next edge or the run's
    end."""
    cell = described.describe(cell_name)
    vdd = corner.vdd
    ready, _ = _preamble()

    def sources(ramp, first, back, second):
        clock = _preamble_points(vdd) + [(first, 0.0), (first + ramp, vdd), (back, vdd), (back + ramp, 0.0),
                                         (second, 0.0), (second + ramp, vdd)]
        data = [(0.0, 0.0), (ready, 0.0), (ready + DATA_EDGE_S, vdd), (back + ramp, vdd),
                (back + ramp + DATA_EDGE_S, 0.0)]
        return clock, data

    clock, data = sources(0.1e-9 * RAMP, 4e-9, 8e-9, 10e-9)
    body = [f"vck ck 0 pwl({_points(clock)})", f"vd d 0 pwl({_points(data)})", "cl q 0 10f"]
    session = Session(_deck(f"{cell_name} CK to Q", corner, netlist, cell_name, body, cell.initial(0, 0, 1, 0)),
                      folder)
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
    result = {key: [] for key in keys}
    for slew in slews:
        rows = {key: [] for key in keys}
        ramp = slew * 1e-9 * RAMP
        first = ready + DATA_SETTLE_S
        back = first + CLOCK_HIGH_S
        second = back + ramp + DATA_SETTLE_S
        stop = second + CLOCK_HIGH_S
        clock, data = sources(ramp, first, back, second)
        session.pwl("vck", clock)
        session.pwl("vd", data)
        for load in loads:
            session.set("cl", load * 1e-12)
            time = session.tran(1, stop * 1e9, max_step_ps)
            clock, q, supply = session.vector("v(ck)"), session.vector("v(q)"), session.vector("vdd#branch")
            # a heavy load can leave Q moving as the preamble's clock falls
            _stored(time, q, vdd, 0, first - 0.1e-9, folder)
            rising_edge = _required(crossing(time, clock, vdd / 2, True, ready), "CK", folder)
            falling_edge = _required(crossing(time, clock, vdd / 2, True, back), "CK", folder)
            rise = _required(crossing(time, q, vdd / 2, True, rising_edge), "Q", folder)
            fall = _required(crossing(time, q, vdd / 2, False, falling_edge), "Q", folder)
            if rise > back or fall > stop:
                raise SimulationError(f"{folder}: Q did not follow CK within the window")
            rows["cell_rise"].append(rise - rising_edge)
            rows["cell_fall"].append(fall - falling_edge)
            rows["rise_transition"].append(_required(_transition(time, q, vdd, True, rising_edge), "Q", folder))
            rows["fall_transition"].append(_required(_transition(time, q, vdd, False, falling_edge), "Q", folder))
            window = CLOCK_HIGH_S - 0.1e-9
            rows["rise_energy"].append(_energy(time, supply, vdd, first - 0.1e-9, first + window, folder)
                                       - load * 1e-12 * vdd * vdd)
            rows["fall_energy"].append(_energy(time, supply, vdd, second - 0.1e-9, second + window, folder))
        for key, row in rows.items():
            result[key].append(row)
    return result


def _pin_state(label):
    """A pin_walk label as the JSON of a result: the edge and the levels and history
    that the pin moved in."""
    return {"edge": label[1], **{key: value for key, value in label[2:]}}


def flip_flop_pins(cell_name, corner, netlist, folder):
    """Energy and capacitance of CK and D at the middle slew, and the capacitance of each
    in every state in which it can move. A preamble cycle stores 0, and 2 ns after it
    the steps of pin_walk follow, PINS_WINDOW_S apart through the four energy windows
    and PINS_STATE_S apart after them: CK rises and falls with D and Q
    at 0, D rises and falls while CK is low, CK rises, D rises and falls while it is
    high, CK falls, and the walk goes on through every state. The energies and the
    nominal capacitances are those of the first four steps."""
    cell = described.describe(cell_name)
    vdd = corner.vdd
    ramp = described.MIDDLE_SLEW_NS * 1e-9 * RAMP
    ready, _ = _preamble()
    walk = described.pin_walk()
    times = [ready + DATA_SETTLE_S + min(index, PINS_WINDOWS) * PINS_WINDOW_S
             + max(index - PINS_WINDOWS, 0) * PINS_STATE_S for index in range(len(walk))]
    stop = times[-1] + PINS_STATE_S
    clock, data, levels = [], [], {"CK": 0, "D": 0}
    for at, (pin, _) in zip(times, walk):
        old, levels[pin] = levels[pin], 1 - levels[pin]
        (clock if pin == "CK" else data).append(f"{at:.6g} {old * vdd:g} {at + ramp:.6g} {levels[pin] * vdd:g}")
    body = [f"vck ck 0 pwl({_preamble_clock()} {' '.join(clock)})", f"vd d 0 pwl(0 0 {' '.join(data)})",
            f"cl q 0 {described.MIDDLE_LOAD_PF}p"]
    session = Session(_deck(f"{cell_name} pins in every state", corner, netlist, cell_name, body,
                            cell.initial(0, 0, 1, 0)), folder)
    time = session.tran(1, stop * 1e9, MAX_STEP_PS)
    q, supply = session.vector("v(q)"), session.vector("vdd#branch")
    _stored(time, q, vdd, 0, ready, folder)

    # Q holds between the steps, and takes D where CK rises on a change
    stored = 0
    ends = [ready] + times[1:] + [stop]
    for index, (pin, label) in enumerate(walk):
        state = _pin_state(label)
        begin, end = ends[index], ends[index + 1] - 0.1e-9
        if pin == "CK" and state["edge"] == "rise" and state["D"] != stored:
            stored = state["D"]
            _stored(time, q, vdd, stored, end, folder)
            continue
        inside = (time >= begin) & (time <= end)
        if np.max(np.abs(q[inside] - stored * vdd)) > search.LEVEL * vdd:
            raise SimulationError(f"{folder}: Q left {stored} between {begin * 1e9:.4g} and {end * 1e9:.4g} ns, "
                                  f"in the step of {pin} in state {state}")

    sources = {"CK": session.vector("vck#branch"), "D": session.vector("vd#branch")}
    settle = 0.5e-9

    def charge(pin, start, edge):
        sign = -1 if edge == "rise" else 1
        return sign * integral(time, sources[pin], start - 0.1e-9, start + settle + ramp) / vdd

    def energy(start):
        return _energy(time, supply, vdd, start - 0.1e-9, start + PINS_WINDOW_S - 0.1e-9, folder)

    found = {"CK": {"rise_energy": energy(times[0]), "fall_energy": energy(times[1]),
                    "capacitance": {"rise": charge("CK", times[0], "rise"), "fall": charge("CK", times[1], "fall")},
                    "states": []},
             "D": {"rise_energy": energy(times[2]), "fall_energy": energy(times[3]),
                   "capacitance": {"rise": charge("D", times[2], "rise"), "fall": charge("D", times[3], "fall")},
                   "states": []}}
    for at, (pin, label) in zip(times, walk):
        state = _pin_state(label)
        found[pin]["states"].append(dict(state, capacitance=charge(pin, at, state["edge"])))
    return found


class _ConstraintBench:
    """The probe runs of one kind of constraint for one direction of D.

    Every run starts with a preamble cycle: the clock rises at PREAMBLE_EDGE_S and
    captures the level that Q holds at the probe, which toggles Q from its seed, and
    falls again. The probe's own clock edge follows. kind is setup (D reaches its new
    level offset before the clock's 50 %), hold (D is at the new level at the edge and
    goes back offset after it) or still (D equals Q at the edge and changes offset
    after it, and Q must not move)."""

    def __init__(self, cell_name, corner, netlist, folder, kind, d_rises):
        self.cell = described.describe(cell_name)
        self.vdd = corner.vdd
        self.kind = kind
        # the level D moves to, the level Q starts at, the level captured
        self.new = 1 if d_rises else 0
        if kind == "setup":
            self.d0, self.q0, self.captured = 1 - self.new, 1 - self.new, self.new
        elif kind == "hold":
            self.d0, self.q0, self.captured = 1 - self.new, self.new, 1 - self.new
        else:
            self.d0, self.q0, self.captured = 1 - self.new, 1 - self.new, None
        self.ck_ramp = self.d_ramp = 0.1e-9 * RAMP
        self.start = _preamble()[0]
        clock, data = self.sources(0.0, self.start + EDGE_S)
        body = [f"vck ck 0 pwl({_points(clock)})", f"vd d 0 pwl({_points(data)})",
                f"cl q 0 {described.CONSTRAINT_LOAD_PF}p"]
        preamble_d = self.q0
        initial = self.cell.initial(preamble_d, preamble_d, 1 - self.q0, 0)
        self.session = Session(_deck(f"{cell_name} {kind} D {'rise' if d_rises else 'fall'}", corner, netlist,
                                     cell_name, body, initial), folder)
        self.folder = folder
        self.tcq = None
        self.tcq_by_clock = {}

    def sources(self, offset, edge):
        """The clock and data points of a probe: the preamble cycle, then the clock edge at
        edge and D's ramp centred offset before (setup) or after (hold, still) the
        clock's 50 %. A hold probe's D returns to the old level as the preamble's clock
        has fallen, after the preamble captured the new level."""
        vdd, ready = self.vdd, _preamble()[0]
        clock = _preamble_points(vdd) + [(edge, 0.0), (edge + self.ck_ramp, vdd)]
        middle = edge + self.ck_ramp / 2 + (-offset if self.kind == "setup" else offset)
        data = [(0.0, self.d0 * vdd)]
        if self.kind == "hold":
            data = [(0.0, self.new * vdd), (ready, self.new * vdd), (ready + self.d_ramp, self.d0 * vdd)]
        data += [(middle - self.d_ramp / 2, self.d0 * vdd), (middle + self.d_ramp / 2, self.new * vdd)]
        return clock, data

    def probe_edge(self, offset):
        """The earliest clock edge that leaves D's ramp LEAD_S after the preamble, and the
        clock low for EDGE_S."""
        shift = offset if self.kind == "setup" else -offset
        return self.start + max(EDGE_S, LEAD_S + shift + (self.d_ramp - self.ck_ramp) / 2)

    def run(self, offset, edge=None):
        edge = self.probe_edge(offset) if edge is None else edge
        self.edge = edge
        clock, data = self.sources(offset, edge)
        self.session.pwl("vck", clock)
        self.session.pwl("vd", data)
        window = WINDOW_S if self.tcq is None else max(WINDOW_MIN_S, WINDOW_TCQ * self.tcq)
        stop = edge + self.ck_ramp + window
        time = self.session.tran(1, stop * 1e9, MAX_STEP_PS)
        clock, q = self.session.vector("v(ck)"), self.session.vector("v(q)")
        stored = float(np.interp(self.start, time, q))
        if abs(stored - self.q0 * self.vdd) > search.LEVEL * self.vdd:
            raise SimulationError(f"{self.folder}: the preamble cycle left Q at {stored:.3g} V, "
                                  f"not at {self.q0 * self.vdd:g} V")
        return time, clock, q, stop

    def point(self, dslew, ckslew):
        self.ck_ramp = ckslew * RAMP
        self.d_ramp = dslew * RAMP
        ready, _ = _preamble()
        self.start = ready + (self.d_ramp + PREAMBLE_SETTLE_S if self.kind == "hold" else 0.0)
        self.tcq = None
        if self.kind == "still":
            return
        # Tc-q with D settled 5 ns before the edge (setup) or held past the window (hold);
        # with D settled it depends on the clock's transition only
        if ckslew in self.tcq_by_clock:
            self.tcq = self.tcq_by_clock[ckslew]
            return
        offset = SETTLED_S if self.kind == "setup" else SETTLED_EDGE_S + self.ck_ramp + WINDOW_S
        time, clock, q, stop = self.run(offset, self.start + SETTLED_EDGE_S)
        edge = _required(crossing(time, clock, self.vdd / 2, True, self.start), "CK", self.folder)
        arrive = crossing(time, q, self.vdd / 2, self.captured == 1, edge)
        if arrive is None:
            raise SimulationError(f"{self.folder}: no capture with D settled, so no Tc-q")
        self.tcq = self.tcq_by_clock[ckslew] = arrive - edge

    def probe(self, offset):
        """The verdict of one offset and its margin."""
        time, clock, q, stop = self.run(offset)
        if self.kind == "still":
            edge = _required(crossing(time, clock, self.vdd / 2, True, self.edge - 1e-12), "CK", self.folder)
            return (search.judge_hold_still(time, q, self.vdd, self.q0, edge, stop),
                    search.still_margin(time, q, self.vdd, self.q0, edge, stop))
        return (search.judge_capture(time, clock, q, self.vdd, self.edge - 1e-12, self.tcq, self.captured, stop),
                search.capture_margin(time, clock, q, self.vdd, self.edge - 1e-12, self.tcq, self.captured))


def table_start(table, row, slews, guess):
    """Where the search of the next point of a table starts: the points found so far
    extended as a sum of one function of each slew inside the table, along a line
    over the slew at its first row or column, and at the first point the guess."""
    i, j = len(table), len(row)
    if i and j:
        return row[j - 1] + table[i - 1][j] - table[i - 1][j - 1]
    line = row if j else [earlier[0] for earlier in table]
    k = len(line)
    if k >= 2:
        return line[-1] + (line[-1] - line[-2]) * (slews[k] - slews[k - 1]) / (slews[k - 1] - slews[k - 2])
    return line[-1] if k else guess


def reference_start(table, row, slews, reference, scale):
    """Where the search of the next point starts, given the same table at another corner:
    that corner's entry plus the differences found so far, extended as table_start
    extends a table, the first difference being the reference's first entry times
    scale less one."""
    i, j = len(table), len(row)
    found = [[value - old for value, old in zip(values, olds)] for values, olds in zip(table, reference)]
    return reference[i][j] + table_start(found, [value - old for value, old in zip(row, reference[i])], slews,
                                         reference[0][0] * (scale - 1))


def flip_flop_constraint(cell_name, corner, netlist, folder, kind, d_rises, reference=None):
    """A setup, hold or still-hold table over data slew x clock slew, each point searched
    from where the points before it place it, or, given the result of the same table at
    another corner, from where that table and the differences found so far place it.
    The first point's difference scales that corner's entry by the ratio of the Tc-q."""
    bench = _ConstraintBench(cell_name, corner, netlist, folder, kind, d_rises)
    guess = SETUP_GUESS_S if kind == "setup" else HOLD_GUESS_S
    slews = described.CONSTRAINT_SLEWS_NS
    table, tcq, slope = [], [], None
    for dslew in slews:
        row, row_tcq = [], []
        for ckslew in slews:
            bench.point(dslew * 1e-9, ckslew * 1e-9)
            if reference is None:
                start = table_start(table, row, slews, guess)
            else:
                old_tcq = reference["tcq"][0][0]
                scale = bench.tcq / old_tcq if bench.tcq and old_tcq else 1.0
                start = reference_start(table, row, slews, reference["table"], scale)
            try:
                value, found = search.search(bench.probe, start, slope)
                slope = found or slope
            except search.SearchError as error:
                raise SimulationError(f"{folder}: {kind} at data slew {dslew} ns, clock slew {ckslew} ns: "
                                      f"{error}") from None
            row.append(value)
            row_tcq.append(bench.tcq)
        table.append(row)
        tcq.append(row_tcq)
    return {"kind": kind, "d_rises": d_rises, "table": table, "tcq": tcq}


def flip_flop_pulse(cell_name, corner, netlist, folder, high, d_rises):
    """The shortest CK pulse, high or low, after which the flip-flop still captures D's new
    level within PUSHOUT x its Tc-q and Q stays at it. A preamble edge stores the old level
    first."""
    cell = described.describe(cell_name)
    vdd = corner.vdd
    new = 1 if d_rises else 0
    slew = described.MIDDLE_SLEW_NS * 1e-9
    ramp = slew * RAMP
    ready, pfall = _preamble()
    if high:
        # a full preamble cycle, D moves as its clock has fallen, and CK rises 2 ns later
        # and falls width later (50 % to 50 %)
        data_at = ready
        pulse_at = ready + DATA_SETTLE_S
        head, rest, level = _preamble_points(vdd), 0.0, vdd
    else:
        # the preamble edge stores the old level and CK stays high; D moves as the
        # preamble's high phase would end, CK falls 2 ns later and rises width later
        data_at = pfall
        pulse_at = pfall + DATA_SETTLE_S
        head, rest, level = [(0.0, 0.0), (PREAMBLE_EDGE_S, 0.0), (PREAMBLE_EDGE_S + PREAMBLE_RAMP_S, vdd)], vdd, 0.0

    def clock_points(width):
        # The pulse is the sum of a ramp at pulse_at and one back width later, so a pulse
        # shorter than its ramp turns back before it reaches the other rail.
        top = rest + (level - rest) * min(width / ramp, 1.0)
        middle = [(pulse_at + min(width, ramp), top), (pulse_at + max(width, ramp), top)]
        return head + [(pulse_at, rest)] + middle[:1 if width == ramp else 2] + [(pulse_at + width + ramp, rest)]

    data = [(0.0, (1 - new) * vdd), (data_at, (1 - new) * vdd), (data_at + DATA_EDGE_S, new * vdd)]
    body = [f"vck ck 0 pwl({_points(clock_points(SETTLED_S))})", f"vd d 0 pwl({_points(data)})",
            f"cl q 0 {described.CONSTRAINT_LOAD_PF}p"]
    session = Session(_deck(f"{cell_name} pulse {'high' if high else 'low'} D {'rise' if d_rises else 'fall'}",
                            corner, netlist, cell_name, body, cell.initial(1 - new, 1 - new, new, 0)), folder)

    def run(width):
        session.pwl("vck", clock_points(width))
        stop = pulse_at + width + ramp + WINDOW_S
        time = session.tran(1, stop * 1e9, MAX_STEP_PS)
        q = session.vector("v(q)")
        _stored(time, q, vdd, 1 - new, data_at, folder)
        return time, session.vector("v(ck)"), q, stop

    def edge_of(time, clock):
        after = data_at if high else pulse_at + ramp
        return _required(crossing(time, clock, vdd / 2, True, after), "CK", folder)

    time, clock, q, stop = run(SETTLED_S)
    edge = edge_of(time, clock)
    arrive = crossing(time, q, vdd / 2, new == 1, edge)
    if arrive is None:
        raise SimulationError(f"{folder}: no capture with a long pulse, so no Tc-q")
    tcq = arrive - edge

    def probe(width):
        # a pulse shorter than half its ramp never crosses 50 %, so there is no edge to judge
        if width < ramp / 2:
            return search.FAIL, None
        time, clock, q, stop = run(width)
        edge = edge_of(time, clock)
        return (search.judge_capture(time, clock, q, vdd, edge - 1e-12, tcq, new, stop),
                search.capture_margin(time, clock, q, vdd, edge - 1e-12, tcq, new))

    try:
        width, _ = search.search(probe, PULSE_GUESS_S)
        if width - search.RESOLUTION_S < ramp / 2:
            raise search.SearchError(f"the limit, {width * 1e12:.1f} ps, lies at half the clock's ramp, "
                                     f"{ramp / 2 * 1e12:.1f} ps, below which the pulse does not cross 50 %")
    except search.SearchError as error:
        raise SimulationError(f"{folder}: pulse width {'high' if high else 'low'} with D "
                              f"{'rising' if d_rises else 'falling'}: {error}") from None
    return {"high": high, "d_rises": d_rises, "width": width, "tcq": tcq}


def leakage_states(cell_name):
    cell = described.describe(cell_name)
    if isinstance(cell, described.FlipFlop):
        return [{"CK": ck, "D": d, "Q": q} for ck, d, q in product((0, 1), repeat=3)]
    return [dict(zip(cell.inputs, levels)) for levels in product((0, 1), repeat=len(cell.inputs))]
