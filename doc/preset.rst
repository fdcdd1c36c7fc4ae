Preset delay
============

While PRESET is high the vpre leaf holds vtune on VPRE, the gate voltage of a replica of
the cell's variable device. The replica is 40 fingers of that device (W = 0.5 um, L = 2 um
each) fed by a mirror of ntrim (four units, multiplied by 13), so each finger carries 1.3
units of ntrim. A cell at VPRE then sinks its three fixed units plus 1.3 units on the
variable device, and its slow end (vtune at vss) sinks the three fixed units alone. The
mirror and the switch draw nothing once PRESET is low.

A ramp of the cell starts at vdd and trips when its detector pfet (W = 0.42 um, L = 1 um)
passes one unit of current, so the swing is close to that pfet's threshold and does not
depend on the supply. The delay is

.. math::

   d = \frac{C_{ramp} \, V_{trip}}{I_{cell}}

with :math:`V_{trip}` falling with temperature and :math:`I_{cell}`, a multiple of the
beta multiplier's current, rising with it. Both move the delay the same way, which is the
temperature term of the budget below.

Budget
------

The preset must stay inside 420 to 560 ns over 0 to 70 C and 1.62 to 1.98 V at the code
that centres it at 27 C and 1.8 V, at tt, ss and ff. The slow end must give d_max/d_pre
between 1.39 and 1.54 at 27 C, and d_max between 556 and 909 ns over temperature and
supply. Trim steps must be 6 to 8 percent, with the centring code at least three codes
inside 0 to 15 at every corner.

Results
-------

The preset testbench (benches/blocks/line_preset.sp) runs the reference, the preset
driver and one loaded cell, sweeps the 16 trim codes at 27 C and 1.8 V, picks the code
closest to 500 ns and then runs that code at 0 and 70 C and at 1.62 and 1.98 V, with
vtune on VPRE and with vtune pulled to vss. It uses gear integration, reltol 1e-3 and a
5 ns maximum step. Rising and falling delays are averaged. The falling delay is the
longer by up to 2.2 percent, and by more than 2 percent at one code at ss and three at ff.

.. list-table:: Preset at the centring code (schematic)
   :header-rows: 1

   * - Corner
     - Code
     - d_pre 27 C, 1.8 V (ns)
     - d_pre 0 C (ns)
     - d_pre 70 C (ns)
     - d_pre 1.62 V (ns)
     - d_pre 1.98 V (ns)
     - d_max/d_pre 27 C
     - d_max range (ns)
   * - tt
     - 6
     - 492
     - 570
     - 408
     - 533
     - 464
     - 1.49
     - 607 to 836
   * - ss
     - 3
     - 493
     - 570
     - 407
     - 538
     - 459
     - 1.48
     - 604 to 835
   * - ff
     - 9
     - 493
     - 578
     - 396
     - 520
     - 463
     - 1.49
     - 593 to 851

The 16 codes span 350 to 870 ns at tt, 412 to 959 ns at ss and 289 to 723 ns at ff, in
steps of 4.0 to 9.0 percent, so several steps fall outside 6 to 8 percent. The centring
code lies three codes inside the range at ss, just on the rule. Temperature moves the
preset by plus 16 and minus 17 percent, so the 70 C preset lies below 420 ns and the 0 C
preset above 560 ns at every corner. Supply moves it by plus 8 and minus 6 percent,
because the detector's trip current is set by a minimum-length nfet in series with the
starving unit, whose overdrive shrinks with the ramp voltage near the trip. The ratio
d_max/d_pre and the range of d_max hold at every corner. The temperature rows are not met
by the present design. These figures are from the bench run of the present build on the
schematic, outside CI.

Threshold-referenced preset
---------------------------

The temperature term is removed by making the preset current follow the detector's
threshold instead of the beta multiplier. The reference gets one more branch, a
diode-connected copy of the detector pfet across a resistor R of the same trimmed
res_high_po string, so that the branch carries

.. math::

   I_{vt} = \frac{|V_{gs,p}|}{R}

The VPRE replica is then fed :math:`k I_{vt}` minus one cell's fixed current, so a cell at
VPRE carries :math:`k I_{vt}` in all and

.. math::

   d_{pre} = \frac{C_{ramp} |V_{gs,p}|}{k |V_{gs,p}| / R} = \frac{C_{ramp} R}{k}

which keeps only the resistor's temperature coefficient (about +0.5e-3/K, so plus and
minus 1.8 percent over 0 to 70 C) and the capacitor's corner spread, which the trim
removes. The trim still acts through R. The fixed part stays on the beta multiplier, so
d_max/d_pre then moves with temperature by the present 14 to 18 percent each way. At tt
that puts d_max near 570 ns at 70 C and 830 ns at 0 C with a 487 ns preset, inside 556 to
909 ns but with little margin at the hot end. The fixed current
must stay below :math:`k I_{vt}` at ff and 70 C with margin, or the subtraction runs out.

This preset has been built twice, and neither version is in the macro, so the figures
above are those of the ntrim-fed replica. The first held d_pre within 494 to 529 ns but let
d_max/d_pre spread from 1.27 at ss to 1.78 at ff, because d_pre followed C R while d_max
kept the beta multiplier's law. The second also moved the beta multiplier's core device to
L = 0.4 um, whose short-channel threshold shift cancels the core's own process drift, and
fed VPRE with 6 units of the threshold current minus 4 units of ntrim. On the preset bench
it met the budget at tt, ss and ff:

.. list-table:: Threshold-referenced preset, second version (schematic, outside CI)
   :header-rows: 1

   * - Corner
     - Code
     - d_pre 27 C / 0 C / 70 C (ns)
     - d_pre 1.62 V / 1.98 V (ns)
     - d_max/d_pre 27 C
     - d_max range (ns)
   * - tt
     - 7
     - 494 / 492 / 494
     - 531 / 465
     - 1.43
     - 583 to 811
   * - ss
     - 3
     - 502 / 521 / 488
     - 545 / 469
     - 1.40
     - 569 to 823
   * - ff
     - 12
     - 506 / 510 / 509
     - 535 / 478
     - 1.45
     - 598 to 844

Its 18 MOhm string takes about 10 us to settle from a cold start, so in the reference and
sequencer bench PRESET fell with vtune at 0.30 V instead of VPRE (0.54 V) at codes 0 and
7, which releases the line near d_max, outside the capture window. Its branches also
raised the reference's listening current from 71 to 119 nA to 144 to 216 nA. It needs a
release of PRESET that waits for the string, or a shorter string at more current, before
it can be tried in the macro.
