Monte Carlo capture
===================

The bench ``mc_capture`` shows how the two flip-flops capture under device
mismatch, with the kit's statistical models on the netlists that
``signoff extract`` writes. signoff runs it 100 times at tt, each run with the
hv models at ``mos_tt_mismatch`` and a seed of its own. The locked rows
``mc_capture_csff`` and ``mc_capture_tgff`` ask for at least 95 captures of
100, and the project's rows ``mc_spread_csff_rise``, ``mc_spread_csff_fall``,
``mc_spread_tgff_rise`` and ``mc_spread_tgff_fall`` in
``signoff/senslice.toml`` ask for a standard deviation of at least 1 ps in
each clock-to-Q over the same 100 samples.

Bench
-----

``benches/mc_capture.sp`` clocks both flip-flops at 100 MHz with clock and
data transitions of 0.2 ns and 5 fF on Q. Q starts low with every stored node
set by ``.ic``, so the rising capture at the first edge, unlike every run of
the characterisation, starts from a state that no clock reached. D rises so
that it settles the cell's tt setup time plus a stated margin of 10 ps before
the rising edge at 5 ns, and falls the same way before the edge at 15 ns. The
setup times, for a rising and a falling D, and the nominal Tc-q of Q rising
and falling come from the committed tt Liberty through the generated include
``benches/mc_capture.inc`` (``senslice decks``).

A sample captures only when all of these hold:

- Q is within 10 % of VDD of VSS just before the first edge.
- At both edges Q crosses 50 % after the clock's 50 % crossing and within
  110 % of the nominal Tc-q of it.
- Q lies within 10 % of VDD of its new rail just before the next edge.

A clock-to-Q measure that finds no crossing leaves the value 0 that the deck
sets before it, which fails the sample, so a flip-flop that never captures
still gives a figure for every name. The bench's ``may_fail`` lists these
four measures. The deck prints ``csff_ok`` and ``tgff_ok`` (1 or 0) and the
four clock-to-Q delays in ps, and it sets no seed, since signoff draws them.
``tests/test_bench_rules.py`` runs the generated deck on stand-in flip-flops
of ideal elements, whose clock-to-Q and output levels are set just inside and
just past each limit.

The yield rows pass whatever the models carry: with models that hold no
mismatch, every sample is the nominal one and captures. signoff stops a
spread row with an error when all its samples give the same figure, and the
row fails when their standard deviation is under 1 ps, a floor well below the
smallest one measured, 3.68 ps (see Results). The fault ``mc_spread_shrunk``
cuts the spread of the CSFF's rising clock-to-Q a hundredfold and must fail
``mc_spread_csff_rise``. Its clean copy runs the whole ``spec`` check once
more, so it runs only at a release (``release = true``). In
``signoff run signoff/senslice.toml --only faults`` on the working tree just
before commit 53b76dd, with the fault not yet limited to a release, the row
read 0.038 ps against at least 1 ps, all four faults were caught, and the
check took 1,259 s, of which the clean ``spec`` run took 845 s and the
fault's 406 s.

Report
------

``senslice mc-report`` reads the runs that signoff leaves under
``build/signoff/senslice/spec/mc_capture``. signoff's ``report.json`` and
``spec/values.csv`` hold only each row's statistic, so the report reads each
sample's figures and seed from the run's log and deck. It prints every
sample that missed with its seed, the edge, the delay against its limit and
the reason (late, no crossing after the edge, or Q not at its rail), and then
for each flip-flop the count that captured and the range and standard
deviation of each clock-to-Q. It stops with an error when the runs are
missing, a log is cut off, a figure cannot be read, or a clock-to-Q is the
same in every sample, which would mean that the models carried no mismatch.
``.ci/run`` runs it after the sign-off run.

Results
-------

The figures below are from the ``spec`` check of ``signoff run
signoff/senslice.toml`` and ``senslice mc-report`` on its runs, at commit
b5e842d, whose characterisation reaches every state by clocking.

.. list-table::
   :header-rows: 1

   * - Cell
     - Captured
     - Clock-to-Q, Q rising (ps)
     - Clock-to-Q, Q falling (ps)
     - Sigma, rising / falling (ps)
     - Limit, rising / falling (ps)
   * - ``senslice_csff_1``
     - 100 of 100
     - 548.6 to 568.3
     - 558.8 to 576.7
     - 3.82 / 3.67
     - 584.5 / 578.3
   * - ``senslice_tgff_1``
     - 100 of 100
     - 466.9 to 485.2
     - 562.0 to 580.0
     - 3.71 / 3.93
     - 496.0 / 589.2

Every sample of both flip-flops captured. At commit 68addf0, whose Liberty
gave the TGFF a setup of 46.5 ps for a falling D, searched from ``.ic``,
three samples of the TGFF (seeds 27, 64 and 66) captured the falling D 2.1
to 5.7 ps past 110 % of Tc-q. Its setup is now 51.5 ps (design review,
finding C3), so D comes 5 ps earlier in every sample. Every row is met.

The rows run at tt only, and rows at ss and ff are not run in CI. At ss, with
the ss Liberty's setup plus the same 10 ps, the CSFF misses the target on the
falling D. Its samples that miss take the right level, but Q falls later than
110 % of Tc-q after the clock. A row for it stands in ``signoff/pending``.
