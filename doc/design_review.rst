Design review
=============

The findings on the library's design and its checks stand here: the first
review, made before any design work, a second, filed later as a list of
cases, the findings of probes on the first cells, the findings during
characterisation, the review of the template change that answered the
probes, the checks that could not fail, the checks that stood in several
places, the power bench's count of the clock pin, the checks of the
routed block that signoff leaves out, the blind spots of the newest
checks, and the time of CI. Each finding is kept
with the fix that the design carries and the test or run that covers it.
"Not built yet" means that the part is not drawn or written yet and its row
stands in ``signoff/pending``.

First review
------------

The failing cases of this review are the reviewers' own, as "Design review
of the senslice plan" gives them.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The CSFF read literally is transparent for the whole CK-high phase
       after a no-change edge.
     - critical
     - In a chain at 500 MHz, slice i sees D equal to Q at the edge, CS stays
       high, and a change of slice i-1 runs through slice i in the same cycle.
     - The master closes on CK itself, and the sensing paths read the
       master's latched value instead of pin D. The no-change hold case is part
       of characterisation.
     - signoff ``spec`` on the extracted netlists at every corner: rows
       ``no_change_csff`` and ``no_change_tgff`` at every clock transition of
       the Liberty tables, in which D toggles through the high phase after
       an edge at which D equals Q, and ``chain_csff``, 8 slices at 500 MHz
       with runs of one, two and three equal bits. signoff ``logic`` passes
       on both flip-flops.
       The characterisation searches the hold after a non-capturing edge and
       Liberty takes the larger hold (``senslice/characterise``,
       ``tests/test_characterise.py``). The bench ``chain`` passes at every
       corner in signoff's ``spec`` (row ``chain_csff``).
   * - R2
     - lclayout reads every sg13_hv device as a PMOS and ignores ``ng``.
     - critical
     - A model name that does not start with n is taken as PMOS, so every
       device lands in the upper row, and a two-finger device becomes one wide
       finger that does not fit its band.
     - The build gives lclayout a copy of the schematic with ``nmos_hv`` and
       ``pmos_hv`` models, M device letters and one device for every finger.
       LVS compares against the untouched schematic.
     - ``tests/test_lcinput.py`` reads the copies of both cells and of a
       two-finger case back through lclayout's own reader and counts device
       types and widths. signoff ``lvs`` passes for the inverter and NAND2.
       The flip-flops are drawn by the project's own generator, which reads
       the schematic itself and refuses a device of more than one finger
       (``tests/test_columns.py``), and signoff ``lvs`` passes for both.
   * - R3
     - NWell stopping at the cell's left and right edges breaks NW.c1 and
       NW.e1 on a lone cell and at every row end.
     - major
     - A lone 1.92 um inverter with P+ Activ and the well tie 0.27 um from its
       edges has 0.27 um of NWell enclosure against 0.62 um.
     - NWell reaches 0.35 um past the left and right edges. NMOS diffusion
       contacts keep to the tracks at 0.84 and 1.26 um (Cnt.c). The lclayout
       grid leaves out the Metal1 track at 1.68 um, and every finger width is
       checked against the contact tracks.
     - signoff ``drc`` on the lone inverter and NAND2 and ``abutment`` on every
       pair and flip pass. ``tests/test_slice.py`` moves each rule-bound number
       5 nm past its limit and checks every drawn finger. signoff ``routed``
       runs the kit's deck on the core block.
   * - R4
     - Characterisation and CI did not fit the time budget.
     - critical
     - 3,282 flip-flop transients over three corners take 32 min to 3.6 h on
       2 cores against a budget of 15 min.
     - One ngspice session a search, ``.ic`` starts, 3 ns windows, a 10 ps
       maximum step with breakpoints, searches seeded from the neighbouring
       point. CI prints the wall time of each stage.
     - ``.ci/run`` prints each stage's time, and the characterisation page
       records them: in a CI run on a clean clone of commit 610f4fb the
       characterisation of the four cells at three corners took 444 s on two
       cores, and the whole run 22 min 26 s. Each job is one session of
       ngspice's shared library that steps its parameters with
       ``alterparam`` and ``reset``.
   * - R5
     - The setup and hold search can return an undefined or wrong value.
     - major
     - A first probe at 0 ps offset where Q never crosses makes the measure
       fail, and a NaN taken as a pass gives a setup of -5 ns.
     - Three outcomes a probe (pass, fail, error), a final-level check, and
       both bracket ends shown before bisecting.
     - ``tests/test_characterise.py``: a Q that never crosses, one that
       crosses and falls back, and garbled waveforms give fail, fail and an
       error; a bracket whose safe end fails gives an error; a synthetic
       curve's 110 % point is found within 1 ps.
   * - R6
     - The two planted faults could count as no catch.
     - major
     - A fault build that extracts makes ``signoff extract`` refuse the layout,
       and removing one contact of a strip that holds two leaves the net whole.
     - Fault builds remake only the schematic copy and the GDS. The contact
       fault deletes every contact on one CS terminal and fails when it deleted
       none.
     - signoff ``faults``: ``csff_cs_contact_removed`` is built with ``make
       layouts`` only and deletes the one contact on the drain of Tr4, which
       the generator labels CS (``tests/test_columns.py``), and it turns
       ``lvs:senslice_csff_1`` from pass to fail. ``csff_d_ck_swapped`` is
       built with ``make layouts`` only and turns ``logic`` from pass to
       fail.
   * - R7
     - The Monte Carlo row could not fail.
     - major
     - D at the nominal setup lies about 6 sigma from where capture is lost,
       and a criterion of a capture within 5 ns accepts any late capture.
     - A stated setup margin of 10 ps beyond the tt Liberty setup, and a
       sample passes only within 110 % of the nominal Tc-q with Q settled.
     - signoff ``spec``, rows ``mc_capture_csff`` and ``mc_capture_tgff``
       (100 samples at tt), on ``benches/mc_capture.sp``, whose setup and
       Tc-q come from the tt Liberty through ``benches/mc_capture.inc``;
       ``senslice mc-report`` lists every sample that missed and
       ``tests/test_montecarlo.py`` tests it.
   * - R8
     - The retention bench judged a DC operating point.
     - minor
     - Started with CK high, CS is never precharged and settles by leakage,
       low at tt and ss and high at ff.
     - CK starts low, one capturing and one non-capturing edge, the reference
       level after the last edge, both stored levels, the lowest CS printed.
     - signoff ``spec``, row ``retention_csff``, at every corner; the deck
       is ``benches/retention.sp``.
   * - R9
     - The IO cells have no pad opening.
     - major
     - ``sg13g2_IOPadAnalog`` and ``sg13g2_IOPadVdd`` hold no Passiv or dfpad
       shapes, so the chip had nothing to bond or probe.
     - A ``bondpad_70x70`` on every pad cell, 12 pads, a die of about
       0.88 mm, Pad.d to the seal ring.
     - Not built yet (the test chip).
   * - R10
     - A pad driver cannot be a slice on 0.44 um Metal1 rails.
     - minor
     - 5.3 pF at 250 MHz and 3.3 V draws 4.4 mA, ten times what the rail
       carries.
     - The pad driver is a block cell with Metal2 straps, sized for 5 pF at
       25 MHz. The chains are clocked slowly and the ring is divided down.
     - Not built yet (the test chip).

