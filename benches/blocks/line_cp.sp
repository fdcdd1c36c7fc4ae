* charge pump testbench
* run from build/work/<name>: ngspice -b ../../../benches/blocks/line_cp.sp

.include ../../models/tt.spice
.include ../../xschem/cp.spice
.temp 27
.option seed=1 method=gear
.options num_threads=1

* supplies and references
vdd vdd 0 1.8
vcp vddp 0 1.8
iref vdd ntrim 25n
xref ntrim ntrim 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
ibias vdd nbias 25n
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preset, then 100 ns pulses: up, dn, dn, up
vpr prs 0 pwl(0 0 1u 0 1.02u 1.8 7u 1.8 7.02u 0)
rpr prs preset 10k
vup ups 0 pwl(0 0 8u 0 8.02u 1.8 8.1u 1.8 8.12u 0 14u 0 14.02u 1.8 14.1u 1.8 14.12u 0)
rup ups up 1k
vdn dns 0 pwl(0 0 10u 0 10.02u 1.8 10.1u 1.8 10.12u 0 12u 0 12.02u 1.8 12.1u 1.8 12.12u 0)
rdn dns dn 1k
xdut up dn preset nbias ntrim vtune vddp 0 cp

* hold capacitor and the tune gates of twenty cells
xh1 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xg vdd vtune 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=20 ad=0.725 as=0.725 pd=7.9 ps=7.9

.ic v(vtune)=0

.control
set num_threads=1
save vtune i(vcp)
tran 20n 120u
meas tran vpre find v(vtune) at=6.95u
let lim = 0.99*vpre
meas tran tset when v(vtune)=$&lim rise=1
let settle = tset - 1.01u
meas tran v0 find v(vtune) at=7.9u
meas tran v1 find v(vtune) at=9.9u
meas tran v2 find v(vtune) at=11.9u
meas tran v3 find v(vtune) at=13.9u
meas tran v4 find v(vtune) at=19.9u
meas tran v5 find v(vtune) at=119.9u
meas tran ipreset avg i(vcp) from=4u to=6.9u
meas tran ilisten avg i(vcp) from=20u to=119u
let release = v0 - vpre
let up1 = v1 - v0
let dn1 = v2 - v1
let dn2 = v3 - v2
let up2 = v4 - v3
let droop = v5 - v4
let leak = 4.16e-12*droop/100e-6
print vpre settle release up1 dn1 dn2 up2 droop leak ipreset ilisten
.endc
.end
