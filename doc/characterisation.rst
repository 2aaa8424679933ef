Characterisation
================

The Liberty views ``lib/senslice_tt.lib``, ``lib/senslice_ss.lib`` and
``lib/senslice_ff.lib`` are written from the project's own ngspice runs on
the netlists that ``signoff extract`` writes (``build/extracted``), which
carry the wiring capacitance of the finished layouts, as signoff's own
checks simulate them. The corners are those of the locked limits: tt at
3.3 V and 25 C, ss at 3.0 V and 125 C, ff at 3.6 V and -40 C, with the
kit's ``cornerMOShv.lib`` at the corner's section.

Flow
----

``make characterise`` runs three steps.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Result
   * - ``signoff extract signoff/senslice.toml CELL``
     - ``build/extracted/CELL.spice`` for the inverter, the NAND2 and both
       flip-flops
   * - ``senslice characterise --corner tt --corner ss --corner ff``
     - ``build/char/CORNER/CELL.json``, the results of every job
   * - ``senslice liberty --corner CORNER`` and ``senslice verilog``
     - ``build/lib/senslice_CORNER.lib``, and the Verilog models with
       specify delays, setup, hold and pulse widths from the tt Liberty

``make views`` copies the Liberty files to ``lib/`` and the Verilog models to
``cells/``, and signoff's ``rebuilt`` check holds the committed ones equal to
the built ones.

A job is one ngspice session on one cell at one corner, through ngspice's
shared library (``senslice/characterise/session.py``). It loads the models
and the circuit once. Between runs it gives the sources new points and the
load a new value with ngspice's ``alter``, which keeps the loaded circuit,
where ``alterparam`` and ``reset`` reload it and took about 0.1 s a run. Only
the NAND2's other input changes level by ``alterparam``. A pool of workers
(``concurrent.futures``, the core count or ``SENSLICE_JOBS``) runs the jobs,
each in a process and a folder of its own under ``build/char``, because a
second circuit in one process of the shared library loses the kit's PSP
models. Every session sets ``num_threads=1``. Every transient that measures a
delay, an energy or a constraint has a maximum step of 10 ps, and the leakage
runs are stepped as the section Leakage describes. A transient whose last
point falls short of its stop time stops the job with an error, because
ngspice can end a run early without an error line.

Tables
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Table
     - Index
     - Points
   * - Delay and transition
     - input transition 0.05, 0.1, 0.2, 0.5, 1.0 ns x load 2, 5, 10, 20,
       50 fF
     - 5 x 5
   * - Internal energy
     - as the delay
     - 5 x 5
   * - Setup and hold
     - data transition x clock transition, 0.05, 0.2, 1.0 ns, load 5 fF
     - 3 x 3
   * - Leakage
     - every state of the inputs, and of Q in a flip-flop
     -
   * - Pin capacitance
     - charge over swing at 0.1 ns and 10 fF, in every state in which the
       pin can move
     -
   * - Minimum pulse width on CK
     - high and low, at a clock transition of 0.1 ns, the larger of a
       capture of 0 and a capture of 1
     -

Delays are taken at 50 % of VDD and transitions from 20 % to 80 %, which the
Liberty files state as their thresholds. Inputs are straight ramps from rail
to rail, as long as the transition divided by 0.6. The internal energy of an
edge is what VDD supplies in the edge's window less its static share, and
less C V\ :sup:`2` of the load when the output rises. Each window opens
0.1 ns before the edge and lasts 8 ns, or 8.1 ns for a gate's second edge,
after which its run goes on for 3 ns. In the clock-to-Q run the clock stays
high for 8 ns after the edge that raises Q, and the run ends 8 ns after the
edge that lowers it. The static share is the mean supply current over the
window's last 1 ns times the window's length. A single sample at the
window's end would read the step-to-step ringing of trapezoidal
integration, which reached 70.6 nA in the inverter's supply 5 ns after an
edge (design review, finding K13, which names the run). The job stops with
an error unless the edge's current has settled by then. The static shares
read over the window's last 1 ns and over the 1 ns before it may differ by
no more than 1 % of the edge's energy, or 0.1 fJ where that is larger.
The CSFF's rising D and rising CK energies still grow slowly with a longer
window, because a node settles by leakage. Pin runs with windows of 30 ns
instead of 8 ns, made outside the tests on commit 4d824cc, read its rising
D 1.2, 2.0 and 0.7 % higher at tt, ss and ff (23.21 against 22.75 fJ at
ss), its rising CK up to 0.5 % higher and its falling edges within
0.01 %. A flip-flop's CK energy is taken with D and Q at 0, so that Q does
not move, and its D energy with CK low.

