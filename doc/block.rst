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

Timing
------

``make timing`` runs OpenROAD on ``build/core/core.odb`` with
``flow/timing.tcl``. It extracts the routed block with OpenRCX and the
extraction rules of the flow platform's ``ihp-sg13g2``, reads the SPEF at
two corners, ss and ff, each with its own Liberty from ``build/lib``, and
times the block against ``flow/core.sdc``. The rules hold one process
corner, so both corners carry the same parasitics, and no maximum or
minimum RC is timed. ``senslice timing`` then reads the reports in
``build/timing`` and takes the least slack of each check and corner.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Constraint
     - Value
     - Reason
   * - Clock
     - 10 ns (100 MHz) on CK, high for 5 ns, propagated
     - The block has no clock tree, and the wire delay of the extracted CK
       net to each slice is the skew that a hold check between neighbours
       must see.
   * - CK transition
     - 0.06 ns at the port, an ideal driver
     - The clock driver is not built. 0.06 ns is the 20 % to 80 % part of
       the chain bench's 0.1 ns ramp, and only the RC of the CK net slows
       the edge on its way to the slices.
   * - D_CSFF, D_TGFF
     - input delay 0 from the falling edge of CK
     - The tester changes D at the falling edge, which leaves half a
       period each to setup and hold of the first slice.
   * - Input drive
     - ``senslice_inv_1`` on D_CSFF, D_TGFF and RO_EN
     - The pads are not built, and the library's smallest driver makes
       the transition follow the extracted load.
   * - Q_CSFF, Q_TGFF
     - output delay 0 to the falling edge of CK, 5 fF
     - The tester samples Q at the same edge at which it drives D. 5 fF is
       the load of the chain bench's last slice.
   * - Ring loop
     - ``set_disable_timing`` of the NAND2's arc from B to Y
     - The loop is cut where RO_OUT returns, so the cut does not depend on
       OpenSTA's levelling and the path from RO_EN runs once round the
       ring.
   * - RO_EN to RO_OUT
     - maximum delay 10 ns, path group ``ring``
     - Neither port has a relation to CK. A false path would leave RO_OUT
       an unconstrained endpoint, and one period of CK bounds the enable's
       trip round the ring. The path has no hold check. The ring's
       frequency is the figure of the bench ``ring``.

The check fails on a negative slack, on any endpoint that OpenSTA's
``check_setup`` reports as unconstrained, on its reports of a register
without a clock, of multiple clocks and of generated clocks, on a net
without extracted parasitics, on a combinational loop that is not cut at
``ro_nand/B``, and on a missing report or a line of a report that it cannot
read. OpenSTA times a corner whose Liberty was not read with the
Liberty of another corner and does not warn. The Tcl script therefore
reports the delay calculation of one arc of each cell at each corner, and
the check fails unless every cell is timed at the supply and temperature
of that corner in the specification's limits (3.0 V and 125 C at ss, 3.6 V
and -40 C at ff).

The figures below are from ``make timing`` on commit 64cac6e, whose Liberty
gives each flip-flop's D a capacitance range (section Tables of
"Characterisation"). The run took 0.86 s to 0.99 s of wall time in three runs
on commit e460919, OpenROAD with two threads.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Check
     - Worst slack
     - Path
   * - Setup at ss
     - 4.175 ns
     - ``csff_15`` to Q_CSFF, which the tester samples half a period
       after the launching edge
   * - Setup at ss, group ``ring``
     - 7.235 ns
     - RO_EN to RO_OUT, 2.765 ns through the NAND2 and the 30 inverters
   * - Setup at ss, between slices
     - 8.849 ns
     - ``csff_14`` to ``csff_15``
   * - Hold at ss
     - 0.689 ns
     - ``tgff_9`` to ``tgff_10``
   * - Hold at ff
     - 0.326 ns
     - ``tgff_9`` to ``tgff_10``; the CSFF column's least is 0.352 ns
       (``csff_13`` to ``csff_14``)

