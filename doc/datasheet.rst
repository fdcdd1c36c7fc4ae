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

TRIM_TABLES

Results of the sign-off run
---------------------------

RESULTS

POWER_LATENCY

The lock plot below (doc/lock_tt.png, drawn by tools/plot_lock.py from the packet run at
tt of the sign-off run, schematic) shows Q2's lag error per DIN edge after PRESET falls,
with the 5 percent lock band, and WAKE.

.. image:: lock_tt.png
