"""The core block's timing: the reports that flow/timing.tcl has OpenROAD write, read strictly."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from senslice.characterise import ngspice
from senslice.library import CSFF, INV, NAND2, TGFF

# the worst slack of each check at each corner, from these reports
CHECKS = {("setup", "ss"): "setup_ss.rpt", ("hold", "ss"): "hold_ss.rpt", ("hold", "ff"): "hold_ff.rpt"}
CLOCK_TO_D = "clock_to_d_ss.rpt"
CLOCK_TO_D_MIN = "clock_to_d_min_ss.rpt"
# the cells whose Liberty each corner must time with
TIMED_CELLS = (CSFF, TGFF, NAND2, INV)
# where flow/core.sdc cuts the ring's loop
RING_CUT = "ro_nand/B"
# the second check: STA's clock to the next D against the chain bench's
TOLERANCE = 0.05
FLOPS = {"csff": CSFF, "tgff": TGFF}

_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner): (.+)$")
_POINT = re.compile(rf"^\s*((?:{_NUMBER}\s+)*{_NUMBER})\s+(?:([\^v])\s+)?(\S.*)$")
_PIN = re.compile(r"^(\S+) \((\w+)\)$")
# every other row of a path that OpenSTA prints for this block
_ROWS = [re.compile(pattern) for pattern in (
    r"clock \S+ \((?:rise|fall) edge\)", r"clock source latency", r"clock network delay \((?:propagated|ideal)\)",
    r"clock reconvergence pessimism", r"clock uncertainty", r"(?:input|output) external delay",
    r"library (?:setup|hold) time", r"(?:max|min)_delay", r"data (?:arrival|required) time",
    r"slack \((?:MET|VIOLATED)\)")]
_COLUMNS = re.compile(r"^\s*(?:(?:Fanout|Cap|Slew)\s+)*Delay\s+Time\s+Description$")


class TimingError(Exception):
    pass


@dataclass
class Point:
    pin: str
    edge: str
    delay: float
    time: float
    slew: float = None


@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    group: str
    check: str
    corner: str
    slack: float
    launch: list = field(default_factory=list)

    @property
    def between_flip_flops(self) -> bool:
        return "flip-flop" in self.startpoint and "flip-flop" in self.endpoint

    def name(self) -> str:
        return f"{self.startpoint.split()[0]} to {self.endpoint.split()[0]}"


def _read(folder: Path, name: str) -> str:
    path = Path(folder) / name
    if not path.is_file():
        raise TimingError(f"{path}: no such report; run make timing")
    return path.read_text()


def _numbers(text):
    return [float(word) for word in text.split()]


def read_paths(text: str, source: str) -> list:
    """Every path of a report_checks report in the full_clock_expanded format. A line that
    none of the report's forms matches, a report with no path and a path without its
    headers or slack are errors."""
    paths, current, headers = [], None, {}

    def close(number):
        if current is None:
            return
        missing = [key for key in ("Startpoint", "Endpoint", "Path Group", "Path Type", "Corner")
                   if key not in headers]
        if missing or current.get("slack") is None:
            raise TimingError(f"{source}: the path that ends before line {number} lacks "
                              f"{', '.join(missing) or 'its slack'}")
        if headers["Path Type"] not in ("max", "min"):
            raise TimingError(f"{source}: path type {headers['Path Type']} is neither max nor min")
        paths.append(TimedPath(headers["Startpoint"], headers["Endpoint"], headers["Path Group"],
                               "setup" if headers["Path Type"] == "max" else "hold", headers["Corner"],
                               current["slack"], current["launch"]))

    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or re.fullmatch(r"-+", stripped) or _COLUMNS.match(line):
            continue
        if stripped == "No paths found.":
            raise TimingError(f"{source}: no path")
        header = _HEADER.match(line)
        if header:
            key, value = header.groups()
            if key == "Startpoint":
                close(number)
                current, headers = {"slack": None, "launch": [], "arrived": False}, {}
            elif current is None or key in headers:
                raise TimingError(f"{source}:{number}: '{line}' outside a path's headers")
            headers[key] = value
            continue
        point = _POINT.match(line)
        if current is None or not point:
            raise TimingError(f"{source}:{number}: unparsed line '{line}'")
        values, edge, description = _numbers(point.group(1)), point.group(2) or "", point.group(3)
        pin = _PIN.match(description)
        if any(row.fullmatch(description) for row in _ROWS):
            if description == "data arrival time":
                current["arrived"] = True
            elif description.startswith("slack"):
                if current["slack"] is not None:
                    raise TimingError(f"{source}:{number}: a second slack in one path")
                current["slack"] = values[0]
        elif pin:
            if len(values) < 2:
                raise TimingError(f"{source}:{number}: a pin without its delay and time")
            if not current["arrived"]:
                slew = values[-3] if len(values) >= 3 else None
                current["launch"].append(Point(pin.group(1), edge, values[-2], values[-1], slew))
        else:
            raise TimingError(f"{source}:{number}: unparsed line '{line}'")
    close(len(lines) + 1)
    if not paths:
        raise TimingError(f"{source}: no path")
    return paths


def worst(paths: list, check: str, corner: str, source: str = "the reports") -> TimedPath:
    """The path of least slack among those of one check at one corner."""
    found = [path for path in paths if path.check == check and path.corner == corner]
    if not found:
        raise TimingError(f"{source}: no {check} path at {corner}")
    return min(found, key=lambda path: path.slack)


def read_conditions(text: str, source: str) -> dict:
    """{cell: {(volts, degrees)}} from report_dcalc, the conditions of the Liberty that each
    arc was computed with."""
    forms = [re.compile(pattern) for pattern in (
        r"Library: \S+", r"Arc (?:sense|type): .+", r"\S+ [\^v] -> \S+ [\^v]",
        rf"-+ \w+ = {_NUMBER}", rf"\|\s+\w+ = {_NUMBER}", rf"\|(?:\s+{_NUMBER})+", r"v\s+-+",
        rf"{_NUMBER} \|(?:\s+{_NUMBER})+",
        rf"(?:Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = {_NUMBER}",
        rf"Pi model C2={_NUMBER} Rpi={_NUMBER} C1={_NUMBER}, Ceff={_NUMBER}", r"\.+")]
    conditions, cell = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("Cell: "):
            cell = stripped.split(None, 1)[1]
            conditions.setdefault(cell, set())
            continue
        pvt = re.fullmatch(rf"P = {_NUMBER} V = ({_NUMBER}) T = ({_NUMBER})", stripped)
        if pvt:
            if cell is None:
                raise TimingError(f"{source}:{number}: conditions before any cell")
            conditions[cell].add((float(pvt.group(1)), float(pvt.group(2))))
            continue
        if not any(form.fullmatch(stripped) for form in forms):
            raise TimingError(f"{source}:{number}: unparsed line '{line}'")
    return conditions


def liberty_failures(conditions: dict, corner: ngspice.Corner, source: str) -> list:
    """Each timed cell must carry exactly the corner's supply and temperature, or the corner
    times with another Liberty."""
    failures = []
    for cell in TIMED_CELLS:
        found = conditions.get(cell)
        if not found:
            failures.append(f"{source}: no arc of {cell}, so the {corner.name} Liberty is not shown to load")
        elif found != {(corner.vdd, corner.temp)}:
            seen = ", ".join(f"{v:g} V {t:g} C" for v, t in sorted(found))
            failures.append(f"{source}: {cell} times at {seen}, not at the {corner.name} corner's "
                            f"{corner.vdd:g} V {corner.temp:g} C, so its Liberty did not load")
    return failures


def read_unannotated(text: str, source: str) -> int:
    """The drivers without extracted parasitics, whole and partial. Only a count above 0
    may be followed by the nets that it counts."""
    counts, last = {}, 0
    for number, line in enumerate(text.splitlines(), 1):
        found = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if found and found.group(2) in counts:
            raise TimingError(f"{source}:{number}: a second count of {found.group(2)} drivers")
        if found:
            counts[found.group(2)] = last = int(found.group(1))
        elif line.strip() and not last:
            raise TimingError(f"{source}:{number}: unparsed line '{line}'")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise TimingError(f"{source}: lacks the count of unannotated or partially unannotated drivers")
    return sum(counts.values())


def read_loops(text: str, source: str) -> list:
    """Each combinational loop of check_setup -loops as (pins, the pin where it is cut)."""
    loops, pins, cut, declared = [], [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        heading = re.fullmatch(r"Warning: There (?:is|are) (\d+) combinational loops? in the design\.", stripped)
        if heading:
            declared = int(heading.group(1))
        elif not stripped:
            continue
        elif declared is None:
            raise TimingError(f"{source}:{number}: unparsed line '{line}'")
        elif stripped == "| loop cut point":
            if not pins:
                raise TimingError(f"{source}:{number}: a cut before any pin of its loop")
            cut = pins[-1]
        elif re.fullmatch(r"-+", stripped):
            loops.append((pins, cut))
            pins, cut = [], None
        elif re.fullmatch(r"\S+/\S+", stripped):
            pins.append(stripped)
        else:
            raise TimingError(f"{source}:{number}: unparsed line '{line}'")
    if pins or (declared or 0) != len(loops):
        raise TimingError(f"{source}: {declared or 0} loops declared, {len(loops)} listed in full")
    return loops


@dataclass
class ClockToD:
    flop: str
    sense: str
    launch: str
    capture: str
    ns: float
    cell_ns: float
    wire_ns: float
    clock_slew_ns: float


def clock_to_d(path: TimedPath, source: str = "the report") -> ClockToD:
    """The clock-to-Q and wire delay of a path from a flip-flop's CK pin to the next D:
    the time at D less the time at the launching CK pin."""
    points = path.launch
    clocks = [index for index, point in enumerate(points) if point.pin.endswith("/CK")]
    if not clocks or len(points) < clocks[0] + 3:
        raise TimingError(f"{source}: the path {path.name()} has no CK, Q and D pins in turn")
    ck, q, d = points[clocks[0]], points[clocks[0] + 1], points[-1]
    if not (q.pin.endswith("/Q") and d.pin.endswith("/D")):
        raise TimingError(f"{source}: the path {path.name()} does not run from Q to D")
    launch, capture = ck.pin.split("/")[0], d.pin.split("/")[0]
    flop = launch.split("_")[0]
    neighbours = re.fullmatch(r"(csff|tgff)_(\d+)", launch) and capture == f"{flop}_{int(launch.split('_')[1]) + 1}"
    if not neighbours or d.edge not in ("^", "v"):
        raise TimingError(f"{source}: the path {path.name()} does not join neighbouring slices of a column")
    return ClockToD(flop, "rise" if d.edge == "^" else "fall", launch, capture, d.time - ck.time, q.delay,
                    d.delay, ck.slew)


def read_bench(text: str, source: str) -> dict:
    """The chain bench's clock-to-D figures in ns, from its printed lines; each of the four
    must be printed exactly once."""
    figures = {}
    for flop, sense, value in re.findall(rf"^\s*(csff|tgff)_ck_d_(rise|fall)_ps\s*=\s*({_NUMBER})\s*$", text, re.M):
        if (flop, sense) in figures:
            raise TimingError(f"{source}: {flop}_ck_d_{sense}_ps is printed twice")
        figures[(flop, sense)] = float(value) / 1000
    missing = [f"{flop}_ck_d_{sense}_ps" for flop in FLOPS for sense in ("rise", "fall")
               if (flop, sense) not in figures]
    if missing:
        raise TimingError(f"{source}: the bench printed no {', '.join(missing)}")
    return figures


def compare(delays: list, bench: dict, tolerance: float = TOLERANCE) -> list:
    """(delay, bench ns, relative difference, within) for each of STA's clock-to-D delays."""
    if sorted((delay.flop, delay.sense) for delay in delays) != sorted(bench):
        raise TimingError("STA's clock-to-D paths and the bench's figures are not of the same flip-flops and edges")
    rows = []
    for delay in delays:
        measured = bench[(delay.flop, delay.sense)]
        if measured <= 0:
            raise TimingError(f"the bench's {delay.flop} {delay.sense} clock-to-D is {measured:g} ns")
        difference = (delay.ns - measured) / measured
        rows.append((delay, measured, difference, abs(difference) <= tolerance))
    return rows


