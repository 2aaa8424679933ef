Cells
=====

The first release of senslice has four logic cells: an inverter, a
two-input NAND and two D flip-flops that store on the rising edge of CK.
Every device is an ``sg13_hv_nmos`` or ``sg13_hv_pmos`` with L = 0.45 um,
drawn as a single finger. Every cell is a slice 5.04 um tall on the template
given on the page Slice template, where the fill cells are also described.

The cells of the library are listed once, under ``[library] cells`` in
``signoff/senslice.toml``. The Makefile builds the cells of that list, and
the characterisation takes every cell on it that is not a fill cell. The
characterisation's description of a cell (``senslice/characterise/cells.py``)
gives its pins and function, and a run stops with the cell's name when the
list and the descriptions disagree. The core block, the bench decks and the
study take their inverter, NAND2 and flip-flops from ``senslice/library.py``,
which fails unless the list holds them.

.. list-table::
   :header-rows: 1
   :widths: 20 28 22 10 10 10

   * - Cell
     - Function
     - Pins
     - Transistors
     - Width (um)
     - Area (um\ :sup:`2`)
   * - ``senslice_inv_1``
     - Y = !A
     - A, Y, VDD, VSS
     - 2
     - 1.92
     - 9.68
   * - ``senslice_nand2_1``
     - Y = !(A & B)
     - A, B, Y, VDD, VSS
     - 4
     - 2.88
     - 14.52
   * - ``senslice_tgff_1``
     - Q takes D at the rising edge of CK
     - D, CK, Q, VDD, VSS
     - 24
     - 18.24
     - 91.93
   * - ``senslice_csff_1``
     - Q takes D at the rising edge of CK
     - D, CK, Q, VDD, VSS
     - 27
     - 18.24
     - 91.93

The widths are those of the cells' LEF views, and the areas are the widths
times 5.04 um. They equal signoff's ``area_um2`` in ``signoff run
signoff/senslice.toml`` on commit c9994e2 for the inverter and the NAND2,
and on commit f86a6cd for the flip-flops.

Inverter
--------

``senslice_inv_1`` is one NMOS and one PMOS on a shared gate. The same pair
drives Q in both flip-flops.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MN
     - NMOS
     - 0.6
     - 0.45
     - 1
     - pulls Y low
   * - MP
     - PMOS
     - 1.3
     - 0.45
     - 1
     - pulls Y high

NAND2
-----

``senslice_nand2_1`` has two NMOS in series through the node NS, with MNA
next to Y, and two PMOS in parallel.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MNA
     - NMOS
     - 1.2
     - 0.45
     - 1
     - series pull-down, gate A, Y to NS
   * - MNB
     - NMOS
     - 1.2
     - 0.45
     - 1
     - series pull-down, gate B, NS to VSS
   * - MPA
     - PMOS
     - 1.3
     - 0.45
     - 1
     - pull-up, gate A
   * - MPB
     - PMOS
     - 1.3
     - 0.45
     - 1
     - pull-up, gate B

Transmission-gate flip-flop
---------------------------

``senslice_tgff_1`` is the conventional flip-flop against which "Analysis
and Optimization of timing paths in MTCMOS based Change-Sensing Flip Flop for
SoC Design" measures the CSFF. Two inverters make the local two-phase clock
(CKN and CKI). An input inverter drives DN into the master through a
transmission gate that is open while CK is low, and a second transmission
gate, open while CK is high, passes the master's output MN to the slave.
Each latch is held by a clocked inverter that is on while its transmission
gate is off. The output inverter drives Q from SN. The cell has 12 PMOS and
12 NMOS, and 12 of them are driven by CK, CKN or CKI.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 8 8 58

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MN1, MP1
     - NMOS, PMOS
     - 0.6, 1.0
     - 0.45
     - 1
     - clock inverter, CK to CKN
   * - MN2, MP2
     - NMOS, PMOS
     - 0.6, 1.0
     - 0.45
     - 1
     - clock inverter, CKN to CKI
   * - MN3, MP3
     - NMOS, PMOS
     - 0.6, 1.0
     - 0.45
     - 1
     - input inverter, D to DN
   * - MN4, MP4
     - NMOS, PMOS
     - 0.6, 1.0
     - 0.45
     - 1
     - master transmission gate, DN to M, gates CKN (MN4) and CKI (MP4),
       open while CK is low
   * - MN5, MP5
     - NMOS, PMOS
     - 0.6, 1.0
     - 0.45
     - 1
     - master inverter, M to MN
   * - MN6, MN7
     - NMOS
     - 0.6
     - 0.45
     - 1
     - master keeper pull-down, gates CKI (MN6, next to M) and MN (MN7)
   * - MP6, MP7
     - PMOS
     - 1.0
     - 0.45
     - 1
     - master keeper pull-up, gates CKN (MP6, next to M) and MN (MP7)
   * - MN8, MP8
     - NMOS, PMOS
     - 0.6, 1.0
     - 0.45
     - 1
     - slave transmission gate, MN to S, gates CKI (MN8) and CKN (MP8),
       open while CK is high
   * - MN9, MP9
     - NMOS, PMOS
     - 0.6, 1.0
     - 0.45
     - 1
     - slave inverter, S to SN
   * - MN10, MN11
     - NMOS
     - 0.6
     - 0.45
     - 1
     - slave keeper pull-down, gates CKN (MN10, next to S) and SN (MN11)
   * - MP10, MP11
     - PMOS
     - 1.0
     - 0.45
     - 1
     - slave keeper pull-up, gates CKI (MP10, next to S) and SN (MP11)
   * - MN12, MP12
     - NMOS, PMOS
     - 0.6, 1.3
     - 0.45
     - 1
     - output inverter, SN to Q

