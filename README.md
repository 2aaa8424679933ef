# senslice

senslice is a cell library for 3.3 V logic in IHP SG13G2, built only from the kit's `sg13_hv_nmos` and `sg13_hv_pmos` devices, and the Python package that generates it. Every cell is a slice of one row template (`senslice_hv`, 5.04 um high). The inverter and NAND2 are placed and routed by lclayout with the project's technology file, the flip-flops by the project's own placer and router on the same template, and every layout is finished in KLayout Python. The library carries a test-structure set that compares a change-sensing flip-flop (CSFF) with a transmission-gate flip-flop (TGFF).

The cells so far are `senslice_inv_1`, `senslice_nand2_1`, the flip-flops `senslice_tgff_1` and `senslice_csff_1`, and the fill cells `senslice_fill_1`, `senslice_fill_2` and `senslice_fill_4`. `doc/cells.rst` describes each cell. The offset arrays place every pair of row cells in rows that share a rail, at the site offsets where their edges meet, one array for each cell in the lower row (`senslice_offset_array_inv_1` and so on, split by rail for the flip-flops), and are signed off as cells. The core block `senslice_core` (`doc/block.rst`) holds a shift-register column of 16 slices of each flip-flop and a ring oscillator, placed and routed by OpenROAD, and is what signoff's `routed` check reads. The Liberty views at tt, ss and ff (`lib/`) come from the project's own ngspice runs on the extracted netlists (`doc/characterisation.rst`), and the Verilog models take their specify blocks from the tt Liberty. The specification's benches are in `benches/` (`doc/study.rst` holds the TGFF and CSFF study, `doc/montecarlo.rst` the capture yield under mismatch). The test chip is listed in `signoff/pending` until it is built.

## Use

On a fresh machine, from the project's root:

    make          # sets up .venv and builds the layouts, LEF views, the offset arrays, the core block, the Liberty views and the bench decks
    make antenna timing   # the kit's antenna deck, check_antennas and OpenSTA at ss and ff on the routed core block
    make check    # unit tests, then signoff run signoff/senslice.toml

The flip-flops' functional cases are the benches `capture`, `no_change` and `falling_edge`, which signoff judges at every corner on the extracted netlists. Before a layout exists, `signoff sim signoff/senslice.toml falling_edge --schematic` runs one of them on the schematics (`--corner ss` selects a corner, `--samples 0` leaves out the mismatch samples). `make views` copies the LEF files built under `build/lef` to the committed `lef/`, the offset arrays' schematics to `cells/arrays/`, the Liberty files to `lib/`, the Verilog models to `cells/` and the bench decks to `benches/`. `make characterise` runs `signoff extract` and the characterisation (`SENSLICE_JOBS` sets the number of workers), and `senslice plots` redraws the figures of the characterisation page. `senslice study` rewrites `doc/study.rst`, and `senslice mc-report` lists the Monte Carlo samples that missed after a sign-off run, with the spread of clock-to-Q, and fails when the samples do not differ. `senslice compare --before BUILD --after BUILD --out REPORT` holds every characterisation result of one build to another's (a searched limit within 1 ps, every other figure within 0.2 %), and `--benches-before`/`--benches-after` does the same for two sets of spec run folders (no pass or fail changed, other spec figures to five digits); the reports under `doc/reports/` were written so.

## Tools

The project needs these on the machine:

| Tool | Used for |
|---|---|
| `signoff` | sign-off of the library (`signoff/senslice.toml`) |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models, rule decks and kit cells, read where they lie |
| KLayout, Magic, Netgen, ngspice | run by signoff; KLayout also runs the kit's antenna deck on the routed core block (`senslice antenna`) |
| OpenROAD, and OpenROAD-flow-scripts under `$FLOW_HOME` | the core block (`flow/core.tcl`), with the ihp-sg13g2 platform's layer map for the GDS and its extraction rules for the block's timing (`flow/timing.tcl`, `flow/core.sdc`); `check_antennas` on the routed block (`flow/antenna.py`) |
| Python 3.11 or newer with `venv` | the package, with lclayout 0.0.18, the klayout module 0.29.12 and NumPy in `.venv` |
| ngspice's shared library (`libngspice`) | the characterisation's sessions |

lclayout runs with the klayout Python module 0.29.12 because its notch filling fails under 0.30. The kit's DRC keeps using the system KLayout.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/senslice.toml` means that the library is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which `.ci/run` prints.

## Layout

| Path | Contents |
|---|---|
| `senslice/` | the package: `slice.py` (the template), `tech/` (lclayout technology file), `layout/` (input copy, lclayout run, the flip-flops' placer and router, fill cells, finish step, offset arrays), `views/` (LEF and the Verilog models), `characterise/` (ngspice runs and the characterisation), `block/` (the core block's netlist, its antenna checks and the reader of its timing reports), `study/` (bench decks, the study, the Monte Carlo report) |
| `cells/` | hand-written schematics, Verilog models, committed placements (lclayout's, and the flip-flops' column lists), the offset arrays' generated schematics (`cells/arrays/`) |
| `lef/` | committed LEF views, generated by `senslice.views.lef` |
| `lib/` | committed Liberty views at tt, ss and ff, generated by `senslice.characterise.liberty` |
| `flow/` | the core block's OpenROAD scripts (placement and routing, timing, check_antennas), its SDC and its KLayout stream-out |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `benches/` | the specification's ngspice decks for signoff, generated by `senslice decks` |
| `doc/` | `slice.rst` (the template), `cells.rst` (the cells), `characterisation.rst` (the Liberty views), `block.rst` (the core block), `study.rst` (the flip-flop study, generated), `montecarlo.rst` (capture under mismatch), `design_review.rst` (findings and what covers them) |
| `tests/` | unit tests, own inputs in `tests/cases/`, fault patches in `tests/faults/` |
