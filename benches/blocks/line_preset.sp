* preset bench: reference, preset driver and one cell; d_pre at every trim code, then d_pre
* and d_max at the centring code over temperature and supply
* run from build/work/<name>: ngspice -b ../../../benches/blocks/line_preset.sp
* for ss and ff, include ss.spice or ff.spice instead of tt.spice

.include ../../models/tt.spice
.include ../../xschem/delay_cell.spice
.include ../../xschem/ref.spice
.include ../../xschem/vpre.spice
.option seed=1

.param vsupply=1.8 b3=0 b2=1 b1=1 b0=1 preset=1 rtune=1e15

vdd vdd 0 {vsupply}
ven en_i 0 pwl(0 0 0.5u 0 0.52u {vsupply})
vt3 t3s 0 {b3*vsupply}
vt2 t2s 0 {b2*vsupply}
vt1 t1s 0 {b1*vsupply}
vt0 t0s 0 {b0*vsupply}
rt3 t3s t3 10k
rt2 t2s t2 10k
rt1 t1s t1 10k
rt0 t0s t0 10k
xref en_i t3 t2 t1 t0 nbias ntrim ntimer vdd 0 ref

* the other cells' gates on ntrim, the timer chain's on ntimer and the pump's on nbias
xgate 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtimer 0 ntimer 0 0 sky130_fd_pr__nfet_01v8 W=27.5 L=2 nf=1 ad=8 as=8 pd=55.58 ps=55.58
xnb 0 nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vtune held by the preset driver, or pulled to vss for d_max
vpre presets 0 {preset*vsupply}
rpre presets preset 10k
xvpre preset ntrim vtune vdd 0 vpre
cvt vtune 0 4p
rvt vtune 0 {rtune}
vrst rsts 0 pwl(0 {vsupply} 2u {vsupply} 2.02u 0)
rrst rsts rst 10k

* din: rises at 16 us and 18 us, falls at 17 us and 19 us
vsrc src 0 pwl(0 0 16u 0 16.02u {vsupply} 17u {vsupply} 17.02u 0 18u 0 18.02u {vsupply}
+ 19u {vsupply} 19.02u 0)
rsrc src s1 1k
xi1 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2 s2 s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 in s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4 in s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cin in 0 12f
xdut in q ntrim vtune rst vdd 0 delay_cell
xnext q q2 ntrim vtune rst vdd 0 delay_cell
cw q 0 12f

.control
set num_threads=1
option method=gear reltol=1e-3 chgtol=1e-16 bypass=0 temp=27
save in q vtune

* every code at 27 C and 1.8 V
let dpre = vector(16)
let best = 0
let berr = 1
let c = 0
while c < 16
  let v3 = floor(c/8)
  let v2 = floor(c/4) - 2*v3
  let v1 = floor(c/2) - 2*floor(c/4)
  let v0 = c - 2*floor(c/2)
  alterparam b3=$&v3
  alterparam b2=$&v2
  alterparam b1=$&v1
  alterparam b0=$&v0
  reset
  option temp=27
  tran 1n 20u 0 5n
  meas tran rise trig v(in) val=0.9 rise=2 targ v(q) val=0.9 rise=2
  meas tran fall trig v(in) val=0.9 fall=2 targ v(q) val=0.9 fall=2
  meas tran vp find v(vtune) at=17.9u
  let dp = (rise + fall)/2
  let dpre[c] = dp
  let skew = 100*(rise - fall)/fall
  echo "code $&c vpre $&vp d_pre $&dp rise $&rise fall $&fall skew_pct $&skew"
  if abs(dp - 500n) < berr
    let berr = abs(dp - 500n)
    let best = c
  end
  let c = c + 1
end
let ratio = vector(15)
let c = 0
while c < 15
  let ratio[c] = dpre[c+1]/dpre[c]
  let c = c + 1
end
print ratio
echo "centring code $&best"
set best_value = "$&best"

* the centring code over temperature and supply, at vpre and with vtune at vss
let best = $best_value
let v3 = floor(best/8)
let v2 = floor(best/4) - 2*v3
let v1 = floor(best/2) - 2*floor(best/4)
let v0 = best - 2*floor(best/2)
alterparam b3=$&v3
alterparam b2=$&v2
alterparam b1=$&v1
alterparam b0=$&v0
foreach cond 1 2 3 4 5
  set t = 27
  alterparam vsupply=1.8
  if $cond = 2
    set t = 0
  end
  if $cond = 3
    set t = 70
  end
  if $cond = 4
    alterparam vsupply=1.62
  end
  if $cond = 5
    alterparam vsupply=1.98
  end
  alterparam preset=1
  alterparam rtune=1e15
  reset
  option temp=$t
  tran 1n 20u 0 5n
  meas tran rise trig v(in) val=0.9 rise=2 targ v(q) val=0.9 rise=2
  meas tran fall trig v(in) val=0.9 fall=2 targ v(q) val=0.9 fall=2
  let dpreset = (rise + fall)/2
  set dpreset_value = "$&dpreset"
  alterparam preset=0
  alterparam rtune=10k
  reset
  option temp=$t
  tran 1n 20u 0 5n
  meas tran rise trig v(in) val=0.9 rise=2 targ v(q) val=0.9 rise=2
  meas tran fall trig v(in) val=0.9 fall=2 targ v(q) val=0.9 fall=2
  let dslow = (rise + fall)/2
  let r = dslow/$dpreset_value
  echo "condition $cond temp $t d_pre $dpreset_value d_max $&dslow ratio $&r"
end
.endc
.end
