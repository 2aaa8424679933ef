"""Stream the routed core block to GDS, with the cells' own layouts in place of their LEF views.

Run with the KLayout Python module: python flow/stream.py DEF LEF_DIR GDS_DIR OUT
"""

import os
import sys
from pathlib import Path

import klayout.db as db

TECH_LEF = Path(os.environ["SENSLICE_TECH_LEF"])
LAYER_MAP = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/sg13g2.map"
TOP = "senslice_core"


def main(def_file: str, lef_dir: str, gds_dir: str, out: str) -> int:
    for path in (Path(def_file), TECH_LEF, LAYER_MAP):
        if not path.is_file():
            print(f"stream: no such file {path}", file=sys.stderr)
            return 1
    cells = sorted(Path(gds_dir).glob("senslice_*.gds"))
    if not cells:
        print(f"stream: no cell layouts under {gds_dir}", file=sys.stderr)
        return 1

    # every cell's finished layout stands in for its LEF macro
    macros = []
    for gds in cells:
        layout = db.Layout()
        layout.read(str(gds))
        macros.append(layout)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(TECH_LEF.resolve())] + [str(p.resolve()) for p in sorted(Path(lef_dir).glob("senslice_*.lef"))]
    config.read_lef_with_def = True
    config.map_file = str(LAYER_MAP)
    config.macro_layouts = macros
    config.macro_resolution_mode = 0
    config.dbu = 0.001

    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(def_file, options)
    top = layout.cell(TOP)
    if top is None:
        print(f"stream: {def_file} holds no cell {TOP}", file=sys.stderr)
        return 1

    # a cell left as a LEF abstract would hold no Activ; refuse it
    activ = layout.find_layer(1, 0)
    used = sorted({layout.cell(index).name for index in top.called_cells()
                   if layout.cell(index).name.startswith("senslice_")})
    abstracts = [name for name in used if activ is None
                 or layout.cell(layout.cell_by_name(name)).bbox_per_layer(activ).empty()]
    if abstracts:
        print(f"stream: no layout for {', '.join(abstracts)}", file=sys.stderr)
        return 1

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    print(f"stream: {out}, {len(used)} cells under {TOP}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: stream.py DEF LEF_DIR GDS_DIR OUT", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
