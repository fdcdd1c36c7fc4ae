* delay line core testbench with the reference, sequencer, preset driver and the timer chain
* run from build/work/<name>: ngspice -b ../../../benches/blocks/line_core.sp

.include ../../models/tt.spice
.include ../../xschem/delay_cell.spice
.include ../../xschem/ref.spice
.include ../../xschem/seq.spice
.include ../../xschem/vpre.spice
.include ../../../spice/core.spice
.include ../../../spice/window.spice
.temp 27
.option seed=1

vdd vdd 0 1.8
vline vddl 0 1.8
vtimer vddt 0 1.8

* en rises at 1 us and falls at 70 us with din still toggling; trim code 7
ven ens 0 pwl(0 0 1u 0 1.02u 1.8 70u 1.8 70.02u 0)
ren ens en 1k
vt3 t3s 0 0
vt2 t2s 0 1.8
vt1 t1s 0 1.8
vt0 t0s 0 1.8
rt3 t3s t3 10k
rt2 t2s t2 10k
rt1 t1s t1 10k
rt0 t0s t0 10k
xref en_i t3 t2 t1 t0 nbias ntrim ntimer vdd 0 ref
xseq en ntrim en_i preset rst vdd 0 seq
xvpre preset ntrim vtune vdd 0 vpre
* detector, pump and matcher gates on nbias
xnb 0 nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* din from 16 us: 58 alternating chips
vsrc src 0 pwl(0u 0 16u 0 16.02u 1.8 17u 1.8 17.02u 0 18u 0 18.02u 1.8 19u 1.8 19.02u 0 
+ 20u 0 20.02u 1.8 21u 1.8 21.02u 0 22u 0 22.02u 1.8 23u 1.8 23.02u 0 24u 0 24.02u 1.8 
+ 25u 1.8 25.02u 0 26u 0 26.02u 1.8 27u 1.8 27.02u 0 28u 0 28.02u 1.8 29u 1.8 29.02u 0 
+ 30u 0 30.02u 1.8 31u 1.8 31.02u 0 32u 0 32.02u 1.8 33u 1.8 33.02u 0 34u 0 34.02u 1.8 
+ 35u 1.8 35.02u 0 36u 0 36.02u 1.8 37u 1.8 37.02u 0 38u 0 38.02u 1.8 39u 1.8 39.02u 0 
+ 40u 0 40.02u 1.8 41u 1.8 41.02u 0 42u 0 42.02u 1.8 43u 1.8 43.02u 0 44u 0 44.02u 1.8 
+ 45u 1.8 45.02u 0 46u 0 46.02u 1.8 47u 1.8 47.02u 0 48u 0 48.02u 1.8 49u 1.8 49.02u 0 
+ 50u 0 50.02u 1.8 51u 1.8 51.02u 0 52u 0 52.02u 1.8 53u 1.8 53.02u 0 54u 0 54.02u 1.8 
+ 55u 1.8 55.02u 0 56u 0 56.02u 1.8 57u 1.8 57.02u 0 58u 0 58.02u 1.8 59u 1.8 59.02u 0 
+ 60u 0 60.02u 1.8 61u 1.8 61.02u 0 62u 0 62.02u 1.8 63u 1.8 63.02u 0 64u 0 64.02u 1.8 
+ 65u 1.8 65.02u 0 66u 0 66.02u 1.8 67u 1.8 67.02u 0 68u 0 68.02u 1.8 69u 1.8 69.02u 0 
+ 70u 0 70.02u 1.8 71u 1.8 71.02u 0 72u 0 72.02u 1.8 73u 1.8 73.02u 0)
rsrc src s1 1k
xi1 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2 s2 s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 di s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4 di s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cdi di 0 12f

xdut di q1 q2 q3 q4 q5 q6 q7 q8 q9 vtune ntrim rst vddl 0 core

* tap loads: one gate and 12 fF of wire each
.subckt load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw a vss 12f
.ends load
xl1 q1 vdd 0 load
xl2 q2 vdd 0 load
xl3 q3 vdd 0 load
xl4 q4 vdd 0 load
xl5 q5 vdd 0 load
xl6 q6 vdd 0 load
xl7 q7 vdd 0 load
xl8 q8 vdd 0 load
xl9 q9 vdd 0 load

