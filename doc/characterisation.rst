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
and the circuit once and steps its parameters with ``alterparam`` and
``reset``. A pool of workers (``concurrent.futures``, the core count or
``SENSLICE_JOBS``) runs the jobs, each in a process and a folder of its own
under ``build/char``, because a second circuit in one process of the shared
library loses the kit's PSP models. Every session sets ``num_threads=1``.
Every transient that measures a delay, an energy or a constraint has a
maximum step of 10 ps, and the leakage run, which only holds its state,
100 ps. A transient whose last point falls short of its stop time stops the
job with an error, because ngspice can end a run early without an error
line.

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
     - charge over swing at 0.1 ns and 10 fF
     -
   * - Minimum pulse width on CK
     - high and low, at a clock transition of 0.1 ns
     -

States reached by clocking
--------------------------

Every run on a flip-flop opens with a preamble cycle that stores the level
which Q must hold when the measured edge comes. ``.ic`` seeds the first
cycle with the other level, the clock rises at 0.1 ns, stays high for 1 ns
and falls, and D then takes the level that the run needs while the clock is
low. The measured edge thus follows a whole clock cycle in which Q toggled,
and no node carries a value that ``.ic`` chose. This matters where a node
floats. The node between the two PMOS of the TGFF master's keeper floats
while CK is low. ``.ic`` leaves it at 3.27 V, a real cycle at about 1.5 V,
and it shares charge with M at the next edge, so a setup searched from
``.ic`` came out 5 ps short (design review, finding R13). A run stops with
an error when Q is not within the level band of the stored level as the
measured part begins.

The preamble's clock edges have the fastest transition of the tables,
0.05 ns, whatever the transition of the point, so that a slow clock does
not lengthen every probe. The state that the preamble leaves does not
depend on it: with the preamble's edges at each point's own transition,
the TGFF's and the CSFF's setup and hold tables came out as given in the
section Checks of the figures.

Delays are taken at 50 % of VDD and transitions from 20 % to 80 %, which the
Liberty files state as their thresholds. Inputs are straight ramps from rail
to rail, as long as the transition divided by 0.6. The internal energy of an
edge is what VDD supplies in the edge's window less its static share, and
less C V\ :sup:`2` of the load when the output rises. The static share is
the mean supply current over the window's last 1 ns times the window's
length. A single sample at the window's end would read the step-to-step
ringing of trapezoidal integration, which reached 70.6 nA in the inverter's
supply 5 ns after an edge (design review, finding K13, which names the run). A flip-flop's CK
energy is taken with D equal to Q, so that Q does not move, and its D energy
with CK low. Leakage is the mean supply power over 5 ns after 15 ns of a
transient that starts with every internal node set to the state, one
instance and one supply source a state in one session.

Setup and hold
--------------

Setup and hold follow the method of "Analysis and Optimization of timing
paths in MTCMOS based Change-Sensing Flip Flop for SoC Design" (section 4,
Fig. 8 to 10), recomputed for these cells. Tc-q is the clock-to-Q delay of a
capture with the data settled 5 ns before the clock edge and held past the
window, taken once for each clock transition of a table, because with the
data settled it does not depend on the data transition. Two criteria judge every capture. Clock-to-Q may grow to 110 % of
Tc-q (the pushout), and a level counts when it lies within 10 % of VDD of
its rail (the level band). ``PUSHOUT`` and ``LEVEL`` in
``senslice/characterise/search.py`` hold them for the searches, the bench
decks and the plots. The setup time is the data-to-clock offset at
which clock-to-Q reaches the pushout, and the hold time is the offset after
the edge at which a data edge back to the old level first leaves the
capture within the pushout.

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

A search first shows that the safe end of a 64 ps bracket passes and its
tight end fails, shifting the bracket by its width at most eight times, and
then bisects to 1 ps in at most 8 steps. An offset is never probed twice in
one search, so a shift costs one new probe. Each grid point starts from its
neighbour's answer, the first from 200 ps for a setup and 0 ps for a hold.
The minimum pulse widths are searched the same way, with a capture within
the pushout as the pass.

The plots below show clock-to-Q of a rising capture against the time of the
data edge from the 50 % crossing of CK, with data and clock transitions of
0.2 ns at tt: the setup curve at negative times (D rises before CK) and the
hold curve of the capturing case at positive times (D falls back after CK).
The dashed line is the pushout. They were made by ``senslice plots`` at
commit 68addf0.

