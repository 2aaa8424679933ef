"""The study: the paper's Table II for the two flip-flops in SG13G2, and the library's
cells beside the kit's own, written to doc/study.rst."""

import json
import os
import subprocess
from pathlib import Path

import numpy as np

from senslice.characterise import cells as described
from senslice.characterise import ngspice, search
from senslice.characterise.cells import FLIP_FLOPS, LOGIC_CELLS
from senslice.characterise.jobs import load
from senslice.layout.lcinput import read_subckt
from senslice.library import CSFF, INV, NAND2, TGFF
from senslice.study import decks
from senslice.views import verilog

KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SLEW_NS = 0.1
LOAD_PF = 0.01
# the flip-flops' point: data and clock transitions, and the load of clock-to-Q
FLOP_SLEW_NS = 0.2
FLOP_LOAD_PF = 0.01
EDGES = ("rise", "fall")
# the paper's 45 nm figures (Table II), for context only
PAPER = {TGFF: {"setup": 38.5678, "hold": 2.8760, "cq": 58.7634, "dq": 96.7654, "power_nw": 1295.4,
                "pdp_cq": 0.07612, "pdp_dq": 0.12534, "count": 24},
         CSFF: {"setup": 60.09, "hold": -6.08, "cq": 24.18, "dq": 84.28, "power_nw": 761.3,
                "pdp_cq": 0.01840, "pdp_dq": 0.06416, "count": 24}}
# each logic cell's counterpart in the kit, its output and the input of its delay
PAIRS = {INV: ("sg13g2_inv_1", "Y", "A"), NAND2: ("sg13g2_nand2_1", "Y", "A"),
         TGFF: ("sg13g2_dfrbpq_1", "Q", "CK"), CSFF: ("sg13g2_dfrbpq_1", "Q", "CK")}
KIT_CLOCK = {"sg13g2_dfrbpq_1": "CLK"}


class StudyError(Exception):
    pass


def flop_figures(build: Path, cell: str) -> dict:
    """Setup, hold, clock-to-Q and data-to-Q in seconds from the tt characterisation, at
    FLOP_SLEW_NS on every transition and FLOP_LOAD_PF on Q."""
    jobs = load(build, "tt", cell)["jobs"]
    point = described.CONSTRAINT_SLEWS_NS.index(FLOP_SLEW_NS)
    slew, load_index = described.SLEWS_NS.index(FLOP_SLEW_NS), described.LOADS_PF.index(FLOP_LOAD_PF)
    try:
        setup = {edge: jobs[f"setup_{edge}"]["table"][point][point] for edge in EDGES}
        tcq = {edge: jobs[f"setup_{edge}"]["tcq"][point][point] for edge in EDGES}
        hold = max(jobs[f"{kind}_{edge}"]["table"][point][point] for kind in ("hold", "still") for edge in EDGES)
        delay = jobs["delay"]
        cq = (delay["cell_rise"][slew][load_index] + delay["cell_fall"][slew][load_index]) / 2
        # data-to-Q at the setup point, where clock-to-Q is PUSHOUT x Tc-q
        dq = max(setup[edge] + search.PUSHOUT * tcq[edge] for edge in EDGES)
    except (KeyError, IndexError, TypeError) as error:
        raise StudyError(f"the tt characterisation of {cell} lacks a figure ({error})") from None
    figures = {"setup": max(setup.values()), "hold": hold, "cq": cq, "dq": dq}
    for name, value in figures.items():
        if not isinstance(value, float) or not np.isfinite(value):
            raise StudyError(f"{cell}: {name} is not a number")
    return figures


POWER_FIGURES = ("csff_uw", "tgff_uw", "csff_vdd_uw", "tgff_vdd_uw", "csff_ck_uw", "tgff_ck_uw", "csff_over_tgff")


