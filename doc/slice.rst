Slice template
==============

Every row cell of senslice is a slice of one template. Cells stand on the
site ``senslice_hv`` and abut in rows that are flipped about their shared
rails, so that neighbouring rows share a VSS rail with its substrate tie or
a VDD rail with its well tie and NWell. The template's numbers and the rule
values that the layouts use are held in ``senslice/slice.py``, which the
technology file, the flip-flop generator, the finish step and the LEF writer
read. This page states the same numbers with the rules that set them, all
from section 5 of the SG13G2 Layout Rules (NWell 5.1, nBuLay 5.3, Activ 5.5,
ThickGateOxide 5.7, GatPoly 5.8, pSD 5.10, Cont 5.14, Metal1 5.16, Via1
5.19). The thick-oxide values apply everywhere, and the relaxed values
inside DigiBnd (section 8.1) are not used, so a cell is legal wherever it is
placed.

Template
--------

Coordinates are in um from the lower left corner of the cell boundary. W is
the cell width.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Item
     - Value
     - Rules
   * - Site
     - ``senslice_hv``, CLASS CORE, 0.48 x 5.04, SYMMETRY Y
     -
   * - Cell width
     - a multiple of the site. A cell with gates is a multiple of the gate
       pitch of 0.96, because lclayout gives a cell of n gate columns a width
       of (n + 1) x 0.96. Fill cells are 1, 2 or 4 sites wide.
     -
   * - Rails
     - Metal1, 0.44 wide, centred on y = 0 (VSS) and y = 5.04 (VDD), across
       the full width
     - M1.a
   * - Substrate tie
     - Activ y = -0.15 to 0.15, x = 0 to W, under pSD y = -0.18 to 0.18,
       x = -0.24 to W + 0.24, contacts at x = 0.24 + 0.48 k
     - Act.b, pSD.c1, pSD.k, Cnt.b, Cnt.c, Cnt.g2
   * - Well tie
     - Activ y = 4.89 to 5.19, x = 0 to W, in NWell, contacts at
       x = 0.24 + 0.48 k
     - Act.b, NW.e1, pSD.d1, Cnt.b, Cnt.g1
   * - NMOS Activ
     - y = 0.58 to 0.58 + W\ :sub:`n`, at most 1.20 a finger
     - NW.d1, pSD.j1
   * - PMOS Activ
     - y = 4.46 - W\ :sub:`p` to 4.46, at most 1.44 a finger
     - NW.c1, pSD.i1
   * - Device Activ across
     - 0.63 either side of its gate, so the first device's Activ starts 0.33
       from the left edge
     - TGO.a, Cnt.c
   * - Gate
     - L = 0.45 for both types, first gate centred at x = 0.96, so the gate
       keeps 0.735 from the cell edge
     - Gat.a3, TGO.c
   * - NWell
     - y = 2.40 to 5.81, x = -0.62 to W + 0.62
     - NW.c1, NW.d1, NW.e1
   * - pSD
     - y = 2.40 to 4.86, x = 0 to W (PMOS), and y = -0.18 to 0.18,
       x = -0.24 to W + 0.24 (substrate tie)
     - pSD.c, pSD.i1, pSD.j1, pSD.c1, pSD.d1, pSD.k
   * - ThickGateOx
     - x = -0.27 to W + 0.27, y = -0.43 to 5.47
     - TGO.a, TGO.c, TGO.f
   * - Metal1 tracks
     - y = 0.42 k, signal tracks k = 2 to 10. lclayout's grid leaves out
       y = 1.68 and adds a line 0.15 inside each Activ edge.
     - Cnt.c
   * - Poly contacts
     - on a Metal1 track between the device bands, 0.14 or more from Activ
     - Cnt.e, Cnt.d
   * - Diffusion contacts
     - on a track that lies 0.15 or more inside Activ, or on lclayout's lines
       0.15 inside the Activ edges
     - Cnt.c
   * - Metal2 tracks
     - x = 0.24 + 0.48 j, vertical
     -
   * - Pins
     - Metal1 (8/0) with a pin shape (8/2) and a label (8/25) in the top cell.
       Each signal pin holds a whole Via1 landing (0.29 by 0.21) on at least
       two Metal1/Metal2 track crossings. lclayout centres its vertical wires
       halfway between Metal2 tracks, so the finish step adds horizontal
       stubs to free crossings, each keeping 0.18 from other nets and 0.09
       from the left and right edges.
     - V1.a, V1.c, V1.c1, M1.b
   * - Boundary
     - layer 189/0, 0 to W by 0 to 5.04
     -

