* ref and seq start-up, trim codes 0 7 15, 27 C 1.8 V
* run from build/work/<name>: ngspice -b ../../../benches/blocks/refseq.sp
* for ss, include ss.spice instead of tt.spice
.include ../../models/tt.spice
.include ../../xschem/ref.spice
.include ../../xschem/seq.spice
.temp 27
.option seed=1

vdd vdd 0 1.8
vss vss 0 0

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

xref en_i t3 t2 t1 t0 nbias ntrim vdd vss ref
xseq en ntrim en_i preset rst vdd vss seq

* loads: 140 units on ntrim, 20 on nbias, gates on en_i, preset and rst
xlt vss ntrim vss vss sky130_fd_pr__nfet_01v8 W=70 L=2 nf=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 mult=1
xlb vss nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
cen en_i 0 20f
cpre preset 0 20f
crst rst 0 50f

* unit meters
vmt mt 0 0.9
vmb mb 0 0.9
xut mt ntrim vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
xub mb nbias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
option method=gear reltol=1e-3 chgtol=1e-16 bypass=0
save v(en) v(ntrim) v(preset) v(rst) i(vdd) i(vmt) i(vmb)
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
  meas tran vfin avg v(ntrim) from=38u to=40u
  let err = abs(v(ntrim) - vfin) / vfin
  meas tran tset when err=0.02 cross=last
  meas tran tpre when v(preset)=0.9 fall=1
  meas tran trst when v(rst)=0.9 fall=1
  meas tran vpre_fall find v(ntrim) when v(preset)=0.9 fall=1
  let err_at_preset_pct = 100*abs(vpre_fall - vfin)/vfin
  meas tran it avg i(vmt) from=38u to=40u
  meas tran ib avg i(vmb) from=38u to=40u
  meas tran ilisten avg i(vdd) from=38u to=40u
  meas tran ioff avg i(vdd) from=1u to=1.9u
  let start_us = (tset - ten) * 1e6
  let preset_us = (tpre - ten) * 1e6
  let rst_us = (trst - ten) * 1e6
  let rst_lag_ns = (trst - tpre) * 1e9
  let it_na = -it * 1e9
  let ib_na = -ib * 1e9
  let ilisten_na = -ilisten * 1e9
  let ioff_na = -ioff * 1e9
  let margin_us = preset_us - start_us
  print start_us preset_us margin_us rst_lag_ns err_at_preset_pct it_na ib_na ilisten_na ioff_na
  rusage tranpoints traniter
  echo code $code
end
quit
.endc
.end