In the run of commit e460919, the CK net loaded the port with 0.30 pF at
ss. Its wire delay reached the slices from 5.2 ps to 13.8 ps after the port
at ss, with transitions of 0.070 ns to 0.088 ns at the CK pins.

Clock to D against the chain bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``chain`` prints the delay from CK at 50 % to the Q of its
middle slice, the fourth of eight, at 50 %, which is also the next slice's
D. It is taken at the first rising and the first falling Q after all eight
slices hold a bit of the pattern. STA's counterpart is the path from the CK
pin of ``csff_7`` or ``tgff_7`` to the D pin of the next slice of the
column, with its clock-to-Q and wire delay, for a rising and a falling D,
once as a setup path and once as a hold path. Both start at a rising edge
of CK. In the bench each slice switches the next one's D while CK is high,
which is the state whose D capacitance the hold path takes, the least of
the pin's range. The setup path takes the greatest, that of CK low, which a
path that arrives late in the cycle sees (section Pin capacitance of
"Characterisation"). ``senslice timing --chain`` holds the hold path to
the bench within 5 % and prints the setup path's difference.

The conditions differ in two ways. The bench's slices abut, so Q carries no
routing, where STA adds the wire of one row. The bench drives CK with a
0.060 ns transition at every pin, where STA's CK pins see 0.076 ns
(``csff_7``) and 0.087 ns (``tgff_7``) after the CK net's RC. The figures
are from ``make timing`` on commit 64cac6e and ``signoff sim
signoff/senslice.toml chain --corner ss`` on commit 4c84835, when the chain
deck ran with a maximum step of 10 ps. The deck of commit 2570714 times
these edges on a grid of breakpoints every 50 ps with a maximum step of
200 ps elsewhere, which moves the bench's figures by 1.3 ps at most (the
report "Comparison of the spec runs"). The comparison is a test in
``tests/test_timing.py`` on copies of both.

.. list-table::
   :header-rows: 1

   * - Slice to slice, D
     - Bench
     - STA, hold path
     - STA, setup path
   * - CSFF, rise
     - 0.7650 ns
     - 0.7880 ns (+3.0 %)
     - 0.8920 ns (+16.6 %)
   * - CSFF, fall
     - 0.7644 ns
     - 0.7888 ns (+3.2 %)
     - 0.8889 ns (+16.3 %)
   * - TGFF, rise
     - 0.5989 ns
     - 0.6283 ns (+4.9 %)
     - 0.6283 ns (+4.9 %)
   * - TGFF, fall
     - 0.7388 ns
     - 0.7673 ns (+3.9 %)
     - 0.7675 ns (+3.9 %)

The CSFF's D reaches only the pass gate of its master, and its capacitance
at ss was 11.0 fF with CK low and 1.3 fF with CK high in the Liberty of
commit 64cac6e. The Liberty of commit e460919 gave only the first, so STA
loaded every CSFF slice with it and timed the hold between CSFF slices at
ff with 0.400 ns of slack, where the bench's middle CSFF takes 0.342 ns to
a falling D and 0.352 ns to a rising one at ff (``signoff sim
signoff/senslice.toml chain --corner ff`` on commit 0c5d094) against STA's
0.407 ns then. With the range, the hold path from ``csff_13`` to
``csff_14`` at ff has 0.352 ns of slack. The setup path's 16 % over the
bench is the margin that the greatest capacitance leaves a chain, and the
two CSFF cases of the setup path stand in ``tests/test_timing.py`` as
expected failures with this reason. The TGFF's D drives an inverter, its
states agree within 1 %, and the rest of its difference is about what the
wire's load and the slower clock edge at the pin add in the Liberty's
tables.

Since the Liberty takes D in every state, the Liberty of commit 19b5013
gives its greatest at ss as 12.52 fF, at the first falling D after a rising
edge that left Q at 1. ``make timing`` on that commit gives the setup path 0.8937 ns to a rising D
and 0.9028 ns to a falling one, the worst setup slack at ss 4.1745 ns,
the setup slack between slices 8.840 ns (``csff_14`` to ``csff_15``), and
every hold slack and hold path within 0.3 ps of the figures above.
