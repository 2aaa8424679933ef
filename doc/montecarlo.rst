Monte Carlo capture
===================

The bench ``mc_capture`` shows how the two flip-flops capture under device
mismatch, with the kit's statistical models on the netlists that
``signoff extract`` writes. signoff runs it 100 times at tt, each run with the
hv models at ``mos_tt_mismatch`` and a seed of its own, and the locked rows
``mc_capture_csff`` and ``mc_capture_tgff`` ask for at least 95 captures of
100.

Bench
-----

``benches/mc_capture.sp`` clocks both flip-flops at 100 MHz with clock and
data transitions of 0.2 ns and 5 fF on Q. Q starts low with every stored node
set. D rises so that it settles the cell's tt setup time plus a stated margin
of 10 ps before the rising edge at 5 ns, and falls the same way before the
edge at 15 ns. The setup times, for a rising and a falling D, and the nominal
Tc-q of Q rising and falling come from the committed tt Liberty through the
generated include ``benches/mc_capture.inc`` (``senslice decks``).

A sample captures only when, at both edges, Q crosses 50 % within 110 % of
the nominal Tc-q after the clock's 50 % crossing, Q is low before the first
edge, and Q lies within 10 % of VDD of its new rail just before the next
edge. The deck prints ``csff_ok`` and ``tgff_ok`` (1 or 0) and the four
clock-to-Q delays in ps. It sets no seed, since signoff draws them.

``senslice mc-report`` reads the runs that signoff leaves under
``build/signoff/senslice/spec/mc_capture``, prints every sample that missed
with its seed, the edge and the delay against its limit, and the count that
captured with the spread of clock-to-Q. It stops with an error when the runs
are missing, a log is cut off or a figure cannot be read, and it says so
when every sample has the same delays, which would mean that the models
carried no mismatch. ``.ci/run`` prints it after the sign-off run.

Results
-------

The figures below are from ``signoff run signoff/senslice.toml --only spec``
and ``senslice mc-report`` on 2026-12-19, on the netlists of the commit that
adds this page. ``signoff sim signoff/senslice.toml mc_capture --corner tt
--samples 100``, held to two cores with ``taskset``, ran the 100 samples in
2 min 21 s of wall time and gave the same yields; the standard deviation of
clock-to-Q was 3.8 ps (CSFF, Q rising), 3.7 ps (CSFF, falling), 3.8 ps
(TGFF, rising) and 5.2 ps (TGFF, falling). After the bench was changed to
take each flip-flop's starting state from the characteriser's description
of the cell, which also sets DN, CKN, CKI and CKB, the same command gave the
same yields, ranges and deviations.

.. list-table::
   :header-rows: 1

   * - Cell
     - Captured
     - Clock-to-Q, Q rising (ps)
     - Clock-to-Q, Q falling (ps)
     - Limit, rising / falling (ps)
   * - ``senslice_csff_1``
     - 100 of 100
     - 548.6 to 568.3
     - 560.2 to 578.1
     - 587.1 / 578.6
   * - ``senslice_tgff_1``
     - 97 of 100
     - 467.5 to 486.0
     - 567.3 to 594.9
     - 495.9 / 589.2

The three samples of the TGFF that missed (seeds 27, 64 and 66) captured the
falling D, but 2 to 6 ps past 110 % of Tc-q. With a setup margin of 10 ps,
the TGFF's falling capture lies close to its limit, because its setup for a
falling D at these transitions is 47 ps and its clock-to-Q grows quickly as
D comes later. The CSFF's spread stays within its limits in every sample.
Both rows are met.