Change-sensing flip-flop
------------------------

``senslice_csff_1`` is the change-sensing flip-flop of "Analysis and
Optimization of timing paths in MTCMOS based Change-Sensing Flip Flop for SoC
Design" (sections 3 and 4), without its MTCMOS variant. The slave is clocked
by the internal node CS, which falls after a rising edge of CK only when the
stored value has to change, so the slave's clocked devices switch only when
the data changes. The paper's figure of the circuit is not in the text, so
the netlist is reconstructed from the description. The paper numbers
the sensing transistors Tr4 to Tr9 individually and names the other
transistors only in groups, so the column Paper gives the single number
where there is one and otherwise the group that the paper names. The cell has
12 PMOS and 15 NMOS, against the paper's 11 and 13.

.. list-table::
   :header-rows: 1
   :widths: 9 7 6 6 7 37 28

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Role
     - Paper
   * - MNCK
     - NMOS
     - 0.6
     - 0.45
     - 1
     - clock inverter, CK to CKB
     - added
   * - MPCK
     - PMOS
     - 1.0
     - 0.45
     - 1
     - clock inverter, CK to CKB
     - added
   * - MNMT
     - NMOS
     - 0.6
     - 0.45
     - 1
     - master transmission gate, D to M, gate CKB
     - master latch (Tr1 to Tr3; Tr7, Tr10 to Tr12, Inv1)
   * - MPMT
     - PMOS
     - 1.0
     - 0.45
     - 1
     - master transmission gate, D to M, gate CK
     - master latch (Tr1 to Tr3; Tr7, Tr10 to Tr12, Inv1)
   * - MNMI
     - NMOS
     - 0.6
     - 0.45
     - 1
     - master inverter, M to MN
     - Inv1
   * - MPMI
     - PMOS
     - 1.0
     - 0.45
     - 1
     - master inverter, M to MN
     - Inv1
   * - MNMK1
     - NMOS
     - 0.6
     - 0.45
     - 1
     - master keeper, gate CK, next to M
     - master latch (Tr1 to Tr3; Tr7, Tr10 to Tr12, Inv1)
   * - MNMK2
     - NMOS
     - 0.6
     - 0.45
     - 1
     - master keeper, gate MN
     - master latch (Tr1 to Tr3; Tr7, Tr10 to Tr12, Inv1)
   * - MPMK1
     - PMOS
     - 1.0
     - 0.45
     - 1
     - master keeper, gate CKB, next to M
     - master latch (Tr1 to Tr3; Tr7, Tr10 to Tr12, Inv1)
   * - MPMK2
     - PMOS
     - 1.0
     - 0.45
     - 1
     - master keeper, gate MN
     - master latch (Tr1 to Tr3; Tr7, Tr10 to Tr12, Inv1)
   * - MP4
     - PMOS
     - 1.0
     - 0.45
     - 1
     - precharge of CS, gate CK
     - Tr4
   * - MN5
     - NMOS
     - 1.2
     - 0.45
     - 1
     - foot of both sensing paths, F to VSS, gate CK
     - Tr5
   * - MN6
     - NMOS
     - 1.2
     - 0.45
     - 1
     - low-to-high path, N1 to F, gate M
     - Tr6
   * - MN7
     - NMOS
     - 1.2
     - 0.45
     - 1
     - low-to-high path, CS to N1, gate S
     - Tr7
   * - MN8
     - NMOS
     - 1.2
     - 0.45
     - 1
     - high-to-low path, N2 to F, gate MN
     - Tr8
   * - MN9
     - NMOS
     - 1.2
     - 0.45
     - 1
     - high-to-low path, CS to N2, gate Q
     - Tr9
   * - MPKC
     - PMOS
     - 0.41
     - 0.45
     - 1
     - keeper of CS, gate CSB
     - added
   * - MNCS
     - NMOS
     - 0.6
     - 0.45
     - 1
     - CS inverter, CS to CSB
     - added
   * - MPCS
     - PMOS
     - 1.0
     - 0.45
     - 1
     - CS inverter, CS to CSB
     - added
   * - MNST
     - NMOS
     - 0.6
     - 0.45
     - 1
     - slave transmission gate, MN to S, gate CSB
     - slave latch (Tr10, Tr15 to Tr17, Inv2)
   * - MPST
     - PMOS
     - 1.0
     - 0.45
     - 1
     - slave transmission gate, MN to S, gate CS
     - slave latch (Tr10, Tr15 to Tr17, Inv2)
   * - MNSI
     - NMOS
     - 0.6
     - 0.45
     - 1
     - slave inverter, S to Q
     - Inv2
   * - MPSI
     - PMOS
     - 1.3
     - 0.45
     - 1
     - slave inverter, S to Q
     - Inv2
   * - MNSK1
     - NMOS
     - 0.6
     - 0.45
     - 1
     - slave keeper, gate CS, next to S
     - slave hold (Tr9, Tr22 to Tr24, Inv3)
   * - MNSK2
     - NMOS
     - 0.6
     - 0.45
     - 1
     - slave keeper, gate Q
     - slave hold (Tr9, Tr22 to Tr24, Inv3)
   * - MPSK1
     - PMOS
     - 1.0
     - 0.45
     - 1
     - slave keeper, gate CSB, next to S
     - slave hold (Tr9, Tr22 to Tr24, Inv3)
   * - MPSK2
     - PMOS
     - 1.0
     - 0.45
     - 1
     - slave keeper, gate Q
     - slave hold (Tr9, Tr22 to Tr24, Inv3)

