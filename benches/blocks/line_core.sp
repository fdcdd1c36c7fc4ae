* delay line core testbench
* run from build/work/<name>: ngspice -b ../../../benches/blocks/line_core.sp

.include ../../models/tt.spice
.include ../../xschem/delay_cell.spice
.include ../../xschem/cp.spice
.include ../../../spice/core.spice
.temp 27
.option seed=1 method=gear
.options num_threads=1

* supplies and references
vdd vdd 0 1.8
vline vddl 0 1.8
iref vdd ntrim 25n
xref ntrim ntrim 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
ibias vdd nbias 25n
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gates of the other eleven cells, the pump and the sequencer on ntrim
xgate 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 W=70 L=2 nf=1 ad=20.3 as=20.3 pd=140.58 ps=140.58

* pump holds vtune on vpre
vhigh highs 0 1.8
rpre highs preset 10k
vlow lows 0 0
rup lows up 10k
rdn lows dn 10k
xcp up dn preset nbias ntrim vtune vdd 0 cp

* rst at start-up, for 1 us in the idle, and the window restart pulse
vrst rsts 0 pwl(0 1.8 0.2u 1.8 0.22u 0 64.6u 0 64.62u 1.8 65.6u 1.8 65.62u 0
+ 66.8u 0 66.82u 1.8 66.9u 1.8 66.92u 0)
rrst rsts rst 10k

* din: 40 alternating chips, 11101 11101 11101 11011, 5 us idle, 10 alternating chips
vsrc src 0 pwl(0u 0 2u 0 2.02u 1.8 3u 1.8 3.02u 0 4u 0 4.02u 1.8 5u 1.8 5.02u 0 6u 0 6.02u
+ 1.8 7u 1.8 7.02u 0 8u 0 8.02u 1.8 9u 1.8 9.02u 0 10u 0 10.02u 1.8 11u 1.8 11.02u 0 12u 0
+ 12.02u 1.8 13u 1.8 13.02u 0 14u 0 14.02u 1.8 15u 1.8 15.02u 0 16u 0 16.02u 1.8 17u 1.8
+ 17.02u 0 18u 0 18.02u 1.8 19u 1.8 19.02u 0 20u 0 20.02u 1.8 21u 1.8 21.02u 0 22u 0 22.02u
+ 1.8 23u 1.8 23.02u 0 24u 0 24.02u 1.8 25u 1.8 25.02u 0 26u 0 26.02u 1.8 27u 1.8 27.02u 0
+ 28u 0 28.02u 1.8 29u 1.8 29.02u 0 30u 0 30.02u 1.8 31u 1.8 31.02u 0 32u 0 32.02u 1.8 33u
+ 1.8 33.02u 0 34u 0 34.02u 1.8 35u 1.8 35.02u 0 36u 0 36.02u 1.8 37u 1.8 37.02u 0 38u 0
+ 38.02u 1.8 39u 1.8 39.02u 0 40u 0 40.02u 1.8 41u 1.8 41.02u 0 42u 0 42.02u 1.8 45u 1.8
+ 45.02u 0 46u 0 46.02u 1.8 50u 1.8 50.02u 0 51u 0 51.02u 1.8 55u 1.8 55.02u 0 56u 0 56.02u
+ 1.8 59u 1.8 59.02u 0 60u 0 60.02u 1.8 62u 1.8 62.02u 0 67u 0 67.02u 1.8 68u 1.8 68.02u 0
+ 69u 0 69.02u 1.8 70u 1.8 70.02u 0 71u 0 71.02u 1.8 72u 1.8 72.02u 0 73u 0 73.02u 1.8 74u
+ 1.8 74.02u 0 75u 0 75.02u 1.8 76u 1.8 76.02u 0)
rsrc src s1 1k
xi1 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2 s2 s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 di s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4 di s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdut di q1 q2 q3 q4 q5 q6 q7 q8 q9 vtune ntrim rst vddl 0 core

* tap loads: one gate and 12 fF of wire each, and a tenth cell after q9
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
xc10 q9 q10 ntrim vtune rst vdd 0 delay_cell
xl10 q10 vdd 0 load

.ic v(vtune)=0.54

.control
set num_threads=1
save di q1 q2 q3 q4 q5 q6 q7 q8 q9 vtune ntrim i(vline)
if $?tstep = 0
  set tstep = 50n
end
tran $tstep 81u
rusage time

* every tap edge against the matching din edge, both directions
let dnom = 500n
let nedge = 60
let lags = vector(540)*0
let worst = 0
let misses = 0
let extras = 0
foreach k 1 2 3 4 5 6 7 8 9
  let kk = $k
  let n = 1
  let devmax = 0
  let devmin = 0
  while n <= nedge
    let tdi = -1
    let tq = -1
    meas tran tdi when v(di)=0.9 cross=$&n
    meas tran tq when v(q$k)=0.9 cross=$&n
    if tq < 0
      let misses = misses + 1
    end
    let lags[(kk-1)*60 + n - 1] = tq - tdi
    let dev = 100*((tq - tdi)/(kk*dnom) - 1)
    * rst in the idle takes the last fall of taps 6 to 9 early
    if n = 50 & kk > 5
      let dev = 0
    end
    if dev > devmax
      let devmax = dev
    end
    if dev < devmin
      let devmin = dev
    end
    let n = n + 1
  end
  let tx = -1
  meas tran tx when v(q$k)=0.9 cross=61
  if tx > 0
    let extras = extras + 1
  end
  echo "tap q$k lag deviation max $&devmax % min $&devmin %"
  if devmax > -devmin
    let devabs = devmax
  else
    let devabs = -devmin
  end
  if devabs > worst
    let worst = devabs
  end
end
echo "worst tap deviation $&worst %, missing $&misses, extra $&extras"

* restart after the rst pulse: first rise of the last ten chips
meas tran d_restart trig v(di) val=0.9 rise=1 td=66.95u targ v(q1) val=0.9 rise=1 td=66.95u
meas tran t_rstfall when v(q9)=0.9 fall=1 td=64u

meas tran vpre find v(vtune) at=3u
meas tran vtune_min min v(vtune) from=3u to=81u
meas tran vtune_max max v(vtune) from=3u to=81u
meas tran ntrim_max max v(ntrim) from=3u to=81u
meas tran ntrim_min min v(ntrim) from=3u to=81u
let ntrim_pp = ntrim_max - ntrim_min
meas tran qline integ i(vline) from=12u to=42u
let energy_per_edge = -qline*1.8/(30*9)
print vpre vtune_min vtune_max ntrim_pp energy_per_edge d_restart
.endc
.end
