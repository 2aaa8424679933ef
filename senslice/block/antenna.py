"""The kit's antenna rules and OpenROAD's check_antennas on a routed block."""

import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = Path("libs.tech/klayout/tech/drc/rule_decks/antenna.drc")
CHECK_ANTENNAS = Path(__file__).resolve().parents[2] / "flow" / "antenna.py"

# the categories that the kit's deck writes, one for each rule and layer of its Antenna Rules
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be")
         + tuple(f"Ant.{rule}_{via}" for via in VIAS for rule in "df")
         + ("Ant.g", "Ant.h", "Ant.i"))

FOUND = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")


class AntennaError(Exception):
    pass


def deck_path(pdk_root=None) -> Path:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set, so the kit's antenna deck cannot be found")
    deck = Path(root) / "ihp-sg13g2" / DECK
    if not deck.is_file():
        raise AntennaError(f"no antenna deck at {deck}")
    return deck


def run_deck(gds: Path, top: str, out: Path, threads: int = 2, deck: Path = None) -> Path:
    """The kit's antenna deck on one cell of a GDS; returns its report."""
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such layout")
    deck = Path(deck) if deck else deck_path()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    report, log = out / f"{top}_antenna.lyrdb", out / f"{top}_antenna.log"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"topcell={top}",
               "-rd", f"report={report.resolve()}", "-rd", f"log={log.resolve()}", "-rd", f"threads={threads}",
               "-rd", "run_mode=deep"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise AntennaError("klayout is not on PATH") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise AntennaError(f"the antenna deck stopped with exit {done.returncode} on {gds}:\n{tail}")
    return report


def read_report(path: Path) -> dict:
    """Markers by rule from a KLayout report database; every rule of the deck must be there."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no antenna report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AntennaError(f"{path}: not a report database with categories and items")

    counts = {}
    for category in root.find("categories").findall("category"):
        name = category.findtext("name")
        if not name:
            raise AntennaError(f"{path}: a category without a name")
        counts[name] = 0
    missing = [rule for rule in RULES if rule not in counts]
    if missing:
        raise AntennaError(f"{path}: the deck wrote no category for {', '.join(missing)}, so it did not run "
                           f"to the end")
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in counts:
            raise AntennaError(f"{path}: a marker of an unknown rule {name!r}")
        counts[name] += 1
    return counts


def deck_markers(counts: dict) -> dict:
    return {rule: count for rule, count in counts.items() if count}


def run_check_antennas(odb: Path, out: Path, threads: int = 2) -> Path:
    """OpenROAD's check_antennas on a routed database; returns its log."""
    odb = Path(odb)
    if not odb.is_file():
        raise AntennaError(f"{odb}: no such database")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    log, report, pins = out / "check_antennas.log", out / "check_antennas.rpt", out / "gate_pins.txt"
    for path in (log, report, pins):
        path.unlink(missing_ok=True)
    environment = dict(os.environ, SENSLICE_ODB=str(odb.resolve()), SENSLICE_REPORT=str(report.resolve()),
                       SENSLICE_PINS=str(pins.resolve()))
    command = ["openroad", "-exit", "-no_init", "-threads", str(threads), "-python", str(CHECK_ANTENNAS)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise AntennaError("openroad is not on PATH") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise AntennaError(f"check_antennas stopped with exit {done.returncode} on {odb}:\n{tail}")
    return log


def read_check_antennas(log: Path, report: Path, pins: Path) -> dict:
    """Violations from the log, the input pins whose LEF gives no antenna area, and those
    with a gate area that the report does not show."""
    for path in (log, report, pins):
        if not Path(path).is_file():
            raise AntennaError(f"{path}: missing, so check_antennas did not run to the end")
    found = {}
    for kind, count in ((m.group(3), int(m.group(2))) for m in FOUND.finditer(Path(log).read_text())):
        if kind in found:
            raise AntennaError(f"{log}: two counts of {kind} violations")
        found[kind] = count
    if set(found) != {"net", "pin"}:
        raise AntennaError(f"{log}: no count of {' or '.join(sorted({'net', 'pin'} - set(found)))} violations")

    gated, bare, count = [], [], 0
    for number, line in enumerate(Path(pins).read_text().splitlines(), 1):
        count += 1
        fields = line.split()
        try:
            name, gate, diffusion = fields[0], float(fields[1]), float(fields[2])
            if len(fields) != 3 or gate < 0 or diffusion < 0:
                raise ValueError
        except (IndexError, ValueError):
            raise AntennaError(f"{pins}:{number}: not a pin with its gate and diffusion areas: {line!r}") from None
        if gate > 0:
            gated.append(name)
        elif diffusion == 0:
            bare.append(name)
    if not gated:
        raise AntennaError(f"{pins}: no input pin with a gate area, so check_antennas judged nothing")

    # the verbose report lists a pin only where the LEF gives it a gate area
    reported = set()
    for line in Path(report).read_text().splitlines():
        match = re.match(r"\s*Pin:\s+(\S+)\s", line)
        if match:
            reported.add(match.group(1))
    return {"net": found["net"], "pin": found["pin"], "pins": count, "gated": len(gated),
            "no_antenna_data": sorted(bare), "not_reported": sorted(set(gated) - reported)}


def judge(deck_report: Path, top: str, log: Path, report: Path, pins: Path) -> list:
    """The deck's report, the check_antennas log, its verbose report and the pin list
    held together; lines to print, and AntennaError on any fault."""
    counts = read_report(deck_report)
    lines = [f"antenna: the kit's deck ran {len(counts)} rules on {top}, "
             f"{sum(counts.values())} markers"]
    faults = [f"  {rule}: {count} markers" for rule, count in sorted(deck_markers(counts).items())]

    found = read_check_antennas(log, report, pins)
    lines.append(f"antenna: check_antennas found {found['net']} net and {found['pin']} pin violations "
                 f"over {found['pins']} input pins, {found['gated']} of them with a gate area")
    if found["net"] or found["pin"]:
        faults.append(f"  check_antennas: {found['net']} net and {found['pin']} pin violations, "
                      f"see {report}")
    if found["no_antenna_data"]:
        shown = ", ".join(found["no_antenna_data"][:5])
        faults.append(f"  {len(found['no_antenna_data'])} input pins have no antenna area in their LEF ({shown})")
    if found["not_reported"]:
        shown = ", ".join(found["not_reported"][:5])
        faults.append(f"  check_antennas did not report {len(found['not_reported'])} input pins with a gate area "
                      f"({shown})")
    if faults:
        raise AntennaError("\n".join(lines + ["antenna: faults"] + faults))
    return lines


def check(gds: Path, top: str, odb: Path, out: Path, threads: int = 2) -> list:
    """Both checks on a routed block; lines to print, and AntennaError on any fault."""
    deck_report = run_deck(gds, top, out, threads)
    log = run_check_antennas(odb, out, threads)
    return judge(deck_report, top, log, Path(out) / "check_antennas.rpt", Path(out) / "gate_pins.txt")