Pin capacitance
---------------

An input's capacitance is the charge that its source gives over an edge,
from 0.1 ns before the edge to 0.5 ns after its ramp, divided by VDD, at the
middle transition of 0.1 ns and with 10 fF on the output. It is taken in
every state in which the pin can move. A gate's input moves at every level
of the other inputs, so the NAND2's A and B are each taken with the other
input at 1, where the output follows, and at 0.

A flip-flop's pin run opens with the preamble cycle that stores 0. CK or D
then toggles, one at a time, until each pin has moved in every state that
sets its load. The first four steps, whose energies are read over 8 ns each,
come 8 ns apart, and the rest 3 ns apart. D moves with CK low and with CK
high, with Q at 0 and at 1, after a rising edge of CK that captured and after
one that changed nothing, and as its first edge since that rising edge and as
a later one. CK rises at each level of D and Q, and falls after either kind
of rising edge. The run meets these 36 states in 62 steps (``pin_walk`` in
``senslice/characterise/cells.py``), and the job stops unless Q holds between
the steps and takes D where CK rises on a change
(``tests/test_characterise.py`` runs it on stand-ins that capture just short
of the level band and that are transparent). The first four steps are those
of the CK and D energies (section Tables).

The Liberty gives the first four steps as ``capacitance``,
``rise_capacitance`` and ``fall_capacitance``, and the least and greatest
over every state for each edge as ``rise_capacitance_range`` and
``fall_capacitance_range``. OpenSTA loads a driver with the least in a hold
check and with the greatest in a setup check. The inverter's A has one
state and no range. The Liberty writer stops on a result that lacks a state
or holds one that the run cannot reach.

The CSFF's D reaches only the master's pass gate, so its range spans ten
times. At tt, ``make characterise`` on commit 19b5013 gives 1.24 fF with CK
high, where the pass gate is closed, and 12.84 fF at the first falling D
after a rising edge of CK that left Q at 1, whether that edge captured or
not. The later falling edges with CK low and Q at 1 draw 11.38 fF, and the
rising ones 11.05 to 11.30 fF. A chain, in which each slice switches the
next one's D while CK is high, sees the least (section Timing of "Core
block"). In the same run, the TGFF's D, which drives an inverter, spans
no more than 0.6 % at any corner, the CSFF's CK up to 3.2 % and the TGFF's
CK up to 1.8 %.

States reached by clocking
--------------------------

Every timing and energy run on a flip-flop opens with a preamble cycle that
stores the level which Q must hold when the measured edge comes (the leakage
runs reach their states as the section Leakage describes). ``.ic`` seeds the
first cycle with the other level, the clock rises at 0.1 ns, stays high for
1 ns and falls, and D then takes the level that the run needs while the
clock is low. The measured edge thus follows a whole clock cycle in which Q
toggled, and no node carries a value that ``.ic`` chose. This matters where
a node floats. The node between the two PMOS of the TGFF master's keeper
floats while CK is low. ``.ic`` leaves it at 3.27 V, a real cycle at about
1.5 V, and it shares charge with M at the next edge, so a setup searched
from ``.ic`` came out 5 ps short (design review, finding C3). A run stops
with an error when Q is not within the level band of the stored level as the
measured part begins.

The preamble's clock edges have the fastest transition of the tables, 0.05
ns, whatever the transition of the point, so that a slow clock does not
lengthen every probe. With the preamble's edges at each point's own
transition, the setup and hold tables moved by no more than 3 ps (the
section Checks of the figures). In the clock-to-Q, pin and pulse-width runs,
D moves 2 ns before each measured edge, nearly three times the largest setup
of the tables (689 ps). In the run of the low pulse width, the clock stays
high after the preamble's edge, D moves, and the clock's fall 2 ns later
starts the measured pulse.

