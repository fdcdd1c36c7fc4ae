Crossings
=========

The sign-off corners move process, supply, temperature and the passives together (slow is
ss at 1.62 V, 0 C with res and cap high, fast is ff at 1.98 V, 70 C with res and cap low).
The specification's ranges also allow them to cross, so each block's shortest bench is run
once outside the sign-off run at four crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Res and cap
     - Temperature (C)
     - Supply (V)
   * - ss_cold_high
     - ss
     - high
     - 0
     - 1.98
   * - ff_hot_low
     - ff
     - low
     - 70
     - 1.62
   * - ss_rc_low
     - ss
     - low
     - 27
     - 1.8
   * - ff_rc_high
     - ff
     - high
     - 27
     - 1.8

The run is started from the project's root after ``make netlist``::

    tclsh tools/crossings.tcl [CROSSING ...]

It writes each crossing's model header with tools/models.tcl and runs the pd, cp, matcher
and line benches of the sign-off run (benches/\*.sp), the reference start-up
(benches/blocks/refseq.sp) and the Schmitt trigger's hysteresis
(benches/blocks/logic_schmitt.sp) in build/work/crossings/CROSSING/BENCH, two ngspice runs
at a time with one thread each and seed 1. The two hand-run decks carry 1.8 V and 27 C, so
the script replaces their model includes, temperature, supply levels and half-supply
thresholds. It prints one line a figure, with MISS beside a figure outside its row, and
the CPU seconds of each run. ``tclsh tools/crossings.tcl tight`` runs the four sign-off
decks at tt with reltol 1e-4 at a quarter of their step.

Every figure below is from the schematic, with the bias from the ref leaf at trim code 6
(refseq: codes 0, 7 and 15). The columns tt, slow and fast come from ``signoff sim`` and
are given for comparison, and the script gives the same figures at tt. The tt column of
refseq and the Schmitt trigger comes from the script. CPU is in seconds of one thread. For
tt, slow and fast it is ngspice's transient analysis time.

The tables were made before rst gated the Schmitt buffer and emptied the cells' ramps. The
same command rerun on the present build at the four crossings changed no decision and
moved each delay by at most 3 ns and ntrim's peak to peak by at most 0.8 mV.

Detector (pd)
-------------

Q2 is swept from 100 ns early to 100 ns late in 5 ns steps on both DI edge directions. The
flip point is the middle of the 5 ns step across which the decision changes.

.. list-table:: pd, schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - flip after rising DI (ns)
     - -10 to 10
     - -7.12
     - -8.05
     - -1.74
     - -6.92
     - -7.37
     - -7.44
     - -6.84
   * - flip after falling DI (ns)
     - -10 to 10
     - 0.10
     - -1.84
     - 1.13
     - 0.67
     - -0.47
     - -0.15
     - 0.30
   * - flips, rising and falling
     - 1 each
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - pulses with TE low or rst high
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU (s)
     -
     - 109
     - 107
     - 111
     - 134
     - 128
     - 127
     - 123

Pump (cp)
---------

Each step is the mean of four up and four down decisions on the 4 pF hold capacitor.

.. list-table:: cp, schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - down over up, vtune 0.4 V
     - 0.9 to 1.1
     - 1.029
     - 1.010
     - 1.047
     - 1.022
     - 1.043
     - 1.034
     - 1.027
   * - down over up, vtune 0.65 V
     - 0.9 to 1.1
     - 1.033
     - 1.016
     - 1.050
     - 1.029
     - 1.047
     - 1.040
     - 1.029
   * - down over up, vtune 0.9 V
     - 0.9 to 1.1
     - 1.036
     - 1.019
     - 1.053
     - 1.031
     - 1.050
     - 1.044
     - 1.031
   * - up step, vtune 0.65 V (mV)
     -
     - 1.231
     - 1.176
     - 1.123
     - 1.180
     - 1.160
     - 1.070
     - 1.431
   * - down step, vtune 0.65 V (mV)
     -
     - 1.272
     - 1.195
     - 1.179
     - 1.214
     - 1.215
     - 1.113
     - 1.473
   * - CPU (s)
     -
     - 46
     - 47
     - 52
     - 58
     - 61
     - 49
     - 62

Matcher
-------

A pass is the filtered MATCH (xdut.fm) rising after a MATCH pulse. The filter delay is
taken on a 1000 ns pulse.

.. list-table:: matcher, schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - passes of a 50 ns pulse
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - passes of a 150 ns pulse
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - passes of a 350 ns pulse
     - 1
     - 1
     - **0**
     - 1
     - **0**
     - 1
     - 1
     - **0**
   * - filter delay (ns)
     -
     - 316
     - 463
     - 210
     - 400
     - 241
     - 209
     - 490
   * - CPU (s)
     -
     - 96
     - 54
     - 72
     - 64
     - 84
     - 70
     - 54

Line (delay_cell)
-----------------

