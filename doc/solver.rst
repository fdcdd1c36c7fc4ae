Solver settings
===============

Every bench of the macro and every block bench runs ngspice with gear integration,
reltol 1e-3, a charge tolerance of 1e-16 C and no device bypass, with the maximum step
equal to the print step. The charge tolerance matters most. Its default of 1e-14 C is the
charge of 10 fF at 1 V, while the state nodes of the matcher's and the detector's latches
hold 1 to 5 fF, so with the default the truncation-error control never sees those nodes
switch. It then steps tens of ns across a latch's transition, and Newton can land in the
other state. This is how the first build's WAKE latch changed state with no input.

A decision of a bench counts only if it comes out the same at the tight settings, reltol
1e-4 at a quarter of the maximum step with the same charge tolerance and no bypass.
SAUNA_SOLVER=tight selects them in every macro bench, and ``make solver`` runs the packet
bench, with its trim search, both ways and compares its wake, false-wake count, trim code,
lock time (within 2 us) and pass table.

Comparison
----------

With the build before the rst-gated Schmitt buffer (selector cell, redrawn matcher with
its launch pulse, the reference with its ntimer branch and the new pump), run at tt
outside CI:

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - Decisions
     - Time points
     - Newton iterations a point
     - CPU (s)
   * - trim trial, code 6 (scratch deck of the trial that the trim runs, 50 ns step)
     - benches'
     - WAKE low after the preamble, high after the codes
     - 18,043
     - 4.71
     - 293
   * - same
     - tight
     - same
     - 50,656
     - 3.21
     - 532
   * - window bench, six MATCH-rise pairs (``tclsh tools/standalone.tcl tt
       benches/window.tcl``)
     - benches'
     - WAKE at 4.6, 5.0 and 5.4 chips only
     - 20,254
     - 5.43
     - 133
   * - same, with SAUNA_SOLVER=tight
     - tight
     - same
     - 58,753
     - 3.27
     - 248

With the Schmitt buffer gated by rst, the cells' sink pull-down and the slow fall of rst
(the present build), run at tt outside CI:

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - Decisions and figures
     - Time points
     - Newton iterations a point
     - CPU (s)
   * - trim trial, code 6
     - benches'
     - WAKE low after the preamble, high after the codes
     - 17,418
     - 4.65
     - 301
   * - same
     - tight
     - same
     - 50,579
     - 3.22
     - 538
   * - powerdown bench (``tclsh tools/standalone.tcl tt benches/powerdown.tcl``)
     - benches'
     - release_error_pct 4.16, off_nw 6.05
     - 16,516
     - 4.10
     - 257
   * - same, with SAUNA_SOLVER=tight
     - tight
     - release_error_pct 8.77, off_nw 6.07
     - 49,603
     - 3.12
     - 511
   * - window bench at tt, slow and fast
     - benches'
     - WAKE at 4.6, 5.0 and 5.4 chips only, at each corner
     - 20,616 for the pairs at fast
     - 5.55
     - 187 for the pairs at fast

The first Q2 lag after release moved by 39 ns between the two settings (855 and 816 ns),
while the third lag agreed within 3 ns, so the release figure carries about 5 points of
solver error, and its margin to 10 percent is not trusted beyond that. The window bench
at the tight settings (SAUNA_SOLVER=tight) gave the same six decisions at slow (code 7)
and fast (code 10), with 54,900 and 59,393 time points for the pairs at 3.2 and 3.3 Newton
iterations a point, 349 and 390 s; it drives rst itself, so the slow fall of rst does not
enter it. The trim code of ``make trim`` and the packet bench's decisions have not been
compared, because a tight trim search would cost about 2.5 CPU-hours.

The block benches of the sign-off run (benches/pd.sp, cp.sp, matcher.sp and line.sp) were
run at tt at their own settings under ``signoff sim`` and at the tight settings with
``tclsh tools/crossings.tcl tight``, both on the schematic, with the Schmitt buffer still gated by en_i:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures, benches' settings
     - Figures, tight
     - Time points, benches' and tight
     - Newton iterations a point, benches' and tight
     - CPU (s), benches' and tight
   * - pd (2 ns step)
     - flips -7.12 and 0.10 ns, one flip each way, no pulse with TE low
     - flips -7.15 and 0.08 ns, one flip each way, no pulse with TE low
     - 88,735 and 305,252
     - 2.86 and 2.45
     - 109 and 415
   * - cp (2 ns step)
     - down over up 1.029, 1.033, 1.036
     - 1.030, 1.034, 1.036
     - 17,493 and 65,149
     - 2.42 and 2.21
     - 46 and 203
   * - matcher (2 ns step)
     - passes 0, 0, 1; filter 316 ns
     - passes 0, 0, 1; filter 316 ns
     - 17,975 and 62,123
     - 2.71 and 2.37
     - 96 and 268
   * - line (5 ns step)
     - rising against falling 3.39 percent, ntrim 12.1 mV
     - 3.32 percent, 12.2 mV
     - 24,954 and 77,238
     - 3.50 and 2.83
     - 92 and 228

Every decision is the same both ways. With one flip each way in both runs and the flip in
the same 5 ns step, every edge of the detector's sweep was decided alike. CPU at the
benches' settings is ngspice's transient analysis time.

The comparisons below were made with earlier builds.

One trim trial at tt, code 6, 1.8 V and 27 C, with the detector, pump and matcher of this
build and the landed delay cell (a scratch deck of the trial that the trim runs, at a
50 ns step):

.. list-table::
   :header-rows: 1

   * - Matcher
     - Settings
     - WAKE low after the preamble, high after the codes
     - Time points
     - Newton iterations a point
     - CPU (s)
   * - redrawn
     - benches' (chgtol 1e-16)
     - yes
     - 17,299
     - 4.63
     - 657
   * - redrawn
     - tight
     - yes
     - 51,483
     - 3.22
     - 1,449
   * - first
     - benches' (chgtol 1e-16)
     - yes
     - 17,475
     - 4.55
     - 557
   * - first
     - tight
     - yes
     - 49,477
     - 3.22
     - 1,301
   * - first
     - chgtol 3e-16
     - no
     - 14,511
     - 5.64
     - 611
   * - first
     - chgtol 1e-15
     - no
     - 11,238
     - 7.25
     - 665
   * - first
     - default chgtol (1e-14)
     - no
     - 6,123
     - 10.85
     - 574
   * - first
     - chgtol 1e-16 with device bypass
     - yes
     - 17,348
     - 4.66
     - 481

With the default charge tolerance the redrawn matcher also failed the trial at codes 5, 6
and 7 (launch and WAKE rose during the preamble). The packet bench has not been compared
yet, because each of its runs costs hours of CPU.

The nine-cell line alone (landed cell, fixed vtune, an ideal 25 nA bias, 26 chips with
runs) gave the same delays within 10 ns at maximum steps of 5, 50 and 200 ns with
chgtol 1e-16 and at 5 and 50 ns with the default, so the line is not what needs the
tolerance.
