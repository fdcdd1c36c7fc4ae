* matcher timing testbench at tt: glitch filter and the window
* run from build/work/<name>: ngspice -b ../../../benches/blocks/logic_matcher_timing.sp
* matcher 109 devices; 3.70 Newton iterations a point at these settings, 3.10 at reltol 1e-4
.include ../../models/tt.spice
.include ../../xschem/matcher.spice
.temp 27
* pivrel 1e-2: with the default 1e-3 a closed latch flipped in one step while a ramp
* detector crossed its threshold slowly; stricter pivoting removed that case
.option seed=1 method=gear reltol=1e-3 chgtol=1e-16 bypass=0 pivrel=1e-2

.subckt loadinv a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

* supplies and the bias as the reference gives it
vdd vdd 0 1.8
vl vl 0 1.8
ibias vl nbias 25n
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* q1 q5 q7 q9 high, MATCH pulses made by q3
vhi his 0 pwl(0 0 1u 0 1.02u 1.8)
rq1 his q1 1k
rq5 his q5 1k
rq7 his q7 1k
rq9 his q9 1k
vq3 q3s 0 pwl( 0u 1.8 2u 1.8 2.02u 0 2.05u 0 2.07u 1.8 4u 1.8 4.02u 0 4.15u 0 4.17u 1.8
+ 6u 1.8 6.02u 0 6.35u 0 6.37u 1.8 8u 1.8 8.02u 0 8.6u 0 8.62u 1.8 10u 1.8 10.02u 0 10.15u 0
+ 10.17u 1.8 10.25u 1.8 10.27u 0 10.4u 0 10.42u 1.8 14u 1.8 14.02u 0 15u 0 15.02u 1.8 18u 1.8
+ 18.02u 0 19u 0 19.02u 1.8 21u 1.8 21.02u 0 22u 0 22.02u 1.8 25.4u 1.8 25.42u 0 26.4u 0
+ 26.42u 1.8 28.4u 1.8 28.42u 0 29.4u 0 29.42u 1.8 33u 1.8 33.02u 0 34u 0 34.02u 1.8 36u 1.8
+ 36.02u 0 37u 0 37.02u 1.8 41u 1.8 41.02u 0 42u 0 42.02u 1.8 44u 1.8 44.02u 0 45u 0
+ 45.02u 1.8 49.4u 1.8 49.42u 0 50.4u 0 50.42u 1.8 52.4u 1.8 52.42u 0 53.4u 0 53.42u 1.8
+ 58u 1.8 58.02u 0 59u 0 59.02u 1.8)
rq3 q3s q3 1k
vrst rsts 0 pwl( 0u 1.8 1u 1.8 1.02u 0 12u 0 12.02u 1.8 12.5u 1.8 12.52u 0 13u 0 13.02u 1.8
+ 13.5u 1.8 13.52u 0 20u 0 20.02u 1.8 20.5u 1.8 20.52u 0 27.4u 0 27.42u 1.8 27.9u 1.8
+ 27.92u 0 35u 0 35.02u 1.8 35.5u 1.8 35.52u 0 43u 0 43.02u 1.8 43.5u 1.8 43.52u 0 51.4u 0
+ 51.42u 1.8 51.9u 1.8 51.92u 0)
rrst rsts rst 1k

* bench stand-in for the timer chain, not a circuit: eleven stages of three first-order
* parts, each stage delaying both edges of a pulse longer than a chip by 500 ns and
* cleared within a few ns while wrst is high; w9 and w11 are the ninth and the eleventh
* behind 1 kohm. Smooth steps keep the solver away from a discontinuous source
.func sl(x) {0.5 * (1 + tanh((x - 0.9) / 0.05))}
.subckt part in out wrst
bs 0 s i = 4.1589u * (sl(v(in)) - v(s)) - 1m * v(s) * sl(v(wrst))
cs s 0 1p
bo out 0 v = 0.9 * (1 + tanh((v(s) - 0.5) / 0.02))
.ends
.subckt stage in out wrst
x1 in a wrst part
x2 a b wrst part
x3 b out wrst part
.ends
xs1 launch t1 wrst stage
xs2 t1 t2 wrst stage
xs3 t2 t3 wrst stage
xs4 t3 t4 wrst stage
xs5 t4 t5 wrst stage
xs6 t5 t6 wrst stage
xs7 t6 t7 wrst stage
xs8 t7 t8 wrst stage
xs9 t8 t9 wrst stage
xs10 t9 t10 wrst stage
xs11 t10 t11 wrst stage
rw9 t9 w9 1k
rw11 t11 w11 1k

