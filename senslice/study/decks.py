"""The specification's benches as plain ngspice decks for signoff, written to benches/."""

import math
import random
from pathlib import Path

from senslice.block.core import RING_INVERTERS
from senslice.characterise.benches import BREAKPOINT_S, HOLD_MAX_STEP_S, HOLD_S, RAMP, READ_S, breakpoint_source
from senslice.characterise.cells import SLEWS_NS, describe
from senslice.characterise.search import LEVEL, PUSHOUT
from senslice.library import CSFF, INV, NAND2, TGFF

MC_FLOPS = (("csff", CSFF), ("tgff", TGFF))
EDGE_NS = 0.1

# single bits and runs of two and three equal bits
CHAIN_PATTERN = "010011000111010110011101"
CHAIN_SLICES = 8
CHAIN_PERIOD_NS = 2.0

CASE_LOAD_FF = 5
CASE_PERIOD_NS = 10.0
CASE_EDGES_NS = (2.0, 12.0, 22.0)
# D changes in the low phase, after the slowest falling ramp
CASE_DATA_LEAD_NS = 3.0
CASE_TOGGLES = 12
CASE_TOGGLE_NS = 0.25
# D moves this long after the clock ramp ends, which is past every hold time of the Liberty
CASE_TOGGLE_START_NS = 0.3
CASE_REVERSE_NS = 0.8
# a captured Q is watched from this long after the clock ramp ends, when the slowest Tc-q is over
CASE_SETTLED_NS = 2.0
CLOCK_SLEW = "ckslew"

# The pass/fail benches judge levels that settle far inside LEVEL x VDD, so their maximum
# step is long and the truncation error sets the step at each edge. Where a bench reads the
# peak of a moving Q or times an edge, a grid of breakpoints keeps the steps at 20 ps or
# less, because ngspice starts again from a tenth of the spacing at each point.
CASE_STEP_PS = 200
CHAIN_STEP_PS = 200
RETENTION_STEP_PS = 2000
RETENTION_GRID_TOGGLES = 4
# The spacing divides 100 ps. With 40 ps, the 100 ps lossless lines of the transparent
# stand-ins set breakpoints between the points, and the steps per 100 ps doubled each time.
GRID_PS = 50
# Q is read this long after each edge of capture
CASE_READ_NS = 8.0

# the ring's frequency is timed from its 4th to its 9th rising crossing
RING_RISES = (4, 9)

POWER_PERIOD_NS = 10.0
POWER_CYCLES = 64
POWER_ACTIVITY = 0.25
POWER_SEED = 1
POWER_LOAD_FF = 10


class DeckError(Exception):
    pass


def power_pattern(length: int = POWER_CYCLES, activity: float = POWER_ACTIVITY, seed: int = POWER_SEED) -> str:
    """A bit pattern whose bit changes from one cycle to the next in exactly activity x length
    of the cycles, the first bit 0, the changes placed by a fixed seed."""
    changes = round(activity * length)
    if abs(changes - activity * length) > 1e-9 or not 0 <= changes < length:
        raise DeckError(f"an activity of {activity} over {length} cycles is no whole number of changes")
    places = set(random.Random(seed).sample(range(1, length), changes))
    bits, bit = [], 0
    for cycle in range(length):
        if cycle + 1 in places:
            bit = 1 - bit
        bits.append(str(bit))
    return "".join(bits)


def activity(bits: str) -> float:
    """The share of cycles in which the bit differs from the cycle before."""
    return sum(a != b for a, b in zip(bits, bits[1:])) / len(bits)


def _pwl(points) -> str:
    """A PWL source over several lines, levels as fractions of {vdd}."""
    return _wrap([f"{t:.4f}n {{{level}*vdd}}" for t, level in points])


def _wrap(words, opening="pwl(", closing=")") -> str:
    """Words over several lines, by default those of a PWL source."""
    lines, line = [], opening
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + closing)
    return "\n".join(lines)


def _steps(start, changes):
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    return points


def _clock(first_rise, period, count, duty=0.5):
    points = [(0.0, 0)]
    for k in range(count):
        rise = first_rise + k * period
        fall = rise + duty * period
        points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return points


def _levels(name, checks):
    """Control lines that set NAME_error_mv to the largest distance of a (value, level) from
    level x VDD, and NAME_ok to 1 when it is within LEVEL x VDD, else 0."""
    lines = [f"let {name}_error = 0"]
    for value, level in checks:
        lines += [f"if abs({value} - {level} * supply) > {name}_error",
                  f"  let {name}_error = abs({value} - {level} * supply)", "end"]
    lines += [f"let {name}_error_mv = {name}_error * 1000", f"let {name}_ok = 1",
              f"if {name}_error > {LEVEL} * supply", f"  let {name}_ok = 0", "end"]
    return lines


