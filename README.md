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
on a bias branch of its own decides WAKE.

## Block diagram

```
          en ──► seq ──► en_i, preset, rst (schmitt, core, pd, matcher)
   trim[3:0] ──► ref ──► nbias, ntrim (line, pump, sequencer), ntimer (timer)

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

This build is not signed off. In runs of the whole macro with the packet outside CI
(schematic, at the code that the trim rule picks on each corner's process at 1.8 V and
27 C), it wakes at tt but not at slow or at fast. At slow the loop does not move vtune
after PRESET falls, so it never locks and WAKE does not rise. At fast the loop locks, but
the timer's window closes before the second code's match. The window bench passes at fast
because it sets the timer's own vtune for a 500 ns cell instead of taking the vtune at
which the line locks. Neither cause is traced yet. The open-loop row fails at tt and at
slow under mismatch, in a run outside CI with 16 fixed-seed samples, while the circuit
without mismatch meets it.

Every bench runs with a charge tolerance of 1e-16 C, without which the latches of the
detector and matcher changed state within one time step (doc/solver.rst). At that
tolerance a trim trial of the macro costs 235 to 425 s of CPU at tt (make trim, outside
CI), so the packet bench, with a trim search of 16 trials and a 352 us run at each corner,
is not in the sign-off run, and neither are rates, hold and open-loop. Their rows stand on the pending list. The
figures of the first landing's packet runs are withdrawn, because they came from settings
under which the latches flipped by themselves.

The sign-off run judges the reference start-up, the timer window, release and power-down,
and the block benches of the detector, pump, matcher and line. The figures below are from
the sign-off run of this build on a clean clone (CI), all **schematic** (transistor-level
leaves with estimated wire loads), none from the model or an extracted layout. The two
rows marked outside CI give the outcome of the runs above in words, with no figure. Rows
marked pending stand on signoff/pending with their reason.

| Row (bench.figure) | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| ref_startup (refstart.start_us, worse of codes 0 and 15) | at most 20 us | 14.6 | 11.3 | 8.0 | met |
| window_4p0, window_4p4 (no WAKE for MATCH rises 4.0 and 4.4 chips apart) | 0 | 0 | 0 | 0 | met |
| window_4p6, window_5p0, window_5p4 (WAKE) | 1 | 1 | 1 | 1 | met |
| window_5p6 (no WAKE) | 0 | 0 | 0 | 0 | met |
| release_error (powerdown.release_error_pct, code 6) | at most 10 % | 4.2 | 2.4 | 17.6 | pending |
| off_power (powerdown.off_nw, EN low after DIN activity, code 6) | at most 50 nW | 6.1 | 1.9 | 542 | pending |
| pd_flip_rise, pd_flip_fall (pd.flip_rise_ns, flip_fall_ns) | -10 to 10 ns | -7.12, 0.09 | -8.05, -1.84 | -1.75, 1.14 | met |
| pd_flips_rise, pd_flips_fall, pd_te_low | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | met |
| cp_balance_0p4, 0p65, 0p9 (down step over up step) | 0.9 to 1.1 | 1.030, 1.034, 1.036 | 1.010, 1.016, 1.019 | 1.047, 1.051, 1.053 | met |
| matcher_reject_50, matcher_reject_150 (MATCH pulses passed) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| matcher_pass_350 | 1 | 1 | 0 | 1 | pending |
| line_rise_fall (worst cell, code 6) | at most 2 % | 3.49 | 0.87 | 12.98 | pending |
| line_ntrim_kick | at most 2 mV | 11.8 | 6.5 | 17.4 | pending |
| wake (packet, outside CI) | WAKE on the preamble and two codes | wakes | fails, no lock | fails, window closes early | pending |
| open_loop_error (16 mismatch samples, outside CI) | at most 250 ns | fails | fails | not a corner of the row | pending |
| every other packet, rates and hold row | see the limits | not run | | | pending (cpu) |

Outside CI, on the schematic at tt: `make trim` passes codes 5 to 8 and picks code 6; a
trim trial at code 6 gives WAKE low at the end of the preamble and high after the codes at
the benches' settings and at reltol 1e-4 at a quarter of the step (doc/solver.rst); the
preset bench gives 492 ns at 27 C, 570 ns at 0 C and 408 ns at 70 C at code 6, with
d_max/d_pre 1.49 (doc/preset.rst); the reference draws 119, 90 and 71 nA at codes 0, 7
and 15. doc/crossings.rst holds the block benches at the crossings of the specification's
ranges.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | high to listen; low powers the macro down and clears WAKE. en must be low while vdd ramps up and rise once vdd is within its range, because the reference starts on the rising edge of en |
| din | input | on-off keyed chips at CMOS levels |
| trim[3:0] | input | static trim code from the production trim; a lower code gives a shorter cell delay |
| wake | output | rises on a valid second match and holds until en falls |

A packet is an alternating preamble that starts with 1 and ends with 0, followed by
11101 11101, first chip first. PRESET holds the line, detector and matcher after en rises
until a replica ramp on the trimmed bias has tripped (5 to 15 us at tt from code 0 to
code 15 in the sign-off run's refstart, schematic), so the preamble must cover that and
the loop's acquisition. The minimum preamble length and the longest time en may stay high
without a packet are not stated yet; both wait for the corners (see Open items).

## Operation

When en rises, the reference starts and the sequencer raises PRESET. While PRESET is high
the pump holds Vtune on VPRE, the voltage of a replica of the cells' variable device fed
from the trimmed bias, so every cell sits at its preset delay. PRESET falls when a replica
ramp on the trimmed bias crosses its threshold. rst, high while PRESET is high and while en
is low, holds the Schmitt buffer's output low and empties each cell's selected ramp, so the
line starts from rest when it is released and draws only leakage when en is low. The
detector acts only on DIN edges that
follow an edge one chip earlier (TE = Q1 xor Q3), so the loop acquires on the preamble and
holds through data and idle. The matcher decodes MATCH = Q9 Q7 Q5 !Q3 Q1 through a glitch
filter of about a quarter chip, launches the timer chain on a MATCH rise, and sets WAKE when
a later MATCH rise finds the window between the ninth and eleventh replica outputs open.
The launch is a pulse of about two chips, so no restart of the chain is needed, because
MATCH rises are at least four chips apart.

## Trim

trim/trim.tcl is the production tester's script. At 1.8 V and 27 C it runs one trial at each
code from 0 to 15: en rises with DIN idle, 30 us later 8 preamble chips and 11101 11101 are
sent, and WAKE is read 2 chips after the last chip. It picks the middle of the passing
codes, the lower one on a tie, and reports a passing run with a gap or one that touches
code 0 or 15. A backend is a command that runs one trial; benches/lib/trial.tcl runs it in
ngspice, and `trim::table_backend` reads a pass table (tests/trim.test).

    tclsh trim/trim.tcl table tests/cases/trim/centre_5_9.tbl
    make trim

`make trim` at tt with this build passes codes 5, 6, 7 and 8 and picks code 6 (schematic,
outside CI, 86 CPU-minutes for the 16 trials).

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
| one trim trial (50 us simulated) | 235 to 425 s at tt (13,200 to 19,300 time points, 4.6 to 4.7 Newton iterations a point) | `make trim` at tt, 16 trials three at a time, outside CI |
| a trim search (16 trials) | 86 CPU-minutes at tt | the same `make trim` run |
| one packet run at tt (352 us simulated) | not run with this build | |
| the whole sign-off run (refstart, window, powerdown, pd, cp, matcher and line at tt, slow and fast) | 5.3 minutes wall, 32 CPU-minutes for all of .ci/run | .ci/run on a clean clone beside the project with an empty HOME, the last commit of this build but this table |

The rates, hold and open-loop benches are built but not in the sign-off run: with a trim
search of 16 such trials each, they do not fit it (signoff/pending).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the leaves: ref, seq, schmitt, delay_cell, pd, cp, matcher |
| spice/ | the levels above: core, window, sauna, and the estimated wire loads |
| benches/ | the sign-off benches (Tcl command benches and block decks) and their library; benches/blocks/ holds the hand-run block benches |
| trim/ | the production trim script |
| tests/ | Tcl tests; tests/cases/ holds the project's own test inputs |
| signoff/ | the sign-off configuration, the locked limits' copy and the pending list |
| doc/ | datasheet, design review, design failures, preset, solver settings and crossings |
| tools/ | model header writer, stand-alone bench runner, crossings runner and plot script |

## Open items

signoff/pending lists every row that is not met and every part not built yet, each with
its reason; CI prints it. In short (figures from this build's sign-off run on the
schematic, the preset's from the preset bench outside CI):

- The macro does not wake at slow, where the loop does not move vtune after PRESET falls
  and so never locks, nor at fast, where the timer's window closes before the second
  code's match (runs outside CI). The open-loop row fails at tt and at slow under mismatch.
- A trim trial costs 235 to 425 s of CPU against 10 s, so the packet, rates, hold and
  open-loop benches are not in the sign-off run, and wake, rejection, lock time, dither
  and power have no figure from this build.
- The delay cell's output is a static selector of its two detector outputs rather than a
  stored latch. Its rising and falling delays differ by 3.5 percent at tt and 13 percent
  at fast, and its sinks kick ntrim by 6 to 17 mV.
- The preset moves by 16 percent each way over temperature. Two threshold-referenced
  presets were built; the second met its budget on the preset bench but released PRESET
  before its own bias had settled.
- PRESET falls before ntrim has settled at low codes (23 percent high at tt and code 0),
  so the first Q2 edge after release is 17.6 percent short at fast.
- With EN low the macro draws 542 nW of leakage at fast against 50 nW.
- The glitch filter runs on the untrimmed bias and passes a 350 ns MATCH pulse only at tt
  and fast.
- Not built yet: the SystemVerilog model and make model, make falsewake, the drawn core
  and make layout, the planted faults, and the pin limits on preamble length and idle
  time.

doc/design_review.rst maps the plan's review findings to the benches and pending rows
that cover them, and doc/failures.rst keeps each design failure with its cause and fix.

## References

L. Ding, A. Ghosh and S. Sen, "A crystal-less BodyID with an asynchronous clockless
leakage-powered wake-up receiver and over-the-channel clock recovery", ISSCC, paper 20.11,
Figure 20.11.3 (asynchronous clockless wake-up receiver).