The master keeper is a clocked inverter from MN back to M that is on while CK
is high. The slave keeper is a clocked inverter from Q back to S that is on
while CS is high.

Operation
~~~~~~~~~

While CK is low, MP4 precharges CS to VDD and the foot MN5 is off. CSB is
low, so the slave transmission gate is off and the slave keeper holds S. The
master transmission gate is open, M follows D and MN is its complement, and
the master keeper is off.

At the rising edge of CK the master transmission gate turns off and the
master keeper turns on, so M holds the value that D had at the edge. MP4
turns off and MN5 turns on, and the two sensing paths compare the latched
master with the stored output.

* When M is high and Q is low (S high), CS discharges through the
  low-to-high path CS, MN7, N1, MN6, F, MN5, VSS.
* When M is low (MN high) and Q is high, CS discharges through the
  high-to-low path CS, MN9, N2, MN8, F, MN5, VSS.

The fall of CS raises CSB, which opens the slave transmission gate and turns
the slave keeper off. S takes MN, and Q takes M, which is the value of D at
the edge. The new S or the new Q then turns off the path that discharged CS.
When M already equals Q, neither path conducts, CS stays high, and none of
the slave's clocked devices switch.

At the falling edge of CK, MP4 precharges CS again, which closes the slave
and turns its keeper on, and the master reopens.

Required properties
~~~~~~~~~~~~~~~~~~~

Read literally, the description in the paper gives a flip-flop that stays
transparent for the whole high phase after an edge at which D already equals
Q (Design review, first review, finding R1). Two properties avoid this, and
the netlist has both.

* The master closes on CK itself. The master transmission gate and the
  master keeper are driven by CK and CKB, never by CS.
* The sensing paths read the latched master (M and MN), not the pin D.
  Because the master is frozen while CK is high, a change of D during the
  high phase cannot discharge CS, and Q cannot move until the next rising
  edge.

