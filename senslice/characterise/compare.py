"""The comparison of two characterisations, or of two sets of signoff's spec runs, entry by entry."""

import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from senslice.characterise.search import RESOLUTION_S

RELATIVE = 0.002
DIGITS = 5
CONFIG = Path("signoff/senslice.toml")
# the difference of two floats can pass a limit by a rounding step, which must not fail
ROUNDING = 1e-6

HEADING = ("version", "cell", "corner", "vdd", "temp", "process")
NUMBERS = {"table", "width", "tcq", "cell_rise", "cell_fall", "rise_transition", "fall_transition",
           "rise_energy", "fall_energy", "capacitance", "rise", "fall", "leakage"}
BISECTED = {"table", "width"}
# a figure that a deck prints, 'name = value', the last line of a name counting
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class CompareError(Exception):
    pass


@dataclass
class Row:
    """The entries under one limit in one group: a job kind at a corner, or a spec figure of a bench."""
    limit: str
    entries: int = 0
    change: float = 0.0
    share: float = 0.0
    where: str = ""
    failures: int = 0
    fails: bool = False

    def add(self, change, share, where, holds):
        """Count an entry, and keep it as the largest if it fails first or lies further out."""
        self.entries += 1
        self.failures += not holds
        if (not holds, share) > (self.fails, self.share):
            self.change, self.share, self.where, self.fails = change, share, where, not holds


@dataclass
class Comparison:
    before: Path
    after: Path
    benches: bool
    rows: dict = field(default_factory=dict)
    unequal: list = field(default_factory=list)
    seconds: dict = field(default_factory=dict)
    others: dict = field(default_factory=dict)

    def row(self, group, name, limit):
        return self.rows.setdefault((group, name, limit), Row(limit))

    @property
    def failures(self):
        return sum(row.failures for row in self.rows.values()) + len(self.unequal)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _share(change, limit):
    """The change as a share of its limit, 1 at most where it holds."""
    if change <= limit * (1 + ROUNDING):
        return min(change / limit, 1.0) if limit else 0.0
    return change / limit if limit else math.inf


def _one_side(old, new, before, after, what):
    for key in sorted(old.keys() ^ new.keys()):
        present, missing = (old[key], after) if key in old else (new[key], before)
        raise CompareError(f"{present}: {what} {'/'.join(key)} has no counterpart under {missing}")


def _read_result(path):
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise CompareError(f"{path}: garbled JSON") from None
    if not isinstance(data, dict) or not isinstance(data.get("jobs"), dict) \
            or not isinstance(data.get("seconds"), dict):
        raise CompareError(f"{path}: not a characterisation result (no jobs or seconds)")
    return data


class _Cell:
    """One cell's results at one corner on both sides, compared into found."""

    def __init__(self, found, corner, cell, old_path, new_path):
        self.found, self.corner, self.cell = found, corner, cell
        self.old_path, self.new_path = old_path, new_path

    def error(self, key, text, old_side=False):
        raise CompareError(f"{self.old_path if old_side else self.new_path}: {key}: {text}")

    def job(self, name, old, new):
        self.kind, self.still = name.split("_")[0], isinstance(old, dict) and old.get("kind") == "still"
        self.walk(name, name, old, new)

    def walk(self, path, key, old, new):
        if isinstance(old, dict) != isinstance(new, dict) or isinstance(old, list) != isinstance(new, list):
            self.error(f"jobs.{path}", f"differs in shape from {self.old_path}")
        if isinstance(old, dict):
            for name in sorted(old.keys() ^ new.keys()):
                self.error(f"jobs.{path}.{name}", "present on one side only", name in old)
            for name in old:
                self.walk(f"{path}.{name}", name, old[name], new[name])
        elif isinstance(old, list):
            if len(old) != len(new):
                self.error(f"jobs.{path}", f"{len(new)} entries, {len(old)} in {self.old_path}")
            for index, (first, second) in enumerate(zip(old, new)):
                self.walk(f"{path}[{index}]", key, first, second)
        elif key not in NUMBERS:
            if old != new:
                self.found.unequal.append((self.corner, f"{self.cell} {path}", old, new))
        elif old is None and new is None and key == "tcq" and self.still:
            # a still-hold search keeps Q at its rail, so it measures no clock-to-Q
            pass
        else:
            for value, old_side in ((old, True), (new, False)):
                if not _number(value):
                    self.error(f"jobs.{path}", f"{value!r} is not a number", old_side)
            change = abs(new - old)
            if key in BISECTED:
                share = _share(change, RESOLUTION_S)
                row, change = self.found.row(self.corner, self.kind, "1 ps"), change * 1e12
            else:
                share = _share(change, RELATIVE * abs(old))
                row, change = self.found.row(self.corner, self.kind, "0.2 %"), 100 * share * RELATIVE
            row.add(change, share, f"{self.cell} {path}", share <= 1)


