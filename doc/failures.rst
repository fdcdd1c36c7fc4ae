Design failures
===============

Each failure met while the blocks were designed, with its cause and the fix. Figures are
from the block benches under benches/blocks at tt, 27 C and 1.8 V, on the schematic.

Reference and sequencer
-----------------------

Reference did not start within 8 us
  The start-up kick pulled the mirror gate towards nbias and was released by nbias almost
  at once, while the large gate capacitance of L = 2 um pfets let the current grow very
  slowly. The kick now pulls the mirror gate to vss, and the mirror pfets use L = 1 um.

ntrim overshot to 0.78 V and PRESET fell after 0.7 us
  The kick was too strong and the short boost pfet sourced several uA, so the replica ramp
  emptied at once. A weak kick (L = 10 um) and a boost pfet of W = 6 um, L = 0.5 um leave a
  single overshoot of about 5 percent.

Trim fingers off their ratios, sweep not monotonic
  Narrow pfets (W under 3 um at L = 1 um) carried 2 to 5 times their share of current.
  Small fingers keep W = 2 um and use a longer L, with weights set in simulation.

Core current 9 nA instead of 25 nA
  The first 3.2 MOhm resistor assumed weak inversion, but the core runs in moderate
  inversion. The resistor is now 8 segments of 170 um.

Reference listening current over its budget
  The plan gives the reference about 60 nA. The core draws 50 nA and the ntrim branch adds
  I_t, so the reference draws 68 nA at code 7 and 82 nA at code 0. The macro's listening
  row still has margin; a 2:1 core mirror would recover the budget.

Delay cell, line and pump
-------------------------

Cell delays quantised by the time step
  With a 20 ns time step the latch flip landed on time steps, an error of up to about 20 ns,
  because a linear ramp gives the truncation control nothing to refine. Block benches of
  the cell time their edges with a 2 ns step.

Supply current rang after each edge
  Trapezoidal integration rang after every edge and spoiled the energy integrals. The
  energy benches use gear integration.

Latch balanced at mid-rail in the operating point
  The DC solution settled the latch at its metastable midpoint. Every block bench pulses
  rst for its first 100 to 200 ns.

Slow detector edge burnt 0.45 to 0.63 pJ an edge
  With the detector's pull-down simply switched off, its node crept up over about 70 ns and
  drove a crowbar of 10 to 30 uA in the latch gate. A regenerative pair on each detector
  brought the cell to 0.13 pJ an edge.

First-cut cell lost edges in the macro
  The first cell gated its ramps by the latch state and held precharged dynamic nodes. It
  passed its own alternating-chip bench, but in the whole macro, in a stream with runs
  (11101), cells passed some edges with almost no delay or lost them, at every time step
  from 50 down to 5 ns. It also had 52 transistors, which made a trim trial of the macro
  cost about 185 s of CPU. The cell was redrawn with static nodes only, ramps controlled by
  the input level alone, and fewer devices.

ntrim kicked by the cells' sink nodes
  Each cell's sink node swings between 0 and about 1 V when a ramp starts and couples into
  ntrim, which moved 26 mV in the first core bench and made the taps alternate between 511
  and 538 ns. The redrawn cell still moves ntrim by about 10 mV. A 10 x 10 um MIM on ntrim in
  every cell halved the kick, but the 4 pF it added in all made ntrim slew for 50 us after
  EN, so PRESET never fell in a trim trial; it was removed. The kick stays open.

NOR latch flipped inside one time step
  At a 50 ns step one 0.8 ns step set q1, q2 and q3 together, which a 2 ns step does not do:
  the latch holds by feedback alone just as its input edge arrives, so Newton can land in
  the other state. The cell's output is now a static selector of the two detector outputs,
  q = in ? da : !db, with rst forcing q low. It keeps the set-and-reset-by-two-ramps
  function, but no longer stores a state of its own.