xdut q1 q3 q5 q7 q9 w9 w11 rst te launch wrst wake nbias vdd 0 matcher

* next stages: detector input, first chain cell, the chain's eleven rst inputs, the pin
xte1 te vl 0 loadinv
xte2 te vl 0 loadinv
xla launch vl 0 loadinv
xwr1 wrst vl 0 loadinv
xwr2 wrst vl 0 loadinv
xwr3 wrst vl 0 loadinv
xwr4 wrst vl 0 loadinv
xwr5 wrst vl 0 loadinv
xwr6 wrst vl 0 loadinv
xwr7 wrst vl 0 loadinv
xwr8 wrst vl 0 loadinv
xwr9 wrst vl 0 loadinv
xwr10 wrst vl 0 loadinv
xwr11 wrst vl 0 loadinv
cwake wake 0 50f

.control
set num_threads=1
foreach run 1 2
  if $run = 1
    echo "settings: gear, reltol 1e-3, pivrel 1e-2, no bypass, tmax 10n"
    tran 1n 60u 0 10n
  else
    option reltol=1e-4
    echo "settings: gear, reltol 1e-4, pivrel 1e-2, no bypass, tmax 2.5n"
    tran 1n 60u 0 2.5n
  end
  rusage traniter tranpoints
  meas tran c0 max v(xdut.fm) from=2u to=3.5u
  if (c0 > 0.9) = 0
    echo "pass  match 50 ns  0"
  else
    echo "FAIL  match 50 ns  0"
  end
  meas tran c1 max v(xdut.fm) from=4u to=5.5u
  if (c1 > 0.9) = 0
    echo "pass  match 150 ns  0"
  else
    echo "FAIL  match 150 ns  0"
  end
  meas tran c2 max v(xdut.fm) from=6u to=7.5u
  if (c2 > 0.9) = 1
    echo "pass  match 350 ns  1"
  else
    echo "FAIL  match 350 ns  1"
  end
  meas tran c3 max v(xdut.fm) from=8u to=9.5u
  if (c3 > 0.9) = 1
    echo "pass  match 600 ns  1"
  else
    echo "FAIL  match 600 ns  1"
  end
  meas tran c4 max v(xdut.fm) from=10u to=11.5u
  if (c4 > 0.9) = 0
    echo "pass  match 150 ns twice, 100 ns apart  0"
  else
    echo "FAIL  match 150 ns twice, 100 ns apart  0"
  end
  meas tran c5 find v(wake) at=19.5u
  if (c5 > 0.9) = 0
    echo "pass  pair 4.0 chips  0"
  else
    echo "FAIL  pair 4.0 chips  0"
  end
  meas tran c6 find v(wake) at=26.9u
  if (c6 > 0.9) = 0
    echo "pass  pair 4.4 chips  0"
  else
    echo "FAIL  pair 4.4 chips  0"
  end
  meas tran c7 find v(wake) at=34.5u
  if (c7 > 0.9) = 1
    echo "pass  pair 4.6 chips  1"
  else
    echo "FAIL  pair 4.6 chips  1"
  end
  meas tran c8 find v(wake) at=42.5u
  if (c8 > 0.9) = 1
    echo "pass  pair 5.0 chips  1"
  else
    echo "FAIL  pair 5.0 chips  1"
  end
  meas tran c9 find v(wake) at=50.9u
  if (c9 > 0.9) = 1
    echo "pass  pair 5.4 chips  1"
  else
    echo "FAIL  pair 5.4 chips  1"
  end
  meas tran c10 find v(wake) at=59.5u
  if (c10 > 0.9) = 0
    echo "pass  pair 5.6 chips  0"
  else
    echo "FAIL  pair 5.6 chips  0"
  end
  meas tran t_m when v(xdut.m)=0.9 rise=3
  meas tran t_fm when v(xdut.fm)=0.9 rise=1
  meas tran t_up when v(launch)=0.9 rise=1 from=14u
  meas tran t_down when v(launch)=0.9 fall=1 from=14u
  let filter_ns = (t_fm - t_m) * 1e9
  let pulse_ns = (t_down - t_up) * 1e9
  let t_a = t_fm - 100n
  let t_b = t_fm - 5n
  let t_c = t_fm + 5n
  meas tran i_cross min i(vdd) from=$&t_a to=$&t_b
  meas tran q_snap integ i(vdd) from=$&t_b to=$&t_c
  let cross_na = -i_cross * 1e9
  let snap_fc = -q_snap * 1e15
  print filter_ns pulse_ns cross_na snap_fc
end
.endc
.end
