"""The senslice command."""

import argparse
import json
import sys
from pathlib import Path

from senslice import slice as template
from senslice.block import antenna, core, timing
from senslice.characterise import compare, jobs, liberty, ngspice, plot
from senslice.characterise.cells import LOGIC_CELLS
from senslice.kit import KitError, check_kit
from senslice.study import decks, montecarlo, study
from senslice.layout import arrays, columns, fill, finish, generate, lcinput
from senslice.views import lef, verilog


def _layout(args) -> None:
    schematic = Path(args.schematic or f"cells/{args.cell}.spice")
    placement = Path(f"cells/placement/{args.cell}.json")
    if fill.is_fill(args.cell):
        fill.raw_layout(args.cell, schematic, Path(args.build))
        timing = "no lclayout run"
    elif columns.is_column_placement(placement):
        drawn = columns.raw_layout(args.cell, schematic, placement, Path(args.build))
        timing = f"own placer and router {drawn['seconds']:.1f} s, {drawn['rounds']} rounds"
    else:
        seconds = generate.raw_layout(args.cell, schematic, placement, Path(args.build), args.place)
        timing = f"lclayout {seconds:.1f} s"
    result = finish.finish(Path(args.build) / "raw" / f"{args.cell}.gds",
                           Path(args.build) / "gds" / f"{args.cell}.gds", args.cell)
    print(f"layout: {args.cell} {result['width_nm'] / 1000:.2f} um wide, {timing}")


def _array(args) -> None:
    built = arrays.build(Path(args.config), Path(args.build) / "gds", Path(args.cells), Path(args.build) / "arrays")
    for array in built:
        print(f"array: {array['name']}, {array['offsets']} offsets in {array['blocks']} blocks, "
              f"{array['instances']} instances, {array['devices']} devices, {array['area_um2']:.0f} um2")
    print(f"arrays: {len(built)}, {sum(a['offsets'] for a in built)} offsets in {sum(a['blocks'] for a in built)} "
          f"blocks, {sum(a['instances'] for a in built)} instances, {sum(a['devices'] for a in built)} devices")


def _lef(args) -> None:
    if args.gds and len(args.cells) != 1:
        raise lef.LefError("--gds names the layout of one cell")
    if args.site:
        Path(args.site).parent.mkdir(parents=True, exist_ok=True)
        Path(args.site).write_text(lef.site_lef())
    for cell in args.cells:
        gds = Path(args.gds) if args.gds else Path(args.build) / "gds" / f"{cell}.gds"
        schematic = Path(args.schematic) if args.schematic else Path(f"cells/{cell}.spice")
        text = lef.cell_lef(gds, schematic, cell)
        out = Path(args.out) / f"{cell}.lef"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)


def _times(args) -> None:
    paths = sorted((Path(args.build) / "raw").glob("*.time.json"))
    if not paths:
        raise generate.LayoutError(f"no layout times under {args.build}/raw: build the layouts first")
    kinds = {"lclayout_s": "lclayout", "columns_s": "own placer and router"}
    for path in paths:
        try:
            record = json.loads(path.read_text())
            found = [key for key in kinds if key in record]
            if len(found) != 1:
                raise KeyError(found)
            cell, seconds = record["cell"], float(record[found[0]])
        except (ValueError, KeyError, TypeError):
            raise generate.LayoutError(f"{path}: not a time record") from None
        print(f"{cell:24s} {kinds[found[0]]:22s} {seconds:6.1f} s")


def _characterise(args) -> None:
    cells = args.cells or LOGIC_CELLS
    result = jobs.characterise(cells, args.corners, Path(args.netlists), Path(args.build), Path(args.limits))
    print(f"characterise: {result['jobs']} jobs of {len(cells)} cells at {', '.join(args.corners)} in "
          f"{result['seconds']:.0f} s of wall time ({result['job_seconds']:.0f} s in the jobs)")


