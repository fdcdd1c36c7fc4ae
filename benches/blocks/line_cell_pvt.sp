* delay cell testbench over supply
* for temperature, change .temp and run again
* run from build/work/<name>: ngspice -b ../../../benches/blocks/line_cell_pvt.sp

.include ../../models/tt.spice
.include ../../xschem/delay_cell.spice
.include ../../xschem/vpre.spice
.temp 27
.option seed=1

.param vsupply=1.8 tstart=2u tfall=3.5u preset=1.8 rtune=1e15 vtuneset=0 rrst=0

* supplies and references
vdd vdd 0 {vsupply}
vdut vddc 0 {vsupply}
iref vdd ntrim 25n
xref ntrim ntrim 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
vrst rsts 0 pwl(0 1.8 0.1u 1.8 0.12u {rrst})
rrst rsts rst 10k

* input through 1 kohm and two inverters
vsrc src 0 pwl(0 0 {tstart} 0 {tstart+20n} {vsupply} {tfall} {vsupply} {tfall+20n} 0)
rsrc src s1 1k
xi1 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2 s2 s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 in s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4 in s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cell under test, loaded by the next cell and a gate
xdut in q ntrim vtune rst vddc 0 delay_cell
xnext q q2 ntrim vtune rst vdd 0 delay_cell
xl1 ql q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2 ql q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ic v(vtune)=0.5

.control
set num_threads=1
option method=gear reltol=1e-3 chgtol=1e-16 bypass=0
save in q vtune
foreach vs 1.62 1.8 1.98
  alterparam vsupply=$vs
  reset
  tran 1n 4.5u 0 5n
  meas tran vpre find v(vtune) at=1.95u
  meas tran rise trig v(in) val=0.9 rise=1 targ v(q) val=0.9 rise=1
  meas tran fall trig v(in) val=0.9 fall=1 targ v(q) val=0.9 fall=1
  echo "vdd $vs vpre $&vpre rise $&rise fall $&fall"
end
.endc
.end
