"""The judge of one timing probe and the search for a setup, hold or pulse-width limit.

A probe passes, fails, or stops the job with an error (a SimulationError from
the run), and gives its margin: how far the clock-to-Q or the level of Q lies
inside its limit. A search returns only an offset that passed with one that
failed within the resolution below it.
"""

import numpy as np

from senslice.characterise.session import crossing

PASS = "pass"
FAIL = "fail"
INSIDE = "inside"

# clock-to-Q may grow to this share of Tc-q, and a level must lie this close to its rail
PUSHOUT = 1.10
LEVEL = 0.10

RESOLUTION_S = 1e-12
STEP_S = 4e-12
MAX_PROBES = 40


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


def capture_margin(time, clock, q, vdd, edge_after, tcq, new_level):
    """The logarithm of the clock-to-Q's allowed excess over tcq, (PUSHOUT - 1) x tcq,
    over its excess in this probe: it falls through zero where the clock-to-Q reaches
    PUSHOUT x tcq, and nearly in a straight line against the data edge's offset, as the
    excess grows about exponentially near the limit. None where Q never crosses or
    arrives no later than tcq."""
    half = vdd / 2
    edge = crossing(time, clock, half, True, edge_after)
    if edge is None:
        raise SearchError("the clock never rises in the probe's window")
    arrive = crossing(time, q, half, new_level == 1, edge)
    if arrive is None or arrive - edge <= tcq:
        return None
    return float(np.log((PUSHOUT - 1) * tcq / (arrive - edge - tcq)))


def still_margin(time, q, vdd, level, start, until):
    """The logarithm of the level band, LEVEL x vdd, over Q's largest distance from its
    rail between start and until, which falls through zero where Q leaves the band."""
    window = (time >= start) & (time <= until)
    if len(time) != len(q) or not window.any():
        raise SearchError("the probe's window holds no point")
    distance = float(np.max(np.abs(q[window] - level * vdd)))
    return None if distance <= 0 else float(np.log(LEVEL * vdd / distance))


class _Probes:
    """The probes of one search: each offset runs once, and the closest offsets known
    to pass and to fail bound the limit."""

    def __init__(self, probe, probes):
        self.probe = probe
        self.probes = probes
        self.known = {}

    def run(self, offset):
        key = round(offset * 1e15)
        if key not in self.known:
            if len(self.known) >= self.probes:
                raise SearchError(f"no limit within {self.probes} probes")
            verdict, margin = self.probe(offset)
            if verdict not in (PASS, FAIL):
                raise SearchError(f"a probe gave '{verdict}', neither pass nor fail")
            if margin is not None and not np.isfinite(margin):
                margin = None
            self.known[key] = (offset, verdict, margin)
        return self.known[key][1]

    def side(self, verdict):
        """The known offsets of one verdict with their margins, nearest the limit first."""
        found = [(offset, margin) for offset, seen, margin in self.known.values() if seen == verdict]
        return sorted(found, reverse=verdict == FAIL)

    def estimate(self):
        """Where the margin crosses zero, and from where: INSIDE, by a line through the
        nearest pass and the nearest fail, or PASS or FAIL, by a line through the two
        nearest of that verdict; None where no such two points have a margin."""
        passes = [(x, m) for x, m in self.side(PASS) if m is not None and m > 0]
        fails = [(x, m) for x, m in self.side(FAIL) if m is not None and m < 0]
        nearest = self.side(PASS)[:1] + self.side(FAIL)[:1]
        if passes[:1] + fails[:1] == nearest and len(nearest) == 2:
            pair, found = nearest, INSIDE
        elif len(passes) >= 2 and passes[0] == self.side(PASS)[0]:
            pair, found = passes[:2], PASS
        elif len(fails) >= 2 and fails[0] == self.side(FAIL)[0]:
            pair, found = fails[:2], FAIL
        else:
            return None, None
        (x0, m0), (x1, m1) = pair
        return (None, None) if m0 == m1 else (x0 - m0 * (x1 - x0) / (m1 - m0), found)


def search(probe, start: float, slope: float = None, step: float = STEP_S, resolution: float = RESOLUTION_S,
           probes: int = MAX_PROBES) -> tuple:
    """The limit between larger offsets that pass and smaller ones that fail, to within
    resolution, as the smallest offset that passed, and the margin's slope across the
    last bracket (None where an end has no margin). probe(offset) returns its verdict
    and its margin, which rises through zero at the limit (None where it has none).

    Steps go from start toward the other verdict until both are known: the first one
    step, or as far as the margin over the slope of a search nearby places the limit
    (within 16 steps), the next to where the margins of the last two point, at least
    twice and at most four times as long as the one before.
    The bracket is then cut just past the zero of a line through its two ends, so
    that one more probe can close it. Where only one end has a margin, the cut goes
    to that end's line or the middle, whichever is nearer the end; where neither has
    one, where a cut fell on the wrong side of the zero or where the same end moved
    twice running, it goes to the middle."""
    probes = _Probes(probe, probes)
    probes.run(start)
    first = probes.known[round(start * 1e15)][2]
    jump = None
    while not (probes.side(PASS) and probes.side(FAIL)):
        passed = bool(probes.side(PASS))
        nearest = probes.side(PASS if passed else FAIL)[0][0]
        toward = -1 if passed else 1
        if jump is None:
            reach = step if first is None or not slope else abs(first) / slope + resolution / 2
            jump = min(max(reach, resolution), 16 * step)
        else:
            target, _ = probes.estimate()
            reach = 2 * jump if target is None else toward * (target - nearest) + resolution / 2
            jump = min(max(reach, 2 * jump), 4 * jump)
        probes.run(nearest + toward * jump)
    moved = []
    while True:
        safe, tight = probes.side(PASS)[0][0], probes.side(FAIL)[0][0]
        if safe - tight <= resolution:
            ends = [probes.side(verdict)[0][1] for verdict in (PASS, FAIL)]
            found = None if None in ends else (ends[0] - ends[1]) / (safe - tight)
            return safe, found if found and found > 0 else None
        target, found = probes.estimate()
        middle = (safe + tight) / 2
        if target is None or not tight < target < safe or moved[-1:] == [None] \
                or moved[-2:] in ([PASS] * 2, [FAIL] * 2):
            offset, expected = middle, None
        elif found != INSIDE:
            offset, expected = max(target, middle) if found == PASS else min(target, middle), None
        elif safe - target <= resolution / 2:
            offset, expected = safe - resolution, FAIL
        elif target - tight <= resolution / 2:
            offset, expected = tight + resolution, PASS
        else:
            offset, expected = target + 0.45 * resolution, PASS
        offset = min(max(offset, tight + resolution / 4), safe - resolution / 4)
        verdict = probes.run(offset)
        moved.append(verdict if expected in (None, verdict) else None)