The no-change case, with D toggling during the high phase after an edge at
which D equals Q, is one of the functional cases below. The hold
characterisation searches it as the hold after a non-capturing edge, and
the bench ``chain`` meets it at every corner on the extracted netlists.

CS during a long high phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~

While CK is high, MP4 is off and CS is held only by the keeper MPKC. After an
edge that changed nothing, CS is high and CSB low, so MPKC holds CS at VDD
however long CK stays high. The keeper is 0.41 um wide, so the three 1.2 um
NMOS of a sensing path pull CS down against it when the stored value has to
change, and it turns off as CSB rises.

Without MPKC, leakage moves a high CS toward a level between the rails over a
long high phase, and the CS inverter then conducts from VDD to VSS. signoff's
``arcs`` check, which solves the DC operating point of each leakage state,
found this in the 26-transistor version of the cell: about 6 uA at tt in the
states with CK high and D unlike Q, against the few pW of the
characteriser's 20 ns leakage transient. Both figures come from runs on that
version before commit f86a6cd (``signoff run signoff/senslice.toml --only
arcs`` and ``senslice characterise``). MPKC was added in that commit for
this reason.

After a capturing edge, nothing holds CS until CK falls. MP4 is off, MPKC
turns off as CSB rises, and the path that discharged CS turns off once the
slave has changed. After a capture of a 1, the new S turns MN7 off before CS
reaches VSS, so CS stays where its discharge stopped, above the threshold of
MNCS, and the CS inverter conducts from VDD to VSS. After a capture of a 0,
the path turns off only when Q falls, one inverter after S, so CS falls
further, to within 10 mV of VSS at tt and ff and to 0.289 V at ss. Q does
not move in either case, because the slave already holds the master's
value. Leakage moves the floating CS only slowly, and the current 100 us
after the capture lies within 1 % of the current at 200 us (the
characterisation page, section Leakage).

The bench ``parked`` reads the supply current of both flip-flops 200 us after
a capture of a 1 and of a 0, with CK parked high and parked low. Its clock
and data edges take 0.1 ns, and Q carries 5 fF. The figures below come from
``signoff sim signoff/senslice.toml parked --corner CORNER`` on commit
25066c5.

.. list-table::
   :header-rows: 1

   * - Corner
     - CS, CK high after a 1 (V)
     - CSFF, CK high after a 1 (nA)
     - CSFF, largest other case (nA)
     - TGFF, largest case (nA)
   * - tt
     - 0.683
     - 2,221
     - 0.0011
     - 0.0009
   * - ss
     - 0.893
     - 6,800
     - 1.31
     - 0.119
   * - ff
     - 0.764
     - 10,893
     - 0.0028
     - 0.0030

The CSFF therefore misses the limit of 10 nA with CK parked high after a
capture of a 1 at every corner, and its row stands in ``signoff/pending``
until the cell is re-designed. Its clock should be stopped low, where MP4
holds CS at VDD. The level at which CS stops depends on the edges, so the
bench's one clock edge does not bound every clock. With a clock transition
of 1 ns, the cell drew 2.86 uA at tt 1 us after the capture, against
1.86 uA with 0.06 to 0.3 ns (batch ngspice runs outside the project on the
extracted CSFF that commit 4fbef18 characterises). The bench ``retention``
holds both stored levels through 1 us of CK high after a non-capturing edge,
and prints the lowest voltage that CS reaches there.