Setup and hold
--------------

Setup and hold follow the method of "Analysis and Optimization of timing
paths in MTCMOS based Change-Sensing Flip Flop for SoC Design" (section 4,
Fig. 8 to 10), recomputed for these cells. Tc-q is the clock-to-Q delay of a
capture with the data settled 5 ns before the clock edge and held past the
window, taken once for each clock transition of a table, because with the
data settled it does not depend on the data transition. Two criteria judge
every capture. Clock-to-Q may grow to 110 % of Tc-q (the pushout), and a
level counts when it lies within 10 % of VDD of its rail (the level band).
``PUSHOUT`` and ``LEVEL`` in ``senslice/characterise/search.py`` hold them
for the searches, the bench decks and the plots. The setup time is the
data-to-clock offset at which clock-to-Q reaches the pushout, and the hold
time is the offset after the edge at which a data edge back to the old level
first leaves the capture within the pushout.

The hold is searched twice. After a capturing edge, D goes back to the old
level. After a non-capturing edge, at which D equals Q, D changes and Q must
stay within the level band. Liberty takes the larger of the two at each
point (design review, finding R1).

Each probe is one transient that opens with the preamble cycle. For a hold
after a capturing edge, the preamble stores the new level and D goes back
to the old one as the preamble's clock has fallen, settled 0.5 ns before the
probe may start. The probe's clock edge comes as early as lets D's ramp
start 0.2 ns after the preamble, with the clock low for at least 0.5 ns, and
the run ends 2 Tc-q after the edge, and at least 1 ns after it. A probe has
three outcomes.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Outcome
     - When
   * - pass
     - Q crosses 50 % within the pushout of the clock's 50 % crossing,
       never crosses back, and ends within the level band of its new rail
   * - fail
     - Q does not cross, crosses late, crosses back or ends at the wrong
       level, or, in the non-capturing case, leaves the level band
   * - error
     - any ngspice error, empty or unequal waveforms, a transient that stops
       short of its end, a window that the run does not reach; the job stops
       with no number

A probe also gives a margin. For a capture it is the logarithm of the
excess of clock-to-Q over Tc-q that the pushout allows (10 % of Tc-q) over
the probe's own excess, and for a held Q the logarithm of the level band
over Q's largest distance from its rail. The margin falls through zero at the
limit, and near it almost along a straight line against the offset, because
the excess grows about exponentially as the data edge nears the clock. A
probe in which Q never crosses, or crosses no later than Tc-q, has no
margin.

A search steps from its start toward the other outcome until it has seen
both. The first step is 4 ps, or as far as the margin over the slope of the
search before it places the limit, and each further step goes where the
margins of the last two probes point, at least twice and at most four times
as far as the step before. The bracket is then cut just past the zero of the
line through its two ends, so that one more probe closes it. Where only one
end has a margin the cut goes to that end's line or to the middle, whichever
lies nearer that end, and where neither has one, where a cut fell on the
wrong side of the zero, or where the same end moved twice running, it goes
to the middle. The search returns the smallest offset that passed once one
that failed lies within 1 ps below it, never probes an offset twice, and
stops with an error after 40 probes. The first point of a table starts from
200 ps for a setup and 0 ps for a hold. Each later point starts where the
points found so far place it, as a sum of one function of each transition
inside the table and along a line over the transition in its first row and
column (``table_start`` in ``senslice/characterise/benches.py``). The
minimum pulse widths are searched the same way from 400 ps, with a capture
within the pushout as the pass. Each width is searched twice, with D rising
to capture a 1 and with D falling to capture a 0, and the Liberty gives the
larger, because a pulse that is wide enough for one level can lose the
other. A pulse is the sum of a ramp at its start and
one back at its width, so a pulse shorter than its ramp turns back before it
reaches the other rail, and one shorter than half its ramp never crosses
50 % and fails unsimulated.

The plots below show clock-to-Q of a rising capture against the time of the
data edge from the 50 % crossing of CK, with data and clock transitions of
0.2 ns at tt: the setup curve at negative times (D rises before CK) and the
hold curve of the capturing case at positive times (D falls back after CK).
The dashed line is the pushout. They were made by ``senslice plots`` at
commit b5e842d.