Finger widths
-------------

lclayout offers a diffusion contact on every grid point that touches Activ,
whether or not Activ encloses the contact by Cnt.c (0.07). A track that lies
less than 0.15 inside the free edge of a device's Activ would therefore give a
contact that breaks Cnt.c. The free edge is the upper edge of an NMOS and the
lower edge of a PMOS, because lclayout aligns NMOS Activ to the bottom of its
band and PMOS Activ to the top. Two changes keep every contact legal.

* The lclayout grid leaves out the Metal1 track at y = 1.68, which lies only
  0.10 inside the top edge of a 1.20 NMOS. NMOS diffusion contacts
  therefore use only the tracks at 0.84 and 1.26 and lclayout's own lines.
* Each finger width must keep the tracks clear of its free edge, which
  ``slice.contact_safe_width`` checks and the unit tests apply to every drawn
  device.

The widths allowed a finger are these:

.. list-table::
   :header-rows: 1

   * - Device
     - Allowed widths (um)
   * - NMOS
     - 0.41 to 0.67, 0.83 to 1.20
   * - PMOS
     - 0.41 to 0.67, 0.83 to 1.09, 1.25 to 1.44

This raises the smallest finger from the 0.30 that one contact needs to 0.41.

Ties and rows
-------------

Both ties run the full width of the cell, so the ties of two cells that abut
in a row touch, and the ties of two rows that share a rail overlap wherever
their cells overlap, at any site offset and in any flip. The ties therefore
never leave a space under Act.b (0.21). Ties that stop short of the cell
edge cannot give this: ties 0.27 from each edge, as TGO.a would allow with
ThickGateOx at the edge, leave 2 x 0.27 - 0.48 = 0.06 between two rows whose
cells overlap by one site.

Because the ties reach the edges, NWell reaches 0.62 past them (NW.e1),
ThickGateOx 0.27 (TGO.a), and the substrate tie's pSD 0.24. The pSD reaches
half a site past the edge so that a one-site cell holds 0.96 x 0.36 of it
(pSD.k 0.25 um\ :sup:`2`), and so that the pieces of two cells one site
apart touch. ThickGateOx reaches 0.43 past each rail centre, so the band
that two rows share across a rail is 0.86 tall (TGO.f), and a corner where
one row ends and the other goes on leaves no thinner neck. The tie contacts
lie on one grid for every cell, one in the middle of each site, so the
contacts of two rows under one rail coincide or keep 0.32 apart (Cnt.b).

The template holds for cells that abut or overlap. Rows must end together,
at a common x in every pair of rows that share a rail, and every empty site
in a row must be filled:

* Where two rows that share the VDD rail overlap by less than about four
  sites and end there, NWell is too narrow to carry the nBuLay that the kit
  derives from it (NWell sized by -1.495 and then +0.495), so each row gets
  its own strip of nBuLay, and the two strips are 0.46 apart (NBL.b 1.50).
  No template can avoid this, because the NAND2 alone already has NWell wide
  enough for nBuLay.
* An empty gap of two sites leaves ThickGateOx 0.42 apart (TGO.e 0.86), and
  a gap of three sites leaves NWell 0.20 apart (NW.b 0.62).

Fill cells close every gap.

Fill cells
----------

``senslice_fill_1``, ``senslice_fill_2`` and ``senslice_fill_4`` are one,
two and four sites wide (0.48, 0.96 and 1.92). Each holds the rails, both
ties with their contacts, NWell, both pSD bands and ThickGateOx of the
template, and no device. The finish step draws them on a raw layout of the
boundary and the labelled rails, and their LEF class is CORE SPACER.

Offset arrays
-------------

signoff's ``abutment`` check stacks cells at aligned edges only, and every
logic cell is a whole number of gate pitches wide, so it never places two
rows offset by one site. The offset arrays do, and each is signed off as a
cell (``row = false``) with ``drc``, ``lvs`` and ``pex``. ``senslice array``
(``senslice/layout/arrays.py``) builds them from the row cells that
``signoff/senslice.toml`` lists, so they grow with the library.