def _results(build):
    folder = Path(build) / "char"
    found = {(path.parent.name, path.stem): path for path in folder.glob("*/*.json")}
    if not found:
        raise CompareError(f"{folder}: no characterisation results (CORNER/CELL.json)")
    return found


def characterisation(before: Path, after: Path) -> Comparison:
    """Every figure of every job of BEFORE/char/CORNER/CELL.json against AFTER's."""
    found = Comparison(Path(before), Path(after), benches=False)
    old_files, new_files = _results(before), _results(after)
    _one_side(old_files, new_files, before, after, "the result of corner/cell")
    for corner, cell in sorted(old_files):
        old_path, new_path = old_files[corner, cell], new_files[corner, cell]
        old, new = _read_result(old_path), _read_result(new_path)
        for key in HEADING:
            if old.get(key) != new.get(key):
                raise CompareError(f"{new_path}: {key} is {new.get(key)!r}, {old.get(key)!r} in {old_path}")
        pair = _Cell(found, corner, cell, old_path, new_path)
        for name in sorted(old["jobs"].keys() ^ new["jobs"].keys()):
            pair.error(f"jobs.{name}", "a job present on one side only", name in old["jobs"])

        for name in old["jobs"]:
            pair.job(name, old["jobs"][name], new["jobs"][name])
            spent = found.seconds.setdefault((corner, name.split("_")[0]), [0.0, 0.0])
            for index, (data, path) in enumerate(((old, old_path), (new, new_path))):
                if not _number(data["seconds"].get(name)):
                    raise CompareError(f"{path}: seconds.{name}: no job seconds")
                spent[index] += data["seconds"][name]
    return found


def spec_figures(config: Path = CONFIG) -> dict:
    """{bench: {name}} of the [[spec]] rows' figures in a signoff configuration and the files it includes."""
    figures, pending, seen = {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CompareError(f"{path}: {error}") from None
        included = data.get("include", [])
        # signoff reads an include from the folder it runs in, the project's root
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)
                    if Path(name).resolve() not in seen]
        for row in data.get("spec", []):
            bench, _, name = str(row.get("figure", "")).partition(".")
            if not bench or not name:
                raise CompareError(f"{path}: the spec row {row.get('name')!r} has no figure BENCH.NAME")
            figures.setdefault(bench, set()).add(name.lower())
    if not figures:
        raise CompareError(f"{config}: no [[spec]] rows")
    return figures


def printed(log: Path) -> dict:
    """{name: value} of the lines 'name = value' of a run's log, nan where the value is no number."""
    try:
        text = log.read_text()
    except OSError as error:
        raise CompareError(f"{log}: {error.strerror}") from None
    found = {}
    for match in filter(None, map(_VALUE.match, text.split("\n"))):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            found[match[1].lower()] = math.nan
    return found


def _runs(folder):
    found = {(run.parent.name, run.name): run / "run.log" for run in Path(folder).glob("*/*") if run.is_dir()}
    if not found:
        raise CompareError(f"{folder}: no spec runs (BENCH/RUN/run.log)")
    return found


def benches(before: Path, after: Path, config: Path = CONFIG) -> Comparison:
    """Every printed figure of every run of BEFORE/BENCH/RUN/run.log against AFTER's."""
    found = Comparison(Path(before), Path(after), benches=True)
    figures = spec_figures(config)
    old_runs, new_runs = _runs(before), _runs(after)
    _one_side(old_runs, new_runs, before, after, "the run")
    for bench, run in sorted(old_runs):
        old_log, new_log = old_runs[bench, run], new_runs[bench, run]
        old, new = printed(old_log), printed(new_log)
        spec = figures.get(bench, set())
        for name in sorted(spec):
            for values, log in ((old, old_log), (new, new_log)):
                if not _number(values.get(name)):
                    raise CompareError(f"{log}: the spec figure {bench}.{name} is missing or not a number")

        for name in sorted(old.keys() | new.keys()):
            first, second = old.get(name, math.nan), new.get(name, math.nan)
            change = abs(second - first)
            if name in spec and first in (0, 1):
                found.row(bench, name, "pass/fail").add(change, math.inf if change else 0.0, run, change == 0)
            elif name in spec:
                resolution = 10 ** (math.floor(math.log10(abs(first))) - DIGITS + 1)
                holds = f"{first:.{DIGITS}g}" == f"{second:.{DIGITS}g}"
                found.row(bench, name, f"{DIGITS} digits").add(change, change / resolution, run, holds)
            else:
                relative = change / abs(first) if first else (0.0 if change == 0 else math.inf)
                worst = found.others.setdefault(bench, {}).setdefault(name, [0.0, ""])
                # a figure printed on one side only, or as no number, shows as n/a
                relative = math.inf if math.isnan(relative) else relative
                if relative > worst[0]:
                    worst[:] = [relative, run]
    return found