def _liberty(args) -> None:
    cells = args.cells or LOGIC_CELLS
    for corner in args.corners:
        out = Path(args.out) / f"senslice_{corner}.lib"
        liberty.write(corner, cells, Path(args.lef), Path(args.build), out)
        print(f"liberty: {out}")


def _plots(args) -> None:
    for out in plot.write_all(Path(args.netlists), Path(args.build), Path(args.limits), Path(args.out)):
        print(f"plot: {out}")


def _mc_report(args) -> None:
    for line in montecarlo.report(Path(args.runs), Path(args.limits)):
        print(line)


def _decks(args) -> None:
    for out in decks.write(Path(args.out), Path(args.lib)):
        print(f"deck: {out}")


def _study(args) -> None:
    out = study.write(Path(args.build), Path(args.netlists), Path("cells"), Path(args.lib), Path(args.out))
    print(f"study: {out}")
    for plotted in plot.write_all(Path(args.netlists), Path(args.build), ngspice.LIMITS,
                                  Path(args.build) / "study"):
        print(f"plot: {plotted}")


def _verilog(args) -> None:
    cells = args.cells or LOGIC_CELLS
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for out in verilog.write(cells, Path(args.lib), Path(args.out)):
        print(f"verilog: {out}")


def _core(args) -> None:
    out = core.write(Path(args.out), cells=Path(args.cells), slices=args.slices, inverters=args.inverters)
    print(f"core: {out}, columns of {args.slices} slices, a ring of one NAND2 and {args.inverters} inverters")


def _antenna(args) -> None:
    for line in antenna.check(Path(args.gds), args.top, Path(args.odb), Path(args.out), args.threads):
        print(line)


def _timing(args) -> None:
    result = timing.check(Path(args.reports), Path(args.limits))
    for (check, corner), path in result.worst.items():
        print(f"timing: {check} at {corner}, worst slack {path.slack:.4f} ns, {path.name()}")
        for (group_check, group_corner, group), worst in result.groups.items():
            if (group_check, group_corner) == (check, corner):
                print(f"timing:   group {group}: {worst.slack:.4f} ns, {worst.name()}")
        between = result.between_flip_flops.get((check, corner))
        if between is not None:
            print(f"timing:   between flip-flops: {between.slack:.4f} ns, {between.name()}")
    for corner, cells in result.conditions.items():
        seen = sorted({condition for conditions in cells.values() for condition in conditions})
        print(f"timing: {corner} times {len(cells)} cells at " + ", ".join(f"{v:g} V {t:g} C" for v, t in seen))
    print(f"timing: combinational loops {len(result.loops)}, cut at "
          + (", ".join(cut for _, cut in result.loops) or "none"))
    # The hold path loads Q with the least of D's capacitance range, which a chain sees
    # because each slice switches the next one's D while CK is high. Only it is held to
    # the chain bench; the setup path's difference is printed.
    bench = None
    if args.chain:
        if not Path(args.chain).is_file():
            raise timing.TimingError(f"{args.chain}: no such file of the chain bench's figures")
        bench = timing.read_bench(Path(args.chain).read_text(), args.chain)
    for kind, delays in (("setup", result.delays), ("hold", result.min_delays)):
        rows = timing.compare(delays, bench) if bench else [(delay, None, None, True) for delay in delays]
        for delay, measured, difference, within in rows:
            line = (f"timing: clock to D at ss, {kind} path, {delay.launch} to {delay.capture}, D {delay.sense}: "
                    f"{delay.ns:.4f} ns ({delay.cell_ns:.4f} cell, {delay.wire_ns:.4f} wire, CK slew "
                    f"{delay.clock_slew_ns:.4f} ns at the pin)")
            if measured is not None:
                line += f"; chain bench {measured:.4f} ns, {100 * difference:+.1f} %"
                if kind == "hold" and not within:
                    result.failures.append(f"{delay.flop} D {delay.sense}: STA's hold path and the chain bench "
                                           f"differ by {100 * difference:+.1f} %, more than "
                                           f"{100 * timing.TOLERANCE:g} %")
            print(line)
    if result.failures:
        raise timing.TimingError("\n".join(["timing fails:"] + result.failures))


