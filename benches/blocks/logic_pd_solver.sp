* phase detector near the flip point, at the bench settings and at reltol 1e-4 with a quarter of the step
.include ../../build/models/tt.spice
.include ../../build/xschem/schmitt.spice
.include ../../build/xschem/pd.spice
.include ../../build/xschem/cp.spice
.temp 27
.option seed=1 method=gear reltol=1e-3 chgtol=1e-16 bypass=0

vdd vdd 0 1.8
vcp vddc 0 1.8
vin vl 0 1.8

* nbias as the reference delivers it: 25 nA into a unit diode
ibias vl nbias 25n
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* di from the schmitt, q2, te and rst through 1 kOhm with 20 ns edges
vdin dsrc 0 pwl(
+ 0n 0 1990n 0 2010n 1.8 2990n 1.8 3010n 0 3990n 0 4010n 1.8 4990n 1.8 5010n 0 5990n 0 
+ 6010n 1.8 6990n 1.8 7010n 0 7990n 0 8010n 1.8 8990n 1.8 9010n 0 9990n 0 10010n 1.8 
+ 10990n 1.8 11010n 0 11990n 0 12010n 1.8 12990n 1.8 13010n 0 13990n 0 14010n 1.8 
+ 14990n 1.8 15010n 0 15990n 0 16010n 1.8 16990n 1.8 17010n 0 17990n 0 18010n 1.8 
+ 18990n 1.8 19010n 0 19990n 0 20010n 1.8 20990n 1.8 21010n 0 21990n 0 22010n 1.8 
+ 22990n 1.8 23010n 0 23990n 0 24010n 1.8 24990n 1.8 25010n 0 25990n 0 26010n 1.8 
+ 26990n 1.8 27010n 0)
vq2 qsrc 0 pwl(
+ 0n 1.8 1940n 1.8 1960n 0 3040n 0 3060n 1.8 3970n 1.8 3990n 0 4970n 0 4990n 1.8 5975n 1.8 
+ 5995n 0 6975n 0 6995n 1.8 7980n 1.8 8000n 0 8980n 0 9000n 1.8 9985n 1.8 10005n 0 
+ 10985n 0 11005n 1.8 11990n 1.8 12010n 0 12990n 0 13010n 1.8 13995n 1.8 14015n 0 14995n 0 
+ 15015n 1.8 16000n 1.8 16020n 0 17000n 0 17020n 1.8 18005n 1.8 18025n 0 19005n 0 
+ 19025n 1.8 20010n 1.8 20030n 0 21010n 0 21030n 1.8 21940n 1.8 21960n 0 22940n 0 
+ 22960n 1.8 23990n 1.8 24010n 0 24990n 0 25010n 1.8 26040n 1.8 26060n 0 27040n 0 
+ 27060n 1.8)
vrst rsrc 0 pwl(
+ 0n 1.8 3400n 1.8 3420n 0)
vte tsrc 0 pwl(
+ 0n 1.8 21500n 1.8 21520n 0)
rdin dsrc din 1k
xsch din 0 di vl 0 schmitt
rq2 qsrc q2 1k
rte tsrc te 1k
rrst rsrc rst 1k

xdut di q2 te rst up dn nbias vdd 0 pd
xcp up dn te nbias vtune vddc 0 cp

* hold capacitor and the tune gates of twenty cells
xh1 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xg vl vtune 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
.ic v(vtune)=0.6

.control
set num_threads=1
save di q2 up dn vtune i(vdd) i(vcp)
compose tk values 2000e-9 3000e-9 4000e-9 5000e-9 6000e-9 7000e-9 8000e-9 9000e-9 10000e-9 11000e-9 12000e-9 13000e-9 14000e-9 15000e-9 16000e-9 17000e-9 18000e-9 19000e-9 20000e-9 21000e-9 22000e-9 23000e-9 24000e-9 25000e-9 26000e-9 27000e-9
compose lev values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose skewp values 150 250 180 180 185 185 190 190 195 195 200 200 205 205 210 210 215 215 220 220 150 150 200 200 250 250
let skew = skewp - 200
compose tev values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0

