* phase detector bench: di from the schmitt, q2 early, late and racing, te, rst
.include ../../build/models/tt.spice
.include ../../build/xschem/schmitt.spice
.include ../../build/xschem/pd.spice
.temp 27
.option seed=1

.subckt loadinv a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

vdd vdd 0 1.8
vl vl 0 1.8

* nbias as the reference delivers it: 25 na into a unit diode
ibias vl nb0 25n
rbias nb0 nbias 10k
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

vdin dsrc 0 pwl( 0n 0 1000n 0 1020n 1.8 2000n 1.8 2020n 0 3000n 0 3020n 1.8 4000n 1.8 4020n 0
+ 5000n 0 5020n 1.8 6000n 1.8 6020n 0 7000n 0 7020n 1.8 8000n 1.8 8020n 0
+ 9000n 0 9020n 1.8 1e+04n 1.8 1.002e+04n 0 1.1e+04n 0 1.102e+04n 1.8 1.2e+04n 1.8
+ 1.202e+04n 0 1.3e+04n 0 1.302e+04n 1.8 1.4e+04n 1.8 1.402e+04n 0 1.5e+04n 0
+ 1.502e+04n 1.8 1.6e+04n 1.8 1.602e+04n 0 1.7e+04n 0 1.702e+04n 1.8 1.8e+04n 1.8
+ 1.802e+04n 0)
rdin dsrc din 1k
xsch din vl di vl 0 schmitt
xld1 di vl 0 loadinv
xld2 di vl 0 loadinv

vq2 qsrc 0 pwl( 0n 1.8 500n 1.8 502n 1.8 1500n 1.8 1502n 1.8 2500n 1.8 2502n 1.8 3500n 1.8
+ 3502n 0 4500n 0 4502n 0 5500n 0 5502n 1.8 6500n 1.8 6502n 0 7010n 0 7012n 1.8
+ 7500n 1.8 7502n 1.8 8015n 1.8 8017n 0 8500n 0 8502n 0 9013n 0 9015n 1.8
+ 9500n 1.8 9502n 1.8 1.002e+04n 1.8 1.002e+04n 0 1.05e+04n 0 1.05e+04n 0
+ 1.102e+04n 0 1.102e+04n 1.8 1.15e+04n 1.8 1.15e+04n 1.8 1.202e+04n 1.8
+ 1.202e+04n 0 1.25e+04n 0 1.25e+04n 1.8 1.35e+04n 1.8 1.35e+04n 1.8 1.45e+04n 1.8
+ 1.45e+04n 1.8 1.55e+04n 1.8 1.55e+04n 1.8 1.65e+04n 1.8 1.65e+04n 1.8 1.75e+04n 1.8
+ 1.75e+04n 0)
rq2 qsrc q2 1k
vte tsrc 0 pwl( 0n 1.8 2500n 1.8 2502n 0 3500n 0 3502n 1.8 1.304e+04n 1.8 1.304e+04n 0
+ 1.404e+04n 0 1.404e+04n 1.8)
rte tsrc te 1k
vrst rsrc 0 pwl( 0n 1.8 500n 1.8 520n 0 1.45e+04n 0 1.452e+04n 1.8 1.605e+04n 1.8 1.607e+04n 0)
rrst rsrc rst 1k

xdut di q2 te rst up dn nbias vdd 0 pd
xlu1 up vl 0 loadinv
xlu2 up vl 0 loadinv
xld3 dn vl 0 loadinv
xld4 dn vl 0 loadinv

.control
set num_threads=1
save di q2 up dn i(vdd)
foreach step 2n 50n
  tran $step 18.8u
  echo "tran $step"
  echo "edge  up_max  dn_max  up_ns  dn_ns  q2-di_ns  e_pj"
  let k = 1
  while k <= 18
    let t0 = k * 1u - 0.1u
    let t1 = k * 1u + 0.8u
    meas tran umax max v(up) from=$&t0 to=$&t1
    meas tran dmax max v(dn) from=$&t0 to=$&t1
    meas tran qq integ i(vdd) from=$&t0 to=$&t1
    meas tran tdi when v(di)=0.9 cross=k
    let e_pj = -1.8 * qq * 1e12
    let up_ns = 0
    let dn_ns = 0
    if umax > 0.9
      meas tran ta when v(up)=0.9 rise=1 from=$&t0 to=$&t1
      meas tran tb when v(up)=0.9 fall=1 from=$&t0 to=$&t1
      let up_ns = (tb - ta) * 1e9
    end
    if dmax > 0.9
      meas tran ta when v(dn)=0.9 rise=1 from=$&t0 to=$&t1
      meas tran tb when v(dn)=0.9 fall=1 from=$&t0 to=$&t1
      let dn_ns = (tb - ta) * 1e9
    end
    let skew = 0
    if k >= 7
      if k <= 12
        meas tran tq2 when v(q2)=0.9 from=$&t0 to=$&t1
        let skew = (tq2 - tdi) * 1e9
      end
    end
    echo "$&k  $&umax  $&dmax  $&up_ns  $&dn_ns  $&skew  $&e_pj"
    let k = k + 1
  end
  meas tran i_idle avg i(vdd) from=17.75u to=17.98u
  meas tran i_rst avg i(vdd) from=15.2u to=15.9u
end
.endc
.end
