* ref trim sweep, all 16 codes after start-up, tt 27 C 1.8 V
* run from build/work/<name>: ngspice -b ../../../benches/blocks/refseq_codes.sp
.include ../../models/tt.spice
.include ../../xschem/ref.spice
.include ../../xschem/seq.spice
.temp 27
.option seed=1

vdd vdd 0 1.8
vss vss 0 0

* en pin and trim pins; the code counts down from 15 every 10 us after 20 us
ven ensrc 0 pulse(0 1.8 1u 20n 20n 1 2)
ren ensrc en 1k
vb0 b0 0 pulse(1.8 0 30u 20n 20n 10u 20u)
vb1 b1 0 pulse(1.8 0 40u 20n 20n 20u 40u)
vb2 b2 0 pulse(1.8 0 60u 20n 20n 40u 80u)
vb3 b3 0 pulse(1.8 0 100u 20n 20n 80u 160u)
rb3 b3 t3 10k
rb2 b2 t2 10k
rb1 b1 t1 10k
rb0 b0 t0 10k

xref en_i t3 t2 t1 t0 nbias ntrim ntimer vdd vss ref
xseq en ntrim en_i preset rst vdd vss seq

xlt vss ntrim vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1
xlw vss ntimer vss vss sky130_fd_pr__nfet_01v8 W=36 L=2 nf=1 ad=10.4 as=10.4 pd=72.58 ps=72.58 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 mult=1
xlb vss nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
cen en_i 0 20f
cpre preset 0 20f
crst rst 0 50f

vmt mt 0 0.9
vmw mw 0 0.9
xut mt ntrim vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
xuw mw ntimer vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
option method=gear reltol=1e-3 chgtol=1e-16 bypass=0 acct
save i(vmt) i(vmw)
tran 20n 180u 0 50n
let k = 0
let icode = vector(16)
let itimer = vector(16)
while k < 16
  let tend = 30u + 10u * k
  let tbeg = tend - 1u
  meas tran slot avg i(vmt) from=$&tbeg to=$&tend
  let code = 15 - k
  let icode[code] = -slot * 1e9
  meas tran slotw avg i(vmw) from=$&tbeg to=$&tend
  let itimer[code] = -slotw * 1e9
  let k = k + 1
end
let ratio = vector(15)
let k = 0
while k < 15
  let ratio[k] = icode[k] / icode[k + 1]
  let k = k + 1
end
print icode
print ratio
let timer_pct = 100 * (itimer / icode - 1)
print timer_pct
rusage tranpoints traniter
quit
.endc
.end