Deviations from the paper
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Deviation
     - Reason
   * - The master closes on CK and CKB, and the sensing paths read M and MN
       in place of D.
     - The description read literally leaves the master open after a
       no-change edge, so that a change of D runs through the cell during the
       high phase (see Required properties).
   * - A clock inverter (MNCK, MPCK) makes CKB from CK.
     - A static master that closes on one phase of the clock needs its
       complement, for the NMOS of its transmission gate and the PMOS of its
       keeper.
   * - A CS inverter (MNCS, MPCS) makes CSB from CS.
     - A full transmission gate needs both phases of CS, and so does the
       slave keeper.
   * - D feeds the master transmission gate directly, with no input
       inverter, so M is D and MN is its complement.
     - An input inverter would add two devices, and the cell keeps the NMOS
       and PMOS counts close to the paper's.
   * - Both latches are held by clocked inverters (MNMK1, MNMK2, MPMK1 and
       MPMK2 in the master, MNSK1, MNSK2, MPSK1 and MPSK2 in the slave).
       The paper holds the slave with Tr9, Tr22 to Tr24 and
       Inv3, and groups Tr7 and Tr9 with the latches as well as with the
       sensing paths.
     - Without the paper's figure, the wiring of its hold transistors and
       the sharing of Tr7 and Tr9 cannot be recovered. A clocked inverter is
       off while its latch is written, so the latch is written without
       contention, and it uses only the phases the cell already has. MN7 and
       MN9 serve only the sensing paths.
   * - A keeper MPKC holds CS high while CK is high.
     - The paper's CS is dynamic while CK is high. Without a keeper a high CS
       decays between the rails over a long high phase and the CS inverter
       draws a static current (see CS during a long high phase). The keeper
       adds the twelfth PMOS.
   * - Q is taken from the slave inverter (MNSI, MPSI), with no output
       buffer.
     - An output buffer would add another PMOS. The slave
       inverter drives the pin, the slave keeper and MN9, and its PMOS is
       1.3 um wide like the output PMOS of ``senslice_inv_1``.
   * - In each sensing path the device gated by the stored state (MN7 by S,
       MN9 by Q) stands next to CS, and the device gated by the master (MN6
       by M, MN8 by MN) next to F.
     - S and Q do not change while CS is precharged, and the node between
       the two devices of a path (N1 or N2) is charged through CS whenever
       the upper device is on. A no-change edge then finds no discharged
       node that could share charge with CS.

Sizing
------

At 3.3 V and the tt corner, an hv NMOS of W = 1 um and L = 0.45 um carries
533 uA, and an hv PMOS of the same size 219 uA, both with
\|VGS\| = \|VDS\| = 3.3 V. These currents are ngspice operating points with
the kit's ``cornerMOShv.lib``, section ``mos_tt``, at 25 C, from a script
run outside the project on commit 57cb815. The PMOS
therefore carries less than half the current of an NMOS of the same width.

* Most devices are 0.6 um NMOS and 1.0 um PMOS. Both are above the 0.41 um
  that a diffusion contact on the track next to the rail needs, and both are
  allowed finger widths of the template (Slice template, section Finger
  widths).
* The CSFF's sensing devices MN5 to MN9 use the full 1.2 um of the NMOS
  band, because CS discharges through three devices in series and its fall
  opens the slave. The precharge MP4 is 1.0 um wide.
* The CSFF's keeper MPKC has the smallest width that the generator draws,
  0.41 um, so that a sensing path overcomes it when CS has to fall.
* The output PMOS of each flip-flop (MP12 in the TGFF, MPSI in the CSFF) is
  1.3 um wide, as in ``senslice_inv_1``, and its NMOS 0.6 um.
* The NAND2's two series NMOS also use the full 1.2 um band, and its PMOS
  are 1.3 um wide.

Functional cases
----------------

The functional cases are bench decks that signoff judges like every row of
the specification, at tt, ss and ff on the extracted netlists. Each deck
holds both flip-flops, each with a 5 fF load on Q, and prints ``csff_ok`` and
``tgff_ok`` (1 or 0), which the rows of ``signoff/senslice.toml`` hold to at
least 1, and ``csff_error_mv`` and ``tgff_error_mv``, the largest distance of
a judged level from its rail. A level counts within the level band of its
rail (``LEVEL`` of ``senslice/characterise/search.py``, 10 % of VDD). The
decks are generated by ``senslice decks`` (``senslice/study/decks.py``) and
clock the flip-flops every 10 ns. Their levels settle far inside the band,
so each deck has a long maximum step (200 ps, and 2 ns in ``retention``) and
the truncation error sets the step at each edge. Where a deck reads the
peak of a moving Q or times an edge, a grid of breakpoints every 50 ps keeps
the steps at 20 ps or less, because ngspice starts again from a tenth of the
spacing at each point. Each deck ends at its last measured time. Before a
layout exists, ``signoff sim signoff/senslice.toml BENCH --schematic`` runs a
case on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 18 57 25

   * - Bench
     - What is simulated
     - Rows
   * - ``capture``
     - D low, high and low at three rising edges, changed 3 ns before each
       edge, with CK and D edges of 0.1 ns. Q, read 8 ns after each edge,
       must take each level.
     - ``capture_csff``, ``capture_tgff``
   * - ``no_change``
     - Both stored levels. The first edge stores the level, and at the
       second D equals Q. From 0.3 ns after the clock ramp ends, D toggles
       12 times, every 0.25 ns, while CK is high, and ends at the stored
       level, which D keeps through the third edge. Q must hold from 1 ns
       before the second edge to 2 ns after the third.
     - ``no_change_csff``, ``no_change_tgff``, at each clock transition
   * - ``falling_edge``
     - Both stored levels. The first edge stores one level and the second
       the other. D goes back 0.8 ns after the clock ramp ends, while CK is
       high. Q must hold from 2 ns after the ramp, through the falling edge
       and the low phase, to 0.1 ns before the third edge.
     - ``falling_edge_csff``, ``falling_edge_tgff`` at each clock
       transition; ``falling_edge_mc_csff``, ``falling_edge_mc_tgff`` at
       0.05 ns under mismatch, 100 samples at tt
   * - ``chain``
     - 8 abutted slices with Q wired to the next D shift the 24-bit pattern
       010011000111010110011101, which holds single bits and runs of two and
       three equal bits, at 500 MHz. The last Q, read 50 ps before each
       edge, must give the pattern back.
     - ``chain_csff``, ``chain_tgff``