Second review
-------------

Both cases were found by reading "senslice architecture", and neither part
exists yet, so neither was simulated. Each stands in ``signoff/pending``
with the rule that the part must meet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - Case
     - Rule for the part
     - Status
   * - S1
     - After a capturing edge CS is low and the CSFF's slave open. D reversed
       while CK is high can run through both latches at the falling edge, when
       the master reopens on CK and CS is still low until Tr4 recharges it.
       Only ``chain`` meets this case, at one clock slew and without mismatch.
     - After a capturing edge, D reversed during the high phase must leave Q
       unchanged through the falling edge and the low phase. The case is
       simulated at every characterised clock slew and corner, and in separate
       ``mc_capture`` cycles.
     - signoff ``spec`` on the extracted netlists: rows
       ``falling_edge_csff`` and ``falling_edge_tgff`` at tt, ss and ff and
       at every clock transition of the Liberty tables, both stored levels,
       and ``falling_edge_mc_csff`` and ``falling_edge_mc_tgff`` under
       mismatch, 100 samples at tt with the 0.05 ns clock. Every run holds
       (``signoff run signoff/senslice.toml --only spec`` on commit 3007a9a).
       The CSFF's Q moves by up to 132.0 mV at ff with the 0.05 ns clock,
       against a band of 360 mV, and by up to 129.2 mV in the 100 samples.
       ``tests/test_bench_rules.py`` fails stand-ins that take D at the
       falling edge too.
   * - S2
     - One clock pad and one supply pad feed both columns, so the chip cannot
       show the clocking power of either flip-flop alone.
     - The CSFF and TGFF columns are clocked from separate pads (CK_CSFF on
       the spare pad), so that each column's current can be measured with the
       other column stopped and the ring oscillator disabled.
     - Not built yet (``plan:case:chip-separate-clocks``).

Findings after the first cells
------------------------------

These came from probes run on the landed inverter and NAND2 with OpenROAD and
the kit's DRC, outside the project, and "Design review of the senslice plan"
gives their failing cases.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - Ties that stop 0.27 um short of the cell edge break Act.b where rows
       that share a rail are offset by one site.
     - major
     - Two ``senslice_inv_1`` sharing the VDD rail, the upper one MX and
       starting 0.48 left of the lower one's right edge: Act.b at x 1.65 to
       1.71, y 4.89 to 5.19. The same placement of the cells of commit
       de8ec3c, run through the kit's deck outside the project, gave that
       one marker.
     - Ties run the full width, with NWell, ThickGateOx and the tie's pSD
       reaching past the edges (the slice template page, section Ties and
       rows). Fill cells of one, two and four sites.
     - signoff ``drc`` and ``lvs`` on the offset arrays; the fault
       ``ties_pulled_back`` (the old ties) fails ``drc`` on
       ``senslice_offset_array_inv_1`` with Act.b;
       ``tests/test_slice.py`` (tie space just past Act.b, the old ties) and
       ``tests/test_arrays.py``; signoff ``routed``, where the ring's rows
       share rails with cell edges two sites apart.
   * - R12
     - The row template relies on flipped rows for its rails.
     - major
     - With every row R0, each row's VDD rail lies on the next row's VSS
       rail, so merged Metal1 carries both nets.
     - The core block flips its rows.
     - signoff ``routed``: the core block's rows alternate R0 and MX, and its
       ``lvs`` matches.