Every row cell takes part. For every ordered pair of row cells (A in the
lower row, B in the upper row), a cell with itself and two cells of one width
included, at both rails, with B unmirrored and mirrored, an array places B at
every site offset at which an edge of one cell lies within two sites of an
edge of the other. Offsets further in meet no edge. At the VDD rail A is R0
and B is MX or R180, and at the VSS rail A is MX and B is R0 or MY. The wider
of the two cells stands once in a block, and the narrower one is placed at
as many of its offsets as fit in the other row with four sites of fill
between repeats. Fill closes both rows of a block at a common left and right
end, and the blocks stand 10 sites apart across and one row apart up and
down, which keeps their NWells 3.5 apart (NW.b1 1.80).

The cases are split into one array for each row cell in the lower row, named
``senslice_offset_array_`` followed by the cell's name without
``senslice_`` (``senslice_offset_array_inv_1``). An array that would hold
more than 6,000 devices is split into one array for each rail (``_vdd`` and
``_vss``), and one that still holds more into one for each flip of B
(``_unmirrored`` and ``_mirrored``). Every case therefore lies in exactly one
array. The limit keeps netgen's match short, because its time grows about
sixfold for twice the devices. In a probe of signoff's ``lvs`` on the cells
of commit 49c6a98, netgen matched the 9,356 devices of the CSFF's unsplit
array in 68 s and the 4,678 of its VDD half in 12 s. With all cases in one
array, netgen had not finished its 27,858 devices after 10 minutes of one
core (commit 57cb815).

``senslice array`` fails unless ``signoff/senslice.toml`` lists exactly the
arrays that its row cells give, each as a ``[[cell]]`` with ``row = false``,
its layout under ``build/arrays`` and its schematic under ``cells/arrays``.
The Makefile takes the names of the arrays from the same entries.

Each array's schematic, ``cells/arrays/NAME.spice``, is written from the same
placement as its layout, with one subcircuit for each kind of block. The
schematics are committed, and signoff's ``rebuilt`` check holds them equal to
the ones that the build writes. The fill cells that close the rows hold no
device and are left out of them.

The table gives each array as ``senslice array`` printed it on commit
d8e688c, with the wall times of ``taskset -c 5,6,7 signoff run
signoff/senslice.toml --only drc,lvs,pex`` on the same commit. Every array
passed ``drc``, ``lvs`` and ``pex``, and the run of all 16 cells took 228 s
(``drc`` 226 s, ``lvs`` and ``pex`` 158 s each, side by side on three cores).
The area is the bounding box of the layout, as signoff's ``CELL.area_um2``
gives it. signoff's ``drc`` checks all cells in one layout with three runs of
the kit's decks, which took 64, 46 and 216 s. The DRC column gives the same
three runs, with signoff's options, on each array alone, three arrays at a
time on the three cores. The LVS column runs from the start of Magic's
extraction to the end of netgen's match in signoff's run, read from the
times of their logs, and leaves out the wait for a free core.

.. list-table::
   :header-rows: 1

   * - Array
     - Offsets
     - Blocks
     - Instances
     - Devices
     - Area (um\ :sup:`2`)
     - DRC (s)
     - LVS (s)
   * - ``senslice_offset_array_inv_1``
     - 392
     - 204
     - 1,768
     - 2,488
     - 46,693
     - 49
     - 24
   * - ``senslice_offset_array_nand2_1``
     - 440
     - 216
     - 1,944
     - 3,412
     - 53,039
     - 52
     - 39
   * - ``senslice_offset_array_tgff_1_vdd``
     - 224
     - 108
     - 1,742
     - 4,354
     - 52,206
     - 53
     - 42
   * - ``senslice_offset_array_tgff_1_vss``
     - 224
     - 108
     - 1,742
     - 4,354
     - 52,475
     - 50
     - 37
   * - ``senslice_offset_array_csff_1_vdd``
     - 224
     - 108
     - 1,742
     - 4,678
     - 52,206
     - 77
     - 43
   * - ``senslice_offset_array_csff_1_vss``
     - 224
     - 108
     - 1,742
     - 4,678
     - 52,475
     - 83
     - 38
   * - ``senslice_offset_array_fill_1``
     - 284
     - 140
     - 1,192
     - 1,140
     - 28,540
     - 50
     - 7
   * - ``senslice_offset_array_fill_2``
     - 320
     - 164
     - 1,344
     - 1,368
     - 34,679
     - 52
     - 7
   * - ``senslice_offset_array_fill_4``
     - 392
     - 204
     - 1,768
     - 1,864
     - 46,693
     - 46
     - 12
   * - All nine
     - 2,724
     - 1,360
     - 14,984
     - 28,336
     - 419,006
     -
     -