The clock transition of ``no_change`` and ``falling_edge`` is the deck's
parameter ``ckslew`` (20 % to 80 %, a ramp of ``ckslew`` divided by 0.6), and
each row's ``at`` sets it to every clock transition of the Liberty tables,
0.05, 0.1, 0.2, 0.5 and 1 ns. D moves 0.3 ns or more after the clock ramp
ends, which lies past every hold time of the Liberty. The mismatch rows run
at 0.05 ns, where the CSFF's Q moves most at each corner.

Every row passes (``signoff run signoff/senslice.toml --only spec`` on
commit 3007a9a, when every deck had a maximum step of 10 ps). The table
gives the largest error over both stored levels and the clock transition at
which it occurs. The decks with the longer steps and the grids changed no
pass or fail in any run or sample and move these errors by 2.2 mV at most
(the report "Comparison of the spec runs", written by ``senslice compare``
from ``signoff sim`` runs of both sets of decks at every corner).

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Bench
     - Corner
     - CSFF error (mV)
     - at (ns)
     - TGFF error (mV)
     - at (ns)
   * - ``capture``
     - tt, ss, ff
     - 0.26, 1.24, 0.08
     - 0.1 ramp
     - below 0.01
     - 0.1 ramp
   * - ``no_change``
     - tt
     - 25.1
     - 0.05
     - 3.0
     - 0.05
   * - ``no_change``
     - ss
     - 35.8
     - 0.05
     - 3.5
     - 0.05
   * - ``no_change``
     - ff
     - 19.1
     - 0.05
     - 2.5
     - 0.05
   * - ``falling_edge``
     - tt
     - 125.8
     - 0.05
     - 2.8
     - 0.05
   * - ``falling_edge``
     - ss
     - 120.1
     - 0.05
     - 2.7
     - 0.05
   * - ``falling_edge``
     - ff
     - 132.0
     - 0.05
     - 2.6
     - 0.05
   * - ``falling_edge``, 100 samples
     - tt
     - 129.2
     - 0.05
     - 2.9
     - 0.05

The band is 330, 300 and 360 mV at tt, ss and ff. The CSFF's Q moves most in
the falling-edge case with the fastest clock, and 35, 48 and 48 mV at tt, ss
and ff with the 1 ns clock. The bench ``chain`` passes at every corner in the
same run.

Flip-flop layout
----------------

lclayout draws the inverter and the NAND2. The two flip-flops are drawn by
the project's own placer and router in ``senslice/layout/columns.py`` on the
same template, and then pass through the same finish step and LEF writer as
the cells that lclayout draws. The build takes a placement file that holds a
list of ``columns`` as one for this generator, and any other placement file
as lclayout's.

Columns
~~~~~~~

A cell is a row of gate columns at the 0.96 um pitch, and a cell of n
columns is (n + 1) x 0.96 um wide. Each column holds at most one NMOS and one
PMOS gate. The placement file lists the columns from left to right, each as
an NMOS and a PMOS device name or null. Neighbouring devices of one type
share their diffusion, so each pair of neighbours must have a source or drain
net in common, and an empty column breaks the diffusion where they have not.
A gate column is one of four kinds.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Kind
     - Devices
     - Poly and contact
   * - shared
     - NMOS and PMOS on one gate net
     - one line across both bands, contacted at y = 2.10 or 2.70
   * - NMOS-only
     - one NMOS
     - from the NMOS band up to its contact at y = 2.10 or 2.70
   * - PMOS-only
     - one PMOS
     - from its contact at y = 2.10 or 2.70 up through the PMOS band
   * - split
     - NMOS and PMOS on different gate nets
     - two lines, the NMOS one contacted at y = 2.10 and the PMOS one at
       y = 2.70, so that the two poly ends keep Gat.b between them

