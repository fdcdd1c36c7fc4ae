# SAUNA

SAUNA is a clockless wake-up receiver macro for a SKY130 microcontroller, on sky130A. It
listens to on-off keyed chips at 1 Mchip/s on DIN and raises WAKE on an alternating
preamble followed by the Barker code 11101 sent twice. There is no clock. A Schmitt
buffer feeds nine current-starved delay cells, each tuned to half a chip, so the odd taps
hold the last five chips sampled mid-chip. Each cell delays both edges by a ramp on a MIM
capacitor, one ramp for the rising and one for the falling edge. A bang-bang phase
detector compares each DIN edge with the second tap and steps Vtune, the voltage on a 4 pF
MIM hold capacitor, through a charge pump, so the line tunes itself to the chip rate. A
beta-multiplier reference on res_high_po with a 4-bit trim sets the fixed part of every
cell's current, and a transistor-level matcher with a timer chain of eleven replica cells
decides WAKE.

## Block diagram

```
          en ──► seq ──► en_i, preset, rst
   trim[3:0] ──► ref ──► nbias, ntrim (to every cell, the pump and the sequencer)

  din ──► schmitt ──di──► core: 9 delay cells and the 4 pF hold capacitor ──► q1 … q9
                    │                   ▲ vtune
                    ▼                   │
                    pd ──── up, dn ───► cp ◄── preset (holds vtune on VPRE)
                    ▲ te, q2
  q1 q3 q5 q7 q9 ──► matcher ───────────────────────────────────────────► wake
                    │ launch, wrst     ▲ w9, w11
                    ▼                  │
                    window: 11 replica delay cells
```

## Results

This first build is not functional yet. Every block exists on transistors and the whole
macro simulates at the three sign-off corners, but the loop does not lock: Q2's lag never
stays within 5 percent of a chip, so the matcher sees wrong taps, the first wrong pair
already raises WAKE. At tt WAKE was low again when the short packet started and rose on it, which points at a WAKE latch that does not hold; at slow and fast the packet met a WAKE that was already high. The table
gives the figures of the sign-off run on a clean clone (`make test`, signoff run of
2026-12-21); every figure is from the **schematic** (transistor-level leaves with estimated
wire loads), none from the model or an extracted layout. A dash is a figure the run did
not produce. Rows that fail stand on the pending list with their reasons.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| wake_typ, wake (packet.wake) | at least 1 | 1 | 0 | 0 | met at tt; pending at slow and fast, where WAKE is already high from a false wake |
| reject_typ, reject (packet.false_wakes) | at most 0 | 5 | 7 | 8 | pending |
| lock_time (packet.lock_us) | at most 80 us | – | – | – | pending: no lock |
| loop_dither (packet.dither_pct) | at most 5 % of a chip | 16.8 | – | 29.1 | pending |
| cell_range (packet.max_cell_ns) | at most 909 ns | 801 | 1143 | 594 | pending at slow |
| first_packet_wake (packet.first_wake) | at least 1 | 1 | 1 | 0 | pending at fast |
| listen_power (packet.listen_uw) | at most 0.6 uW | 0.178 | | | met |
| listen_power_stretch | at most 0.4 uW | 0.178 | | | met, stretch |
| active_power (packet.active_uw) | at most 8 uW | 8.96 | | | pending |
| ref_startup (refstart.start_us) | at most 20 us | – | – | – | pending: ntrim wanders by 2 % |
| window_4p0, window_4p4 (window.wake_*) | at most 0 | 0, 0 | | | met |
| window_4p6, window_5p0, window_5p4 | at least 1 | 1, 1, 1 | | | met |
| window_5p6 (window.wake_5p6) | at most 0 | 1 | | | pending: the window closes late |
| lock_900k, lock_1100k, hold_drift, open_loop_error | see the limits | – | – | – | pending: not in the sign-off run |
| model_lock | at most 15 % | – | – | – | pending: no model yet |

Other figures of the same run (packet bench, schematic): trim code 6 at tt and slow and 7
at fast; preset delay 463 ns at tt and 318 ns at fast; off power 7.3 nW at tt, 2.7 nW at
slow and 29 uW at fast (unexplained, open); wake latency not meaningful while WAKE is
already high.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | high to listen; low powers the macro down and clears WAKE |
| din | input | on-off keyed chips at CMOS levels |
| trim[3:0] | input | static trim code from the production trim; a lower code gives a shorter cell delay |
| wake | output | rises on a valid second match and holds until en falls |

A packet is an alternating preamble that starts with 1 and ends with 0, followed by
11101 11101, first chip first. PRESET holds the line, detector and matcher after en rises
until the reference has settled (about 11 us at tt), so the preamble must cover that and
the loop's acquisition. The minimum preamble length and the longest time en may stay high
without a packet are not stated yet; both wait for the corners (see Open items).

## Operation