def _table(head, rows):
    widths = [max(len(str(line[index])) for line in [head] + rows) for index in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [head] + rows]
    return [rule, text[0], rule] + text[1:] + [rule, ""]


def _percent(share):
    return "n/a" if math.isinf(share) else f"{100 * share:.3g} %"


def _seconds(before, after):
    if not before and not after:
        return "-"
    return f"{before:.0f} / {after:.0f}" + (f" ({after / before:.2f})" if before else "")


def verdict(found: Comparison) -> str:
    return "every entry holds" if not found.failures else f"{found.failures} entries fail"


def report(found: Comparison) -> str:
    """The comparison as reStructuredText."""
    lines = [f"Generated by ``senslice compare`` from ``{found.before}`` and ``{found.after}``.", ""]
    if found.benches:
        title = "Comparison of the spec runs"
        rule = (f"A pass/fail figure must not change in any run, and every other spec figure must print the same "
                f"to {DIGITS} significant digits, which a change of less than one unit in the last digit "
                f"(100 % of the limit) can miss. Every other printed figure gates nothing.")
    else:
        title = "Comparison of the characterisation"
        rule = (f"A bisected entry (setup, hold, still-hold, minimum pulse width) may move by "
                f"{RESOLUTION_S * 1e12:g} ps, and every other figure by {100 * RELATIVE:g} % of its old value. "
                f"Each row gives the largest change against its limit and where it lies.")
    lines += [title, "=" * len(title), "", f"Result: {verdict(found)}.", "", rule, ""]

    for group in dict.fromkeys([group for group, _, _ in found.rows] + [group for group, _, _, _ in found.unequal]):
        lines += [group, "-" * len(group), ""]
        rows = []
        for (row_group, name, limit), row in found.rows.items():
            if row_group != group:
                continue
            unit = {"1 ps": " ps", "0.2 %": " %"}.get(limit, "")
            rows.append([name, limit, row.entries, f"{row.change:.5g}{unit}", _percent(row.share), row.where or "-"]
                        + ([row.failures if limit == "pass/fail" else "-"] if found.benches else [])
                        + ["fail" if row.failures else "pass"])
        if found.benches:
            head = ["Figure", "Limit", "Runs", "Largest change", "Of limit", "Where", "Flips", "Status"]
        else:
            head = ["Job kind", "Limit", "Entries", "Largest change", "Of limit", "Where", "Status"]
        lines += _table(head, rows)
        if found.benches:
            others = found.others.get(group, {})
            changed = sorted(((worst, name, run) for name, (worst, run) in others.items() if worst), reverse=True)
            lines += [f"Other printed figures: {len(others)}, {len(changed)} changed"
                      + "".join(f", {name} by {_percent(worst)} at {run}" for worst, name, run in changed) + ".", ""]
        for corner, where, old, new in found.unequal:
            if corner == group:
                lines += [f"Fails: {where} is {new!r} and was {old!r}.", ""]

    if found.seconds:
        corners = list(dict.fromkeys(corner for corner, _ in found.seconds))
        kinds = list(dict.fromkeys(kind for _, kind in found.seconds))
        rows = []
        for kind in kinds + ["all"]:
            line = [kind]
            for corner in corners + ["all"]:
                spent = [sum(found.seconds[key][side] for key in found.seconds
                             if corner in ("all", key[0]) and kind in ("all", key[1])) for side in (0, 1)]
                line.append(_seconds(*spent))
            rows.append(line)
        lines += ["Job seconds", "-----------", "",
                  "Each entry gives the job seconds before and after, and their ratio. They gate nothing.", ""]
        lines += _table(["Job kind"] + corners + ["all"], rows)
    return "\n".join(lines).rstrip() + "\n"