* timer chain on its own ntimer branch: launch pulses of 2 us, as the matcher sends
* them, at 20 us and four chips later
vla las 0 pwl(0 0 20u 0 20.02u 1.8 22u 1.8 22.02u 0 24u 0 24.02u 1.8 26u 1.8 26.02u 0)
rla las launch 1k
vwr wrs 0 pwl(0 1.8 2u 1.8 2.02u 0)
rwr wrs wrst 10k
xtimer launch ntimer vtune wrst w9 w11 vddt 0 window
xl9w w9 vdd 0 load
xl11w w11 vdd 0 load

.control
set num_threads=1
option method=gear reltol=1e-3 chgtol=1e-16 bypass=0
save di q1 q2 q3 q4 q5 q6 q7 q8 q9 vtune ntrim rst preset launch w9 w11 wrst i(vline) xdut.xc1.ra xdut.xc1.rb
tran 1n 76u 0 5n
rusage tranpoints traniter trantime
meas tran tpre when v(preset)=0.9 fall=1
meas tran trst when v(rst)=0.9 fall=1
meas tran vpre find v(vtune) at=15u
meas tran ntrim_max max v(ntrim) from=16u to=64u
meas tran ntrim_min min v(ntrim) from=16u to=64u
let ntrim_pp_mv = 1000*(ntrim_max - ntrim_min)
print tpre trst vpre ntrim_pp_mv

* every tap against its din edge, rising and falling edges apart (din edges 2 to 47); the
* tap edge is the first one after td + (k - 1) 450 ns, since taps beyond the second lag by more than a chip
let k = 1
while k <= 9
  let sr = 0
  let sf = 0
  let n = 2
  let nr = 0
  let nf = 0
  while n <= 47
    meas tran td when v(di)=0.9 cross=$&n
    let tfrom = td + k*450n - 450n
    meas tran tq when v(q$&k)=0.9 cross=1 from=$&tfrom
    let lag = (tq - td)/k
    if n - 2*floor(n/2) = 1
      let sr = sr + lag
      let nr = nr + 1
    else
      let sf = sf + lag
      let nf = nf + 1
    end
    let n = n + 1
  end
  let rise_ns = 1e9*sr/nr
  let fall_ns = 1e9*sf/nf
  let diff_pct = 100*(rise_ns - fall_ns)/fall_ns
  echo "cell $&k per-cell lag rise $&rise_ns ns fall $&fall_ns ns diff $&diff_pct %"
  let k = k + 1
end

* cell 1 over 40 chips: spread of its lag
let lmax = 0
let lmin = 1
let n = 3
while n <= 42
  meas tran td when v(di)=0.9 cross=$&n
  meas tran tq when v(q1)=0.9 cross=$&n
  let lag = tq - td
  if lag > lmax
    let lmax = lag
  end
  if lag < lmin
    let lmin = lag
  end
  let n = n + 1
end
let spread_ns = 1e9*(lmax - lmin)
print spread_ns

* energy of the line per din edge (edges from 20 to 60 us)
meas tran qline integ i(vline) from=20u to=60u
let energy_pj = -1e12*qline*1.8/40
print energy_pj

* timer: each launch pulse to w9 and w11
meas tran t9a trig v(launch) val=0.9 rise=1 targ v(w9) val=0.9 rise=1
meas tran t11a trig v(launch) val=0.9 rise=1 targ v(w11) val=0.9 rise=1
meas tran t9b trig v(launch) val=0.9 rise=2 targ v(w9) val=0.9 rise=2
meas tran t11b trig v(launch) val=0.9 rise=2 targ v(w11) val=0.9 rise=2

* en low with din active: ramps held, taps low, line current
meas tran q1_off max v(q1) from=71u to=76u
meas tran ra_off min v(xdut.xc1.ra) from=71u to=76u
meas tran rb_off min v(xdut.xc1.rb) from=71u to=76u
meas tran iline_off avg i(vline) from=73u to=76u
print t9a t11a t9b t11b q1_off ra_off rb_off iline_off
.endc
.end
