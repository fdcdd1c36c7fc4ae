* matcher block bench: MATCH pulses of 50, 150 and 350 ns at the glitch filter
* 678 devices (matcher 109, timer chain 352, detector, pump, ref), 17,975 time points at tt
* with 2.71 Newton iterations a point, 2.25 at slow and 2.56 at fast
.include $ROOT/spice/window.spice
.option method=gear reltol=1e-3 chgtol=1e-16 bypass=0 acct

vdd vdd 0 {vdd}

* bias from the reference at code 6, enabled at 1 us
ven ensrc 0 pwl(0 0 1u 0 1.02u {vdd})
ren ensrc en_i 1k
vt3 t3src 0 0
vt2 t2src 0 {vdd}
vt1 t1src 0 {vdd}
vt0 t0src 0 0
rt3 t3src t3 10k
rt2 t2src t2 10k
rt1 t1src t1 10k
rt0 t0src t0 10k
xref en_i t3 t2 t1 t0 nbias ntrim ntimer vdd 0 ref
xlt 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0

* taps through 1 kohm: q1, q5, q7 and q9 rise at 14 us, then q3 falls for 50, 150, 350
* and 1000 ns at 16, 18, 20 and 22 us, each a MATCH pulse
vhi hisrc 0 pwl(0 0 14u 0 14.02u {vdd})
rq1 hisrc q1 1k
rq5 hisrc q5 1k
rq7 hisrc q7 1k
rq9 hisrc q9 1k
vq3 q3src 0 pwl(0 {vdd} 16u {vdd} 16.02u 0 16.05u 0 16.07u {vdd} 18u {vdd} 18.02u 0 18.15u 0
+ 18.17u {vdd} 20u {vdd} 20.02u 0 20.35u 0 20.37u {vdd} 22u {vdd} 22.02u 0 23u 0 23.02u {vdd})
rq3 q3src q3 1k
vrst rstsrc 0 pwl(0 {vdd} 13u {vdd} 13.02u 0)
rrst rstsrc rst 1k

xdut q1 q3 q5 q7 q9 w9 w11 rst te launch wrst wake nbias vdd 0 matcher
cwake wake 0 50f

* next stages: the timer chain on ntimer with the line's hold capacitor, the detector and the pump
xwindow launch ntimer vtune wrst w9 w11 vdd 0 window
xh1 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ic v(vtune)=0.5
xpd 0 0 te rst up dn nbias vdd 0 pd
xcp up dn te nbias vtune vdd 0 cp

.control
set num_threads=1
save vdd xdut.m xdut.fm launch
tran 2n 24u 0 2n
rusage tranpoints traniter trantime
meas tran supply find v(vdd) at=1u
let half = supply / 2

* filter output after each MATCH pulse
meas tran fm_50 max v(xdut.fm) from=15.9u to=17.5u
meas tran fm_150 max v(xdut.fm) from=17.9u to=19.5u
meas tran fm_350 max v(xdut.fm) from=19.9u to=21.5u
let pass_50ns = fm_50 gt half
let pass_150ns = fm_150 gt half
let pass_350ns = fm_350 gt half
meas tran launch_350 max v(launch) from=19.9u to=21.5u
let launch_350ns = launch_350 gt half

* filter delay on the 1000 ns pulse
meas tran match_rise when v(xdut.m)=$&half rise=1 from=21.9u
meas tran filter_rise when v(xdut.fm)=$&half rise=1 from=21.9u
let filter_ns = (filter_rise - match_rise) * 1e9
print pass_50ns pass_150ns pass_350ns launch_350ns filter_ns
.endc
.end
