* schmitt input buffer bench: thresholds, edges, gating, idle current
* 24 devices (schmitt 12, six load inverters), 12,999 time points at tt with 2.15 Newton
* iterations a point
.include ../../build/models/tt.spice
.include ../../build/xschem/schmitt.spice
.temp 27
.option seed=1 method=gear reltol=1e-3 trtol=1 chgtol=1e-16 bypass=0

.subckt loadinv a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

vdd vdd 0 1.8
vl vl 0 1.8

* slow triangle, four 20 ns edges, then gated with din at mid-rail
vdin dsrc 0 pwl(0 0 0.5u 0 2.5u 1.8 4.5u 0 5u 0 5.02u 1.8 6u 1.8 6.02u 0 7u 0 7.02u 1.8 8u 1.8 8.02u 0
+ 9u 0 9.02u 0.9 10u 0.9 10.02u 1.8 10.5u 1.8 10.52u 0 11u 0 11.02u 0.9)
rdin dsrc din 1k
vrst rsrc 0 pwl(0 1.8 0.1u 1.8 0.12u 0 8.5u 0 8.52u 1.8)
rrst rsrc rst 1k

xdut din rst di vdd 0 schmitt
* first delay cell input and the pd
xl1 di vl 0 loadinv
xl2 di vl 0 loadinv
xl3 di vl 0 loadinv
xl4 di vl 0 loadinv
xl5 di vl 0 loadinv
xl6 di vl 0 loadinv

.control
set num_threads=1
save din di i(vdd)
tran 1n 12u
rusage tranpoints traniter
meas tran vth_up find v(din) when v(di)=0.9 rise=1
meas tran vth_dn find v(din) when v(di)=0.9 fall=1
let hyst = vth_up - vth_dn
print hyst
meas tran tpd_rise trig v(din) val=0.9 rise=2 targ v(di) val=0.9 rise=2
meas tran tpd_fall trig v(din) val=0.9 fall=2 targ v(di) val=0.9 fall=2
meas tran tr_di trig v(di) val=0.36 rise=2 targ v(di) val=1.44 rise=2
meas tran q_rise integ i(vdd) from=4.9u to=5.5u
meas tran q_fall integ i(vdd) from=5.9u to=6.5u
let e_rise = -1.8 * q_rise
let e_fall = -1.8 * q_fall
let e_edge = (e_rise + e_fall) / 2
print e_rise e_fall e_edge
meas tran i_idle_hi avg i(vdd) from=5.5u to=5.9u
meas tran i_idle_lo avg i(vdd) from=6.5u to=6.9u
meas tran i_gated avg i(vdd) from=9.2u to=12u
meas tran i_gated_max max i(vdd) from=9.2u to=12u
meas tran i_gated_min min i(vdd) from=9.2u to=12u
meas tran di_gated_max max v(di) from=8.8u to=12u
.endc
.end
