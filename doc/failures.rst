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