def power_figures(printed: dict) -> dict:
    """The bench power's figures, powers in W, checked against each other: each total is its
    supply plus its CK pin, and csff_over_tgff the ratio of the totals."""
    missing = [name for name in POWER_FIGURES if name not in printed]
    if missing:
        raise StudyError(f"the bench power printed no {', '.join(missing)}")
    values = {name: printed[name] for name in POWER_FIGURES}
    for name, value in values.items():
        if not isinstance(value, float) or not np.isfinite(value):
            raise StudyError(f"the bench power's {name} is not a number")
    for kind in ("csff", "tgff"):
        total = values[f"{kind}_uw"]
        if not total > 0 or abs(values[f"{kind}_vdd_uw"] + values[f"{kind}_ck_uw"] - total) > 1e-4 * total:
            raise StudyError(f"the bench power's {kind}_uw is not its supply plus its CK pin")
    ratio = values["csff_uw"] / values["tgff_uw"]
    if abs(values["csff_over_tgff"] - ratio) > 1e-4 * ratio:
        raise StudyError("the bench power's csff_over_tgff is not the ratio of its totals")
    figures = {name: value * 1e-6 for name, value in values.items() if name.endswith("_uw")}
    figures["csff_over_tgff"] = values["csff_over_tgff"]
    return figures


def run_power(netlists: Path, folder: Path, bits: str = None) -> dict:
    """The bench power at tt on the extracted netlists, powers in W; bits replaces the
    bench's data pattern."""
    corner = ngspice.corners()["tt"]
    body = decks.power_deck(bits).splitlines()[1:]
    header = [f"* power bench of the study at {corner.name}", *ngspice.model_lines(corner),
              f".param vdd={corner.vdd:g}"]
    header += [f".include {(Path(netlists) / f'{cell}.spice').resolve()}" for cell in FLIP_FLOPS]
    # the study's copy also writes the supply power of both cells against time
    body = [line.replace("print csff_uw", "wrdata power_wave.txt pc pt\nprint csff_uw") for line in body]
    return power_figures(ngspice.run("\n".join(header + body) + "\n", folder, "power", list(POWER_FIGURES)))


def power_plot(wave: Path, out: Path) -> Path:
    """The supply power of both flip-flops against time, as SVG."""
    wave = Path(wave)
    if not wave.is_file():
        raise StudyError(f"{wave}: the power run wrote no waveform")
    try:
        data = np.loadtxt(wave)
    except ValueError:
        raise StudyError(f"{wave}: garbled waveform") from None
    time, csff, tgff = data[:, 0], data[:, 1], data[:, 3]
    width, height, pad = 900, 300, 50
    top = max(csff.max(), tgff.max())
    step = max(1, len(time) // 3000)

    def points(values):
        return " ".join(f"{pad + t / time[-1] * (width - 2 * pad):.1f},"
                        f"{height - pad - v / top * (height - 2 * pad):.1f}" for t, v in zip(time[::step], values[::step]))

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             'font-size="12">', "<!-- generated by senslice.study; run senslice study -->",
             f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
             f'<text x="{pad}" y="20">supply power against time at tt, 0 to {time[-1] * 1e9:.0f} ns, top '
             f'{top * 1e3:.2f} mW: TGFF red, CSFF blue</text>',
             f'<polyline fill="none" stroke="#bf3f1f" points="{points(tgff)}"/>',
             f'<polyline fill="none" stroke="#1f5fbf" points="{points(csff)}"/>', "</svg>"]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def _index(group, template, name):
    found = group["attributes"].get(name) or template["attributes"].get(name)
    if not found:
        raise StudyError(f"a table has no {name}")
    return [float(v) for v in found[0][0].split(",")]


def lookup(library, group, slew, load):
    """Bilinear interpolation of a 2-D table at (slew, load), inside its index."""
    templates = {g["name"]: g for g in library["groups"] if g["kind"] in ("lu_table_template", "power_lut_template")}
    if group["name"] not in templates:
        raise StudyError(f"a {group['kind']} table names the template '{group['name']}', which the library lacks")
    template = templates[group["name"]]
    variable = template["attributes"].get("variable_1")
    if not variable:
        raise StudyError(f"the template {group['name']} has no variable_1")
    first, second = _index(group, template, "index_1"), _index(group, template, "index_2")
    rows = [[float(v) for v in row.split(",")] for row in group["attributes"]["values"][0]]
    if "capacitance" in variable:
        first, second, rows = second, first, [list(column) for column in zip(*rows)]
    for axis, value in ((first, slew), (second, load)):
        if not axis[0] <= value <= axis[-1]:
            raise StudyError(f"{value} lies outside the table's index {axis[0]} to {axis[-1]}")
    grid = np.array(rows)
    column = np.array([np.interp(load, second, row) for row in grid])
    return float(np.interp(slew, first, column))


