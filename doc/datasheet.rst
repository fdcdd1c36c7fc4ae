SAUNA datasheet
===============

SAUNA is a clockless wake-up receiver macro for sky130A. It locks a self-tuned delay line
of nine current-starved ramp cells to on-off keyed chips at 1 Mchip/s and raises WAKE on an
alternating preamble followed by the Barker code 11101 sent twice. Every figure below
names the run that made it and is marked **schematic** (transistor-level leaves with
estimated wire loads), **model** or **extracted**. No figure of this build comes from the
model or from an extracted layout, because neither exists yet.

The macro is not signed off. In runs of the whole macro with the packet outside the
sign-off run (schematic), it wakes at tt but not at slow or at fast. At slow the loop does
not move vtune after PRESET falls, so it never locks and WAKE does not rise. At fast the
loop locks, but the timer's window closes before the second code's match. Neither cause is
traced yet. Under mismatch the open-loop error exceeds its limit at tt and at slow. The
packet, rates, hold and open-loop benches are not in the sign-off run, because a trim
trial of the macro still costs minutes of CPU, so the lock time, wake, rejection, dither,
power and latency figures have no value from this build. The figures that the first
landing's packet runs gave are withdrawn: they came from solver settings under which the
matcher's latches changed state with no input.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Chip rate on din
     - 0.9 to 1.1 Mchip/s (lock), 1 Mchip/s nominal
   * - Sign-off corners
     - tt 1.8 V 27 C; ss 1.62 V 0 C with high resistors and capacitors; ff 1.98 V 70 C
       with low resistors and capacitors

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - en
     - input
     - high to listen; low powers the macro down and clears WAKE. en must be low while vdd
       ramps up and rise once vdd is within its range, because the reference starts on the
       rising edge of en
   * - din
     - input
     - on-off keyed chips at CMOS levels
   * - trim[3:0]
     - input
     - static trim code; a lower code gives a larger cell current and a shorter delay
   * - wake
     - output
     - rises on a valid second match and holds until en falls

A packet is an alternating preamble that starts with 1 and ends with 0, followed by
11101 11101, first chip first. The minimum preamble length and the longest time en may
stay high without a packet are not stated yet, because both follow from the corner runs.

Operation
---------

When en rises the reference starts and the sequencer raises PRESET, which holds vtune on
VPRE and keeps the line, the detector and the matcher at rest. PRESET falls when a replica
ramp on the trimmed bias crosses its threshold. The loop then acquires on the preamble:
at each DIN edge that follows an edge one chip earlier the detector samples Q2 and the
pump steps vtune by one charge packet. A MATCH rise launches the timer chain, and WAKE is
set by a later MATCH rise that finds the window between 4.5 and 5.5 chips open.

Trim
----

The production trim (trim/trim.tcl) runs one trial at each code at 1.8 V and 27 C with the
part's own process and picks the middle of the passing codes, the lower one on a tie.
The trial enables the macro with DIN idle, waits 30 us, sends 8 preamble chips and the two
codes, and passes a code when WAKE is low at the end of the preamble and high 2 chips after
the codes. The reference's trimmed unit current falls geometrically with the code
(refseq_codes block bench, tt, schematic).

`make trim` at tt passes codes 5 to 8 and picks code 6 (schematic, outside CI). The trim
has not been run at ss or ff with this build, because a search of 16 trials costs about
86 CPU-minutes.

Results
-------

The sign-off run judges the reference start-up, the timer window, release and power-down,
and block benches of the detector, pump, matcher and line at tt, slow and fast. Its
figures are in the README's table of results, each with the run that made it, all from the
schematic. In that run the detector flips within -8.1 to +1.1 ns of zero skew after both
DI edges, the pump's down step is 1.01 to 1.05 times its up step, and power with EN low is
6.1 nW at tt, 1.9 nW at slow and 542 nW at fast, where leakage of minimum-length devices
dominates. The preset testbench (benches/blocks/line_preset.sp, outside CI) gives at tt and
code 6 a preset of 492 ns at 27 C, 570 ns at 0 C and 408 ns at 70 C, with d_max/d_pre
1.49, and the reference draws 119, 90 and 71 nA at codes 0, 7 and 15.
