Design review
=============

Two sets of findings on the plan stand here: the first, made before any design
work, and a second, filed later as a list of cases. Each finding is kept with
the fix that the design carries and the test or run that covers it. "Not built yet"
means that the part is not drawn or written yet and its row stands in
``signoff/pending``.

First review
------------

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
     - Not built yet (the CSFF, the bench ``chain``, characterisation).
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
       5 nm past its limit and checks every drawn finger. The routed block's
       DRC is not built yet.
   * - R4
     - Characterisation and CI did not fit the time budget.
     - critical
     - 3,282 flip-flop transients over three corners take 32 min to 3.6 h on
       2 cores against a budget of 15 min.
     - One ngspice session a search, ``.ic`` starts, 3 ns windows, a 10 ps
       maximum step with breakpoints, searches seeded from the neighbouring
       point. CI prints the wall time of each stage.
     - ``.ci/run`` prints each stage's time. The characteriser is not built
       yet.
   * - R5
     - The setup and hold search can return an undefined or wrong value.
     - major
     - A first probe at 0 ps offset where Q never crosses makes the measure
       fail, and a NaN taken as a pass gives a setup of -5 ns.
     - Three outcomes a probe (pass, fail, error), a final-level check, and
       both bracket ends shown before bisecting.
     - Not built yet (the characteriser and its tests).
   * - R6
     - The two planted faults could count as no catch.
     - major
     - A fault build that extracts makes ``signoff extract`` refuse the layout,
       and removing one contact of a strip that holds two leaves the net whole.
     - Fault builds remake only the schematic copy and the GDS. The contact
       fault deletes every contact on one CS terminal and fails when it deleted
       none.
     - Not built yet (both faults need the CSFF).
   * - R7
     - The Monte Carlo row could not fail.
     - major
     - D at the nominal setup lies about 6 sigma from where capture is lost,
       and a criterion of a capture within 5 ns accepts any late capture.
     - A stated setup margin of 10 ps beyond the tt Liberty setup, and a
       sample passes only within 110 % of the nominal Tc-q with Q settled.
     - Not built yet (bench ``mc_capture``, ``senslice mc-report``).
   * - R8
     - The retention bench judged a DC operating point.
     - minor
     - Started with CK high, CS is never precharged and settles by leakage,
       low at tt and ss and high at ff.
     - CK starts low, one capturing and one non-capturing edge, the reference
       level after the last edge, both stored levels, the lowest CS printed.
     - Not built yet (bench ``retention``).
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

Both cases were found by reading the plan, and neither part exists yet, so
neither was simulated. Each stands in ``signoff/pending`` with the rule that
the part must meet.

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
     - Not built yet (``plan:case:csff-falling-edge``).
   * - S2
     - One clock pad and one supply pad feed both columns, so the chip cannot
       show the clocking power of either flip-flop alone.
     - The CSFF and TGFF columns are clocked from separate pads (CK_CSFF on
       the spare pad), so that each column's current can be measured with the
       other column stopped and the ring oscillator disabled.
     - Not built yet (``plan:case:chip-separate-clocks``).
