SAUNA datasheet
===============

SAUNA is a clockless wake-up receiver macro for sky130A. It locks a self-tuned delay line
of nine current-starved ramp cells to on-off keyed chips at 1 Mchip/s and raises WAKE on an
alternating preamble followed by the Barker code 11101 sent twice. This sheet gives the
figures of the present build. Every figure names the run that made it and is marked
**schematic** (transistor-level leaves with estimated wire loads), **model** or
**extracted**. No figure of this build comes from the model or from an extracted layout,
because neither exists yet.

DATASHEET_TABLES