The generator draws every device as one finger and stops with an error on a
device with more than one finger, a length other than 0.45 um, or a width
below 0.41 um or beyond its band. It also stops when two neighbours share no
diffusion net.

Both flip-flops are 18 columns wide, 18.24 um, so that their columns
pitch-match. The TGFF needs 13 columns, 12 gate columns and one break in the
diffusion, and carries five more empty columns. The CSFF holds 15 NMOS
columns, two breaks, and a PMOS-only column for the keeper MPKC beside the
output inverter, where CS and CSB are close. With MPKC above the sensing
strip instead, in 17 columns, the router did not separate the nets, neither
with its 60 rounds in ``senslice layout`` nor with 400 in a run outside the
project, both before commit f86a6cd. The sensing devices stand in one NMOS
strip in the order MN8, MN9, MN7, MN6, MN5, so that MN9 and MN7 share their
CS diffusion, and the foot MN5 shares a column and the gate CK with the
precharge MP4.

Tracks and routing
~~~~~~~~~~~~~~~~~~

The generator uses eight Metal1 tracks. Compared with the template's tracks
at 0.42 um steps, the track at 2.52 moves to 2.70 for the split gates, and
the track at 2.94 is not used. Every track carries wiring.

.. list-table::
   :header-rows: 1

   * - y (um)
     - Contacts on the track
   * - 0.84
     - NMOS diffusion, and the NMOS power contacts
   * - 1.26
     - diffusion of the 1.2 um NMOS
   * - 1.68
     - none
   * - 2.10
     - poly, and the NMOS gate of every split column
   * - 2.70
     - poly, and the PMOS gate of every split column
   * - 3.36
     - diffusion of the 1.3 um PMOS
   * - 3.78
     - PMOS diffusion
   * - 4.20
     - PMOS diffusion, and the PMOS power contacts

The router's grid is 0.24 um across, half the Metal2 pitch. Gates stand on
every fourth node and diffusion contacts two nodes either side of a gate.
Metal1 runs along the tracks and can step to a neighbouring track at a
node. Metal2 runs up and down only on the Metal2 tracks, which are the odd
nodes, with Via1 where it meets Metal1. Power contacts sit on the tracks next
to the rails with a Metal1 strap to the rail, and they are held from the
start, as is every terminal that has only one possible place.

Routing is negotiated. Every net is routed in turn against the present use
of the other nets and a history of the places that were contested in earlier
rounds, with a growing cost on contested places. The rounds repeat until no
two nets hold places within one grid step of each other on a Metal1 track or
within 0.52 um end to end on a Metal2 track. When the rounds run out first,
the generator stops and names the nets that still come too close.

Each port is labelled in Metal1 (8/25) on the piece of its net that covers
the most track crossings, where the finish step draws its pin. Internal nets
are named on the TEXT layer (63/0), which the finish step and the LEF writer
do not take as a pin, at the
contact of their first diffusion terminal in the device order of the
schematic. This puts CS on the drain of MP4 (Tr4), where the fault
``csff_cs_contact_removed`` finds it.

Why not lclayout
~~~~~~~~~~~~~~~~

lclayout 0.0.18 was run on a stand-in flip-flop, a plain 24-transistor TGFF
with 0.6 um NMOS and 1.0 um PMOS, with the technology file and template of
commit de8ec3c, in a script run outside the project.
A run took 4.5 to 8 minutes of one core, and the minimum-area fixing that
follows routing ended unsatisfiable. On the finished layout the DRC deck of
the kit reported M1.d and M1.b markers. Because CI rebuilds every layout, two
flip-flops at that time would not fit the CI budget of 3 minutes for the
layout stage.