* bench settings, then reltol 1e-4 at a quarter of the step
foreach pass 1 2
  if $pass = 1
    option reltol=1e-3
    tran 0.25n 28500n 0 0.5n
  else
    reset
    option reltol=1e-4
    tran 0.0625n 28500n 0 0.125n
  end
  rusage traniter trantime
  let nedges = length(tk)
  let dec = tk * 0
  let sk = tk * 0
  let upw = 0
  let dnw = 0
  let nup = 0
  let ndn = 0
  let uvs = 0
  let dvs = 0
  let k = 0
  while k < nedges
    let t0 = tk[k] - 30n
    let t1 = tk[k] + 600n
    meas tran umax max v(up) from=$&t0 to=$&t1
    meas tran dmax max v(dn) from=$&t0 to=$&t1
    meas tran va find v(vtune) at=$&t0
    meas tran vb find v(vtune) at=$&t1
    let q0 = tk[k] - 150n
    let q1 = tk[k] + 150n
    meas tran tdi when v(di)=0.9 from=$&t0 to=$&t1
    meas tran tq2 when v(q2)=0.9 from=$&q0 to=$&q1
    let sk[k] = (tq2 - tdi) * 1e9
    let dec[k] = 0
    if umax > 0.9
      let dec[k] = 1
      meas tran ta when v(up)=0.9 rise=1 from=$&t0 to=$&t1
      meas tran tb when v(up)=0.9 fall=1 from=$&t0 to=$&t1
      let upw = upw + tb - ta
      let nup = nup + 1
      let uvs = uvs + vb - va
    end
    if dmax > 0.9
      let dec[k] = dec[k] - 1
      if umax > 0.9
        let dec[k] = 2
      end
      meas tran ta when v(dn)=0.9 rise=1 from=$&t0 to=$&t1
      meas tran tb when v(dn)=0.9 fall=1 from=$&t0 to=$&t1
      let dnw = dnw + tb - ta
      let ndn = ndn + 1
      let dvs = dvs + vb - va
    end
    let k = k + 1
  end
  echo "pass $pass: edge, di level, q2 lag behind di ns, te, decision (1 up, -1 dn, 0 none, 2 both)"
  let k = 0
  while k < nedges
    let x1 = lev[k]
    let x2 = sk[k]
    let x3 = tev[k]
    let x4 = dec[k]
    echo "$&k $&x1 $&x2 $&x3 $&x4"
    let k = k + 1
  end

  * flip point per direction over the te-high sweep
  foreach dir 1 0
    let flips = 0
    let prev = -1
    let flip = 0
    let last = -200
    let k = 2
    while k < 20
      if lev[k] = $dir
        if dec[k] <> prev
          let flips = flips + 1
          let flip = (sk[k] + last) / 2
          let prev = dec[k]
        end
        let last = sk[k]
      end
      let k = k + 1
    end
    echo "flip_ns_$dir = $&flip"
    echo "flips_$dir = $&flips"
  end
  let bad = 0
  let k = 0
  while k < nedges
    if tev[k] = 0
      if dec[k] <> 0
        let bad = bad + 1
      end
    end
    if k < 2
      if dec[k] <> 0
        let bad = bad + 1
      end
    end
    if tev[k] = 1
      if k >= 2
        if dec[k] = 0
          let bad = bad + 1
        end
        if dec[k] = 2
          let bad = bad + 1
        end
      end
    end
    let k = k + 1
  end
  echo "wrong_pulses = $&bad"
  let up_ns = upw / nup * 1e9
  let dn_ns = dnw / ndn * 1e9
  let up_mv = uvs / nup * 1e3
  let dn_mv = dvs / ndn * 1e3
  echo "up_ns = $&up_ns"
  echo "dn_ns = $&dn_ns"
  echo "up_step_mv = $&up_mv"
  echo "dn_step_mv = $&dn_mv"
  let ta = tk[2] - 100n
  let tb = tk[19] + 900n
  meas tran qd integ i(vdd) from=$&ta to=$&tb
  meas tran qc integ i(vcp) from=$&ta to=$&tb
  let e_pd_pj = -1.8 * qd / 18 * 1e12
  let e_cp_pj = -1.8 * qc / 18 * 1e12
  echo "energy_pd_pj = $&e_pd_pj"
  echo "energy_cp_pj = $&e_cp_pj"
  let t2 = 28200n
  meas tran i_rest avg i(vdd) from=$&t2 to=28500n
  meas tran i_rest_cp avg i(vcp) from=$&t2 to=28500n
end
.endc
.end
