* delay cell testbench: delays at vpre and at fixed vtune, energy, idle current
* run from build/work/<name>: ngspice -b ../../../benches/blocks/line_cell.sp

.include ../../models/tt.spice
.include ../../xschem/delay_cell.spice
.include ../../xschem/vpre.spice
.temp 27
.option seed=1

.param vsupply=1.8 preset=1.8 rtune=1e15 vtuneset=0 trise=1u tfall=2u rstlevel=0

* supplies and the unit bias, with the gates of the other cells on ntrim
vdd vdd 0 {vsupply}
vdut vddc 0 {vsupply}
iref vdd ntrim 25n
xref ntrim ntrim 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgate 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* vtune from the preset driver, or from a source
vpre presets 0 {preset}
rpre presets preset 10k
xvpre preset ntrim vtune vdd 0 vpre
xh1 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
vtsrc vts 0 {vtuneset}
rvt vts vtune {rtune}
vrst rsts 0 pwl(0 {vsupply} 0.2u {vsupply} 0.22u {rstlevel})
rrst rsts rst 10k

* input through 1 kohm and two inverters: two chips of history, then the measured pair
vsrc src 0 pwl(0 0 {trise} 0 {trise+20n} {vsupply} {tfall} {vsupply} {tfall+20n} 0
+ {2*tfall-trise} 0 {2*tfall-trise+20n} {vsupply} {3*tfall-2*trise} {vsupply} {3*tfall-2*trise+20n} 0)
rsrc src s1 1k
xi1 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2 s2 s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 in s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4 in s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cin in 0 12f

* cell under test, loaded by the next cell, a gate and 12 fF of wire
xdut in q ntrim vtune rst vddc 0 delay_cell
xnext q q2 ntrim vtune rst vdd 0 delay_cell
xl1 ql q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2 ql q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw q 0 12f

.ic v(vtune)=0.5

.control
set num_threads=1
save in q vtune ntrim i(vdut)

* bench settings (gear, reltol 1e-3, 5 ns step), then the tight ones (reltol 1e-4, 1.25 ns)
foreach k 1 2
  if $k = 1
    option method=gear reltol=1e-3 chgtol=1e-16 bypass=0
    set step = 5n
    set mode = bench
  else
    option method=gear reltol=1e-4 chgtol=1e-16 bypass=0
    set step = 1.25n
    set mode = tight
  end
  alterparam preset=1.8
  alterparam rtune=1e15
  reset
  tran 2n 4.8u 0 $step
  meas tran vpre find v(vtune) at=2.9u
  meas tran dpre_rise trig v(in) val=0.9 rise=2 targ v(q) val=0.9 rise=2
  meas tran dpre_fall trig v(in) val=0.9 fall=2 targ v(q) val=0.9 fall=2
  meas tran qedge integ i(vdut) from=2.95u to=4.95u
  let energy_per_edge = -qedge*1.8/2
  let mismatch_pct = 100*(dpre_rise - dpre_fall)/dpre_fall
  echo "$mode settings"
  print vpre dpre_rise dpre_fall mismatch_pct energy_per_edge
  rusage tranpoints traniter
end
let dpre = (dpre_rise + dpre_fall)/2
set vpre_value = "$&vpre"
set dpre_value = "$&dpre"
option method=gear reltol=1e-3 chgtol=1e-16 bypass=0

* slow end and the tuning curve, vtune from a source
alterparam preset=0
alterparam rtune=10k
foreach v 0 0.45 0.48 0.5 $vpre_value 0.52 0.54 0.56
  alterparam vtuneset=$v
  reset
  tran 1n 4.8u 0 5n
  meas tran rise trig v(in) val=0.9 rise=2 targ v(q) val=0.9 rise=2
  meas tran fall trig v(in) val=0.9 fall=2 targ v(q) val=0.9 fall=2
  echo "vtune $v rise $&rise fall $&fall"
  if $v = 0
    let ratio = (rise + fall)/2/$dpre_value
    print ratio
  end
end

* idle current: in high (4 to 5.9 us), in low (9 to 11.4 us), rst high
alterparam vtuneset=$vpre_value
alterparam trise=0.5u
alterparam tfall=6u
reset
tran 1n 11.6u 0 5n
meas tran idle_high avg i(vdut) from=4u to=5.9u
meas tran idle_low avg i(vdut) from=9u to=11.4u
alterparam rstlevel=1.8
reset
tran 1n 11.6u 0 5n
meas tran idle_rst avg i(vdut) from=4u to=5.9u
print idle_high idle_low idle_rst
.endc
.end