Nine cells of spice/core.spice with vtune preset by vpre and then held on the 4 pF
capacitor. DIN alternates from 24 us, after PRESET has fallen at every corner and crossing
(5.97 us at fast to 16.92 us at slow). Delays are the mean of eight edges of each
direction over the nine cells, and the rising against falling figure is the worst cell.

.. list-table:: line, schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - rising against falling delay (%)
     - at most 2
     - **3.39**
     - 0.87
     - **12.80**
     - 1.09
     - **7.00**
     - **4.09**
     - 0.54
   * - rising delay (ns)
     -
     - 489
     - 745
     - 296
     - 616
     - 348
     - 335
     - 719
   * - falling delay (ns)
     -
     - 499
     - 750
     - 322
     - 620
     - 366
     - 347
     - 721
   * - ntrim peak to peak (mV)
     - at most 2
     - **12.1**
     - **6.35**
     - **18.9**
     - **8.36**
     - **13.6**
     - **12.5**
     - **7.96**
   * - CPU (s)
     -
     - 92
     - 99
     - 107
     - 107
     - 99
     - 129
     - 90

Reference and sequencer (refseq)
--------------------------------

Start-up is the time from EN to the trimmed unit current within 2 percent of its value at
38 to 40 us. The error at PRESET is that current's distance from its final value when
PRESET falls, held here to its budget of 2 percent at every code, although the budget
names only the slow corner and codes 0 and 15. Each cell gives codes 0, 7 and 15.

.. list-table:: refseq, schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - start-up (us)
     - at most 20
     - 8.91, 9.17, 10.55
     - 8.67, 9.16, 10.14
     - 8.91, 9.25, 10.11
     - 7.45, 7.66, 8.72
     - 10.69, 11.17, 19.68
   * - PRESET after EN (us)
     -
     - 5.47, 9.16, 15.55
     - 6.00, 10.71, 18.91
     - 4.03, 6.18, 9.92
     - 4.84, 7.49, 12.06
     - 6.02, 11.02, 19.68
   * - current error at PRESET (%)
     - budget 2
     - **16.9**, **2.8**, 1.1
     - **10.8**, 1.5, 0.9
     - **42.5**, **12.3**, **3.3**
     - **16.1**, **3.1**, 1.3
     - **19.2**, **3.5**, 1.5
   * - CPU (s)
     -
     - 5.0
     - 5.8
     - 4.8
     - 5.2
     - 4.5

Schmitt trigger
---------------

.. list-table:: logic_schmitt, schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - rising threshold (V)
     -
     - 1.069
     - 1.172
     - 0.961
     - 1.076
     - 1.059
   * - falling threshold (V)
     -
     - 0.568
     - 0.642
     - 0.510
     - 0.569
     - 0.567
   * - hysteresis (V)
     - at least 10 percent of VDD
     - 0.501
     - 0.530
     - 0.451
     - 0.507
     - 0.492
   * - CPU (s)
     -
     - 1.7
     - 1.4
     - 1.3
     - 1.7
     - 1.3

Misses
------

The blocks were not changed for these runs. Figures in bold miss their row.

Glitch filter
  The filter is a MIM ramp charged from nbias, whose current is set by res_high_po, so its
  delay follows the passives and the supply from 209 ns (ss_rc_low) to 490 ns
  (ff_rc_high). At tt it is already 316 ns, close to the 350 ns that must pass, so a
  350 ns MATCH pulse is rejected at slow, ss_cold_high and ff_rc_high. A centred filter
  sits near 250 ns, between the 150 ns that must be rejected and the 350 ns that must
  pass, and its spread must be about plus or minus 40 percent at most.

Rising against falling delay
  The falling delay is the longer one wherever the cells are fast, and the gap grows as
  the delay shrinks: 0.5 to 1.1 percent at 616 to 750 ns, 3.4 percent at tt, 7.0 percent
  at ff_hot_low and 12.8 percent at fast (296 against 322 ns). The two detectors were
  balanced at tt by the length of the db detector's pfet (design failures, "Rising and
  falling delays 10 percent apart"). Why that balance fails at the fast end has not been
  traced.

ntrim kick
  ntrim moves 6.4 to 18.9 mV peak to peak with the line running, against 2 mV, at every
  corner and crossing. This row is pending (line_ntrim_kick).

Bias at PRESET
  At code 0 the unit current is 11 to 43 percent from its final value when PRESET falls
  (17 percent at tt), against a budget of 2 percent, and at ff_hot_low even code 15 is
  3.3 percent off. This is the known bias_at_release item. Start-up itself meets 20 us
  everywhere, but at ff_rc_high code 15 takes 19.7 us.

Preset delay at a fixed code
  With trim code 6 the cell delay at VPRE ranges from 296 ns (fast) to 750 ns (slow) and
  is 719 ns at ff_rc_high, where high passives slow an ff line. The specification takes
  its rows after trim, so these delays only show how far the trim must reach.

The detector, the pump and the Schmitt trigger met their rows at every corner and crossing.