def _arc(library, cell, output, related, kind):
    pin = verilog._pin(verilog._cell(library, cell), output)
    for group in pin["groups"]:
        if group["kind"] == kind and group["attributes"].get("related_pin") == related:
            return group
    raise StudyError(f"{cell}: no {kind} of {output} related to {related}")


def cell_figures(library, cell, output, related, vdd):
    """Area, delay and switching energy at SLEW_NS and LOAD_PF: the mean of the rise and
    fall delays, and the mean internal energy of an output edge plus half of C V2 of the load."""
    area = float(verilog._cell(library, cell)["attributes"]["area"])
    timing = _arc(library, cell, output, related, "timing")
    tables = {g["kind"]: g for g in timing["groups"]}
    delay = (lookup(library, tables["cell_rise"], SLEW_NS, LOAD_PF)
             + lookup(library, tables["cell_fall"], SLEW_NS, LOAD_PF)) / 2
    power = {g["kind"]: g for g in _arc(library, cell, output, related, "internal_power")["groups"]}
    internal = (lookup(library, power["rise_power"], SLEW_NS, LOAD_PF)
                + lookup(library, power["fall_power"], SLEW_NS, LOAD_PF)) / 2
    return {"area": area, "delay_ns": delay, "energy_pj": internal + LOAD_PF * vdd * vdd / 2}


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise StudyError("the study names the commit of its run, and git cannot tell it") from None
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def _row(cells):
    return "   * - " + "\n     - ".join(cells)


