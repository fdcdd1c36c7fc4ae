* match window testbench
* run from build/work/<name>: ngspice -b ../../../benches/blocks/line_window.sp

.include ../../models/tt.spice
.include ../../xschem/delay_cell.spice
.include ../../xschem/vpre.spice
.include ../../../spice/window.spice
.temp 27
.option seed=1

* supplies and references
vdd vdd 0 1.8
iref vdd ntrim 25n
xref ntrim ntrim 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vtune held on vpre by the preset driver
vhigh highs 0 1.8
rpre highs preset 10k
xvpre preset ntrim vtune vdd 0 vpre
xh1 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* start-up clear
vrst rsts 0 pwl(0 1.8 0.2u 1.8 0.22u 0)
rrst rsts rst 10k

* two launch pulses of 2 us, four chips apart, as the matcher sends them for 11101 1101
vsrc src 0 pwl(0 0 0.5u 0 0.52u 1.8 2.5u 1.8 2.52u 0 4.5u 0 4.52u 1.8 6.5u 1.8 6.52u 0)
rsrc src s1 1k
xi1 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2 s2 s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 launch s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4 launch s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdut launch ntrim vtune rst w9 w11 vdd 0 window

* a line cell on the same bias gives the cell delay for the conversion to chips
vref refs 0 pwl(0 0 0.5u 0 0.52u 1.8 3u 1.8 3.02u 0)
rref refs rin 1k
xref1 rin r1 ntrim vtune rst vdd 0 delay_cell
xref2 r1 r2 ntrim vtune rst vdd 0 delay_cell

* matcher inputs
.subckt load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends load
xl9 w9 vdd 0 load
xl11 w11 vdd 0 load

.ic v(vtune)=0.54

.control
set num_threads=1
option method=gear reltol=1e-3 chgtol=1e-16 bypass=0
save launch w9 w11 rst vtune rin r1 r2
tran 1n 16u 0 5n
meas tran cell_rise trig v(r1) val=0.9 rise=1 targ v(r2) val=0.9 rise=1
meas tran cell_fall trig v(r1) val=0.9 fall=1 targ v(r2) val=0.9 fall=1
meas tran t9_first trig v(launch) val=0.9 rise=1 targ v(w9) val=0.9 rise=1
meas tran t11_first trig v(launch) val=0.9 rise=1 targ v(w11) val=0.9 rise=1
* the second pulse must pass the chain as the first did
meas tran t9 trig v(launch) val=0.9 rise=2 targ v(w9) val=0.9 rise=2
meas tran t11 trig v(launch) val=0.9 rise=2 targ v(w11) val=0.9 rise=2
meas tran w9_width trig v(w9) val=0.9 rise=1 targ v(w9) val=0.9 fall=1
* in chips of a loop locked to this cell delay (two cells a chip)
let cell = (cell_rise + cell_fall)/2
let w9_chips = t9/(2*cell)
let w11_chips = t11/(2*cell)
rusage tranpoints traniter
print cell t9_first t11_first t9 t11 w9_width w9_chips w11_chips
.endc
.end
