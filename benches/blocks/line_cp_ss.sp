* charge pump: up and down steps on the hold capacitor from the detector's own pulses
* cp 44 devices; 2.23 Newton iterations a point over about 95,400 points at these settings
.include ../../build/models/ss.spice
.include ../../build/xschem/schmitt.spice
.include ../../build/xschem/pd.spice
.include ../../build/xschem/cp.spice
.temp 0
.option seed=1 method=gear reltol=1e-3 chgtol=1e-16 bypass=0 acct

vdd vdd 0 1.62
vcp vddc 0 1.62
vin vl 0 1.62

* nbias as the reference delivers it: 25 nA into a unit diode
ibias vl nbias 25n
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

vdin dsrc 0 pwl(
+ 0n 0 2990n 0 3010n 1.62 3990n 1.62 4010n 0 4990n 0 5010n 1.62 5990n 1.62 6010n 0 6990n 0 
+ 7010n 1.62 7990n 1.62 8010n 0 8990n 0 9010n 1.62 9990n 1.62 10010n 0 17490n 0 
+ 17510n 1.62 18490n 1.62 18510n 0 19490n 0 19510n 1.62 20490n 1.62 20510n 0 21490n 0 
+ 21510n 1.62 22490n 1.62 22510n 0 23490n 0 23510n 1.62 24490n 1.62 24510n 0 31990n 0 
+ 32010n 1.62 32990n 1.62 33010n 0 33990n 0 34010n 1.62 34990n 1.62 35010n 0 35990n 0 
+ 36010n 1.62 36990n 1.62 37010n 0 37990n 0 38010n 1.62 38990n 1.62 39010n 0)
vq2 qsrc 0 pwl(
+ 0n 1.62 3090n 1.62 3110n 0 3890n 0 3910n 1.62 5090n 1.62 5110n 0 5890n 0 5910n 1.62 
+ 7090n 1.62 7110n 0 7890n 0 7910n 1.62 9090n 1.62 9110n 0 9890n 0 9910n 1.62 17590n 1.62 
+ 17610n 0 18390n 0 18410n 1.62 19590n 1.62 19610n 0 20390n 0 20410n 1.62 21590n 1.62 
+ 21610n 0 22390n 0 22410n 1.62 23590n 1.62 23610n 0 24390n 0 24410n 1.62 32090n 1.62 
+ 32110n 0 32890n 0 32910n 1.62 34090n 1.62 34110n 0 34890n 0 34910n 1.62 36090n 1.62 
+ 36110n 0 36890n 0 36910n 1.62 38090n 1.62 38110n 0 38890n 0 38910n 1.62)
vte tsrc 0 pwl(
+ 0n 1.62 1000n 1.62 1020n 1.62 10500n 1.62 10520n 0 15500n 0 15520n 1.62 25000n 1.62 
+ 25020n 0 30000n 0 30020n 1.62 39500n 1.62 39520n 0)
rdin dsrc din 1k
xsch din 0 di vl 0 schmitt
rq2 qsrc q2 1k
rte tsrc te 1k
vrst rst 0 0

xdut di q2 te rst up dn nbias vdd 0 pd
xcp up dn te nbias vpump vddc 0 cp
vam vpump vtune 0

* hold capacitor and the tune gates of twenty cells
xh1 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xg vl vtune 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* the bench sets vtune through a switch that opens before the edges
vset vs 0 pwl(
+ 0n 0.4 10n 0.4 14500n 0.4 14510n 0.6 29000n 0.6 29010n 0.9)
vsw swc 0 pwl(
+ 0n 1.62 0n 1.62 1900n 1.62 1910n 0 14000n 0 14500n 1.62 16400n 1.62 16410n 0 28500n 0 
+ 29000n 1.62 30900n 1.62 30910n 0 43000n 0)
ssw vs vtune swc 0 swmod
.model swmod sw vt=0.9 vh=0.1 ron=1k roff=1e16

.control
set num_threads=1
save vtune up dn i(vam) i(vcp) i(vdd)
tran 0.25n 43500n 0 0.5n
rusage tranpoints traniter trantime
compose tk values 3000e-9 4000e-9 5000e-9 6000e-9 7000e-9 8000e-9 9000e-9 10000e-9 17500e-9 18500e-9 19500e-9 20500e-9 21500e-9 22500e-9 23500e-9 24500e-9 32000e-9 33000e-9 34000e-9 35000e-9 36000e-9 37000e-9 38000e-9 39000e-9
compose lvl values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2
compose kind values 3 1 3 1 3 1 3 1 3 1 3 1 3 1 3 1 3 1 3 1 3 1 3 1
let kind = kind - 2
let nedges = length(tk)
let k = 0
while k < nedges
  let t0 = tk[k] - 20n
  let t1 = tk[k] + 500n
  meas tran va find v(vtune) at=$&t0
  meas tran vb find v(vtune) at=$&t1
  meas tran q integ i(vam) from=$&t0 to=$&t1
  meas tran w1 when v(up)=0.9 rise=1 from=$&t0 to=$&t1
  meas tran w2 when v(up)=0.9 fall=1 from=$&t0 to=$&t1
  if kind[k] < 0
    meas tran w1 when v(dn)=0.9 rise=1 from=$&t0 to=$&t1
    meas tran w2 when v(dn)=0.9 fall=1 from=$&t0 to=$&t1
  end
  let step = (vb - va) * 1e3
  let qfc = q * 1e15
  let wns = (w2 - w1) * 1e9
  let x1 = lvl[k]
  let x2 = kind[k]
  let x3 = va
  echo "edge $&k level $&x1 kind $&x2 vtune $&x3 step_mv $&step charge_fc $&qfc pulse_ns $&wns"
  let k = k + 1
end
meas tran leak_0 avg i(vam) from=12500n to=14000n
meas tran vhold_0 find v(vtune) at=14000n
let leak_pa_0 = leak_0 * 1e12
echo "hold at $&vhold_0 V: leak_pa = $&leak_pa_0"
meas tran leak_1 avg i(vam) from=27000n to=28500n
meas tran vhold_1 find v(vtune) at=28500n
let leak_pa_1 = leak_1 * 1e12
echo "hold at $&vhold_1 V: leak_pa = $&leak_pa_1"
meas tran leak_2 avg i(vam) from=41500n to=43000n
meas tran vhold_2 find v(vtune) at=43000n
let leak_pa_2 = leak_2 * 1e12
echo "hold at $&vhold_2 V: leak_pa = $&leak_pa_2"
meas tran i_rest avg i(vcp) from=41500n to=43000n
.endc
.end