def chain_deck(pattern=CHAIN_PATTERN, slices=CHAIN_SLICES, period=CHAIN_PERIOD_NS) -> str:
    """The run ends at the last read of the last Q. The middle slice's Q is timed at its
    first rise and fall, each edge on a grid of breakpoints for half a period."""
    first = 2.0
    edges = len(pattern) + slices + 1
    reads = [first + (slices + k) * period - 0.05 for k in range(len(pattern))]
    stop = reads[-1]
    middle = slices // 2
    moves = chain_q_edges(pattern, slices, middle)
    timed = sorted(first + moves[sense] * period for sense in ("rise", "fall"))
    grids, words = _grids([(edge - 0.05, edge + period / 2) for edge in timed])
    changes = [(first + (k - 1) * period + 0.4, int(bit)) for k, bit in enumerate(pattern) if k]
    lines = [f"* chain: {slices} abutted slices of each flip-flop, Q to the next D, shift the {len(pattern)}-bit "
             f"pattern {pattern} at {1000 / period:g} MHz",
             "* generated by senslice.study.decks; run make benches",
             f"* {words}, maximum step {CHAIN_STEP_PS} ps, simulated length {stop:g} ns",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vck ck 0 " + _pwl(_clock(first, period, edges)),
             "vd d0 0 " + _pwl(_steps(int(pattern[0]), changes))]
    for kind, cell in (("c", CSFF), ("t", TGFF)):
        for i in range(slices):
            d = "d0" if i == 0 else f"q{kind}{i}"
            lines.append(f"x{kind}{i + 1} {d} ck q{kind}{i + 1} vdd vss {cell}")
        lines.append(f"cl{kind} q{kind}{slices} 0 5f")
    lines += grids + _control(stop, CHAIN_STEP_PS)
    for kind in ("c", "t"):
        for k, read in enumerate(reads):
            lines.append(f"meas tran {kind}{k} find v(q{kind}{slices}) at={read:.3f}n")
    for kind, name in (("c", "csff"), ("t", "tgff")):
        lines += _levels(name, [(f"{kind}{k}", bit) for k, bit in enumerate(pattern)])

    # clock to the next slice's D, which is the Q of the middle slice
    lines.append("let half = supply / 2")
    delays = []
    for sense in ("rise", "fall"):
        start = first + moves[sense] * period - period / 4
        for kind, name in (("c", "csff"), ("t", "tgff")):
            figure = f"{name}_ck_d_{sense}"
            lines += [f"meas tran {figure} trig v(ck) val=$&half td={start:g}n rise=1 "
                      f"targ v(q{kind}{middle}) val=$&half td={start:g}n {sense}=1",
                      f"let {figure}_ps = {figure} * 1e12"]
            delays.append(f"{figure}_ps")
    lines += ["print csff_ok tgff_ok csff_error_mv tgff_error_mv " + " ".join(delays), ".endc", ".end", ""]
    return "\n".join(lines)


