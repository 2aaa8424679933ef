"""The judge of one timing probe and the search for a setup, hold or pulse-width limit.

A probe passes, fails, or stops the job with an error (a SimulationError from
the run). A search shows that its safe end passes and its tight end fails
before it bisects, and it never returns a number from a bracket that it has
not shown.
"""

import numpy as np

from senslice.characterise.session import crossing

PASS = "pass"
FAIL = "fail"

# clock-to-Q may grow to this share of Tc-q, and a level must lie this close to its rail
PUSHOUT = 1.10
LEVEL = 0.10

BRACKET_S = 64e-12
RESOLUTION_S = 1e-12
MAX_STEPS = 8
MAX_SHIFTS = 8


class SearchError(Exception):
    pass


def judge_capture(time, clock, q, vdd, edge_after, tcq, new_level, until) -> str:
    """Q must cross 50 % in the new level's sense within PUSHOUT x tcq of the clock's
    50 % crossing, never cross back, and end within LEVEL x vdd of the new rail at until."""
    if len(time) < 2 or len(time) != len(q) or len(time) != len(clock):
        raise SearchError("a probe's waveforms are empty or of unequal length")
    if until > time[-1] + 1e-12:
        raise SearchError("the probe's run ends before its window")
    half = vdd / 2
    edge = crossing(time, clock, half, True, edge_after)
    if edge is None:
        raise SearchError("the clock never rises in the probe's window")
    rising = new_level == 1
    arrive = crossing(time, q, half, rising, edge)
    if arrive is None or arrive - edge > PUSHOUT * tcq:
        return FAIL
    back = crossing(time, q, half, not rising, arrive)
    if back is not None and back <= until:
        return FAIL
    rail = vdd if rising else 0.0
    if abs(float(np.interp(until, time, q)) - rail) > LEVEL * vdd:
        return FAIL
    return PASS


def judge_hold_still(time, q, vdd, level, start, until) -> str:
    """Q must stay within LEVEL x vdd of its rail from start to until."""
    if len(time) < 2 or len(time) != len(q):
        raise SearchError("a probe's waveforms are empty or of unequal length")
    window = (time >= start) & (time <= until)
    if not window.any():
        raise SearchError("the probe's window holds no point")
    return PASS if np.max(np.abs(q[window] - level * vdd)) <= LEVEL * vdd else FAIL


def bisect(probe, safe: float, tight: float, steps: int = MAX_STEPS, resolution: float = RESOLUTION_S) -> float:
    """The limit between a safe end that passes and a tight end that fails, to within
    resolution, as the last offset that passed. probe(offset) returns PASS or FAIL."""
    if probe(safe) != PASS:
        raise SearchError(f"the safe end of the bracket, {safe * 1e12:.1f} ps, fails")
    if probe(tight) != FAIL:
        raise SearchError(f"the tight end of the bracket, {tight * 1e12:.1f} ps, passes")
    for _ in range(steps):
        if abs(safe - tight) <= resolution:
            break
        middle = (safe + tight) / 2
        if probe(middle) == PASS:
            safe = middle
        else:
            tight = middle
    if abs(safe - tight) > resolution:
        raise SearchError(f"{steps} steps left the bracket {abs(safe - tight) * 1e12:.1f} ps wide")
    return safe


def find_bracket(probe, start: float, width: float = BRACKET_S, shifts: int = MAX_SHIFTS) -> tuple:
    """A bracket of the given width around start whose safe end (the larger offset) passes
    and tight end fails, shifted by its width at most shifts times."""
    safe, tight = start + width / 2, start - width / 2
    for _ in range(shifts + 1):
        safe_passes = probe(safe) == PASS
        tight_fails = probe(tight) == FAIL
        if safe_passes and tight_fails:
            return safe, tight
        step = width if not safe_passes else -width
        safe, tight = safe + step, tight + step
    raise SearchError(f"no bracket of {width * 1e12:.0f} ps found within {shifts} shifts of "
                      f"{start * 1e12:.1f} ps")


def search(probe, start: float) -> float:
    """A limit found from start: the bracket is shown, then bisected. An offset that was
    probed once is not run again, so a shifted bracket costs one new probe."""
    known = {}

    def once(offset):
        key = round(offset * 1e15)
        if key not in known:
            known[key] = probe(offset)
        return known[key]

    safe, tight = find_bracket(once, start)
    return bisect(once, safe, tight)