The fault ``ties_pulled_back`` (the ties of the template before its
full-width ties) breaks Act.b in every array, and the configuration expects
it in ``senslice_offset_array_inv_1``, where ``signoff run
signoff/senslice.toml --only faults`` on commit d8e688c found 96 markers.

Rule margins
------------

``senslice slice`` prints each rule-bound distance of the template against
its limit, and the table gives its output at commit c9994e2. NW.c1, NW.d1,
NW.e1, pSD.c1, pSD.d1, pSD.i1, pSD.j1, TGO.a, TGO.f and Gat.c are met
exactly, with no spare margin. The ties merge at every offset, so Act.b has
no distance to show.

.. list-table::
   :header-rows: 1

   * - Rule
     - Distance (um)
     - Limit (um)
   * - NW.c1
     - 0.620
     - 0.620
   * - NW.d1
     - 0.620
     - 0.620
   * - NW.e1
     - 0.620
     - 0.620
   * - NW.f1
     - 2.250
     - 0.620
   * - pSD.c1
     - 0.030
     - 0.030
   * - pSD.d1
     - 0.030
     - 0.030
   * - pSD.i1
     - 0.400
     - 0.400
   * - pSD.j1
     - 0.400
     - 0.400
   * - pSD.k
     - 0.346 um\ :sup:`2`
     - 0.250 um\ :sup:`2`
   * - TGO.a
     - 0.270
     - 0.270
   * - TGO.c
     - 1.005
     - 0.340
   * - TGO.f
     - 0.860
     - 0.860
   * - Act.b
     - merged
     - 0.210
   * - Gat.c
     - 0.180
     - 0.180
   * - Cnt.c
     - 0.180
     - 0.070
   * - Cnt.e
     - 0.240
     - 0.140

The kit's DRC confirms the template on the cells as drawn: signoff's ``drc``
runs the kit's KLayout deck on each lone cell and on the offset arrays, and
``abutment`` runs it on rows of every pair of cells in every flip, with the
rows stacked about shared rails.

Cells
-----

The figures below come from one run of ``.ci/run`` on a clean clone of commit
c9994e2, on an 8-core machine of this workplace on 2026-12-19, and from
``signoff run signoff/senslice.toml`` on the same clone held to two cores
with ``taskset -c 0,1``. Areas are signoff's ``CELL.area_um2``, and
lclayout's time is the wall time of its run on the committed placement,
printed by ``senslice times``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um\ :sup:`2`)
     - lclayout (s)
   * - ``senslice_inv_1``
     - 1.92
     - 5.04
     - 9.68
     - 1.0
   * - ``senslice_nand2_1``
     - 2.88
     - 5.04
     - 14.52
     - 2.0
   * - ``senslice_fill_1``
     - 0.48
     - 5.04
     - 2.42
     - not run
   * - ``senslice_fill_2``
     - 0.96
     - 5.04
     - 4.84
     - not run
   * - ``senslice_fill_4``
     - 1.92
     - 5.04
     - 9.68
     - not run

The offset array of these five row cells places 1,172 offsets in 640 blocks,
with 3,800 cell instances and 2,000 devices, on 89,104 um\ :sup:`2`.

The sign-off checks of the two-core run took these wall times. signoff runs
its checks side by side, so the whole run took 57 s.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Wall time (s)
   * - drc
     - pass, every cell and the offset array
     - 31
   * - abutment
     - pass, every pair in every flip
     - 16
   * - logic
     - pass at tt, ss and ff (the fill cells have no output)
     - 24
   * - lvs
     - pass, every cell and the offset array
     - 14
   * - pex
     - pass, every cell and the offset array
     - 13
   * - faults
     - ``ties_pulled_back`` caught by the offset array's drc (Act.b)
     - 25
   * - lef, original, rebuilt
     - pass
     - 1 or less

The CI stages of the 8-core run took 38 s (environment), 5 s (layouts, LEF
and the offset array), 4 s (unit tests) and 42 s (sign-off), 89 s in all.