def _compare(args) -> None:
    # exit 1 when an entry moves past its limit, 2 when an input cannot be read
    pairs = [pair for pair in ((args.before, args.after), (args.benches_before, args.benches_after)) if any(pair)]
    try:
        if len(pairs) != 1 or not all(pairs[0]):
            raise compare.CompareError("give --before and --after, or --benches-before and --benches-after")
        if args.before:
            found = compare.characterisation(Path(args.before), Path(args.after))
        else:
            found = compare.benches(Path(args.benches_before), Path(args.benches_after), Path(args.config))
    except compare.CompareError as error:
        print(f"senslice compare: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(compare.report(found))
    print(f"compare: {compare.verdict(found)}, report {args.out}")
    if found.failures:
        raise SystemExit(1)


def _slice(args) -> None:
    rows = template.margins(template.Slice())
    for rule, value in rows.items():
        limit = template.RULES[rule]
        if value is None:
            print(f"{rule:8s}  merged    (limit {limit / 1000:.3f})")
        elif rule in template.AREA_RULES:
            print(f"{rule:8s} {value / 1e6:6.3f} um2 (limit {limit / 1e6:.3f})")
        else:
            print(f"{rule:8s} {value / 1000:6.3f} um  (limit {limit / 1000:.3f})")
    broken = template.violations(template.Slice())
    if broken:
        raise SystemExit(f"slice: the template breaks {', '.join(r for r, _, _ in broken)}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="senslice", description="senslice cell library tools")
    parser.add_argument("--kit", default=template.KIT, help=f"process kit (only {template.KIT})")
    parser.add_argument("--build", default="build", help="build folder")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("layout", help="raw layout from lclayout, then the finish step")
    command.add_argument("cell")
    command.add_argument("--schematic")
    command.add_argument("--place", action="store_true", help="compute a missing placement and commit it")
    command.set_defaults(run=_layout)

    command = commands.add_parser("lef", help="LEF abstracts of finished cells")
    command.add_argument("cells", nargs="*")
    command.add_argument("--out", default="lef")
    command.add_argument("--site", help="also write the site LEF here")
    command.add_argument("--gds", help="the finished layout (default: BUILD/gds/CELL.gds)")
    command.add_argument("--schematic", help="the schematic, for pin directions (default: cells/CELL.spice)")
    command.set_defaults(run=_lef)

    command = commands.add_parser("array", help="the offset arrays of every pair of row cells, layouts and schematics")
    command.add_argument("--config", default="signoff/senslice.toml", help="sign-off configuration that lists the cells")
    command.add_argument("--cells", default="cells", help="folder of the cells' schematics")
    command.set_defaults(run=_array)

    command = commands.add_parser("times", help="lclayout's time for each cell of the last build")
    command.set_defaults(run=_times)

    command = commands.add_parser("characterise", help="ngspice runs on the extracted netlists for Liberty")
    command.add_argument("cells", nargs="*", help=f"default: {' '.join(LOGIC_CELLS)}")
    command.add_argument("--corner", dest="corners", action="append", help="a corner of the limits (default tt)")
    command.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice")
    command.add_argument("--limits", default=str(ngspice.LIMITS), help="the locked limits, for the corners")
    command.set_defaults(run=_characterise, corners=None)

    command = commands.add_parser("liberty", help="Liberty files from the characterisation results")
    command.add_argument("cells", nargs="*", help=f"default: {' '.join(LOGIC_CELLS)}")
    command.add_argument("--corner", dest="corners", action="append", help="a corner (default tt)")
    command.add_argument("--out", default="lib", help="folder for senslice_CORNER.lib")
    command.add_argument("--lef", default="lef", help="folder of the cells' LEF, for their areas")
    command.set_defaults(run=_liberty, corners=None)

    command = commands.add_parser("plots", help="clock-to-Q against the data edge for both flip-flops at tt")
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--limits", default=str(ngspice.LIMITS))
    command.add_argument("--out", default="doc/figures")
    command.set_defaults(run=_plots)

    command = commands.add_parser("mc-report", help="the samples of signoff's mc_capture runs that missed")
    command.add_argument("--runs", default=str(montecarlo.RUNS), help="signoff's folder of mc_capture runs")
    command.add_argument("--limits", default=str(montecarlo.LIMITS), help="the bench's include of Tc-q")
    command.set_defaults(run=_mc_report)

    command = commands.add_parser("decks", help="the specification's bench decks")
    command.add_argument("--out", default="benches")
    command.add_argument("--lib", default="lib/senslice_tt.lib", help="the tt Liberty, for mc_capture's limits")
    command.set_defaults(run=_decks)

    command = commands.add_parser("study", help="the TGFF and CSFF study at tt, written to doc/study.rst")
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--lib", default="lib/senslice_tt.lib")
    command.add_argument("--out", default="doc/study.rst")
    command.set_defaults(run=_study)

    command = commands.add_parser("verilog", help="Verilog models with specify blocks from a Liberty file")
    command.add_argument("cells", nargs="*", help=f"default: {' '.join(LOGIC_CELLS)}")
    command.add_argument("--lib", default="lib/senslice_tt.lib")
    command.add_argument("--out", default="cells")
    command.set_defaults(run=_verilog)

    command = commands.add_parser("core", help="structural Verilog of the core block")
    command.add_argument("--out", default="build/core/senslice_core.v")
    command.add_argument("--cells", default="cells", help="folder of the cells' schematics")
    command.add_argument("--slices", type=int, default=core.SLICES, help="flip-flops in each column")
    command.add_argument("--inverters", type=int, default=core.RING_INVERTERS, help="inverters in the ring")
    command.set_defaults(run=_core)

    command = commands.add_parser("antenna", help="the kit's antenna deck and check_antennas on a routed block")
    command.add_argument("gds", help="the routed block's GDS")
    command.add_argument("--top", required=True, help="the block's top cell")
    command.add_argument("--odb", required=True, help="the routed OpenROAD database")
    command.add_argument("--out", required=True, help="folder for the reports")
    command.add_argument("--threads", type=int, default=2)
    command.set_defaults(run=_antenna)

    command = commands.add_parser("timing", help="the core block's slacks from the reports of make timing")
    command.add_argument("--reports", default="build/timing", help="the folder that flow/timing.tcl writes")
    command.add_argument("--limits", default=str(ngspice.LIMITS), help="the locked limits, for the corners")
    command.add_argument("--chain", help="the printed figures of the chain bench at ss, to compare clock to D")
    command.set_defaults(run=_timing)

    command = commands.add_parser("compare", help="two characterisations, or two sets of spec runs, entry by entry")
    command.add_argument("--before", help="the build folder of the old characterisation")
    command.add_argument("--after", help="the build folder of the new characterisation")
    command.add_argument("--benches-before", help="the old folder of signoff's spec runs")
    command.add_argument("--benches-after", help="the new folder of signoff's spec runs")
    command.add_argument("--config", default=str(compare.CONFIG), help="the sign-off configuration, for its spec rows")
    command.add_argument("--out", required=True, help="the report, in reStructuredText")
    command.set_defaults(run=_compare)

    command = commands.add_parser("slice", help="the template's rule margins")
    command.set_defaults(run=_slice)

    args = parser.parse_args(argv)
    if getattr(args, "corners", "") is None:
        args.corners = ["tt"]
    try:
        check_kit(args.kit)
        args.run(args)
    except (KitError, generate.LayoutError, arrays.ArrayError, finish.FinishError, lef.LefError, lcinput.NetlistError,
            ngspice.SimulationError, core.BlockError, antenna.AntennaError, timing.TimingError,
            liberty.LibertyError,
            verilog.VerilogError, decks.DeckError, study.StudyError,
            montecarlo.ReportError, ValueError) as error:
        print(f"senslice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
