Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the
plan. Each finding below was worked as a concrete failing case and the plan was changed.
A second review of the plan and the specification added the cases R1 to R4. The last
column names the bench, test or pending row that covers each finding in the present
build. Rows marked pending are open items of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A trim DAC linear in current centres the passing codes at their harmonic mean; at
       ss the run is cut off at code 15 and the preset lands above 2T/3 after 0 C and
       1.62 V, so the loop never tunes at 1.1 Mchip/s.
     - serious
     - Geometric trim steps, centring code well inside the range, a short trim trial of
       8 preamble chips after a fixed wait, so only presets near T/2 pass.
     - ``make trim`` prints the pass table at tt; packet prints ``trim_code`` and
       ``preset_ns`` at every corner. Rates at slow and the crossing of slow process,
       1.62 V and 0 C are pending.
   * - 2
     - A shared starving-bias node fed by tens of nA settles 16 to 40 us after the
       reference and lags every Vtune step, so lock at slow and dither at fast fail.
     - serious
     - Vtune drives the variable device of each cell directly; the fixed part comes from
       the static ntrim line, and PRESET is released by a replica ramp on ntrim.
     - refstart at codes 0 and 15 at every corner; packet ``lock_us`` and ``dither_pct``
       at every corner.
   * - 3
     - Q2 edges during PRESET could already meet the 5 percent criterion, so the lock
       time measured the preset's luck.
     - serious
     - The line, detector and matcher are held while PRESET is high; lock counts only Q2
       edges after release; the packet preamble is 110 chips from EN.
     - Test ``lock-2`` of tests/measure.test (locked Q2 edges before release are not
       counted); packet runs its preamble from EN. The run with VPRE moved by 2 percent
       is pending.
   * - 4
     - A one-ramp window timer carries one copy of the parasitics and latch latency, so
       the window opens at 4.15 and closes at 5.06 chips.
     - serious
     - The timer is a chain of eleven replica delay cells on the same ntrim and vtune;
       the window is open between the ninth and eleventh outputs.
     - The window bench (MATCH-rise pairs 4.0 to 5.6 chips apart through matcher and
       window at tt, own rows). Its corner and mismatch runs are pending.
   * - 5
     - Trim searches dominate CPU time and may push CI past its limit.
     - serious
     - Trials of about 50 us with 30 us idle that save only WAKE; CPU time measured on
       the first complete build. The finding held: a trial costs 20 to 35 times the
       planned 8 s, so the rates, hold and open-loop benches are not in the sign-off run.
     - The CPU figures in the README; the whole sign-off run time in CI's log; the
       pending rows of lock_900k, lock_1100k, hold_drift and open_loop_error.
   * - 6
     - The second MATCH rise both restarts the timer and is tested against it, so the
       reset can win at the fast corner.
     - minor
     - The WAKE latch captures the window on the MATCH rise; a delayed copy of the edge
       clears and restarts the chain.
     - The window bench's 5.0-chip pair at tt; fast and slow are pending.
   * - 7
     - WAKE rises before the end of the second code, so a latency taken from the code's
       end is negative.
     - minor
     - wake_latency_us runs from the start of the last chip.
     - Tests ``latency-1`` to ``latency-3`` of tests/measure.test.
   * - 8
     - max_cell_ns taken after EN falls has no edge, and one chip after forcing Vtune
       reads low while the bias settles.
     - minor
     - A separate run with EN high and vtune forced from the start, timed after 20 us on
       both edges of every cell.
     - packet's slow-rail run (``max_cell_ns``) with ``preset_ns``; the comparison of
       forcing after 1 us against 20 us at slow is pending.
   * - 9
     - Fixed slow-end limits of 650 to 850 ns cannot both hold over a 420 to 560 ns
       preset band.
     - minor
     - The slow end is the ratio d_max/d_pre, between 1.39 and 1.54.
     - packet prints ``max_cell_ns`` and ``preset_ns`` at every corner.
   * - R1
     - WAKE is tested only on a locked loop. A first packet with a short preamble after a
       listening window can miss the timer window while the loop is still acquiring.
     - serious
     - The minimum preamble length is to be stated in the pin description from
       worst-corner acquisition, and WAKE measured on the first packet after EN with DIN
       idle.
     - packet's ``first_wake`` run (own row ``first_packet_wake``). The minimum
       preamble length is pending until the corners are closed.
   * - R2
     - After a long idle, hold leakage moves the delay out of the capture window and the
       receiver stays deaf until EN is cycled.
     - serious
     - The longest time EN may stay high without a preamble is to be derived from
       worst-corner leakage and the capture window, and stated in the pin description.
     - Pending: the hold bench (``drift_pct`` over 1 ms at fast) is built but not in the
       sign-off run, and the derived limit is not stated yet.
   * - R3
     - A late Q9 delays the first match but not the second, eating the timer window's
       half-chip margin together with replica error and dither.
     - serious
     - Q9 lateness, clear time, dither and replica error are to be budgeted together,
       with 11101 11101 and 11101 1 11101 run on the 16 mismatch samples.
     - Pending (mismatch runs of the whole macro are not built yet).
   * - R4
     - With code 0 the slowest, the lower-code tie rule can leave the preset almost a full
       step slow, which the preset budget counted as zero.
     - minor
     - Lower codes give the shorter delay, so a tie falls on the fast side; the trim
       quantisation budget is +4 to -8 percent.
     - refseq block bench (unit current against code); tests ``tie-1`` to ``tie-4`` of
       tests/trim.test.