Findings during characterisation
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - CS of the CSFF is held by nothing while CK is high, so it decays
       between the rails over a long high phase and the CS inverter draws a
       static current.
     - major
     - signoff ``arcs``, which solves the DC operating point of each leakage
       state, gave about 6 uA at tt for the states with CK high and D unlike
       Q, against a few pW from the characteriser's 20 ns transient (both on
       the CSFF before commit f86a6cd added MPKC).
     - A keeper MPKC, gated by CSB, holds a high CS. A low CS after a capture
       is still held by nothing until CK falls, so the clock of a CSFF
       should stop low (the cells page, section CS during a long high
       phase).
     - signoff ``arcs`` (leakage in every state it keeps, at every corner,
       but the floating states of C2); ``tests/test_characterise.py``
       (leakage against a second run, C2); the bench ``retention`` prints
       the lowest CS of its high phase.
   * - C2
     - The leakage of a flip-flop was read 15 to 20 ns after an ``.ic``
       start, so the CSFF's CS, which floats with CK held high after a
       capture of a 1, read as a state held by its devices.
     - major
     - The tt Liberty of commit 8d9d57b gave 3.64 pW for CK&!D&Q of the
       CSFF, against 2.09 uA from VDD 200 us after such a capture at tt
       (0.678 V on CS) and 3.95 uA at ss ("Design review of the senslice
       plan", finding R14).
     - Every state of a flip-flop is reached by clocking the cell, one cycle
       from ``.ic`` and then a capture of the state's Q, and is read 200 us
       after the last edge, with steps of 10 ps or less through the edges
       (the characterisation page, section Leakage). The tt Liberty gives
       6.15 x 10\ :sup:`6` pW (1.86 uA) for the two states with CK high
       after a capture of a 1. The floating CS itself stays until the CSFF
       is re-designed, and the row ``parked_csff`` stands in
       ``signoff/pending``.
     - ``tests/test_characterise.py``: the floating states read within 5 %
       at 100 and 200 us in one run; CK&!D&Q of each flip-flop at tt within
       3 % of a second run written apart (``tests/second_runs.py``), which
       fails on the results behind the Liberty of commit 8d9d57b; a missing
       or garbled netlist and a flip-flop that never captures fail. The
       bench ``parked`` at every corner (rows ``parked_csff``, pending, and
       ``parked_tgff``, met; the cells page, section CS during a long high
       phase, gives the run), and ``tests/test_bench_rules.py`` (each of
       the four cases the largest in turn, and a flip-flop that never
       captures prints no current). signoff ``arcs`` compares leakage with
       a DC operating point, which holds CS high, so its items of the
       floating states stand in ``signoff/pending`` as a tool row.
   * - C3
     - Every constraint, clock-to-Q, pin energy and pulse-width run started
       from ``.ic``, which left nodes that float in the cell at values that
       no clock leaves there.
     - major
     - The node between the two PMOS of the TGFF master's keeper sits at
       3.27 V after ``.ic`` and at 1.53 V after a clock cycle, and it shares
       charge with M at the edge, so the tt Liberty of commit 8d9d57b gave
       46.5 ps for the TGFF's setup of a falling D at 0.2 ns, against
       51.6 ps from a held-out bench that starts from a real capture
       (finding R13 of "Design review of the senslice plan"). Three more
       entries of that Liberty were short: 64.0 against 73.4 ps (ss, TGFF,
       setup, D falling), 17.0 against 21.4 ps (ff, TGFF, hold, D falling)
       and 128.5 against 136.7 ps (ff, CSFF, setup, D falling).
     - Every run on a flip-flop opens with a preamble cycle that toggles Q
       into the level that the run needs, so the measured edge follows a
       whole clock cycle (the characterisation page, section States reached
       by clocking). The four entries read 51.5, 73.0, 21.5 and 136.5 ps at
       commit b5e842d.
     - ``tests/test_characterise.py``: the tt setup of both D edges of both
       flip-flops at 0.2 ns lies within 2 ps of a second run that clocks
       the state (``tests/second_runs.py``), which fails on the Liberty of
       commit 8d9d57b; a run whose preamble leaves Q off its level stops
       with an error. ``tests/test_study.py`` (finding K14).
   * - C4
     - Minimum pulse widths held for a capture of 1 only.
     - major
     - At tt, a CSFF high pulse of the published 263.1 ps kept Q at 1.
     - Both levels searched, the larger published.
     - ``tests/test_pulse_width.py``, which fails on commit b15e876.
   * - C5
     - Energy windows closed before the edge's current settled.
     - major
     - The ss CSFF's rising Q at 1.0 ns and 50 fF read 72.3 against 288 fJ.
     - 8 ns windows, checked for a settled current.
     - ``tests/test_edge_energy.py``, failing on commit 1316339.
   * - C6
     - Capture was called met, which holds at tt only, and CK energy named
       no state of D and Q.
     - minor
     - At ss the CSFF misses the target on the falling D.
     - Both stated on their pages.
     - ``plan:row:mc-capture-ss``

Review of the template change
-----------------------------

Before the full-width ties were drawn, one reviewer who had no part in the
change was given the template table, the change and the repair issue, and
worked the offset, flip, row-end and fill cases through it by reading. Only
faults shown with a failing case are kept.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - T1
     - A pair of rows that end where their cells overlap by one to three
       sites breaks NBL.b, so no template makes such a pair clean on its
       own.
     - major
     - The repair's case 1 as an isolated pair: NWell widths give two
       nBuLay strips 0.46 apart against 1.50. A probe of that pair with the
       kit's deck, run outside the project on the cells of commit c9994e2,
       gave two NBL.b markers.
     - None in the template: the NAND2's NWell alone is wide enough for
       nBuLay. The template page states that rows end together and every
       empty site is filled, and the offset arrays close each block with
       fill.
     - signoff ``drc`` on the offset arrays, whose blocks are closed;
       signoff ``routed`` (``drc`` of the core block, whose rows all end at
       the core's edges and are closed with fill).
   * - T2
     - The proposed array left out the offsets at which the cells do not
       overlap.
     - minor
     - An inverter R0 at x = 0 with an inverter MX at x = 1.92 (corner to
       corner) was missing.
     - The generator takes every offset at which an edge lies within two
       sites of an edge, with or without overlap.
     - ``tests/test_arrays.py`` (offsets of two inverters, every required
       offset drawn).
   * - T3
     - An empty gap of three sites in a row breaks NW.b with the wider NWell.
     - minor
     - Two inverters R0 at x = 0 and x = 3.36: NWell 0.20 apart against
       0.62.
     - Fill closes every empty site, as the template page states.
     - signoff ``routed``: the core block has gaps of seven sites between its
       columns, closed with ``senslice_fill_4``, ``_2`` and ``_1``, and its
       ``drc`` is clean.
   * - T4
     - Blocks of the array must keep their NWells NW.b1 apart, measured from
       the drawn NWell, not from the cell boundaries.
     - minor
     - Two blocks 1.92 apart at their boundaries leave NWell 0.68 apart
       against 1.80.
     - Blocks stand 10 sites apart across and one row apart up and down,
       which leaves 3.56 and 3.50.
     - signoff ``drc`` on the offset arrays;
       ``tests/test_arrays.py`` (blocks stand apart).

Checks that could not fail
--------------------------

A read of the code and tests at commit c435005, with two mutations run in a
copy, found checks and tests that stayed green with the behaviour they guard
removed. K1 is finding R17 and K2 finding R18 of "Design review of the
senslice plan". K13 and K14 came from the second runs written for K5 and
K6.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - A Monte Carlo run on models without mismatch passes.
     - major
     - Every sample alike reads 100 of 100 in ``mc_capture_csff`` and
       ``mc_capture_tgff``, and ``senslice mc-report`` only printed a line.
     - Project rows ``mc_spread_csff_rise``, ``mc_spread_csff_fall``,
       ``mc_spread_tgff_rise`` and ``mc_spread_tgff_fall`` in
       ``signoff/senslice.toml`` ask for a sigma of at least 1 ps of each
       clock-to-Q over the 100 samples. ``senslice mc-report`` fails when a
       clock-to-Q does not vary. signoff's report gives only each row's
       statistic, so the report reads the samples from the runs' logs.
     - signoff ``spec`` (the four rows); signoff ``faults`` at a release:
       ``mc_spread_shrunk`` cuts the spread of one CSFF clock-to-Q a
       hundredfold and fails ``spec:mc_spread_csff_rise`` (the Monte Carlo
       page gives the run);
       ``tests/test_montecarlo.py`` (samples that all agree, one flip-flop
       without spread, either one). A bench that printed one CSFF
       clock-to-Q in every sample, run in a copy of the working tree just
       before commit 68addf0, made
       signoff stop that row with an error ("all 100 samples at tt gave the
       same"), which a fault cannot count as a catch.
   * - K2
     - A transient that stops early is read as if it had finished.
     - major
     - A run halted at half its length gives the waveforms up to the halt,
       and ``integral()`` and ``np.interp`` hold the last point to the end of
       the window.
     - ``Session.tran`` fails when the last time point falls short of the
       stop time, and ``integral()`` fails on a window outside the run.
     - ``tests/test_characterise.py``: a run stopped by ``stop when`` at
       1 ns of 2 ns; integrals that start before the run, end after it or
       run backwards, and over empty or unequal waveforms.
   * - K3
     - The test of a failed measure passes with the raise removed, and the
       raise never fired.
     - minor
     - The test's pattern ``late`` also matched the deck name ``late.sp`` in
       the message of the error-line check. The pattern of the raise did not
       match the two lines by which ngspice 45 reports a failed measure, so
       that check was the only one that failed the run.
     - The raise reads both lines of ngspice 45, and the test asserts the
       whole message.
     - ``tests/test_ngspice.py`` (a failed measure, and each form of the
       report); with the raise deleted for one run, the first fails.
   * - K4
     - The test of the crossing-back rule passes with the rule removed.
     - minor
     - Its Q stayed low after falling back, so the rail check failed it.
     - Q crosses, crosses back and rises again to its rail before the
       window ends.
     - ``tests/test_characterise.py`` (a probe where Q crosses and falls
       back); with the rule deleted for one run, it fails.
   * - K5
     - The study's clock-to-Q and data-to-Q were read by no test, and the
       110 % factor and the table index were literals.
     - major
     - A wrong index or factor, or the smaller of the two data-to-Q, would
       have gone into ``doc/study.rst``.
     - The study reads its point (0.2 ns, 10 fF) from the characteriser's
       grids and the factor from the search.
     - ``tests/test_study.py``: clock-to-Q against the mean of a rise and a
       fall measured in a separately written run; data-to-Q against D to Q
       measured in one run with D at the setup of each edge (the TGFF was
       the listed miss K14 until commit 794c3e3); the larger data-to-Q in
       both orders; clock-to-Q read at its point of the table.
   * - K6
     - The clock-to-Q check compared the characteriser with itself, and the
       energy check hid the internal energy under C V\ :sup:`2`.
     - major
     - A doubled internal energy or swapped rise and fall energies passed,
       and so did a fault common to both clock-to-Q runs.
     - Second runs written apart from the characteriser
       (``tests/second_runs.py``): clock-to-Q from a real capture, and the
       inverter's edge energies by ngspice's own integration of the supply
       current.
     - ``tests/test_characterise.py``: each clock-to-Q of both flip-flops
       at 0.2 ns and 10 fF within 1 % (the TGFF's edges differ by 17 %);
       the inverter's rise and fall energy at 0.05 ns and 2 fF within 3 %.
   * - K7
     - The Verilog ``$setuphold`` had no test of the larger of rise and fall.
     - minor
     - Only the line's presence was tested.
     - None needed in the writer.
     - ``tests/test_characterise.py``: unequal setup and hold, each edge the
       larger in turn.
   * - K8
     - The pass rules printed by ``mc_capture`` and ``chain`` had no test,
       and two of ``mc_capture``'s could not fail.
     - major
     - A rule written with the wrong factor, rail or edge would still print
       1. A flip-flop that never captured made its clock-to-Q measures fail,
       so the deck printed no figure at all, and a Q that followed D before
       the clock edge passed with a negative clock-to-Q.
     - ``mc_capture`` sets each clock-to-Q to 0 before its measure and fails
       one that is not positive; the bench lists these measures in
       ``may_fail``.
     - ``tests/test_bench_rules.py``: the generated decks on stand-in
       flip-flops of ideal elements with a set clock-to-Q and output levels,
       just inside and just past 110 % of Tc-q and 10 % of VDD, each
       flip-flop failing in turn; a stand-in that never captures, which
       prints ok = 0 beside the other's figures; stand-ins that pass D to Q
       whatever CK does, which fail.
   * - K9
     - ``senslice mc-report`` had no test at its limit or of its spread.
     - minor
     - Its misses lay 50 ps past the limit.
     - None needed.
     - ``tests/test_montecarlo.py``: misses 0.1 ps past the limit and
       samples 0.1 ps inside it, and the printed range and sigma against a
       hand calculation.
   * - K10
     - Silent defaults: the study took ``variable_1`` as the input
       transition where a table's template was missing, and the Liberty
       writer wrote a NaN or an infinity in a single value.
     - minor
     - A Liberty file with a missing template was read with its axes
       possibly swapped; a NaN pin capacitance was written as ``nan``.
     - Both now fail with the name of what is missing or not a number.
     - ``tests/test_study.py`` (a table without its template or
       ``variable_1``); ``tests/test_characterise.py`` (NaN, infinity and a
       string in each kind of single value, and NaN in a gate's input
       capacitance).
   * - K11
     - A unit test compared the committed decks with the generator's.
     - minor
     - It repeated signoff's ``rebuilt``.
     - The test is removed.
     - signoff ``rebuilt`` (``benches/*.sp`` and ``benches/*.inc``).
   * - K12
     - Figures in the documents did not name their runs, and the
       characterisation and Monte Carlo pages kept their history.
     - minor
     - A figure could not be traced to a command and a commit.
     - Each figure names its command and commit; the two pages state each
       number once.
     - The documents.
   * - K13
     - The static share of an energy window was one sample of the supply
       current, which rings from step to step under trapezoidal
       integration.
     - major
     - The inverter's supply current 5 ns after its input fell alternated
       between +70.6 and -70.6 nA from one point to the next (a batch
       ngspice run outside the project on the extracted inverter of commit
       c435005, default integration, 10 ps maximum step), so the rise
       energy at 0.05 ns and 2 fF read 34.9 fJ in the tt Liberty of commit
       c435005 against 33.6 fJ from ngspice's integration in the second run
       of ``tests/second_runs.py`` at commit 68addf0, 3.9 % high; a sample of
       the other sign would read low.
     - The static share is the mean current over the window's last 1 ns,
       which cancels the ringing.
     - ``tests/test_characterise.py`` (the inverter's edge energies), which
       fails on the Liberty of commit c435005.
   * - K14
     - The TGFF's data-to-Q in the study is 19 ps short, because its setup
       for a falling D is searched from ``.ic`` (finding R13 of "Design review
       of the senslice plan").
     - major
     - D at the tt setup of 46.5 ps before CK, after a real capture, reaches
       Q 655 ps after D against the study's 636 ps (the second run of
       ``tests/second_runs.py`` at commit 68addf0).
     - Every run reaches its state by clocking (finding C3). The study's
       data-to-Q reads 640.7 ps at commit b5e842d.
     - ``tests/test_study.py`` (the study's data-to-Q of each flip-flop
       within 3 ps of one run with D at the setup), which held the TGFF as
       an expected failure until commit 794c3e3.

Checks in one place
-------------------

A read of the code at commit c435005 found checks that the project judged
itself on the schematics only, an offset array that left out two row cells,
and criteria, sizes and rules that stood in several files each.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - J1
     - The functional cases were run and judged by the project's own runner
       (``senslice functional``) on the schematics only, and its chain case
       repeated the bench ``chain``.
     - major
     - ``make check`` ran the cases at tt on the schematics, so a fault of
       the extracted netlists, or one that shows only at ss or ff, was never
       judged by them.
     - The cases are the bench decks ``capture``, ``no_change`` and
       ``falling_edge`` with their own rows, which signoff judges at every
       corner on the extracted netlists. The runner, its judges and their
       tests are removed, and the ngspice runner's own tests moved to
       ``tests/test_ngspice.py``.
     - signoff ``spec`` (rows ``capture_*``, ``no_change_*``,
       ``falling_edge_*``); ``tests/test_bench_rules.py`` (ideal stand-ins
       pass, a level just past the band fails, stand-ins that pass D
       whatever CK does fail every case).
   * - J2
     - The falling-edge case of the second review (S1) ran at two clock
       edges of the schematics at tt, and never under mismatch.
     - major
     - Q's move in this case is largest with the fastest clock (CSFF at
       tt: 35 mV with a 1 ns transition, 126 mV with 0.05 ns, in ``signoff
       run signoff/senslice.toml --only spec`` on commit 3007a9a), so a clock
       edge outside the two simulated ones was never judged.
     - The rows ``no_change_*`` and ``falling_edge_*`` run at every clock
       transition of the Liberty tables (``at``), and
       ``falling_edge_mc_*`` under mismatch with 100 samples.
     - signoff ``spec``; ``tests/test_bench_rules.py`` (the rows list every
       transition of the tables; stand-ins that take D at both edges pass
       ``capture`` and ``no_change`` and fail ``falling_edge``).
   * - J3
     - The signed-off offset array kept one row cell of each width, so the
       CSFF and ``senslice_fill_4`` stood in it only through a distance
       argument whose reaches (580, 400 and 730 nm) were not traced to rules
       and left out Cont, Via1, Metal2, the implants and NWell.
     - major
     - A shape of the CSFF near its rails that the TGFF lacks, on a layer
       that the argument skipped, was never placed against another row.
     - Every row cell takes part in every pair, in nine arrays, one for
       each lower cell, and those of the flip-flops split by rail, so that
       each holds at most 6,000 devices and its ``lvs`` took at most 43 s
       (the slice template page, section Offset arrays). The distance
       argument and its test are removed.
     - signoff ``drc``, ``lvs`` and ``pex`` on the nine arrays;
       ``tests/test_arrays.py`` (every ordered pair of the library at every
       offset, rail and flip in exactly one array; the configuration lists
       exactly the arrays that the row cells give).
   * - J4
     - The pushout of 110 % and the level band of 10 % stood in six files.
     - minor
     - A criterion changed in the search would have left the benches and
       the plots judging by the old one.
     - ``PUSHOUT`` and ``LEVEL`` in ``senslice/characterise/search.py``,
       which the searches, the decks, the plots, the study and the Monte
       Carlo report read.
     - ``tests/test_bench_rules.py`` (criteria changed before the decks are
       written reach every deck).
   * - J5
     - The chain and ring sizes stood in five places, and
       ``flow/core.tcl`` placed a ring of 30 inverters whatever the netlist
       held.
     - minor
     - ``flow/core.tcl`` placed the instances ``ro_inv_0`` to
       ``ro_inv_29`` by name, so a netlist from ``senslice core
       --inverters`` with another count could not be placed as written.
     - ``RING_INVERTERS`` and ``SLICES`` in ``senslice/block/core.py`` and
       ``CHAIN_SLICES`` in ``senslice/study/decks.py``. ``flow/core.tcl``
       counts the columns and the ring in the netlist that it reads.
     - ``tests/test_core.py`` (a ring size changed in the core reaches the
       bench and the netlist); ``make core`` after ``senslice core
       --inverters 10 --slices 6`` and after ``--inverters 50 --slices 4``
       routed without violations, and signoff ``routed`` passed on both (a
       run outside CI on commit cc18f3f).
   * - J6
     - Rule values stood as literals in ``senslice/tech/sg13g2_hv.py`` and
       ``senslice/layout/columns.py`` beside ``slice.RULES``, and
       ``MIN_WIDTH`` was 300 nm in one file and 410 nm in another.
     - minor
     - The technology file gave Cnt.f as 110 and Cnt.b as 180 in its own
       table, so a rule corrected in ``slice.RULES`` would have left lclayout
       and the flip-flops' generator on the old value.
     - Every rule value is read from ``slice.RULES``. ``slice.MIN_WIDTH``
       is the narrowest Activ that holds one contact (Cnt.a plus twice
       Cnt.c, 300 nm), and the generator's 410 nm is
       ``RAIL_CONTACT_WIDTH``, the width at which a device reaches the
       track of its rail contact.
     - ``tests/test_slice.py`` (a rule changed in ``slice.RULES`` reaches the
       technology file, the pins and the generator; the two widths apart).
   * - J7
     - The cell list stood in five places.
     - minor
     - A cell added to ``signoff/senslice.toml`` was neither built by the
       Makefile nor characterised.
     - ``[library] cells`` in ``signoff/senslice.toml`` is the list. The
       Makefile and ``senslice/library.py`` read it, and the
       characterisation stops with the cell's name when the list and its
       descriptions disagree.
     - ``tests/test_library.py``.

The power bench
---------------

A held-out run of the bench ``power`` with Gear integration gave the
CSFF's CK pin 16.5 uW against the 21.2 uW of the default method, which
found P1 (finding R15 of "Design review of the senslice plan"). P2 was
found while P1 was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - The clock pin's power counts ringing. The bench counted the positive
       part of the ideal CK source's current, which rings under ngspice's
       default trapezoidal integration, and which leaves out the charge that
       the pin gives back while CK is high.
     - major
     - ``signoff sim signoff/senslice.toml power --corner tt`` on commit
       8d9d57b gave the CSFF's CK pin 21.23 uW and the TGFF's 4.50 uW. The
       deck of that run with ``.options method=gear`` added gave 16.50 and
       4.16 uW (ngspice 45 outside the project), so the CSFF's total, and
       with it ``csff_over_tgff``, depended on the integration method by
       about 12 %. A stand-in whose pin costs 19.03 uW read 31.39 uW with
       the default method and 30.01 uW with Gear.
     - The bench counts, at VDD, the net charge into CK from the start of
       each rising edge to the start of the falling edge, which is what a
       clock driver draws from its supply for the pin. The ringing cancels
       over that window, and the CSFF's pin reads 15.90 uW with the default
       method and 15.95 uW with Gear, the TGFF's 4.11 and 4.14 uW
       (``signoff sim signoff/senslice.toml power --corner tt`` on commit
       38553d6, the second with ``[spice] options = "method=gear"`` in a
       copy of the configuration).
     - ``tests/test_bench_rules.py``: stand-ins whose CK pins take a known
       charge and give part of it back in the high phase, within 0.5 %
       under both methods; the count of commit 8d9d57b fails it.
       ``tests/test_study.py``: the bench's figure of each flip-flop for
       the pattern 0110 against the draw of a ``senslice_inv_1`` in front
       of CK less that of a like inverter without the cell (23.4 fJ a
       cycle), a second run with Gear integration in
       ``tests/second_runs.py``, within 2 %. At commit 38553d6 the CSFF
       reads 15.99 against 16.17 uW and the TGFF 4.11 against 4.09 uW.
   * - P2
     - The CSFF started with Q high, so its first edge toggled Q inside the
       averaging window.
     - minor
     - The bench set no initial state, and the CSFF's operating point held
       Q high while the first data bit is 0. Its supply read 22.88 uW in
       the run of commit 8d9d57b above.
     - Both cells start from ``.ic`` with Q and the master at the first
       data bit and CK low, the state that ``mc_capture`` also takes from
       the cells' description. The CSFF's supply reads 22.14 uW in the run
       of commit 38553d6 above, and the TGFF's stays at 36.68 uW.
     - ``tests/test_bench_rules.py`` (the ``.ic`` of a pattern that starts
       with 0 and of one that starts with 1). The second run of P1 stores
       the first bit by a lead-in edge.

The routed block
----------------

Two of signoff's notes on a CI run of commit 49c6a98 named checks that
nothing in the project made: ``routed`` says that the block's timing,
antennas and density are not checked there, and ``drc`` that antenna rules
are not run. The block's density is left to the test chip, whose fill it
needs, and stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - The LEF views carried no antenna data, so OpenROAD's
       ``check_antennas`` and ``repair_antennas`` cannot see a long net to
       a senslice gate in a user's block.
     - major
     - On the routed block that ``make core`` built from commit b40f14b,
       OpenROAD's ``check_antennas -verbose`` reported 0 violations and
       listed none of the 96 input pins, because no pin had a gate area.
     - ``senslice lef`` writes ``ANTENNAGATEAREA`` under ``ANTENNAMODEL
       OXIDE1`` and ``ANTENNADIFFAREA`` from the nets of the layout, held
       to the schematic's count of gates, sources and drains (section LEF
       views of "Cells").
     - ``tests/test_views.py``: the inverter's A and Y against a hand count
       within 1 %, two gates that add, a pin without gates, fill cells, and
       missing or garbled layouts. ``make antenna`` fails on an input pin
       without antenna data and on a gate pin that ``check_antennas`` does
       not list.
   * - B2
     - The kit's antenna rules were not run on the routed block.
     - major
     - Only a run outside the project had applied the kit's antenna deck
       to the routed block (of commit 49c6a98, with no marker), so a change
       that broke a rule would have landed unseen.
     - ``make antenna``, a stage of CI after the characterisation, runs the
       kit's deck and ``check_antennas`` (section Antenna rules of "Core
       block").
     - ``tests/test_antenna.py``: the library's inverter with a Metal1 wire
       on A at 1.01 and 0.99 times Ant.b, of which the deck flags the first
       only, and reports with a marker, a missing rule, an unknown rule, no
       file and garbled text.
   * - B3
     - The routed block's timing was not run, so nothing showed that the
       library's Liberty times a block at all.
     - major
     - Only a run of OpenSTA outside the project had timed the routed
       block (of commit 49c6a98, at ss, 100 MHz on CK).
     - ``make timing``, a stage of CI with ``make antenna``, extracts the
       block with the flow platform's rules and times it at ss and ff
       against ``flow/core.sdc`` (section Timing of "Core block").
     - ``tests/test_timing.py``: unequal slacks in both orders, a report
       with no path, garbled lines, a negative slack, an unconstrained
       endpoint, a corner timed with another corner's Liberty, a net
       without parasitics, a missing report, and the TGFF's clock-to-D
       against the bench ``chain`` at ss within 5 %.
   * - B4
     - The CSFF's D capacitance in the Liberty was that of CK low, with the
       master's pass gate open, but the slice before switches D while CK is
       high.
     - minor
     - At ss, STA's clock-to-D from ``csff_7`` to ``csff_8`` was 0.892 ns
       to a rising D against the bench ``chain``'s 0.765 ns (+16.6 %), and
       the hold slack between CSFF slices at ff 0.400 ns, where the bench's
       delays leave about 0.06 ns less (``make timing`` on commit e460919).
     - The characterisation also takes D's capacitance with CK high (1.3 fF
       at ss against 11.0 fF), and the Liberty gives both states as
       ``rise_capacitance_range`` and ``fall_capacitance_range``. OpenSTA's
       hold path between CSFF slices then lies within 3.2 % of the bench at
       ss, and the least hold slack of the CSFF column at ff is 0.352 ns
       (section Timing of "Core block").
     - ``tests/test_timing.py``: the hold path's clock-to-D of both
       flip-flops against the bench within 5 %, the CSFF's setup path as an
       expected failure. ``tests/test_characterise.py``: the ends of the
       CSFF's D ranges against a second run, and results that lack a state
       (N1 and N2).

The newest checks
-----------------

A run outside the project on the extracted netlists of commit 740f332, and
a read of the newest checks against small changes to a copy of the code,
gave these findings ("Design review of the senslice plan", section Findings
on the repaired library, R24, R25 and R31). Each test below was run once
in a copy of the tree of commit 19b5013 with the change that it guards
taken out, and failed, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - The CSFF's D capacitance was taken in two states only, CK low with
       Q at 0 and CK high.
     - major
     - At tt, with CK low, the first falling D after a capture of a 1 drew
       12.83 fF, where the Liberty's fall range topped at 11.20 fF, and
       that greatest figure is what OpenSTA puts on a setup path into D.
     - The pin run of every flip-flop toggles CK or D through every state
       in which each can move (36 states in 62 steps), at every corner,
       and the Liberty writes the least and greatest over them as the
       ranges. A gate's inputs are taken at every level of the other
       inputs. The writer stops on a result that lacks a state (section
       Pin capacitance of "Characterisation").
     - ``tests/test_characterise.py``: both ends of the CSFF's D ranges at
       tt against a second run within 3 %, the walk's states, ranges in
       either order with the nominal figure kept, results without a state,
       the NAND2's ranges, and pin runs on stand-ins that capture just
       short of the level band or are transparent.
   * - N2
     - No test held the CK-high capacitance or the first edge after a
       capture.
     - major
     - Measuring the CK-high D capacitance at the CK-low edges collapsed
       each range to its CK-low figure (undoing B4), and every unit test
       still passed after the characterisation was run again.
     - The second run ``d_capacitance`` in ``tests/second_runs.py``, a batch
       deck that captures a 1 one cycle before the measured edges.
     - ``tests/test_characterise.py``: the ends of the CSFF's D ranges. It
       failed with the CK-high states taken at the CK-low edges of the pin
       run (the least of the fall range 11.20 fF), and with the first edges
       after a rising edge left out of the ranges (the greatest 11.38 fF).
   * - N3
     - Three faults of ``senslice timing`` passed its tests.
     - major
     - A corner whose cells time at the right supply and another
       temperature, a cell timed under two sets of conditions at one
       corner, and a partly annotated driver all passed when the check was
       broken.
     - Tests on copies of the committed reports, the partly annotated
       driver in the form that OpenSTA 3.1.0 prints it. The reader of the
       parasitics report also stops on a second count of one kind of
       driver, which it took in place of the first.
     - ``tests/test_timing.py``: each case fails the check, and each test
       failed with the check reduced to the supply, to one right set of
       conditions, to the count of whole drivers, and to the last count.
   * - N4
     - The step of ``senslice antenna`` that joins the kit's deck report,
       the ``check_antennas`` log and the pin list ran in no unit test,
       and no test read the pin list of ``flow/antenna.py``.
     - major
     - A swap of the pin list's gate and diffusion columns went unseen.
     - The joining step is ``antenna.judge``, which ``check`` calls after
       the two tools, so it runs on made-up reports.
     - ``tests/test_antenna.py``: every failing branch of ``judge``, and
       the pin list of the routed block against the LEF of ``csff_0`` and
       ``ro_nand``. Each test failed with its branch removed, and the pin
       list's test with the columns swapped.
   * - N5
     - Only the inverter's Y, which reaches no gate, had its diffusion
       area held to a hand count.
     - minor
     - A halved diffusion area on a pin that also reaches gates, or on a
       pass-gate input, passed.
     - Hand counts from box geometry and the schematic for the CSFF's Q
       (gates and diffusion) and D (a pass-gate input).
     - ``tests/test_views.py``: both pins of the built and the committed
       LEF within 1 %. Each failed with the diffusion area halved.
   * - N6
     - ``Session.tran`` rounded its stop time to six significant digits.
     - minor
     - The TGFF's single state CK=1, D=1, Q=1, whose last edge ends at
       6.1667 ns, stopped at 200006 ns and the leakage read past the end.
       The library's eight-state runs round up, so no committed figure was
       affected.
     - The stop goes to ngspice in whole femtoseconds, one past the time
       asked for, and a run that ends before the time asked for fails.
     - ``tests/test_characterise.py``: stop times that six digits round up
       and down, read to their end, and that state of the TGFF 100 us on.
       Both failed on the old ``tran``.

The time of CI
--------------

The failing cases are those of findings R26, R28 and R29 of "Design review
of the senslice plan".

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - CI does not fit its 60 minutes on two cores, and the
       characterisation and signoff each take about twice their budget
       before the CSFF's mismatch rows at ss and ff, the pad-driver cells
       and the test chip are added.
     - major
     - Commit 740f332 on clean clones held to two cores: 62.0 to 68.0
       min, characterisation 1,084 to 1,204 s against 8 min, signoff
       2,111 to 2,448 s against 15 min (the closing note of the
       pin-capacitance repair and the runs of the characterisation page,
       section Time).
     - Searches that step along the margin's line and close the bracket
       in one more probe, the other corners' tables started from the
       first corner's, sources changed without reloading the circuit, the
       pin walk's later steps 3 ns apart, pass/fail decks with long
       maximum steps and grids of breakpoints where they read a peak or
       time an edge, and the unit tests on both cores. Characterisation,
       signoff and the whole run still miss their targets, and the open
       items do not fit; each stands in ``signoff/pending`` as a ``plan:``
       row.
     - The stage times of 740f332 and 2570714 in one pair of runs (the
       characterisation page, section Time).
   * - E2
     - A faster method could move a mismatch verdict.
     - major
     - A shift of the Liberty's setup moves the data edge of every sample
       of ``mc_capture``, and samples near the margin could flip.
     - The setup entries that ``mc_capture`` reads moved by 0.26 ps at
       most, and the bench kept its method.
     - ``signoff sim signoff/senslice.toml mc_capture --samples 100`` with
       the limits of both Liberty files on commit 2269370's decks: no
       sample of either flip-flop changed its verdict (the report
       "Comparison of the spec runs" of the Monte Carlo runs).
   * - E3
     - A faster method held at one point only, or tighter than its
       resolution, hides a change elsewhere.
     - major
     - A search returns the smallest passing offset on its own lattice, so
       two correct methods differ by up to one step, and one point leaves
       323 entries unchecked.
     - Every entry of every job at every corner compared once, a bisected
       entry within 1 ps and every other figure within 0.2 %, and every
       run of every changed bench with no pass or fail changed.
     - The reports "Comparison of the characterisation" and "Comparison of
       the spec runs" (``senslice compare``, ``tests/test_compare.py``),
       and ``tests/test_old_methods.py``, which holds one figure of each
       kind of each build to the methods of commit 2269370.
