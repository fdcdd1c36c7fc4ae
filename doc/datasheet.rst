SAUNA datasheet
===============

SAUNA is a clockless wake-up receiver macro for sky130A. It locks a self-tuned delay line
of nine current-starved ramp cells to on-off keyed chips at 1 Mchip/s and raises WAKE on an
alternating preamble followed by the Barker code 11101 sent twice. Every figure below
names the run that made it and is marked **schematic** (transistor-level leaves with
estimated wire loads), **model** or **extracted**. No figure of this build comes from the
model or from an extracted layout, because neither exists yet.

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
     - high to listen; low powers the macro down and clears WAKE
   * - din
     - input
     - on-off keyed chips at CMOS levels
   * - trim[3:0]
     - input
     - static trim code; a lower code gives a larger cell current and a shorter delay
   * - wake
     - output
     - rises on a valid second match and holds until en falls

Trim
----

The production trim (trim/trim.tcl) runs one trial at each code at 1.8 V and 27 C with the
part's own process and picks the middle of the passing codes, the lower one on a tie. The
reference's trimmed unit current falls geometrically with the code, by 6.0 to 7.6 percent a
step, from 42.4 nA at code 0 to 15.8 nA at code 15 (tt, 27 C, 1.8 V, refseq block bench
with 440 um resistor segments, schematic; the drawn value is 455 um).

The search's pass tables in the sign-off run (packet bench, schematic) are scattered: at
tt every code passes but 11 and 14, at ss codes 0 to 2, 4 to 6, 8, 10 to 12 and 15 pass,
and at ff codes 2, 3, 5, 7, 8 and 10 to 12. The script picks code 6 at tt and ss and 7 at
ff and reports the gaps. A trial does not yet tell a centred preset from a wrong one,
which is an open item.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Preset delay
   * - tt
     - 6
     - 463 ns
   * - slow (ss, 1.62 V, 0 C)
     - 6
     - not measured (no Q2 edge answered a DIN edge within half a chip)
   * - fast (ff, 1.98 V, 70 C)
     - 7
     - 318 ns

Results of the sign-off run
---------------------------

The macro does not work yet: the loop does not lock at any corner, and the first wrong
pair of codes already raises WAKE. The figures below are those of the sign-off run on a
clean clone, all **schematic**. The README's results table lists every row with its
status, and signoff/pending gives each open row's reason.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Lock time
     - no lock
     - no lock
     - no lock
     - 80 us
   * - Q2 lag, peak to peak over the last 20 preamble chips
     - 16.8 % of a chip
     - not measured
     - 29.1 % of a chip
     - 5 %
   * - Wrong slots that end with WAKE high
     - 5 of 8
     - 7 of 8
     - 8 of 8
     - 0
   * - WAKE on the first 8-chip packet after EN
     - yes
     - yes
     - no
     - yes
   * - Slowest cell with vtune at its slow rail
     - 801 ns
     - 1143 ns
     - 594 ns
     - 909 ns

Power and latency
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Listening power (en high, DIN idle; the loop is not locked)
     - 0.178 uW
     - 0.133 uW
     - 1.28 uW
     - 0.6 uW at tt
   * - Active power on the preamble
     - 8.96 uW
     - 6.72 uW
     - 33.0 uW
     - 8 uW at tt
   * - Off power (en low)
     - 7.3 nW
     - 2.7 nW
     - 29 uW (unexplained)
     -

The wake latency, from the start of the last chip of the second code to WAKE rising, has
no meaningful value yet, because WAKE is already high from a false wake when the short
packet arrives. The plan expects it near 0.75 us.