.. figure:: figures/senslice_tgff_1_tcq.svg

   ``senslice_tgff_1``: Tc-q 451 ps, setup 73 ps, capturing hold 27 ps.

.. figure:: figures/senslice_csff_1_tcq.svg

   ``senslice_csff_1``: Tc-q 532 ps, setup 190 ps, capturing hold -24 ps.

Leakage
-------

The leakage of a state is the mean power from VDD over the microsecond that
ends 200 us after the last edge of the run, with one instance and one supply
source a state in one session. Every state of a flip-flop (CK, D and Q) is
reached by clocking the cell from its pins. ``.ic`` seeds each instance with
the other level of Q, and then:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time (ns)
     - Edge
   * - 1.0
     - CK rises and stores the seeded level.
   * - 3.5
     - CK falls.
   * - 4.5
     - D moves to the state's Q.
   * - 6.0
     - CK rises and captures the state's Q.
   * - 7.5
     - D moves to the state's D, where it differs from Q.
   * - 8.5
     - CK falls, where the state has it low.

Each edge is a ramp of the tables' middle input transition (0.1 ns from 20 %
to 80 %). Q must hold the seeded level just before the capturing edge and
the state's level at the end, or the job stops with an error.

The run uses Gear integration. From 0.2 ns before the first edge to 2 ns
after the last, a source with a point every 10 ps sets a breakpoint at each
point, which keeps every step at 10 ps or less. After that the state is held
with a maximum step of 100 ns, so that 200 us take a few thousand steps
instead of 2 x 10\ :sup:`7`. The edges need the short steps because a
capture of a 1 with CK high leaves the CSFF's CS floating at the level where
its discharge stopped (the cells page, section CS during a long high phase),
and that level depends on the charge that F, N1 and N2 carry from the cycle
before. With the steps that error control alone takes, CS stopped at
0.605 V instead of 0.669 V at tt and the cell drew 0.69 uA instead of
1.86 uA. With short steps from the capturing edge on only, it drew 2.61 uA.
These figures come from runs outside the project on the extracted CSFF that
commit 4fbef18 characterises, and the short steps from the first edge on
agreed with a maximum step of 1 ps within 0.1 %.

The inverter and the NAND2 keep a short run. Their transient starts from the
DC operating point of the held inputs, which is already the settled state, so
the mean supply power over 5 ns after 15 ns reads it.

The leakage job of each flip-flop at tt, run alone in a fresh process on one
core at commit 4fbef18, gives:

.. list-table::
   :header-rows: 1

   * - CK
     - D
     - Q
     - TGFF (pW)
     - CSFF (pW)
   * - 0
     - 0
     - 0
     - 2.69
     - 2.49
   * - 0
     - 0
     - 1
     - 3.10
     - 4.21
   * - 0
     - 1
     - 0
     - 3.37
     - 3.84
   * - 0
     - 1
     - 1
     - 2.39
     - 3.40
   * - 1
     - 0
     - 0
     - 2.70
     - 2.99
   * - 1
     - 0
     - 1
     - 2.98
     - 6.15 x 10\ :sup:`6`
   * - 1
     - 1
     - 0
     - 3.50
     - 2.82
   * - 1
     - 1
     - 1
     - 2.85
     - 6.15 x 10\ :sup:`6`

The two CSFF states with CK high after a capture of a 1 draw 1.86 uA, and
the mean of the eight states, which the Liberty gives as the cell's
``cell_leakage_power``, is 1.54 uW. In a run of the job at commit 4fbef18
with readings at 100 and 200 us, their power moved by 0.6 % between the two,
and ``tests/test_characterise.py`` holds it within 5 %. The states of a few
pW still move by 6 % to 44 % between 100 and 200 us, because the nodes
between two off devices of a stack (F, N1 and N2 of the CSFF, MF1, MF2, SF1
and SF2 of the TGFF) settle by leakage alone.

The job of a flip-flop took 29 to 48 s on one core at each corner at commit
4fbef18, most of it in the 10 ps steps of the edges. The 20 ns run that it
replaces took 1.3 to 2.3 s at tt at commit 8d9d57b, timed alike.