def chain_q_edges(pattern=CHAIN_PATTERN, slices=CHAIN_SLICES, slice_number=CHAIN_SLICES // 2) -> dict:
    """The first clock edge, counted from 0, at which the Q of slice slice_number (from 1)
    rises and the first at which it falls, once every slice holds a bit of the pattern.
    Edge e stores bit e in the first slice, so slice m holds bit e - m + 1 after it."""
    found = {}
    for edge in range(slices, len(pattern) + slice_number - 1):
        before, after = pattern[edge - slice_number], pattern[edge - slice_number + 1]
        if before != after:
            found.setdefault("rise" if after == "1" else "fall", edge)
    if set(found) != {"rise", "fall"}:
        raise DeckError(f"the pattern {pattern} moves the Q of slice {slice_number} of {slices} in only "
                        f"{', '.join(found) or 'no'} direction once the chain is full")
    return found


def _ramped_clock(edges, period):
    """CK rising at each edge and falling half a period later, each ramp as long as the
    parameter ckslew divided by 0.6, as in the characterisation."""
    points = ["0 0"]
    for edge in edges:
        for start, level in ((edge, 1), (edge + period / 2, 0)):
            points += [f"{start:g}n {{{1 - level}*vdd}}", f"{{{start:g}n+ramp}} {{{level}*vdd}}"]
    return _wrap(points)


def _header(name, title, stop, step_ps, grid=""):
    return [f"* {name}: {title}", "* generated by senslice.study.decks; run make benches",
            f"* {grid + ', ' if grid else ''}maximum step {step_ps} ps, simulated length {stop:g} ns",
            "vdd vdd 0 {vdd}", "vss vss 0 0"]


def _control(stop, step_ps):
    return [f".tran {step_ps}p {stop:g}n 0 {step_ps}p", ".control", "run", "let supply = v(vdd)[0]"]


def _grids(windows, spacing_ps=GRID_PS):
    """Breakpoint sources with a point every spacing_ps over each (start, stop) window in ns,
    both ends moved out to the spacing, and the words that state them in a header."""
    lines, spans = [], []
    for index, (start, stop) in enumerate(windows):
        if not stop > start:
            raise DeckError(f"a grid of breakpoints from {start:g} to {stop:g} ns spans no time")
        start = math.floor(round(start * 1000 / spacing_ps, 6)) * spacing_ps / 1000
        stop = math.ceil(round(stop * 1000 / spacing_ps, 6)) * spacing_ps / 1000
        lines += breakpoint_source(f"grid{index + 1}", start * 1e-9, stop * 1e-9, spacing_ps * 1e-12)
        spans.append(f"from {start:g} to {stop:g} ns")
    return lines, f"a breakpoint every {spacing_ps:g} ps {' and '.join(spans)}"


def capture_deck() -> str:
    """D low, high and low at three rising edges, CK and D edges of EDGE_NS; D changes
    CASE_DATA_LEAD_NS before each edge, and Q is read CASE_READ_NS after it, where the run
    ends after the last edge."""
    edges, period = CASE_EDGES_NS, CASE_PERIOD_NS
    stop = edges[-1] + CASE_READ_NS
    lines = _header("capture", f"both flip-flops capture a low, a high and a low D at three edges {period:g} ns "
                    f"apart, clock edges of {EDGE_NS:g} ns", stop, CASE_STEP_PS)
    lines.append("vck ck 0 " + _pwl(_clock(edges[0], period, len(edges))))
    changes = [(edges[1] - CASE_DATA_LEAD_NS, 1), (edges[2] - CASE_DATA_LEAD_NS, 0)]
    for short, cell in MC_FLOPS:
        lines += [f"vd{short} d{short} 0 " + _pwl(_steps(0, changes)),
                  f"x{short} d{short} ck q{short} vdd vss {cell}", f"cl{short} q{short} 0 {CASE_LOAD_FF}f"]
    lines += _control(stop, CASE_STEP_PS)
    for short, _ in MC_FLOPS:
        lines += [f"meas tran {short}_q{k} find v(q{short}) at={edge + CASE_READ_NS:g}n"
                  for k, edge in enumerate(edges)]
        lines += _levels(short, [(f"{short}_q{k}", level) for k, level in enumerate((0, 1, 0))])
    lines += ["print " + " ".join(f"{short}_{figure}" for figure in ("ok", "error_mv") for short, _ in MC_FLOPS),
              ".endc", ".end", ""]
    return "\n".join(lines)


def _held_deck(name, title, stop, data, watch, setup=(), windows=()):
    """Both flip-flops at both stored levels, one CK whose transition is the parameter ckslew.
    data(level) gives D's PWL, and watch(short, level) the control lines that set
    {short}_{level}_set, _high and _low. Each of windows, (start, stop) in ns, is stepped
    on a grid of breakpoints."""
    grids, words = _grids(windows) if windows else ([], "")
    lines = _header(name, title, stop, CASE_STEP_PS, words)
    lines.insert(2, f"* the clock transition (20 % to 80 %) is the parameter {CLOCK_SLEW}, set by each row's at")
    lines += [f".param ramp={{{CLOCK_SLEW}*{RAMP:.6g}}}", f".csparam ramp={{ramp}}",
              "vck ck 0 " + _ramped_clock(CASE_EDGES_NS, CASE_PERIOD_NS)]
    for short, cell in MC_FLOPS:
        for level in (0, 1):
            node = f"{short}{level}"
            lines += [f"vd{node} d{node} 0 {data(level)}", f"x{node} d{node} ck q{node} vdd vss {cell}",
                      f"cl{node} q{node} 0 {CASE_LOAD_FF}f"]
    lines += grids + _control(stop, CASE_STEP_PS) + list(setup)
    figures = []
    for short, _ in MC_FLOPS:
        checks = []
        for level in (0, 1):
            lines += watch(f"{short}{level}", level)
            checks += [(f"{short}{level}_{kind}", level) for kind in ("set", "high", "low")]
        lines += _levels(short, checks)
        figures += [f"{short}_ok", f"{short}_error_mv"]
    lines += ["print " + " ".join(figures), ".endc", ".end", ""]
    return "\n".join(lines)


def _d_steps(start, changes):
    """D's PWL from a start level through (time expression, level) steps of EDGE_NS."""
    points, level = [f"0 {{{start}*vdd}}"], start
    for time, new in changes:
        points += [f"{{{time}}} {{{level}*vdd}}", f"{{{time}+{EDGE_NS:g}n}} {{{new}*vdd}}"]
        level = new
    return _wrap(points)


def no_change_deck() -> str:
    """The first edge stores a level, and at the second D equals Q. From just after the
    clock ramp D toggles every CASE_TOGGLE_NS for CASE_TOGGLES changes while CK is high,
    ends at the stored level, and stays there through the third edge. Q must hold from
    1 ns before the second edge to 2 ns after the third."""
    _, second, third = CASE_EDGES_NS
    stop = third + 2.0
    start = f"{second:g}n+ramp+{CASE_TOGGLE_START_NS:g}n"

    def data(level):
        toggles = [(f"{start}+{k * CASE_TOGGLE_NS:g}n", level if k % 2 else 1 - level)
                   for k in range(CASE_TOGGLES)]
        return _d_steps(level, toggles)

    def watch(node, level):
        return [f"meas tran {node}_set find v(q{node}) at={second - 1:g}n",
                f"meas tran {node}_high max v(q{node}) from={second - 1:g}n to={stop:g}n",
                f"meas tran {node}_low min v(q{node}) from={second - 1:g}n to={stop:g}n"]

    title = (f"both flip-flops hold each level through edges at which D equals Q, with D toggling every "
             f"{CASE_TOGGLE_NS:g} ns while CK is high")
    return _held_deck("no_change", title, stop, data, watch)


def falling_edge_deck() -> str:
    """The first edge stores one level, and the second the other. D goes back
    CASE_REVERSE_NS after the clock ramp ends, while CK is high, and Q must hold from
    CASE_SETTLED_NS after the ramp, through the falling edge and the low phase, to 0.1 ns
    before the third edge, where the run ends. The capture and the falling edge are
    stepped on a grid of breakpoints to 0.5 ns past the slowest falling ramp, because Q
    peaks on that ramp and its height follows the state that the capture left."""
    first, second, third = CASE_EDGES_NS
    stop = third - 0.1
    falling = second + CASE_PERIOD_NS / 2

    def data(level):
        return _d_steps(1 - level, [(f"{second - CASE_DATA_LEAD_NS:g}n", level),
                                    (f"{second:g}n+ramp+{CASE_REVERSE_NS:g}n", 1 - level)])

    def watch(node, level):
        return [f"meas tran {node}_set find v(q{node}) at=$&watch",
                f"meas tran {node}_high max v(q{node}) from=$&watch to={stop:g}n",
                f"meas tran {node}_low min v(q{node}) from=$&watch to={stop:g}n"]

    title = ("both flip-flops hold a captured level through the falling edge and the low phase after D "
             "went back while CK was high")
    return _held_deck("falling_edge", title, stop, data, watch,
                      [f"let watch = {second:g}e-9 + ramp + {CASE_SETTLED_NS:g}e-9"],
                      [(second - 0.2, falling + max(SLEWS_NS) * RAMP + 0.5)])


def retention_deck() -> str:
    """Per stored level: CK low for 20 ns, a capturing edge at 20 ns, a non-capturing edge
    at 30 ns, Q read at 35 ns, then CK high to 1030 ns and low to 2030 ns while D toggles
    every 10 ns from 40 ns. The clock edge that starts each held phase and the first
    RETENTION_GRID_TOGGLES toggles after it are stepped on a grid of breakpoints for
    1.5 ns each, because Q moves most at those toggles."""
    stop = 2030.0
    clock = [(0.0, 0), (20.0, 0), (20.0 + EDGE_NS, 1), (25.0, 1), (25.0 + EDGE_NS, 0), (30.0, 0),
             (30.0 + EDGE_NS, 1), (1030.0, 1), (1030.0 + EDGE_NS, 0)]
    events = [edge + 10.0 * k for edge in (30.0, 1030.0) for k in range(RETENTION_GRID_TOGGLES + 1)]
    grids, words = _grids([(event - 0.05, event + 1.5) for event in events])
    lines = ["* retention: the CSFF holds each stored level through 1 us of CK high and 1 us of CK low "
             "while D toggles every 10 ns",
             "* generated by senslice.study.decks; run make benches",
             f"* {words}, maximum step {RETENTION_STEP_PS} ps, simulated length {stop:g} ns",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vck ck 0 " + _pwl(clock)]
    for level in (0, 1):
        toggles = [(40.0 + 10.0 * k, level if k % 2 else 1 - level) for k in range(int((stop - 40.0) / 10.0))]
        lines.append(f"vd{level} d{level} 0 " + _pwl(_steps(level, toggles)))
        lines.append(f"xr{level} d{level} ck q{level} vdd vss {CSFF}")
        lines.append(f"cl{level} q{level} 0 5f")
    lines.append(".ic v(q0)={vdd} v(q1)=0")
    lines += grids + _control(stop, RETENTION_STEP_PS)
    for level in (0, 1):
        lines += [f"meas tran set{level} find v(q{level}) at=35n",
                  f"meas tran high{level} max v(q{level}) from=35n to={stop:g}n",
                  f"meas tran low{level} min v(q{level}) from=35n to={stop:g}n",
                  f"meas tran cs{level} min v(xr{level}.cs) from=31n to=1030n"]
    checks = []
    for level in (0, 1):
        checks += [(f"set{level}", level), (f"high{level}", level), (f"low{level}", level)]
    lines += _levels("csff", checks)
    lines += ["let cs_min_v = cs0", "if cs1 < cs0", "  let cs_min_v = cs1", "end",
              "print csff_ok csff_error_mv cs_min_v", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_deck(inverters: int = RING_INVERTERS) -> str:
    stop = 100.0
    first, last = RING_RISES
    lines = [f"* ring: one NAND2 and {inverters} inverters, enabled at 1 ns",
             "* generated by senslice.study.decks; run make benches",
             f"* maximum step 10 ps, simulated length {stop:g} ns at most, ended by autostop after rising "
             f"crossing {last}",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "ven en 0 " + _pwl([(0.0, 0), (1.0, 0), (1.0 + EDGE_NS, 1)]),
             f"xnand en out n0 vdd vss {NAND2}"]
    for index in range(inverters):
        out = "out" if index == inverters - 1 else f"n{index + 1}"
        lines.append(f"xinv{index} n{index} {out} vdd vss {INV}")
    # Autostop ends the run at the first point past the crossing of the .meas card, the last
    # one that the control lines measure, so every point before it is the one a full run takes.
    # quit keeps batch mode from running the deck a second time for the card.
    lines += [".options autostop", f".meas tran stop_rise when v(out)={{vdd/2}} rise={last}",
              f".tran 10p {stop:g}n 0 10p", ".control", "run", "let half = v(vdd)[0] / 2",
              f"meas tran first when v(out)=$&half rise={first}", f"meas tran last when v(out)=$&half rise={last}",
              f"let frequency_mhz = {last - first} / (last - first) / 1e6", "print frequency_mhz", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines)


def power_deck(bits: str = None) -> str:
    bits = bits or power_pattern()
    if set(bits) - {"0", "1"}:
        raise DeckError(f"the power pattern '{bits}' is not a string of 0 and 1")
    period = POWER_PERIOD_NS
    first = period
    start, stop = first - 1.0, first - 1.0 + len(bits) * period
    # D takes bit k 2 ns after the falling edge before edge k
    changes = [(first + (k - 1) * period + period / 2 + 2.0, int(bit)) for k, bit in enumerate(bits) if k]
    lines = [f"* power: both flip-flops at {1000 / period:g} MHz over {len(bits)} cycles, data pattern {bits} "
             f"({activity(bits) * 100:g} % activity), each from its own supply and clock source",
             "* generated by senslice.study.decks; run make benches",
             f"* maximum step 20 ps, simulated length {stop + 1:g} ns; power is averaged over "
             f"{start:g} to {stop:g} ns and counts the cell's supply and the net charge into its CK pin over each "
             "rising edge and high phase, at VDD",
             "vss vss 0 0", "vd d 0 " + _pwl(_steps(int(bits[0]), changes))]
    clock = _pwl(_clock(first, period, len(bits) + 1))
    for kind, cell in (("c", CSFF), ("t", TGFF)):
        lines += [f"vdd{kind} vdd{kind} 0 {{vdd}}", f"vck{kind} ck{kind} 0 {clock}",
                  f"x{kind} d ck{kind} q{kind} vdd{kind} vss {cell}", f"cl{kind} q{kind} 0 {POWER_LOAD_FF}f"]
    # both cells start holding the first bit, so that the first edge changes no Q
    level = int(bits[0])
    lines.append(".ic " + " ".join(f"v({'q' + kind if node == 'q' else f'x{kind}.{node}'})="
                                   + ("{vdd}" if value else "0")
                                   for kind, cell in (("c", CSFF), ("t", TGFF))
                                   for node, value in describe(cell).initial(level, level, level, 0).items()))
    lines += [f".tran 20p {stop + 1:g}n 0 20p", ".control", "run"]
    # A clock driver draws from VDD the net charge that flows into CK from the start of the
    # rising edge to the start of the falling edge (both time points inside the window).
    # Over that window the trapezoidal method's ringing in the source's current cancels,
    # where its positive part alone counted it.
    lines += [f"let phase = (time - {first * 1e-9:g}) / {period * 1e-9:g}",
              "let window = (phase gt -1e-6) * ((phase - floor(phase + 1e-6)) lt 0.500001)"]
    for kind, name in (("c", "csff"), ("t", "tgff")):
        lines += [f"let p{kind} = -v(vdd{kind}) * i(vdd{kind})", f"let k{kind} = -i(vck{kind}) * window",
                  f"meas tran e{kind} integ p{kind} from={start:g}n to={stop:g}n",
                  f"meas tran f{kind} integ k{kind} from={start:g}n to={stop:g}n",
                  f"let {name}_vdd_uw = e{kind} / {(stop - start) * 1e-9:g} * 1e6",
                  f"let {name}_ck_uw = f{kind} * v(vdd{kind})[0] / {(stop - start) * 1e-9:g} * 1e6",
                  f"let {name}_uw = {name}_vdd_uw + {name}_ck_uw"]
    lines += ["let csff_over_tgff = csff_uw / tgff_uw",
              "print csff_uw tgff_uw csff_vdd_uw tgff_vdd_uw csff_ck_uw tgff_ck_uw csff_over_tgff", ".endc", ".end",
              ""]
    return "\n".join(lines)


def parked_deck() -> str:
    """Each flip-flop in four cases, CK parked high or low after a capture of a 1 or of a 0:
    the first edge takes the level that .ic seeds, D moves to the other level in the low
    phase, the second edge captures it, and CK stays high or falls half a period later.
    Each case has its own supply, read HOLD_S after the last edge as the mean over READ_S."""
    first, second = CASE_EDGES_NS[:2]
    period = CASE_PERIOD_NS
    last = second + period / 2 + EDGE_NS
    read = last * 1e-9 + HOLD_S
    stop = read * 1e9
    grid = (first - 0.2, last + CASE_SETTLED_NS)
    clocks = {"high": _clock(first, period, 1) + [(second, 0), (second + EDGE_NS, 1)],
              "low": _clock(first, period, 2)}
    lines = [f"* parked: the supply current of each flip-flop {HOLD_S * 1e6:g} us after a capture of a 1 and "
             f"of a 0, with CK parked high and parked low",
             "* generated by senslice.study.decks; run make benches",
             f"* a breakpoint every {BREAKPOINT_S * 1e12:g} ps from {grid[0]:g} to {grid[1]:g} ns, maximum step "
             f"{HOLD_MAX_STEP_S * 1e9:g} ns, simulated length {stop:.6g} ns",
             ".options method=gear", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"vck{parked} ck{parked} 0 " + _pwl(points) for parked, points in clocks.items()]
    lines += [f"vd{level} d{level} 0 " + _pwl(_steps(1 - level, [(second - CASE_DATA_LEAD_NS, level)]))
              for level in (1, 0)]
    initial = {}
    for short, cell in MC_FLOPS:
        for parked in clocks:
            for level in (1, 0):
                node = f"{short}_{parked}{level}"
                lines += [f"v{node} vdd_{node} 0 {{vdd}}", f"x{node} d{level} ck{parked} q{node} vdd_{node} vss {cell}",
                          f"c{node} q{node} 0 {CASE_LOAD_FF}f"]
                for name, value in describe(cell).initial(1 - level, 1 - level, 1 - level, 0).items():
                    initial[f"q{node}" if name == "q" else f"x{node}.{name}"] = value
    lines.append(_wrap([f"v({node})=" + ("{vdd}" if value else "0") for node, value in initial.items()], ".ic ", ""))
    lines += breakpoint_source("grid", grid[0] * 1e-9, grid[1] * 1e-9)
    lines += [f".tran 10p {stop:.6g}n 0 {HOLD_MAX_STEP_S * 1e9:g}n", ".control", "run", "let supply = v(vdd)[0]"]
    for short, _ in MC_FLOPS:
        checks, cases = [], []
        for parked in clocks:
            for level in (1, 0):
                node = f"{short}_{parked}{level}"
                lines += [f"meas tran {node}_before find v(q{node}) at={second - 0.1:g}n",
                          f"meas tran {node}_after find v(q{node}) at={stop:.6g}n",
                          f"meas tran {node}_i avg i(v{node}) from={stop - READ_S * 1e9:.6g}n to={stop:.6g}n",
                          f"let {node}_na = -{node}_i * 1e9"]
                checks += [(f"{node}_before", 1 - level), (f"{node}_after", level)]
                cases.append(f"{node}_na")
        lines += _levels(short, checks)
        lines += [f"let {short}_na = {cases[0]}"]
        for case in cases[1:]:
            lines += [f"if {case} > {short}_na", f"  let {short}_na = {case}", "end"]
        # a case that lost its state prints no current, so that its row fails
        lines += [f"if {short}_ok", f"  print {short}_na {' '.join(cases)}", "else",
                  f"  echo {short}: a case did not hold its captured level", "end"]
    # CS of the CSFF in each case, the node that floats with CK parked high
    sensed = [f"csff_{parked}{level}_cs_v" for parked in clocks for level in (1, 0)]
    lines += [f"meas tran {name} find v(x{name.removesuffix('_cs_v')}.cs) at={stop:.6g}n" for name in sensed]
    lines += ["print csff_ok tgff_ok csff_error_mv tgff_error_mv " + " ".join(sensed), ".endc", ".end", ""]
    return "\n".join(lines)


MC_SLEW_NS = 0.2
MC_LOAD_FF = 5
MC_MARGIN_PS = 10
MC_PERIOD_NS = 10.0


def mc_limits(lib: Path) -> str:
    """The include of mc_capture: each flip-flop's tt setup for a rising and a falling D at
    0.2 ns transitions, and its Tc-q at 0.2 ns and 5 fF, from the tt Liberty."""
    from senslice.characterise.cells import CONSTRAINT_SLEWS_NS, LOADS_PF, SLEWS_NS
    from senslice.views import verilog
    library = verilog.read_liberty(lib)
    constraint = CONSTRAINT_SLEWS_NS.index(MC_SLEW_NS)
    slew, load = SLEWS_NS.index(MC_SLEW_NS), LOADS_PF.index(MC_LOAD_FF / 1000)
    lines = [f"* mc_capture limits: generated by senslice.study.decks from {Path(lib).name}; run make benches"]
    for short, cell in MC_FLOPS:
        group = verilog._cell(library, cell)
        setups = [t for t in verilog._timings(verilog._pin(group, "D"))
                  if t["attributes"].get("timing_type") == "setup_rising"]
        if len(setups) != 1:
            raise DeckError(f"{lib}: {cell} has {len(setups)} setup_rising arcs, not one")
        arc = verilog._timings(verilog._pin(group, "Q"))[0]
        values = {"setup_rise": verilog.table(setups[0], "rise_constraint")[constraint][constraint],
                  "setup_fall": verilog.table(setups[0], "fall_constraint")[constraint][constraint],
                  "tcq_rise": verilog.table(arc, "cell_rise")[slew][load],
                  "tcq_fall": verilog.table(arc, "cell_fall")[slew][load]}
        lines += [f".param {short}_{key}={value:g}n" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def mc_capture_deck() -> str:
    """Both flip-flops at 100 MHz: Q starts low, D rises its setup plus the margin before the
    edge at 5 ns and falls so before the edge at 15 ns. A sample captures when at both edges
    Q crosses 50 % after the clock's 50 % and within PUSHOUT x Tc-q of it, and ends within
    LEVEL x VDD of its rail before the next edge."""
    ramp = MC_SLEW_NS / 0.6
    edges = (5.0, 15.0)
    stop = edges[1] + MC_PERIOD_NS - 0.5
    clock = [(0.0, 0)]
    for edge in edges:
        clock += [(edge, 0), (edge + ramp, 1), (edge + MC_PERIOD_NS / 2, 1), (edge + MC_PERIOD_NS / 2 + ramp, 0)]
    lines = ["* mc_capture: both flip-flops capture a rising and a falling D that settles the tt setup plus "
             f"{MC_MARGIN_PS} ps before the edge, at 100 MHz",
             "* generated by senslice.study.decks; run make benches",
             f"* maximum step 5 ps, simulated length {stop:g} ns; no seed is set here, signoff draws them",
             ".include $ROOT/benches/mc_capture.inc", f".param margin={MC_MARGIN_PS}p",
             *[f".csparam {short}_tcq_{edge}={{{short}_tcq_{edge}}}" for short, _ in MC_FLOPS
               for edge in ("rise", "fall")],
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vck ck 0 pwl(" + " ".join(f"{t:.4f}n {{{level}*vdd}}" for t, level in clock) + ")"]
    half = ramp / 2
    for short, cell in MC_FLOPS:
        rise_at = f"{edges[0] + half:g}n-{short}_setup_rise-margin-{half:g}n"
        fall_at = f"{edges[1] + half:g}n-{short}_setup_fall-margin-{half:g}n"
        lines += [f"vd{short} d{short} 0 pwl(0 0 {{{rise_at}}} 0 {{{rise_at}+{ramp:g}n}} {{vdd}} "
                  f"{{{fall_at}}} {{vdd}} {{{fall_at}+{ramp:g}n}} 0)",
                  f"x{short} d{short} ck q{short} vdd vss {cell}", f"cl{short} q{short} 0 {MC_LOAD_FF}f"]
    # every stored node starts at Q = 0 with D and CK low, so that the first edge captures a 1
    lines.append(".ic " + " ".join(f"v({'q' + short if node == 'q' else f'x{short}.{node}'})="
                                   + ("{vdd}" if level else "0")
                                   for short, cell in MC_FLOPS
                                   for node, level in describe(cell).initial(0, 0, 0, 0).items()))
    lines += [f".tran 5p {stop:g}n 0 5p", ".control", "run", "let supply = v(vdd)[0]", "let half = supply / 2"]
    for short, _ in MC_FLOPS:
        # a measure that finds no crossing leaves the 0 set here, which the rules below fail
        lines += [f"let {short}_cq_rise = 0", f"let {short}_cq_fall = 0",
                  f"meas tran {short}_start find v(q{short}) at={edges[0] - 0.1:g}n",
                  f"meas tran {short}_cq_rise trig v(ck) val=$&half td={edges[0] - 0.5:g}n rise=1 "
                  f"targ v(q{short}) val=$&half td={edges[0] - 0.5:g}n rise=1",
                  f"meas tran {short}_cq_fall trig v(ck) val=$&half td={edges[1] - 0.5:g}n rise=1 "
                  f"targ v(q{short}) val=$&half td={edges[1] - 0.5:g}n fall=1",
                  f"meas tran {short}_end_high find v(q{short}) at={edges[1] - 0.1:g}n",
                  f"meas tran {short}_end_low find v(q{short}) at={stop - 0.1:g}n",
                  f"let {short}_ok = 1",
                  f"if abs({short}_start) > {LEVEL} * supply",
                  f"  let {short}_ok = 0", "end",
                  f"if {short}_cq_rise le 0 or {short}_cq_rise > {PUSHOUT} * {short}_tcq_rise",
                  f"  let {short}_ok = 0", "end",
                  f"if {short}_cq_fall le 0 or {short}_cq_fall > {PUSHOUT} * {short}_tcq_fall",
                  f"  let {short}_ok = 0", "end",
                  f"if abs({short}_end_high - supply) > {LEVEL} * supply",
                  f"  let {short}_ok = 0", "end",
                  f"if abs({short}_end_low) > {LEVEL} * supply",
                  f"  let {short}_ok = 0", "end",
                  f"let {short}_cq_rise_ps = {short}_cq_rise * 1e12",
                  f"let {short}_cq_fall_ps = {short}_cq_fall * 1e12"]
    lines += ["print csff_ok tgff_ok csff_cq_rise_ps csff_cq_fall_ps tgff_cq_rise_ps tgff_cq_fall_ps",
              ".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"capture": capture_deck, "no_change": no_change_deck, "falling_edge": falling_edge_deck,
         "chain": chain_deck, "retention": retention_deck, "ring": ring_deck, "power": power_deck,
         "mc_capture": mc_capture_deck, "parked": parked_deck}


def write(out_dir: Path, lib: Path = Path("lib/senslice_tt.lib")) -> list:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, make in DECKS.items():
        path = out_dir / f"{name}.sp"
        path.write_text(make())
        written.append(path)
    path = out_dir / "mc_capture.inc"
    path.write_text(mc_limits(lib))
    written.append(path)
    return written