.. figure:: figures/senslice_tgff_1_tcq.svg

   ``senslice_tgff_1``: Tc-q 451 ps, setup 72 ps, capturing hold 26 ps.

.. figure:: figures/senslice_csff_1_tcq.svg

   ``senslice_csff_1``: Tc-q 532 ps, setup 190 ps, capturing hold -24 ps.

Results
-------

The figures below are from ``make characterise`` at commit 68addf0, at the
middle of each table: clock-to-Q at 0.2 ns and 10 fF, setup and hold at
0.2 ns data and clock transitions, the larger of the two data edges. CK
energy is one rise and one fall of CK with Q held.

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
     - 72
     - 26 / -34
     - 227 / 272
     - 3.73
     - 299
   * - tt
     - CSFF
     - 568 / 561
     - 190
     - -24 / -94
     - 267 / 191
     - 14.48
     - 70
   * - ss
     - TGFF
     - 714 / 850
     - 119
     - 35 / -46
     - 329 / 409
     - 3.56
     - 243
   * - ss
     - CSFF
     - 888 / 882
     - 236
     - -23 / -110
     - 430 / 266
     - 14.08
     - 56
   * - ff
     - TGFF
     - 358 / 417
     - 48
     - 17 / -32
     - 175 / 206
     - 3.89
     - 368
   * - ff
     - CSFF
     - 401 / 398
     - 164
     - -22 / -76
     - 184 / 152
     - 15.00
     - 108

The CSFF's CK pin is four times the TGFF's, because CK drives its precharge
MP4, the foot MN5, the clock inverter and the master's transmission gate and
keeper directly, where the TGFF's CK drives one inverter. Its internal CK
energy is a quarter of the TGFF's, because no node of its slave switches
when Q holds. signoff's ``liberty``, ``arcs``, ``logic`` and ``rebuilt``
checks pass on all four cells at the three corners in the CI run of commit
53b76dd that the section Time names.

Checks of the figures
---------------------

signoff's ``arcs`` simulates each delay and transition table at one point,
the pin capacitance, three leakage states, the energy of each pin, and the
capture at each setup and hold. The figures below are checked once more by
``tests/test_characterise.py``, on the netlists of the build. The second
runs of ``tests/second_runs.py`` are written apart from the characteriser:
each is a batch ngspice deck with a maximum step of 1 ps, and each
flip-flop reaches its state by a real capture one cycle before the measured
edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Second run or calculation
   * - Setup by bisection
     - A sweep of the TGFF's data edge in 2 ps steps at tt, 0.05 ns
       transitions, where clock-to-Q crosses the pushout: within 3 ps of
       the bisection.
   * - Clock-to-Q
     - Each edge of both flip-flops at 0.2 ns and 10 fF from a second run:
       within 1 % of the tt Liberty. The TGFF's two edges differ by 17 %, so
       a swap would show.
   * - Energy
     - The inverter's rise and fall energy at 0.05 ns and 2 fF, from
       ngspice's own integration of the supply current in a second run:
       within 3 % of the tt Liberty, which gives 33.7 fJ for the rise and
       -10.8 fJ for the fall at commit 68addf0, so a swap or a factor of 2
       would show.
   * - Leakage
     - The CSFF with CK high, D low and Q high: the transient within 25 % of
       a DC operating point with every node set to the state.

Time
----

``.ci/run`` prints the time of each stage. The table gives them from a run
on a clean clone of commit b7fe5c2, with HOME empty and the run held to two
cores by ``taskset -c 0,1``. The characterisation runs its 81 jobs, the four
cells at three corners, with the longest jobs first and one worker a core.
During that stage a ``signoff run`` of the same commit ran on the machine's
other six cores, so its figure is an upper bound. No other run overlapped
the signoff run but a unit test of 2 s. Its ``spec`` check took 1,582 s, and
the 100 mismatch samples of ``falling_edge`` and the 33 runs of the
functional cases in it are new since commit 53b76dd, whose signoff run took
1,190 s. The signoff run is over the 15 minutes that "senslice architecture"
(section Continuous integration) gives the cells' signoff run, and the whole
run is within the 60 minutes of CI.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time (s)
   * - Environment
     - 67
   * - Layouts, LEF and the offset arrays
     - 20
   * - Core block
     - 9
   * - Extraction and characterisation
     - 816
   * - Unit tests
     - 113
   * - signoff run (cells, offset arrays, block, benches, Monte Carlo, faults)
     - 1,907
   * - Whole run
     - 2,933