Three fingers are not three units
  An nfet of W = 1.5 um with nf = 3 carries 56 nA where three separate W = 0.5 um units
  carry 75 nA, which gave d_max/d_pre = 1.63. The fixed sink is three separate units.

Keeper fights burnt about 2 pJ an edge
  A full-swing keeper of L = 4 um made each detector fight a uA-class keeper for tens of ns.
  Each keeper's current is now capped by its own ntrim unit; a shared cap made a sneak path
  of 57 uA through both keepers.

Rising and falling delays 10 percent apart
  db drives the selector and the output gate, with Miller charge, so its detector fired
  later. The db detector pfet has L = 1.5 um against 2 um for da.

Pump up step 1.55 times the down step
  Channel-length modulation in the up source and charge from its source node. The up
  source was narrowed from W = 2 um to W = 0.8 um.

Preset settling 5.3 us
  With 0.65 uA of preset drive vtune took 5.3 us to reach VPRE within 1 percent. The mirror
  and the replica were doubled to 1.19 uA, which settles in 3.5 us.

Schmitt trigger, detector and matcher
-------------------------------------

Detector timer far too fast
  The switch above the bias units shared charge with the timing node and kicked nbias up
  by 60 mV, so the pulse lasted 15 ns. The switch now sits below the units.

Unbiased long-channel timers cost too much energy
  A 100 ns pulse from an unbiased long-channel device switches tens of fF of gate charge
  every edge. The detector and matcher timers run on nbias, two units each.

Detector and matcher decisions depended on the time step
  The first detector and matcher (93 and 140 transistors) gave runt pulses of 3 to 6 ns and
  wrong decisions in the macro at a 50 ns step, because regenerative nodes could be
  stepped over. They were redrawn with 40 and 68 transistors, each pulse timed by a ramp
  that a latch terminates, and benched at 2 and 50 ns steps with the same decisions.

Writing a 1 through an nfet failed
  Written nodes stopped at 0.47 to 0.71 V against keepers of L = 1 or 2 um. Keepers are now
  L = 2 to 8 um, and the sense inverters have a low trip point.

False wake on 11101 11100 at a 50 ns step only
  A weak WAKE cell flipped within one 50 ns step when w9 rose. The WAKE and armed cells now
  hold with minimum-length nfets and L = 0.5 um pfets.

WAKE latch would not clear
  The rst pull-up reached only 0.72 V against the keeper and drew 25 uA during rst. The
  cell is now symmetric and cleared by a pull-down on its other node.

Macro
-----

Block benches ran without the kit's compatibility mode
  The kit's models expect ngspice's HSPICE compatibility (set ngbehavior=hsa), which the
  sign-off run sets and the first block benches did not. Without it res_high_po came out
  far larger and multi-finger devices carried other currents, so the reference was sized
  for I_t = 25 nA at code 7 but gave 68 nA in the sign-off run, and the cell at VPRE gave
  422 ns with d_max/d_pre = 1.71. The reference's resistor segments went from 170 to
  455 um (I_t 26.5 nA at code 7 with 440 um), and the pump's VPRE mirror from 20 to 13
  fingers (d_pre 489 and 497 ns, d_max/d_pre 1.48). Block benches are now run from a
  folder whose .spiceinit sets that mode, as tools/standalone.tcl writes for the macro.

A trim trial costs far more CPU than planned
  The plan allows 8 s of CPU for a 50 us trim trial. With the first-cut blocks (1,377
  transistors) a trial took 185 s at tt, and the leaner cell, detector and matcher (872
  transistors) brought it only to 160 to 195 s, because the solver needs about 11 Newton
  iterations per time point through the cells' detector and keeper nodes. Device bypass and
  a relative tolerance of 3e-3 take about 30 percent off. The remaining cost is why the
  trials of a bench run four at a time and why the open-loop row, which needs a trim search
  for each of its 32 mismatch samples, is not run in the sign-off run.