@dataclass
class Result:
    worst: dict
    groups: dict
    between_flip_flops: dict
    conditions: dict
    loops: list
    delays: list
    failures: list
    min_delays: list = field(default_factory=list)


def check(folder: Path, limits: Path = ngspice.LIMITS) -> Result:
    """Everything that make timing wrote, read and judged. Reports that cannot be read
    raise; a failed check is listed in the result's failures."""
    folder = Path(folder)
    corners = ngspice.corners(limits)
    failures, worst_paths, groups, between = [], {}, {}, {}

    for (check_name, corner), name in CHECKS.items():
        paths = read_paths(_read(folder, name), name)
        strange = {(path.check, path.corner) for path in paths} - {(check_name, corner)}
        if strange:
            raise TimingError(f"{name}: holds {', '.join(f'{c} at {k}' for c, k in sorted(strange))} paths")
        worst_paths[(check_name, corner)] = worst(paths, check_name, corner, name)
        for group in sorted({path.group for path in paths}):
            groups[(check_name, corner, group)] = min((path for path in paths if path.group == group),
                                                      key=lambda path: path.slack)
        flops = [path for path in paths if path.between_flip_flops]
        if flops:
            between[(check_name, corner)] = min(flops, key=lambda path: path.slack)
        for path in paths:
            if path.slack < 0:
                failures.append(f"{name}: {check_name} slack {path.slack:.4f} ns at {corner} from {path.name()}")

    conditions = {}
    for corner in sorted({corner for _, corner in CHECKS}):
        if corner not in corners:
            raise TimingError(f"{limits}: no corner {corner}")
        name = f"liberty_{corner}.rpt"
        conditions[corner] = read_conditions(_read(folder, name), name)
        failures += liberty_failures(conditions[corner], corners[corner], name)

    if read_unannotated(_read(folder, "parasitics.rpt"), "parasitics.rpt"):
        failures.append("parasitics.rpt: a driver lacks extracted parasitics")
    unconstrained = [line.strip() for line in _read(folder, "constraints.rpt").splitlines() if line.strip()]
    if unconstrained:
        failures.append("constraints.rpt: " + "; ".join(unconstrained))
    loops = read_loops(_read(folder, "loops.rpt"), "loops.rpt")
    for pins, cut in loops:
        if cut != RING_CUT:
            failures.append(f"loops.rpt: a loop through {pins[0]} is cut at {cut}, not at the ring's {RING_CUT}")

    delays = {}
    for name, kind in ((CLOCK_TO_D, "setup"), (CLOCK_TO_D_MIN, "hold")):
        paths = read_paths(_read(folder, name), name)
        if {(path.check, path.corner) for path in paths} != {(kind, "ss")}:
            raise TimingError(f"{name}: holds other than {kind} paths at ss")
        delays[kind] = [clock_to_d(path, name) for path in paths]
        if sorted((d.flop, d.sense) for d in delays[kind]) != sorted((f, s) for f in FLOPS for s in ("rise", "fall")):
            raise TimingError(f"{name}: not one path for each flip-flop and D edge")
    return Result(worst_paths, groups, between, conditions, loops, delays["setup"], failures, delays["hold"])
