Core block
==========

The core block ``senslice_core`` holds the two shift-register columns of the
study and a ring oscillator, placed and routed by OpenROAD on the slice
template. It is the block that signoff's ``routed`` check reads, so every row
cell of the library is used in it as now drawn.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - CK
     - input
     - clock of both columns
   * - D_CSFF, D_TGFF
     - input
     - data into the first slice of each column
   * - Q_CSFF, Q_TGFF
     - output
     - Q of the last slice of each column
   * - RO_EN
     - input
     - enables the ring oscillator when high
   * - RO_OUT
     - output
     - the ring's last inverter, which also feeds the NAND2
   * - VDD, VSS
     - supply
     - TopMetal1 straps

Netlist
-------

``senslice core`` (``senslice/block/core.py``) writes the structural Verilog
to ``build/core/senslice_core.v``. Each column is 16 flip-flops with Q wired
to the next slice's D and CK shared, ``senslice_csff_1`` in one column and
``senslice_tgff_1`` in the other. The ring is one ``senslice_nand2_1``, with
RO_EN on A and RO_OUT on B, followed by 30 ``senslice_inv_1``, so the loop
holds 31 inversions. The bench ``ring`` simulates a ring of the same
size. ``--slices`` and ``--inverters`` write other sizes. The generator
reads each cell's pins from its schematic and stops on an unknown cell, a
column of no slices, or a ring with an odd number of inverters, which would
not oscillate.

Floorplan and placement
-----------------------

``flow/core.tcl`` reads the kit's technology LEF, the site LEF and the
committed LEF of every cell that ``[library] cells`` of
``signoff/senslice.toml`` lists. It counts the slices of the columns and
the inverters of the ring in the netlist that it reads, so a netlist of
other sizes is placed without a change to the script. For the default sizes
it builds a core of 124 sites by 16 rows (59.52 x 80.64 um) on site
``senslice_hv``, with a margin of 4.80 um across and 5.04 um up and down to
the die. Rows alternate R0 and MX from the
bottom, so that neighbouring rows share a rail of one net. The tracks are
those of the template: Metal1, Metal3 and Metal5 on y = 0.42 k, Metal2 and
Metal4 on x = 0.24 + 0.48 j.

Every cell is placed by the script, and none by a placer.

* The CSFF column stands at the core's left edge and the TGFF column seven
  sites to its right, slice i in row i. A Q pin and the next slice's D pin
  are one row apart.
* The ring stands seven sites right of the TGFF column as a snake of eight
  cells to a row from the lowest row up, the NAND2 first, so that each
  inverter's output is next to the following inverter's input. The
  default ring takes four rows. The core is as tall as the taller of the
  columns and the ring.
* The gaps of seven sites between the columns make the filler use every
  fill width. ``filler_placement`` closes every empty site with the
  library's fill cells, the widest first.

Power and routing
-----------------

The rows' Metal1 rails carry the supply, joined by via stacks to TopMetal1
straps 1.64 um wide every 19.68 um, which are also the block's supply pins.
The signal pins are placed on the die's edges, on Metal3 across and Metal2
up and down. Signals route on Metal1 to Metal4 with the global router and
TritonRoute, with a fixed seed and at most 64 iterations, and ``make``
stops when the last iteration leaves a violation. ``flow/stream.py`` then
reads the DEF with KLayout and the kit's layer map of the flow platform and
writes ``build/core/core.gds``, with each cell's finished layout from
``build/gds`` in place of its LEF view. It stops when a cell is left as an
abstract.

Antenna rules
-------------

``make antenna``, which CI runs once the block and the Liberty are built,
runs two antenna checks on the routed block with ``senslice antenna``:

* the kit's KLayout antenna deck, the rules of section 7.1 (Antenna Rules)
  of the SG13G2 Layout Rules, on ``build/core/core.gds``. The deck writes
  one category for each rule and layer, 31 in all (Ant.a, Ant.c, Ant.b and
  Ant.e for seven metals, Ant.d and Ant.f for six vias, Ant.g, Ant.h and
  Ant.i).
* OpenROAD's ``check_antennas`` on ``build/core/core.odb``, which reads the
  gate and diffusion areas of the cells' LEF views (section LEF views of
  "Cells").

The target fails on any marker of the deck, on a report that is missing,
cannot be read or lacks one of the 31 categories, on a deck or OpenROAD run
that stops with an error, on a log without exactly one count of net and of
pin violations, and on any violation. It also fails on an input pin whose LEF
gives no antenna area, and on an input pin with a gate area that the verbose
report of ``check_antennas`` does not list, because a pin without a gate area
is not judged at all. The same command takes another GDS, top cell and
database, so a larger block can reuse it.

``tests/cases/antenna_inverter.py`` draws the planted cases of the deck: the
library's inverter with a Metal1 wire on A whose net holds 1.01 and 0.99
times the Metal1 that Ant.b allows (200 times the gate area of 0.855
um\ :sup:`2`). The tests draw both into a temporary folder and run the deck
on each. The first gives 14 markers of Ant.b (two gates, seven cumulative
metal levels) and the second none.

On commit 0e14e2f, ``make antenna`` found no marker of the deck and 0 net
and 0 pin violations of ``check_antennas`` over the block's 96 input pins,
of which 80 carry a gate area. The other 16 are the CSFF's D pins, which
reach only the diffusion of a pass gate. The target took 5.8 s of wall time
with two threads.

Figures
-------

The figures below are from ``make core`` and ``signoff run
signoff/senslice.toml --only routed`` on commit f86a6cd, which widened the
flip-flops to 18.24 um. The instance counts and the wall time of ``make
core`` are from its run on commit 7817c67, which added the block, and the
time of ``routed`` is from a full ``signoff run signoff/senslice.toml`` on
commit f86a6cd.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 69.12 x 90.72 um, 6,271 um\ :sup:`2`
   * - Core
     - 59.52 x 80.64 um, 4,800 um\ :sup:`2`
   * - Cells, without fill
     - 3,247 um\ :sup:`2`, 68 % of the core (OpenROAD's
       ``report_design_area``)
   * - Instances
     - 63 cells and 196 fill cells (32 ``senslice_fill_1``, 23 ``_2``,
       141 ``_4``)
   * - Signal wire
     - 835 um after detailed routing (Metal2 and Metal3 carry nearly all)
   * - Wall time of ``make core``
     - 3.0 s from the cells' LEF and GDS, OpenROAD with two threads
   * - signoff ``routed``
     - every row cell used as now drawn, the kit's DRC deck clean, LVS
       matched on 880 devices, 16 s in a full run
