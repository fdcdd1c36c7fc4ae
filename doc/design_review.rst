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
       window at tt, slow and fast, own rows). The bench sets the timer's own vtune, so
       the macro's miss at fast is not seen there (P1). Its mismatch runs are pending.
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
     - The WAKE latch captures the window on the MATCH rise. Each MATCH rise launches a
       pulse of about two chips down the chain, so no restart is needed, because MATCH
       rises are at least four chips apart.
     - The window bench's 5.0-chip pair at tt, slow and fast.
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

Review of the first landing
---------------------------

The first build was reviewed as netlists and waveforms. Its findings L0 to L12 and what
covers each of them in the present build follow. Rows marked pending are open items of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L0
     - The matcher's latches change state with no input, and how often depends on the
       solver settings.
     - serious
     - The cause is the default charge tolerance (1e-14 C), which hides the 1 to 5 fF
       state nodes from the truncation-error control. Every bench sets chgtol=1e-16,
       gear, reltol 1e-3 and no device bypass; the floating stack nodes of the first
       matcher are gone in the new one.
     - The trim trial at code 6 at the benches' settings and at reltol 1e-4 at a quarter
       step (solver comparison in the solver document); ``make solver`` for the packet
       bench, which is pending (``solver_packet``).
   * - L1
     - The detector's decision depends on the edge direction.
     - serious
     - Q2 is sampled by a transmission-gate latch that closes on an edge flag common to
       both directions; flip points -7.0 and +0.15 ns.
     - pd bench of the sign-off run at tt, slow and fast (``pd_flip_rise``,
       ``pd_flip_fall``, ``pd_flips_rise``, ``pd_flips_fall``, ``pd_te_low``) and the
       crossings run.
   * - L2
     - The pump's down step is 1.6 times its up step.
     - serious
     - One nfet unit carries both directions (up through a 1:1 pfet mirror that it keeps
       biased), steered by saturated switch pairs so the unit's drain does not move;
       down over up 1.01 to 1.06 at tt, ss and ff over vtune 0.4 to 0.9 V.
     - cp bench of the sign-off run at tt, slow and fast (``cp_balance_0p4``,
       ``cp_balance_0p65``, ``cp_balance_0p9``) and the crossings run.
   * - L3
     - Rising and falling delays differ by 3 to 5 percent and ntrim is kicked by 8 mV.
     - serious
     - The timer has a trimmed bias branch of its own (ntimer). A stored RS-latch cell
       was built a second time and met its block benches (delays within 0.3 percent),
       but in the macro its latches flipped with their input at the benches' step, so
       the selector cell stays (failures document).
     - line bench of the sign-off run at tt, slow and fast (``line_rise_fall``,
       ``line_ntrim_kick``), both pending with 3.5 percent and 11.8 mV at tt (schematic);
       pending (``cell_latch``).
   * - L4
     - The glitch filter is timed by parasitics.
     - serious
     - A MIM ramp on two nbias units, reset by MATCH falling; 316 ns at tt, 210 ns at
       fast and 463 ns at slow, so a 350 ns pulse is not passed at slow.
     - matcher bench of the sign-off run at tt, slow and fast (``matcher_reject_50``,
       ``matcher_reject_150``, ``matcher_pass_350``, the last pending).
   * - L5
     - The capture latch has no reset and WAKE is written against a keeper.
     - serious
     - rst clears every state node; WAKE is set by a pulse through a path that owns the
       node.
     - benches/blocks/logic_matcher.sp (preamble alone, wrong pairs, hold through 50 us
       of data, clear by rst).
   * - L6
     - The preset moves by 16 percent each way over temperature.
     - serious
     - Not fixed. A threshold-referenced preset was built twice (preset document); the
       second met the preset budget on its bench at tt, ss and ff but released PRESET
       before its bias string had settled, so neither landed. The macro gives 570 ns at
       0 C and 408 ns at 70 C at tt and code 6.
     - benches/blocks/line_preset.sp; pending (``preset_temperature``).
   * - L7
     - After EN falls with DIN active, ramps crawl and the macro draws 29 uW at ff.
     - serious
     - rst turns on a minimum nfet from each cell's sink node to vss, and the Schmitt
       buffer is gated by rst, so every cell rests with its input low and its selected ramp
       empty. Off power is 6.1 nW at tt and 1.9 nW at slow. At fast it is 542 nW of
       leakage with every node at a rail, against the project's 50 nW.
     - powerdown bench at every corner (``off_power``); pending (``sauna:spec:off_power``).
   * - L8
     - rst releases the line with ramps already running.
     - medium
     - rst holds DI low through the Schmitt buffer and empties the ramps, and falls in
       about 14 ns, about 12 ns after PRESET, so the line starts from rest. The first Q2
       lag after release is within 4.2 percent of the next of its direction at tt and
       2.4 percent at slow, but 17.6 percent short at fast, where PRESET falls before ntrim
       has settled.
     - powerdown bench at every corner (``release_error``); pending
       (``sauna:spec:release_error``, ``bias_at_release``).
   * - L9
     - The reference's start-up figure was trapezoidal ringing of the probe.
     - medium
     - Every bench integrates with gear.
     - refstart at codes 0 and 15 at every corner (``ref_startup``).
   * - L10
     - A trim trial costs 110 to 270 s of CPU.
     - serious
     - Not met: with the charge tolerance that resolves the latches a trial costs about
       290 s at tt. A stored-latch cell and a shorter timer that cut it to about 90 s did
       not work in the macro.
     - Pending (``cpu``); the packet, rates, hold and open-loop benches are out of the
       sign-off run.
   * - L11
     - The trim trial passes at 14 of 16 codes.
     - medium
     - The trial also reads WAKE low at the end of its preamble. ``make trim`` at tt now
       passes codes 5 to 8 only and picks code 6 (outside CI, schematic).
     - ``make trim`` at tt; the trim at slow and fast waits for the packet bench
       (``cpu``).
   * - L12
     - The leaves read like netlists.
     - minor
     - pd, cp, matcher, seq and vpre are drawn with wires; ref, schmitt and delay_cell
       are not redrawn yet.
     - Reading the leaves; pending (``schematics``).

Runs of the present build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The macro does not wake at slow, where vtune stays at its preset after PRESET falls,
       nor at fast, where the timer's window closes before the second code's match.
     - serious
     - Not fixed, causes not traced.
     - Pending (``sauna:spec:wake``).
