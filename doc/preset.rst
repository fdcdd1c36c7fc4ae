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
     - 10
     - 487
     - 555
     - 401
     - 523
     - 455
     - 1.46
     - 591 to 815
   * - ss
     - 8
     - 485
     - 553
     - 404
     - 520
     - 451
     - 1.42
     - 575 to 786
   * - ff
     - 13
     - 513
     - 587
     - 414
     - 550
     - 480
     - 1.51
     - 625 to 900

The 16 codes span 265 to 657 ns at tt, 300 to 738 ns at ss and 234 to 576 ns at ff, in
steps of 4 to 9 percent, so a few steps fall outside 6 to 8 percent. The centring code
lies five codes inside the range at tt and seven at ss, but only two at ff, one short of
the rule. Temperature moves the preset by plus 14 and minus 18 percent, about as much as
in the first build, so the 70 C preset lies below 420 ns at every corner and the 0 C
preset at ff is above 560 ns. Supply moves it by plus 7 and minus 7 percent, because the
detector's trip current is set by a minimum-length nfet in series with the starving unit,
whose overdrive shrinks with the ramp voltage near the trip. The ratio d_max/d_pre holds
at every corner, and d_max stays inside 556 to 909 ns, with 900 ns at ff and 0 C. The
temperature and ff rows are not met by the present design.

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

The subtraction and the copy of the detector pfet are not built yet, so the figures above
are those of the ntrim-fed replica.