Results
-------

The figures below are from ``make characterise`` on the tree of commit
6ddf6d5, at the middle of each table: clock-to-Q at 0.2 ns and 10 fF, setup
and hold at 0.2 ns data and clock transitions, the larger of the two data
edges. CK energy is one rise and one fall of CK with D and Q held at 0.
With both at 1 the CSFF's is higher.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - CK to Q rise / fall (ps)
     - Setup (ps)
     - Hold, capturing / not (ps)
     - Pulse high / low (ps)
     - CK (fF)
     - CK energy (fJ)
   * - tt
     - TGFF
     - 484 / 568
     - 72.6
     - 26.9 / -39.3
     - 226.8 / 289.8
     - 3.73
     - 297
   * - tt
     - CSFF
     - 565 / 560
     - 189.7
     - -23.6 / -97.5
     - 311.0 / 209.4
     - 14.48
     - 66
   * - ss
     - TGFF
     - 715 / 850
     - 120.8
     - 38.0 / -57.1
     - 329.5 / 439.5
     - 3.56
     - 242
   * - ss
     - CSFF
     - 881 / 881
     - 235.7
     - -23.7 / -114.4
     - 506.0 / 292.9
     - 14.08
     - 53
   * - ff
     - TGFF
     - 359 / 417
     - 48.2
     - 21.0 / -32.2
     - 175.6 / 215.1
     - 3.89
     - 368
   * - ff
     - CSFF
     - 400 / 397
     - 164.6
     - -21.0 / -85.7
     - 213.0 / 165.5
     - 14.94
     - 89

The CSFF's CK pin is four times the TGFF's, because CK drives its precharge
MP4, the foot MN5, the clock inverter and the master's transmission gate and
keeper directly, where the TGFF's CK drives one inverter. Its internal CK
energy is a quarter of the TGFF's, because no node of its slave switches
when Q holds. A capture of 0 sets every minimum pulse width except the
TGFF's high pulse, which a capture of 1 sets. The CSFF's high pulse must be
17 to 19 % wider for a 0 than for a 1 (311.0 against 263.1 ps at tt), and
the TGFF's low pulse 4 to 8 % wider. In ``.ci/run`` of commit 7b27ade on a
clean clone, signoff's ``liberty``, ``logic`` and ``rebuilt`` checks pass on
all four cells at the three corners, and ``arcs`` on every item but the
leakage of four CSFF states, which stand in ``signoff/pending`` as a tool
row.

Checks of the figures
---------------------