The trial does not discriminate the trim codes
  In the sign-off run the trial passes at every code but 11 and 14 at tt, and at eleven and
  eight scattered codes at ss and ff, where the plan expects a passing run a few codes wide
  around the code that sets the preset delay nearest 500 ns. With the taps and the timer
  chain scaled alike, a line far from 500 ns still finds two matches the right number of
  cell delays apart in 8 preamble chips and the codes. The trim still picks the middle of
  the passing codes; the cause is open.

The loop does not lock
  In the sign-off run Q2's lag never stays within 5 percent of a chip for 20 edges of the
  110-chip preamble, at any corner; at tt it spans 16.8 percent of a chip over the last 20
  preamble chips. The matcher then sees wrong taps, so the first wrong pair already raises
  WAKE. The cause is open: candidates are the detector's decision against Q2 edges that
  move by up to 4 percent with the data pattern (the ntrim kick), the step per edge with
  the redrawn cell, and the trim that leaves the preset far from 500 ns.

A latched WAKE counted as a wake on the packet
  WAKE holds until en falls, so a false wake on an early wrong pair made the packet bench
  read WAKE high at the end of the short packet and report it as a wake. The bench now
  counts a wake only if WAKE is low when the packet starts and high when en falls.

ntrim drifts after start-up
  At code 0 the unit current through ntrim overshoots to 62 nA 3 us after EN, falls to within
  about 2 percent by 20 us, and then creeps up by about 1 percent in 30 us while the line is
  idle. The refstart bench takes the final value at 90 to 100 us so that the creep is inside
  its window; its cause (the reference's boost latch or leakage on the ntrim line) is open.

Repairs of the first landing
----------------------------

Figures in this section are from block benches under benches/blocks and from trim trials
of the whole macro at tt, code 6, 27 C and 1.8 V, all on the schematic.

Latches flipped within one time step (the solver's charge tolerance)
  The matcher's and the detector's latches changed state within one time step with no
  input, and how often depended on the solver. The cause is ngspice's default charge
  tolerance of 1e-14 C, the charge of 10 fF at 1 V. The state nodes of these latches hold
  1 to 5 fF, so the truncation-error control never saw them switch and took steps of tens
  of ns straight across their transitions, where Newton can land in the other state. A
  trim trial of the macro with the repaired detector, pump and matcher failed at codes 5,
  6 and 7 with the default tolerance (launch and WAKE rose during the preamble). With the
  first matcher the trial at code 6 failed at 1e-14, 1e-15 and 3e-16 C. At 1e-16 C it
  passed at code 6 under the benches' settings and under reltol 1e-4 at a quarter of the
  step, with either matcher. Every bench now sets
  chgtol=1e-16. Device bypass saves only 14 percent once the tolerance is right and is off.

Floating stack nodes in the first matcher
  Run alone with its taps driven from a 60-chip preamble, the first matcher left the WAKE
  set stack (wk1), the launch gate's pfet stack (l1) and the filter's timing stack (u2)
  without a DC path all the time, and the decode stack 50 to 92 percent of the time; l1
  jumped from 0.29 to 1.59 V within one 0.5 ns step when the arm latch flipped. The new
  matcher clamps every stack midpoint and holds state in NOR and transmission-gate
  latches that rst clears.

Matcher races found on the way
  The latches reopened on the fall of the filtered MATCH while the restart and set gates
  were still enabled by it, which pulsed wrst and set WAKE with the window open for pairs
  4.0 and 4.4 chips apart. Those gates now take NAND(MATCH, filtered MATCH), which rises as
  soon as MATCH falls. A first launch could arm a restart, because launch rose two gate
  delays after the filter and the arm latch closed after one; launch is now taken from the
  filter output through two inverters. A minimum-length detector pfet made the filter
  longer than 350 ns at ss; an L = 1 um pfet gives 207 to 303 ns from ff to ss.

Detector decision moved with the edge direction
  The first detector sampled Q2 through a weak latch and flipped 16.5 ns early after rising
  DI edges and 83.6 ns early after falling ones. The new detector holds DI's level in a
  latch, flags an edge by an XOR against it, and samples Q2 in a transmission-gate latch
  that closes on the flag, so both directions meet the same gate. It flips 7.0 ns early
  after rising and 0.15 ns late after falling edges. Two faults met on the way: a pass
  gate driven straight from the Schmitt output let the held level flip within a 1 ns
  step, and XOR muxes loading the latch nodes shorted them during an edge. Block inputs now
  drive gates only and the latch outputs are buffered.

Pump steps unequal
  Switching the pump at its sources swung them by 0.55 V, which coupled into nbias and
  stretched the down pulses to 150 ns against 96 ns up. The sources now run from bias
  diodes of their own while te is high and are steered at the drain, between vtune and a
  follower one gate below it, so the switch nodes no longer share charge with vtune (that
  had made the down step grow by 40 percent from 0.4 to 0.9 V). Minimum-length logic
  pfets leaked about 20 nA each at ff and 70 C, so the logic uses L = 0.5 um. With the
  charge tolerance at 1e-16 C the down step is 0.92 to 1.00 times the up step at tt and
  0.94 to 1.06 times at ss over vtune 0.4 to 0.9 V, but only 0.88 to 0.93 times at ff.

Stored RS latch in the delay cell
  A 39-transistor cell with a cross-coupled NOR latch, set and reset by starved detectors
  that snap their own ramps, kept rising and falling delays within 1 percent alone, but in
  a nine-cell line at a fixed vtune it passed edges with no delay at every maximum step
  from 50 down to 5 ns and at reltol 1e-4, and moved ntrim by 24 mV peak to peak without a
  cascode. The landed cell, a static selector of its two detectors, gave the same delays
  within 10 ns at maximum steps of 5, 50 and 200 ns in the same line and stays in the
  macro; the stored latch is open.

A robust trial costs about 560 s of CPU
  With the charge tolerance at 1e-16 C a trim trial of the macro takes about 17,000 time
  points at 4.6 Newton iterations a point, 560 s at tt with the first matcher and 660 s
  with the new one, against a budget of 10 s. The timer chain takes half of it (266 s with
  the chain replaced by resistors). The packet bench, a trim search of 16 trials and a
  352 us run, then needs about 5 CPU-hours a corner, which does not fit the sign-off run.

Reference start-up at code 15 took 22.6 us
  The bias itself was within 2 percent 9 to 12 us after EN. The VPRE replica then switched
  its ntrim mirror off at the source when PRESET fell, and the drain swing and channel
  charge moved ntrim's unit current by +7 and -12 percent, which took several us to
  recover at 15 nA. The mirror gate is now disconnected from ntrim by a minimum switch
  with a same-size dummy on ntrim that takes back its charge, both driven by starved edges
  of about 50 ns, and the gate clamp closes only after the switch has opened. Start-up at
  code 15 is 11.8 us at tt (refstart outside CI, schematic).

Pump down step fell to 0.88 of the up step at ff
  Up and down came from separate sources, and the up source's drain moved between idle
  and pulse. One nfet unit now carries both directions: down takes it directly and up
  through a 1:1 pfet mirror that the same unit keeps biased while idle, and both steer
  through saturated switch pairs whose gates swing between a rail and a bias level, so
  the unit's drain does not move. Down over up is 1.01 to 1.06 at tt, ss and ff over
  vtune 0.4 to 0.9 V (line_cp block benches, schematic).

Timer bias branch raised the reference's current
  The timer's own trimmed branch (ntimer, equal to ntrim within 0.08 percent at every
  code) raised the reference's listening current to 119, 90 and 71 nA at codes 0, 7 and
  15 at tt, against the plan's 60 nA. The extra gate load also slows the core's settling,
  so at tt code 0 and at ff ntrim is still 8 to 45 percent high when PRESET falls, because
  the sequencer's release ramp runs on the overshooting bias. At the slow corner, which the
  budget names, it is within 1.8 percent.

Matcher restart raced the window capture
  After the second MATCH rise the first matcher dropped launch for about 2 ns instead of
  pulsing wrst, so the chain ran on and WAKE was set when MATCH fell with the window open
  (WAKE for rises 4.0 and 5.6 chips apart). The window bench also timed the chain 2 us
  after EN while the reference was still settling, which read the window about 0.26 chip
  late for any matcher; it now starts its search and its pairs at 8 us. The redrawn
  matcher sends a launch pulse of about two chips timed by its own MIM ramp, so no restart
  is needed, because MATCH rises are at least four chips apart. Its latch keepers are
  limited to one nbias unit, after intermediate versions were solved into the wrong state
  within one time step at the benches' settings.

Second stored RS-latch cell flipped in the macro
  A 38-transistor cell, a NOR latch set and reset by its two ramps' detectors with each
  ramp gated off once it has flipped the latch, and rst holding both ramps at rest, met
  its block benches at tt: rising and falling delays 502 and 504 ns, half the energy per
  edge, 1.35 nA with EN low and DIN toggling, and no wrong edge in 466 tap edges of the
  core bench. Its latch devices are L = 0.6 um and its ramp switches L = 2 um, because
  with minimum sizes the nine-cell line already passed edges with no delay at the
  benches' settings. In a trim trial of the macro at code 6 the first tap edge after the
  30 us idle, and after runs of equal chips, still came with no delay at maximum steps of
  50 and 20 ns, and WAKE stayed low, while reltol 1e-4 at 12.5 ns gave a clean line and a
  wake. At 10 ns the line was clean, but the second MATCH rise came 5.35 chips after the
  first against 4.92 at the tight settings, and WAKE stayed low. The input edge swings
  the ramp gate, whose devices are gated by q, and that couples into the slow latch node,
  which a large time step then resolves in the wrong state. The selector cell stays in
  the macro. The latch needs its gating taken from a buffered copy of q, or a faster
  latch, before it is tried again.

A long timer cell needs its input held for its whole delay
  Timers of fewer, longer replica cells were tried with the RS-latch cell (one cell of
  nine delays, then three cells of three delays and two line cells) and with the
  selector cell (three cells of three delays and two line cells). A delay cell passes a
  pulse only when its high and low times both exceed its delay, so a cell of nine delays
  drops the matcher's launch pulse of about two chips, and a cell of 2.25 chips merges two
  pulses four chips apart. Cells of 1.5 chips passed both pulses, but the second pulse
  reached w9 0.12 chip (RS-latch cell) and 0.28 chip (selector cell) later than the first
  (line_window block bench at tt), and with the selector cell the window bench woke at
  4.4 and 5.6 chips. The timer stays eleven line cells, now on the ntimer branch.

Threshold-referenced preset moved the ratio d_max/d_pre
  The reference was given a replica of the detector pfet biased at one ntrim unit, whose
  source-gate voltage sits across a trimmed res_high_po string of 2.0 to 5.5 MOhm in a
  loop, and the VPRE replica was fed 4/3 of that current minus ten ntrim units, so a cell
  at VPRE carries 0.4 times the string current. The preset then held 494 to 529 ns over 0
  to 70 C and 1.62 to 1.98 V at tt, ss and ff (line_preset block bench, schematic), against
  412 to 559 ns at tt before. But d_pre now follows C R, which spreads about 25 percent
  over the process corners and is trimmed out, while d_max keeps the beta multiplier's
  law, so at the centring code d_max/d_pre came out 1.51 at tt, 1.27 at ss and 1.78 at
  ff against 1.39 to 1.54, d_max reached 544 ns at ss and 961 ns at ff, and the centring
  codes at ss (2) and ff (13) lay too near the ends of the range. The change did not
  land. Taking the line's fixed current from the same string would keep the ratio, but
  it drops the PTAT fixed part that the plan asks for, so the choice is left open.

Ramps crawled after EN fell with DIN active
  The selector cell's rst only forced q low. When EN fell with DIN toggling, the ramp that
  the input had selected kept discharging on a collapsing ntrim and vtune, so its detector
  sat near mid-rail (29 uW at ff in the first landing's review). rst now also turns on a
  minimum nfet from each cell's sink node to vss, so the selected ramp empties within
  nanoseconds, and the Schmitt buffer is gated by rst instead of en_i, so DI stays low
  while PRESET is high and after EN falls and every cell rests with its input low. Power
  with EN low is 6.1 nW at tt (powerdown bench, schematic). A line released by rst starts
  from rest, and its first edge comes a cell delay after the first DI edge.

Leakage with EN low at the fast corner
  With every node at a rail after EN falls, the macro draws 542 nW at ff, 70 C and
  1.98 V (powerdown bench), against 50 nW. A deck with a supply for each block gave seq
  58 nA, matcher 78 nA, window 49 nA, Schmitt 48 nA and core 40 nA, the off-state leakage
  of minimum-length logic devices, the widest of them (W = 1.68 and 2 um drivers in the
  Schmitt and sequencer) the worst. No fix is in yet. A long-channel supply switch for
  the logic, or long-channel off devices in each leaf, is needed.

A floor ramp on nbias did not hold PRESET for the bias
  PRESET falls before ntrim has settled at low codes, because the sequencer's ramp runs
  on the overshooting trimmed bias. A second ramp, one nbias unit on a 15 um square MIM,
  was put in series with the release detector, so that PRESET fell only when both ramps
  had tripped (refstart outside CI, schematic). At tt the unit current was then within
  1.4 percent at release at codes 0 and 15, against +21 percent before. But the untrimmed
  ramp took 11.5 us at tt, 18.1 us at slow and 5.6 us at fast, so at fast, where the bias
  settles slowest against its current, ntrim was still 6.6 and 8.2 percent high. (The
  same run also showed the start-up time at slow rising to 24 us, which came from the
  cells' new sink pull-down, see the next entry.) The change did not land (attempt 1 of
  bias_at_release).

Threshold-referenced preset, second version, released the line off VPRE
  The reference got a copy of the detector pfet at a quarter of a trimmed unit across an
  18 MOhm res_high_po string, its core device went to L = 0.4 um so that the core's own
  process drift cancels, and VPRE was fed 6 units of the string's current minus 4 units
  of ntrim. On the preset bench d_pre held 465 to 545 ns over temperature and supply at
  tt, ss and ff with d_max/d_pre 1.40 to 1.45 (preset document). But the string needs
  about 10 us to settle from a cold start, so PRESET fell with vtune at 0.30 V instead of
  about 0.54 V at codes 0 and 7 (refseq at tt and ss), which starts the loop near d_max,
  outside the capture window. The reference's listening current also rose by 73 to 97 nA.
  The change did not land (attempt 2 of preset_temperature).

Sink pull-down kicked ntrim when rst fell
  With the cells' sink pull-down switched by rst, the start-up time at slow rose from 11.3
  to 24.1 us in the sign-off run's refstart, because the probe on ntrim left its 2 percent
  band for about a nanosecond just after PRESET fell at code 15. The pull-down's channel
  charge pulled every sink node to about -4.7 mV when rst fell in 1 ns, and the sink
  devices' gate charge carried that onto ntrim. rst now falls through two long-channel
  nfets (W = 0.42 um, L = 2 um) in about 14 ns while it still rises in about a nanosecond,
  so the pull-down turns off slowly and returns its charge to vss. The sink nodes then dip
  by 1.5 mV and the start-up time at slow is 11.3 us again (refstart outside CI).

Window bench timed the chain at a code that could not reach 4.5 chips
  At fast the chain at code 7 was faster than 4.5 chips even with vtune at vss, and at
  slow it did not reach w9 within its run at low vtune. The search ran out of steps and the
  bench tested its pairs anyway. The bench now moves the code until the vtune range holds a
  500 ns cell (code 10 at fast), keeps the closest vtune of its search, and fails if that
  vtune leaves w9 more than 0.02 chip from 4.5 chips.

Glitch filter too long at slow
  The matcher bench of the sign-off run rejects a 350 ns MATCH pulse at slow, where the
  filter takes 463 ns (316 ns at tt, 210 ns at fast). The filter's ramp runs on the
  untrimmed nbias, whose current follows the resistor and the capacitor follows the MIM
  corner, so the delay spreads 2.3 to 1 over the corners and crossings, as wide as the
  150 to 350 ns window allows. No fix is in yet; the ramp needs a current that follows
  the trimmed cell delay.

Rising and falling delays 13 percent apart at fast
  The line bench of the sign-off run at code 6 gives 3.5 percent at tt, 0.9 percent at slow
  and 13.0 percent at fast, the falling edge the slower, and the gap grows as the cells get
  faster. The two detectors were balanced at tt by the length of the db detector's pfet.
  The cause of the growth is not traced yet, so there is no fix. In the tt waveform ntrim
  stays more than 1 mV from its median for 15 of the 24 us that the bench measures, and
  cell 1's lag drifts from 472 to 492 ns over the first ten chips, so part of the figure
  comes from the ntrim kick rather than from the two detectors.

Launch oscillated when MATCH was high as its pulse ended
  In the matcher bench at tt, MATCH pulses 2 chips apart left the filtered MATCH of the
  second pulse high when the launch pulse of the first ended, and launch then swung rail
  to rail about every 50 ns until MATCH fell. The bench's rows do not see it, and in the
  macro MATCH rises are at least four chips apart and MATCH lasts at most a chip, so the
  state is not reached there. The launch pulse needs a guard that holds it low until the
  filtered MATCH falls; no fix is in yet.

Whole macro at the corners
--------------------------

These failures were seen in runs of the whole macro with its estimated wire loads outside
the sign-off run, on the schematic, at the code that the trim rule picks on each corner's
process at 1.8 V and 27 C. None of them is fixed yet.

The loop does not move vtune at slow
  At ss, 0 C and 1.62 V PRESET falls with Q2 lagging DIN by well over a chip, yet vtune
  stays at its preset through the whole preamble, so the loop never locks and WAKE does
  not rise. The detector and pump benches of the sign-off run meet their rows at slow,
  each on its own bias, so the fault lies in how the blocks act together in the macro. It
  is not traced yet.

WAKE misses the timer's window at fast
  At ff, 70 C and 1.98 V the loop locks, but with vtune at its locked value a timer cell
  is faster than a line cell, so the window closes before the second code's MATCH rise and
  WAKE does not rise. A rerun at reltol 1e-4 with a quarter of the step gave the same
  window and launch edges and no WAKE, so the solver is not the cause. Why the two cells
  differ at the same vtune is not traced. The window bench did not see it, because it sets
  the timer's own vtune for a 500 ns cell instead of taking the vtune at which the line
  locks.

Open-loop error beyond its limit under mismatch
  With vtune held at each sample's own locked value, several of the 16 fixed-seed mismatch
  samples give Q9 minus 4.5 times Q2 beyond 250 ns at tt and at slow, while the circuit
  without mismatch stays within it. Which devices carry the error is not traced.

The reference stays off when en is high while vdd ramps
  The reference's start-up acts only on a rising edge of en: en low charges the kick node,
  and en rising lets it pull the mirror gate down. With en high during the supply ramp the
  reference stays near zero current, the line never runs or PRESET never falls, and WAKE
  cannot rise until en is taken low and high again. With en low during the ramp and raised
  after it the macro starts and wakes at tt. The pin descriptions require en to be low
  while vdd ramps up. A start-up that acts whenever the core carries no current would
  remove that condition.
