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

RESULTS_TABLE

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
`signoff`; .ci/run installs the Debian packages it can. tools/plot_lock.py, which draws
the datasheet's lock plot, needs matplotlib.

CPU_SECTION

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

OPEN_ITEMS

## References

L. Ding, A. Ghosh and S. Sen, "A crystal-less BodyID with an asynchronous clockless
leakage-powered wake-up receiver and over-the-channel clock recovery", ISSCC, paper 20.11,
Figure 20.11.3 (asynchronous clockless wake-up receiver).