lclayout 0.0.18 was then run on the two flip-flops of this library, with
the project's technology file, one core each, from the same schematics, in
a script run outside the project on commit 57cb815 that called
``senslice.layout.generate.raw_layout`` with a fresh placement, and for the
CSFF once more with ``--placer hierarchical``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Placer
     - Wall time
     - Result
   * - ``senslice_tgff_1``
     - default (lclayout chose its Euler placer)
     - 57 s
     - GDS written, 13.44 um wide, minimum-area fixing unsatisfiable; the
       finish step refused it because pin CK reaches one track crossing
   * - ``senslice_csff_1``
     - default (lclayout chose its hierarchical placer)
     - 35 min 45 s
     - routing failed at the limit of 1,000 iterations, no GDS
   * - ``senslice_csff_1``
     - ``--placer hierarchical``
     - 31 min 21 s
     - the same placement, and the same failure

lclayout does not route the CSFF inside the template with either placer,
so the CSFF is drawn by the project's generator. The TGFF is drawn by the same generator, so that
the two flip-flops of the study share one layout style, one set of tracks
and one width, and differ in area, wiring capacitance, delay and power only
through their circuits. In ``senslice layout`` at commit 7f86d34, the
generator routed each flip-flop in under a second, in two or three rounds.

LEF views
---------

``senslice lef`` writes the LEF view of each cell from its finished layout and
its schematic. Besides the size, the site, the pins and the obstructions,
every signal pin carries the antenna figures of its net inside the cell. The
writer joins GatPoly, the source and drain diffusion, Cont, Metal1, Via1 and
Metal2 into nets and takes the net under each label of the pin. A gate is
GatPoly over Activ, and the diffusion is Activ outside GatPoly.

.. list-table::
   :header-rows: 1

   * - Statement
     - Written when the net reaches
     - Area
   * - ``ANTENNADIFFAREA``
     - source or drain diffusion
     - the diffusion of the net
   * - ``ANTENNAMODEL OXIDE1`` with ``ANTENNAGATEAREA``
     - a gate
     - the gates of the net, W x L of each

The rule is the same for every direction. An input that reaches the source
or drain of a pass gate (the CSFF's D) therefore carries ``ANTENNADIFFAREA``,
and an output that also drives gates inside the cell (the CSFF's Q) carries
both statements. Supply pins and the fill cells carry none. Areas are in
um\ :sup:`2` with six decimals, which is exact on the 1 nm grid. The
statements name the layer of the pin's shapes, which is Metal1 for every pin
of the library. A pin with shapes on two metals would carry them once, on the
lower layer, because they are areas of the whole net and not of one layer.

The writer counts the channels that each pin's net reaches at a gate and
those it reaches beside them at a source or drain, and stops with an error
when a count differs from the schematic's, where every finger is one channel.
A layout that has lost its Activ, or a contact on the net of a signal pin,
therefore fails instead of giving zero or short areas.

Every device is a thick-oxide ``sg13_hv`` device, but the kit's technology LEF
defines only the oxide model OXIDE1, and the kit's KLayout antenna deck takes
a gate as GatPoly over Activ without reading ThickGateOx. The deck draws no
line between thick and thin gate oxide, so the gates are written under
OXIDE1, the model of the kit's own cells.

.. list-table::
   :header-rows: 1

   * - Pin of ``senslice_inv_1``
     - Statement
     - LEF (um\ :sup:`2`)
     - By hand (um\ :sup:`2`)
   * - A
     - ``ANTENNAGATEAREA``
     - 0.855000
     - 0.45 x (0.6 + 1.3) = 0.855
   * - Y
     - ``ANTENNADIFFAREA``
     - 0.769500
     - 0.405 x (0.6 + 1.3) = 0.7695

The hand count takes W and L of MN and MP from the schematic, and the drain's
extent of 0.405 um from the layout, between the left edge of Activ at
x = 0.33 and the left edge of GatPoly at x = 0.735 in both devices. The LEF
column is the committed view as ``senslice lef`` wrote it on commit 46fece5,
and wrote it again unchanged on commit 87cc3f0. A unit test repeats the hand
count on an inverter drawn afresh, and holds the view written from it and the
committed view within 1 % of the count.

Area against the kit
--------------------

Each flip-flop covers 91.93 um\ :sup:`2`, 1.88 times the 48.99 um\ :sup:`2`
of the kit's ``sg13g2_dfrbpq_1`` on its 3.78 um row, although that cell is
a 1.2 V thin-oxide flip-flop that also has a reset. The difference comes
from the thick-oxide devices with L = 0.45 um and from the 5.04 um slice
that holds them. The area is the ``lvs`` figure ``area_um2`` of ``signoff run
signoff/senslice.toml`` on commit f86a6cd, which widened the flip-flops to
18 columns, and equals the width times 5.04 um.