signoff's ``arcs`` simulates each delay and transition table at one point,
the pin capacitance, three leakage states, the energy of each pin, and the
capture at each setup and hold. The figures below are checked once more by
``tests/test_characterise.py``, on the netlists of the build. The second
runs of ``tests/second_runs.py`` are written apart from the characteriser:
each is a batch ngspice deck, with a maximum step of 1 ps where it measures
an edge, and each flip-flop reaches its state by a real capture one cycle
before the measured edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Second run or calculation
   * - Setup by search
     - A sweep of the TGFF's data edge in 2 ps steps at tt, 0.05 ns
       transitions, where clock-to-Q crosses the pushout: within 3 ps of
       the search.
   * - Every figure against the methods before
     - The searches that follow the margin, the constraint tables started
       from the first corner's, the sources that change without a reset
       and the pin walk's 3 ns steps were held to the methods of commit
       2269370 over every entry of the three corners, each method's
       characterisation run on its own two cores at the same time: every
       bisected entry within 1 ps and every other figure within 0.2 %
       (the report "Comparison of the characterisation", written by
       ``senslice compare``). ``tests/test_old_methods.py`` holds one
       figure of each kind of the build to the same limits. The setup
       entries that the bench ``mc_capture`` reads from the tt Liberty
       moved by 0.26 ps at most. ``signoff sim signoff/senslice.toml
       mc_capture --samples 100`` with the limits of either Liberty changed
       no sample's verdict, and the samples' clock-to-Q moved by 0.59 ps at
       most, which the five digits of the Monte Carlo report show as a
       change.
   * - Setup from a clocked state
     - Each D edge of both flip-flops at tt, 0.2 ns transitions and 5 fF,
       in a second run whose measured edge follows a whole clock cycle
       (2 ps maximum step): a setup 2 ps shorter than the tt Liberty's
       fails the pushout and one 2 ps longer meets it. At commit b5e842d the
       Liberty gives 72.5 and 51.5 ps for the TGFF's rising and falling D,
       190 and 164.5 ps for the CSFF's, so a swapped edge would show, and
       the second run bisected to 0.25 ps gives 72.1, 51.4, 189.6 and
       163.6 ps (a script outside the tests, on the tree of commit
       79c438c). The Liberty of commit 8d9d57b, searched from ``.ic``,
       fails the TGFF's falling D.
   * - Preamble
     - The tables with the preamble's clock edges at each point's own
       transition, and the Tc-q taken at every point: every setup and hold
       entry of both flip-flops at the three corners within 3 ps of those
       at commit b5e842d, and within 1 ps at all but six of the 324 entries
       (the largest, 3 ps, in the TGFF's non-capturing hold at ss), in a run
       of ``senslice characterise`` on the tree of commit 794c3e3 with those
       two changes undone.
   * - Clock-to-Q
     - Each edge of both flip-flops at 0.2 ns and 10 fF from a second run:
       within 1 % of the tt Liberty. The TGFF's two edges differ by 17 %, so
       a swap would show.
   * - Pin capacitance
     - The CSFF's D at tt, 0.1 ns transitions and 10 fF, from a second run
       that captures a 1 one cycle before it measures (2 ps maximum step),
       with ngspice's own integration of D's source. The first falling D
       after the capture with CK low is held to the greatest of the fall
       range, the next rising D to the greatest of the rise range, and a
       falling and a rising D with CK high to the least of each, all within
       3 %. At commit
       19b5013 the second run gives 12.80, 11.31, 1.244 and 1.244 fF against
       the Liberty's 12.84, 11.30, 1.244 and 1.243 fF. The later edges with
       CK low draw 11.05 to 11.38 fF, so a range without the first fall
       after a capture, or one with its CK-high states taken with CK low,
       would show.
   * - Minimum pulse width
     - A high and a low CK pulse of each flip-flop's width in ``lib/`` at
       every corner, in a second run that stores the old level by a whole
       clock cycle and moves D 2 ns before the pulse (0.1 ns transitions,
       5 fF, 2 ps maximum step), captures a 0 and a 1
       (``tests/test_pulse_width.py``). At tt, a pulse 5 ps narrower loses a
       capture or pushes its clock-to-Q past the pushout. A lost capture
       alone does not follow for the CSFF's low pulse, whose width the
       pushout sets, and that case is a listed miss.
   * - Energy
     - The inverter's rise and fall energy at 0.05 ns and 2 fF, from
       ngspice's own integration of the supply current in a second run:
       within 3 % of the tt Liberty, which gives 33.7 fJ for the rise and
       -10.8 fJ for the fall at commit 68addf0, so a swap or a factor of 2
       would show.
   * - Clock-to-Q energy
     - The ``rise_power`` and ``fall_power`` of each flip-flop's CK to Q
       arc at ss, 1.0 ns and 50 fF, where Q's edges last longest, within
       3 % of a second run (``tests/test_edge_energy.py``). It holds CK
       high for 12 ns after the edge that raises Q and runs 12 ns past the
       edge that lowers it (2 ps maximum step). Each edge's energy is
       ngspice's own integration of the supply current over 10 ns, less
       the mean current over the last 1 ns of the hold times the window,
       and the run stops unless a window of 8 ns reads within 0.5 % of it.
       At commit 4d824cc the second run gives 288.3 and 300.5 fJ for the
       CSFF and 211.2 and 242.1 fJ for the TGFF, against the Liberty's
       289.9, 300.4, 211.2 and 242.1 fJ. The TGFF's two edges lie 13 %
       apart, so a swap would show there, and the CSFF's only 4 % apart.
   * - Leakage
     - The state with CK high, D low and Q high of each flip-flop at tt, from
       a second run that captures Q one cycle after storing the other level
       and holds the state for 200 us under Gear integration at a relative
       tolerance of 10\ :sup:`-6`, with steps of up to 100 ns and no
       breakpoints: within 3 %. The CSFF's state reads 6.13 uW there against
       6.15 uW, so a factor of 2 would show. The TGFF's reads 2.98 pW
       against 2.98 pW, and every other state of the TGFF lies more than
       3 % from it, so a swapped state would show too.

Time
----

``.ci/run`` prints the time of each stage. The table gives them from two runs
on clean clones, with HOME empty, started a minute apart on one eight-core
machine and each held to two cores by ``taskset``: commit 740f332, before the
methods of this page's sections Setup and hold and Pin capacitance were made
cheaper and the pass/fail decks were given longer steps, and commit 2570714,
after. The run of 2570714 failed signoff's ``rebuilt`` check on the
flip-flops' committed Verilog models, which the next commit regenerated, and
its stage times stand. The target of each stage is its share of 740f332's
time. The characterisation's 81 jobs took 2,075 s before and 1,425 s after,
and its setup and hold searches about half their time before (the report
"Comparison of the characterisation").

.. list-table::
   :header-rows: 1

   * - Stage
     - 740f332 (s)
     - 2570714 (s)
     - Share
     - Target
   * - Environment
     - 67
     - 69
     -
     -
   * - Layouts, LEF and the offset arrays
     - 19
     - 18
     -
     -
   * - Core block
     - 8
     - 9
     -
     -
   * - Extraction and characterisation
     - 1,084
     - 761
     - 0.70
     - 0.40
   * - Routed block: antenna rules and timing
     - 9
     - 10
     -
     -
   * - Unit tests
     - 242
     - 147
     - 0.61
     - 0.70
   * - signoff run
     - 2,111
     - 1,577
     - 0.75
     - 0.55
   * - of which the check ``spec`` (its end)
     - 1,721
     - 1,225
     - 0.71
     -
   * - Whole run
     - 3,541
     - 2,592
     - 0.73
     - 0.50

Only the unit tests meet their target, and the three rows that miss stand
in ``signoff/pending``. The searches and benches keep every figure within
one step of the methods before (section Checks of the figures), so what is
left is the work itself. The setup and hold jobs take about half their time
before and the non-capturing hold jobs 0.7 of it, and each probe still runs
the preamble cycle and the window that the judge needs at a maximum step of
10 ps. The leakage, clock-to-Q and
pulse-width jobs kept their methods, and so did the benches whose figures
are printed to five digits (``mc_capture``, ``power``, ``parked``). In
signoff, the kit's DRC, LVS and extraction of the cells and offset arrays,
``arcs`` and the three planted faults take about the same time as before,
and the fault ``ties_pulled_back`` runs the kit's DRC on one core after
every other check has ended.

The budget below holds the stage times of 2570714 on the slow figure, the
whole run of 740f332 at 68.0 min (a run on the same machine with its other
cores loaded), 1.15 times the run above, and adds what the open items bring
at their estimated cost.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Part
     - Slow figure (min)
     - Reasoning
   * - The library and core block as built at 2570714
     - 49.8
     - the whole run above, times 1.15
   * - The CSFF's mismatch rows at ss and ff
     - 15.8
     - 200 more runs of ``mc_capture``, 8.2 s of CPU each at tt on one
       idle core (slower corners taken alike), on two cores, times 1.15
   * - The pad-driver cells, the clock buffer and the divider
     - 8.6
     - three cells at three corners, about 150 s of CPU in the
       characterisation as three gates take now; the bench ``divider``, 64
       ring periods and six TGFF slices at each corner, about three
       times the ring's run, 450 s; the checks of three more cells and
       their offset arrays, about 300 s; on two cores, times 1.15
   * - The test chip
     - 22.1
     - the kit's DRC of a 12-pad ring on an 880 um die, 2.9 times the
       772 s that eight pads took outside the project, 1,150 s of CPU
       before fill, on one core as signoff runs it, with LVS, the chip's
       block and its fill about the same again on the other core, times
       1.15
   * - Total
     - 96.3
     -
   * - CI limit less 10 % spare
     - 54.0
     -

The total is over the limit by 42.3 min, so the open items do not fit
with the methods of 2570714, and ``signoff/pending`` holds that as a
``plan:`` row too.