def write(build: Path, netlists: Path, cells_dir: Path, lib: Path, out: Path) -> Path:
    unpaired = [cell for cell in LOGIC_CELLS if cell not in PAIRS]
    if unpaired:
        raise StudyError(f"{', '.join(unpaired)} has no counterpart in the kit for the study")
    revision = commit()
    kit = verilog.read_liberty(Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / KIT_LIB)
    ours = verilog.read_liberty(lib)
    power = run_power(netlists, Path(build) / "study" / "power")
    power_plot(Path(build) / "study" / "power" / "power_wave.txt", Path(build) / "study" / "power_time.svg")
    (Path(build) / "study" / "power.json").write_text(json.dumps(power) + "\n")
    rows = []
    for cell, short, key in ((TGFF, "TGFF", "tgff_uw"), (CSFF, "CSFF", "csff_uw")):
        count = len(read_subckt(Path(cells_dir) / f"{cell}.spice", cell)[1])
        figures = flop_figures(build, cell)
        watts = power[key]
        rows.append((short, cell, count, figures, watts))
    run = f"``senslice study`` at commit {revision}"
    lines = ["Study", "=====", "",
             ".. This page is generated by senslice.study from the extracted netlists and the Liberty views;",
             "   run senslice study. Do not edit.", "",
             "The study recomputes the comparison of the transmission-gate flip-flop (TGFF) and the",
             "change-sensing flip-flop (CSFF) of \"Analysis and Optimization of timing paths in MTCMOS",
             "based Change-Sensing Flip Flop for SoC Design\" (section 4, Table II) for the library's",
             "3.3 V cells in SG13G2, and sets the library's cells beside the kit's own. Every figure",
             f"below comes from {run}, at tt (3.3 V, 25 C), on the netlists that ``signoff extract``",
             "writes. The paper's 45 nm figures are given for context only.", "",
             "Flip-flops", "----------", "",
             f"Setup and hold are taken at {FLOP_SLEW_NS:g} ns data and clock transitions, the larger of the",
             "two data edges, and the hold also after an edge at which D equals Q. Clock-to-Q is the mean",
             f"of rise and fall at {FLOP_SLEW_NS:g} ns and {FLOP_LOAD_PF * 1000:g} fF. Data-to-Q is the setup plus",
             f"{search.PUSHOUT * 100:g} % of Tc-q, the shortest D to Q that the setup allows, for the data",
             "edge that gives the larger sum. The average power is the bench ``power``: 64",
             "cycles at 100 MHz with a 25 % data activity, from Q at the first data bit. It counts",
             "the cell's supply and the net charge into its CK pin over each rising edge and high",
             "phase at VDD, which is what a clock driver draws from its supply for the pin. Each PDP",
             "is the average power times the delay.", "",
             ".. list-table::", "   :header-rows: 1", "",
             _row(["Figure", "TGFF", "CSFF", "TGFF (paper, 45 nm)", "CSFF (paper, 45 nm)"])]
    table = [("Transistors", lambda r: f"{r[2]}", "count", "{:g}"),
             ("Setup (ps)", lambda r: f"{r[3]['setup'] * 1e12:.1f}", "setup", "{:g}"),
             ("Hold (ps)", lambda r: f"{r[3]['hold'] * 1e12:.1f}", "hold", "{:g}"),
             ("Clock-to-Q (ps)", lambda r: f"{r[3]['cq'] * 1e12:.1f}", "cq", "{:g}"),
             ("Data-to-Q (ps)", lambda r: f"{r[3]['dq'] * 1e12:.1f}", "dq", "{:g}"),
             ("Average power (uW)", lambda r: f"{r[4] * 1e6:.2f}", "power_nw", "{:g} nW"),
             ("PDP of clock-to-Q (fJ)", lambda r: f"{r[4] * r[3]['cq'] * 1e15:.2f}", "pdp_cq", "{:g}"),
             ("PDP of data-to-Q (fJ)", lambda r: f"{r[4] * r[3]['dq'] * 1e15:.2f}", "pdp_dq", "{:g}")]
    for label, ours_value, key, paper_format in table:
        lines.append(_row([label, ours_value(rows[0]), ours_value(rows[1]),
                           paper_format.format(PAPER[rows[0][1]][key]),
                           paper_format.format(PAPER[rows[1][1]][key])]))
    lines += ["", "The average power splits into the cell's supply and its CK pin as follows.", "",
              ".. list-table::", "   :header-rows: 1", "",
              _row(["Cell", "Supply (uW)", "CK pin (uW)", "Total (uW)"])]
    for short, key in (("TGFF", "tgff"), ("CSFF", "csff")):
        lines.append(_row([short, f"{power[key + '_vdd_uw'] * 1e6:.2f}", f"{power[key + '_ck_uw'] * 1e6:.2f}",
                           f"{power[key + '_uw'] * 1e6:.2f}"]))
    lines += ["", f"The CSFF's total is {power['csff_over_tgff']:.3f} times the TGFF's."]
    lines += ["", "Against the kit's cells", "-----------------------", "",
              "The kit's ``sg13g2_inv_1``, ``sg13g2_nand2_1`` and ``sg13g2_dfrbpq_1`` are taken from its",
              "Liberty file at its own typical corner, 1.2 V and 25 C, and the library's cells from",
              f"``{Path(lib).name}``. Delay is the mean of rise and fall at an input transition of",
              f"{SLEW_NS:g} ns and a load of {LOAD_PF * 1000:g} fF, from A or from the clock. The switching",
              "energy is the mean internal energy of an output edge at that point plus half of C V2 of",
              "the load.", "",
              ".. list-table::", "   :header-rows: 1", "",
              _row(["Cell", "Area (um2)", "Delay (ps)", "Energy (fJ)", "Kit cell", "Area (um2)", "Delay (ps)",
                    "Energy (fJ)"])]
    for cell in LOGIC_CELLS:
        kit_cell, output, related = PAIRS[cell]
        mine = cell_figures(ours, cell, output, related, 3.3)
        theirs = cell_figures(kit, kit_cell, output, KIT_CLOCK.get(kit_cell, related), 1.2)
        lines.append(_row([f"``{cell}``", f"{mine['area']:.2f}", f"{mine['delay_ns'] * 1000:.1f}",
                           f"{mine['energy_pj'] * 1000:.1f}", f"``{kit_cell}``", f"{theirs['area']:.2f}",
                           f"{theirs['delay_ns'] * 1000:.1f}", f"{theirs['energy_pj'] * 1000:.1f}"]))
    lines += ["", "The library's cells pay for 3.3 V with thick-oxide devices of L = 0.45 um on a 5.04 um",
              "row, where the kit's cells are thin-oxide 1.2 V cells on a 3.78 um row.", ""]
    out = Path(out)
    out.write_text("\n".join(lines))
    return out
