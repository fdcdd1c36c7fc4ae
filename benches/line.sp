* delay_cell block bench: nine cells of the core at vtune preset by vpre, on alternating chips
* 465 devices (core 301, ref, seq, vpre, schmitt, tap loads), 25,328 time points at tt with
* 3.52 Newton iterations a point, 3.46 at slow and 3.70 at fast
.include $ROOT/spice/core.spice
.option method=gear reltol=1e-3 chgtol=1e-16 bypass=0 acct

vdd vdd 0 {vdd}

* en at 1 us, trim code 6 through 10 kohm
ven ensrc 0 pwl(0 0 1u 0 1.02u {vdd})
ren ensrc en 1k
vt3 t3src 0 0
vt2 t2src 0 {vdd}
vt1 t1src 0 {vdd}
vt0 t0src 0 0
rt3 t3src t3 10k
rt2 t2src t2 10k
rt1 t1src t1 10k
rt0 t0src t0 10k
xref en_i t3 t2 t1 t0 nbias ntrim ntimer vdd 0 ref
xseq en ntrim en_i preset rst vdd 0 seq
xvpre preset ntrim vtune vdd 0 vpre
xlw 0 ntimer 0 0 sky130_fd_pr__nfet_01v8 W=36 L=2 nf=1 ad=10.4 as=10.4 pd=72.58 ps=72.58 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0

* alternating chips from 24 us through the schmitt
vdin dinsrc 0 pulse(0 {vdd} 23.99u 20n 20n 980n 2u)
rdin dinsrc din 1k
xsch din rst di vdd 0 schmitt

xdut di q1 q2 q3 q4 q5 q6 q7 q8 q9 vtune ntrim rst vdd 0 core

* each tap loaded by a gate and the wire of the macro's estimate
.subckt tapload a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends tapload
xl1 q1 vdd 0 tapload
xl2 q2 vdd 0 tapload
xl3 q3 vdd 0 tapload
xl4 q4 vdd 0 tapload
xl5 q5 vdd 0 tapload
xl6 q6 vdd 0 tapload
xl7 q7 vdd 0 tapload
xl8 q8 vdd 0 tapload
xl9 q9 vdd 0 tapload
cq1 q1 0 12f
cq2 q2 0 12f
cq3 q3 0 12f
cq4 q4 0 6f
cq5 q5 0 12f
cq6 q6 0 6f
cq7 q7 0 12f
cq8 q8 0 6f
cq9 q9 0 15f
cntrim ntrim 0 45f

.control
set num_threads=1
save vdd di q1 q2 q3 q4 q5 q6 q7 q8 q9 vtune ntrim preset
tran 5n 50u 0 5n
rusage tranpoints traniter trantime
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran preset_fall when v(preset)=$&half fall=1
let preset_us = preset_fall * 1e6
meas tran vtune_v find v(vtune) at=24u

* each cell's delay on rising and falling edges, din crossings 3 to 18. Crossing n of a
* tap belongs to crossing n of di only while every tap rests low until din's first edge,
* so PRESET must fall before 24 us (preset_us)
let rise = vector(10) * 0
let fall = vector(10) * 0
let n = 3
while n le 18
  meas tran t_in when v(di)=$&half cross=$&n
  let k = 1
  while k le 9
    meas tran t_out when v(q$&k)=$&half cross=$&n
    if n - 2 * floor(n / 2) eq 1
      let rise[k] = rise[k] + (t_out - t_in) / 8
    else
      let fall[k] = fall[k] + (t_out - t_in) / 8
    end
    let t_in = t_out
    let k = k + 1
  end
  let n = n + 1
end
let worst = 0
let k = 1
while k le 9
  let pct = 100 * abs(rise[k] - fall[k]) / (rise[k] + fall[k]) * 2
  if pct gt worst
    let worst = pct
  end
  let k = k + 1
end
let rise_fall_pct = worst
let delay_rise_ns = mean(rise[1,9]) * 1e9
let delay_fall_ns = mean(fall[1,9]) * 1e9

* ntrim with the line running
meas tran ntrim_max max v(ntrim) from=25u to=49u
meas tran ntrim_min min v(ntrim) from=25u to=49u
let ntrim_pp_mv = (ntrim_max - ntrim_min) * 1e3
print rise_fall_pct delay_rise_ns delay_fall_ns ntrim_pp_mv preset_us
.endc
.end