When en rises, the reference starts and the sequencer raises PRESET. While PRESET is high
the pump holds Vtune on VPRE, the voltage of a replica of the cells' variable device fed
from the trimmed bias, so every cell sits at its preset delay. PRESET falls when a replica
ramp on the trimmed bias crosses its threshold. The detector acts only on DIN edges that
follow an edge one chip earlier (TE = Q1 xor Q3), so the loop acquires on the preamble and
holds through data and idle. The matcher decodes MATCH = Q9 Q7 Q5 !Q3 Q1 through a glitch
filter of about a quarter chip, launches the timer chain on a MATCH rise, and sets WAKE when
a later MATCH rise finds the window between the ninth and eleventh replica outputs open.

## Trim

trim/trim.tcl is the production tester's script. At 1.8 V and 27 C it runs one trial at each
code from 0 to 15: en rises with DIN idle, 30 us later 8 preamble chips and 11101 11101 are
sent, and WAKE is read 2 chips after the last chip. It picks the middle of the passing
codes, the lower one on a tie, and reports a passing run with a gap or one that touches
code 0 or 15. A backend is a command that runs one trial; benches/lib/trial.tcl runs it in
ngspice, and `trim::table_backend` reads a pass table (tests/trim.test).

    tclsh trim/trim.tcl table tests/cases/trim/centre_5_9.tbl
    make trim

## Sign-off

`signoff` is a tool this project needs; it is installed on the project's machines and is not
part of this repository. Only its last line SIGNOFF PASS means signed off. The present build
ends SIGNOFF OPEN: every row that fails is on the pending list signoff/pending with its
best figure and reason. The configuration is signoff/sauna.toml, which includes
signoff/sauna.limits.toml, a copy of the locked limits.

## Use

    make typ      # the macro at tt: trim, then the packet bench's figures
    make test     # what CI runs: netlists, the Tcl tests, the whole sign-off run

`make typ` and `make trim` run a bench outside signoff through tools/standalone.tcl,
which writes the same header and cell netlist for a corner of the limits file and the
kit's ngspice settings (set ngbehavior=hsa), which the kit's models need. The block
benches under benches/blocks must be run from a folder whose .spiceinit holds the same
settings. The make targets layout, model and falsewake do not exist yet (see Open items).

The project needs ngspice, xschem, Tcl with tcllib, the sky130A kit under PDK_ROOT and
`signoff`; .ci/run installs the Debian packages it can. tools/plot_lock.py, which draws a
packet run's lock plot, needs matplotlib; no plot is committed yet.

## CPU time

| Run | Time | Source |
|---|---|---|
| one trim trial (50 us simulated) | 110 to 270 s of CPU at tt, against the plan's 8 s | the trim search at tt with eight trials sharing the eight cores |
| one packet run at tt (352 us simulated) | about 20 to 25 minutes of CPU | the sign-off run on a clean clone |
| the whole sign-off run of packet, refstart and window | 42 minutes, 214 CPU-minutes on eight cores | `make test` on a clean clone, tests included |

The rates, hold and open-loop benches are built but not in the sign-off run: with a trim
search of 16 such trials each, they do not fit it (signoff/pending).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the leaves: ref, seq, schmitt, delay_cell, pd, cp, matcher |
| spice/ | the levels above: core, window, sauna, and the estimated wire loads |
| benches/ | the sign-off benches (Tcl command benches) and their library; benches/blocks/ holds the block benches |
| trim/ | the production trim script |
| tests/ | Tcl tests; tests/cases/ holds the project's own test inputs |
| signoff/ | the sign-off configuration, the locked limits' copy and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tools/ | model header writer, stand-alone bench runner and plot script |

## Open items

signoff/pending lists every row that is not met and every part not built yet, each with
its reason; CI prints it. In short:

- The loop does not lock, so WAKE, rejection, lock time and dither fail at every corner.
  The trim trial passes at almost every code and does not centre the preset delay.
- The reference's trimmed current wanders by about 2 percent after start-up, so the
  start-up row has no figure.
- The timer window closes about 0.1 chip late (WAKE on MATCH rises 5.6 chips apart).
- A trim trial costs 110 to 270 s of CPU, so the rates, hold and open-loop benches are not
  in the sign-off run.
- The delay cell's output is a static selector of its two detector outputs rather than a
  stored latch, and its sink nodes kick ntrim by about 10 mV.
- Not built yet: the SystemVerilog model and make model, make falsewake, the drawn core
  and make layout, the planted faults, the runs at the crossings of the specification's
  ranges, and the pin limits on preamble length and idle time.

doc/design_review.rst maps the plan's review findings to the benches and pending rows
that cover them, and doc/failures.rst keeps each design failure with its cause and fix.

## References

L. Ding, A. Ghosh and S. Sen, "A crystal-less BodyID with an asynchronous clockless
leakage-powered wake-up receiver and over-the-channel clock recovery", ISSCC, paper 20.11,
Figure 20.11.3 (asynchronous clockless wake-up receiver).
