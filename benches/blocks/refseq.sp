* ref, seq and preset replica start-up, trim codes 0 7 15, 27 C 1.8 V
* run from build/work/<name>: ngspice -b ../../../benches/blocks/refseq.sp
* for ss, include ss.spice instead of tt.spice
* ref 82 devices, vpre 24; 2.30 Newton iterations a point at codes 7 and 15, 2.33 at code 0
.include ../../models/tt.spice
.include ../../xschem/ref.spice
.include ../../xschem/seq.spice
.include ../../xschem/vpre.spice
.temp 27
.option seed=1

vdd vdd 0 1.8
vss vss 0 0
vref vddr 0 1.8

* en pin and static trim pins
ven ensrc 0 pulse(0 1.8 2u 20n 20n 1 2)
ren ensrc en 1k
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
rb3 b3 t3 10k
rb2 b2 t2 10k
rb1 b1 t1 10k
rb0 b0 t0 10k

xref en_i t3 t2 t1 t0 nbias ntrim ntimer vddr vss ref
xseq en ntrim en_i preset rst vdd vss seq
xvpre preset ntrim vtune vdd vss vpre
cvt vtune 0 4p

* loads: the line's 45 units on ntrim and the timer's 55 on ntimer, each with a third more for
* wiring, 20 units on nbias, gates on en_i, preset and rst
xlt vss ntrim vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1
xlw vss ntimer vss vss sky130_fd_pr__nfet_01v8 W=36 L=2 nf=1 ad=10.4 as=10.4 pd=72.58 ps=72.58 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 mult=1
xlb vss nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
cnt ntrim 0 45f
cnw ntimer 0 40f
cen en_i 0 20f
cpre preset 0 20f
crst rst 0 50f

* unit meters
vmt mt 0 0.9
vmw mw 0 0.9
vmb mb 0 0.9
xut mt ntrim vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
xuw mw ntimer vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
xub mb nbias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
option method=gear reltol=1e-3 chgtol=1e-16 bypass=0 acct
save v(en) v(ntrim) v(ntimer) v(preset) v(rst) i(vdd) i(vref) i(vmt) i(vmw) i(vmb)
foreach code 0 7 15
  let b = $code
  let bit3 = floor(b/8)
  let bit2 = floor(b/4) - 2*bit3
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit0 = b - 2*floor(b/2)
  alter vb3 dc = 1.8*bit3
  alter vb2 dc = 1.8*bit2
  alter vb1 dc = 1.8*bit1
  alter vb0 dc = 1.8*bit0
  tran 5n 40u 0 20n
  meas tran ten when v(en)=0.9 rise=1
  meas tran tpre when v(preset)=0.9 fall=1
  meas tran trst when v(rst)=0.9 fall=1

  * settling judged on the unit currents, as the refstart bench does
  meas tran it avg i(vmt) from=38u to=40u
  meas tran iw avg i(vmw) from=38u to=40u
  meas tran ib avg i(vmb) from=38u to=40u
  let errt = abs(i(vmt)/it - 1)
  let errw = abs(i(vmw)/iw - 1)
  meas tran tset when errt=0.02 cross=last
  meas tran tsetw when errw=0.02 cross=last
  meas tran it_pre find i(vmt) when v(preset)=0.9 fall=1

  * listening current of ref alone, and of seq with the preset replica
  meas tran iref avg i(vref) from=38u to=40u
  meas tran iseq avg i(vdd) from=38u to=40u
  meas tran ioff avg i(vref) from=1u to=1.9u
  let start_us = (tset - ten) * 1e6
  let start_timer_us = (tsetw - ten) * 1e6
  let preset_us = (tpre - ten) * 1e6
  let margin_us = preset_us - start_us
  let rst_lag_ns = (trst - tpre) * 1e9
  let err_at_preset_pct = 100*abs(it_pre/it - 1)
  let it_na = -it * 1e9
  let iw_na = -iw * 1e9
  let ib_na = -ib * 1e9
  let iref_na = -iref * 1e9
  let iseq_na = -iseq * 1e9
  let ioff_na = -ioff * 1e9
  print start_us start_timer_us preset_us margin_us rst_lag_ns err_at_preset_pct
  print it_na iw_na ib_na iref_na iseq_na ioff_na
  rusage tranpoints traniter
  echo code $code
end
quit
.endc
.end
