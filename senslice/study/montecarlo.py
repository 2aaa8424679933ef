"""The report of signoff's mc_capture runs: every sample that missed, the yield and the spread."""

import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from senslice.characterise.search import PUSHOUT

RUNS = Path("build/signoff/senslice/spec/mc_capture")
LIMITS = Path("benches/mc_capture.inc")
FLOPS = ("csff", "tgff")
EDGES = ("rise", "fall")

_FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
_SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.M | re.I)
_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)n\s*$", re.M)


class ReportError(Exception):
    pass


@dataclass
class Sample:
    seed: int
    ok: dict
    delays: dict


def nominal(limits: Path = LIMITS) -> dict:
    """Each flip-flop's nominal Tc-q for a rising and a falling Q, in ps, from the bench's include."""
    limits = Path(limits)
    if not limits.is_file():
        raise ReportError(f"{limits}: no such include; run make benches")
    found = {name: float(value) * 1000 for name, value in _PARAM.findall(limits.read_text())}
    wanted = [f"{flop}_tcq_{edge}" for flop in FLOPS for edge in EDGES]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ReportError(f"{limits}: no {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def read_sample(folder: Path) -> Sample:
    # signoff's report.json and spec/values.csv give only each row's statistic,
    # so every sample is read from its run's deck and log
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise ReportError(f"{folder}: the run left no deck or no log")
    seed = _SEED.search(deck.read_text())
    if not seed:
        raise ReportError(f"{deck}: no seed")
    figures = {name: float(value) for name, value in _FIGURE.findall(log.read_text())}
    ok, delays = {}, {}
    for flop in FLOPS:
        for name in [f"{flop}_ok"] + [f"{flop}_cq_{edge}_ps" for edge in EDGES]:
            if name not in figures:
                raise ReportError(f"{log}: no {name}; the run was cut off or cannot be read")
        if figures[f"{flop}_ok"] not in (0.0, 1.0):
            raise ReportError(f"{log}: {flop}_ok is {figures[f'{flop}_ok']}, neither 0 nor 1")
        ok[flop] = figures[f"{flop}_ok"] == 1.0
        delays[flop] = {edge: figures[f"{flop}_cq_{edge}_ps"] for edge in EDGES}
    return Sample(int(seed.group(1)), ok, delays)


def read_runs(runs: Path = RUNS) -> list:
    runs = Path(runs)
    if not runs.is_dir():
        raise ReportError(f"{runs}: no runs of mc_capture; run signoff run signoff/senslice.toml first")
    folders = sorted(p for p in runs.iterdir() if p.is_dir())
    if not folders:
        raise ReportError(f"{runs}: holds no run of mc_capture")
    samples = [read_sample(folder) for folder in folders]
    seeds = [s.seed for s in samples]
    if len(set(seeds)) != len(seeds):
        raise ReportError(f"{runs}: a seed appears twice")
    return sorted(samples, key=lambda s: s.seed)


def report(runs: Path = RUNS, limits: Path = LIMITS) -> list:
    """The report's lines: one for every edge of every sample that missed, then the yield."""
    tcq = nominal(limits)
    samples = read_runs(runs)
    lines = []
    for sample in samples:
        for flop in FLOPS:
            if sample.ok[flop]:
                continue
            reasons = {}
            for edge in EDGES:
                delay, limit = sample.delays[flop][edge], PUSHOUT * tcq[f"{flop}_tcq_{edge}"]
                if delay <= 0:
                    reasons[edge] = "Q did not cross after the edge"
                elif delay > limit:
                    reasons[edge] = "late"
            for edge in reasons or EDGES:
                delay, limit = sample.delays[flop][edge], PUSHOUT * tcq[f"{flop}_tcq_{edge}"]
                why = reasons.get(edge, "Q did not start or end at its rail")
                lines.append(f"miss: seed {sample.seed:4d} {flop} Q {edge} clock-to-Q {delay:7.1f} ps "
                             f"(limit {limit:.1f} ps), {why}")
    for flop in FLOPS:
        captured = sum(sample.ok[flop] for sample in samples)
        spread = ", ".join(_spread(edge, [s.delays[flop][edge] for s in samples]) for edge in EDGES)
        lines.append(f"{flop}: {captured} of {len(samples)} samples captured; clock-to-Q {spread}")
    flat = [f"{flop} Q {edge}" for flop in FLOPS for edge in EDGES
            if len({s.delays[flop][edge] for s in samples}) == 1]
    if len(samples) < 2 or flat:
        what = ", ".join(flat) if len(samples) > 1 else "a single sample"
        raise ReportError("\n".join(lines + [f"no spread of clock-to-Q ({what}): the models carried no "
                                              "mismatch, so the yield means nothing"]))
    return lines


def _spread(edge, delays):
    sigma = statistics.stdev(delays) if len(delays) > 1 else 0.0
    return f"{edge} {min(delays):.1f} to {max(delays):.1f} ps (sigma {sigma:.2f} ps)"
