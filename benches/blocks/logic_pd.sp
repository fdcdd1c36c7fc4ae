* phase detector: decision against q2 skew on both di edges, te high and low, rst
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
+ 26990n 1.8 27010n 0 27990n 0 28010n 1.8 28990n 1.8 29010n 0 29990n 0 30010n 1.8 
+ 30990n 1.8 31010n 0 31990n 0 32010n 1.8 32990n 1.8 33010n 0 33990n 0 34010n 1.8 
+ 34990n 1.8 35010n 0 35990n 0 36010n 1.8 36990n 1.8 37010n 0 37990n 0 38010n 1.8 
+ 38990n 1.8 39010n 0 39990n 0 40010n 1.8 40990n 1.8 41010n 0 41990n 0 42010n 1.8 
+ 42990n 1.8 43010n 0 43990n 0 44010n 1.8 44990n 1.8 45010n 0 45990n 0 46010n 1.8 
+ 46990n 1.8 47010n 0 47990n 0 48010n 1.8 48990n 1.8 49010n 0 49990n 0 50010n 1.8 
+ 50990n 1.8 51010n 0 51990n 0 52010n 1.8 52990n 1.8 53010n 0 53990n 0 54010n 1.8 
+ 54990n 1.8 55010n 0 55990n 0 56010n 1.8 56990n 1.8 57010n 0 57990n 0 58010n 1.8 
+ 58990n 1.8 59010n 0 59990n 0 60010n 1.8 60990n 1.8 61010n 0 61990n 0 62010n 1.8 
+ 62990n 1.8 63010n 0 63990n 0 64010n 1.8 64990n 1.8 65010n 0 65990n 0 66010n 1.8 
+ 66990n 1.8 67010n 0 67990n 0 68010n 1.8 68990n 1.8 69010n 0 69990n 0 70010n 1.8 
+ 70990n 1.8 71010n 0 71990n 0 72010n 1.8 72990n 1.8 73010n 0 73990n 0 74010n 1.8 
+ 74990n 1.8 75010n 0 75990n 0 76010n 1.8 76990n 1.8 77010n 0 77990n 0 78010n 1.8 
+ 78990n 1.8 79010n 0 79990n 0 80010n 1.8 80990n 1.8 81010n 0 81990n 0 82010n 1.8 
+ 82990n 1.8 83010n 0 83990n 0 84010n 1.8 84990n 1.8 85010n 0 85990n 0 86010n 1.8 
+ 86990n 1.8 87010n 0 87990n 0 88010n 1.8 88990n 1.8 89010n 0 89990n 0 90010n 1.8 
+ 90990n 1.8 91010n 0 91990n 0 92010n 1.8 92990n 1.8 93010n 0 93990n 0 94010n 1.8 
+ 94990n 1.8 95010n 0 95990n 0 96010n 1.8 96990n 1.8 97010n 0 97990n 0 98010n 1.8 
+ 98990n 1.8 99010n 0 99990n 0 100010n 1.8 100990n 1.8 101010n 0 101990n 0 102010n 1.8 
+ 102990n 1.8 103010n 0)
vq2 qsrc 0 pwl(
+ 0n 1.8 1940n 1.8 1960n 0 3040n 0 3060n 1.8 3890n 1.8 3910n 0 4890n 0 4910n 1.8 5895n 1.8 
+ 5915n 0 6895n 0 6915n 1.8 7900n 1.8 7920n 0 8900n 0 8920n 1.8 9905n 1.8 9925n 0 10905n 0 
+ 10925n 1.8 11910n 1.8 11930n 0 12910n 0 12930n 1.8 13915n 1.8 13935n 0 14915n 0 
+ 14935n 1.8 15920n 1.8 15940n 0 16920n 0 16940n 1.8 17925n 1.8 17945n 0 18925n 0 
+ 18945n 1.8 19930n 1.8 19950n 0 20930n 0 20950n 1.8 21935n 1.8 21955n 0 22935n 0 
+ 22955n 1.8 23940n 1.8 23960n 0 24940n 0 24960n 1.8 25945n 1.8 25965n 0 26945n 0 
+ 26965n 1.8 27950n 1.8 27970n 0 28950n 0 28970n 1.8 29955n 1.8 29975n 0 30955n 0 
+ 30975n 1.8 31960n 1.8 31980n 0 32960n 0 32980n 1.8 33965n 1.8 33985n 0 34965n 0 
+ 34985n 1.8 35970n 1.8 35990n 0 36970n 0 36990n 1.8 37975n 1.8 37995n 0 38975n 0 
+ 38995n 1.8 39980n 1.8 40000n 0 40980n 0 41000n 1.8 41985n 1.8 42005n 0 42985n 0 
+ 43005n 1.8 43990n 1.8 44010n 0 44990n 0 45010n 1.8 45995n 1.8 46015n 0 46995n 0 
+ 47015n 1.8 48000n 1.8 48020n 0 49000n 0 49020n 1.8 50005n 1.8 50025n 0 51005n 0 
+ 51025n 1.8 52010n 1.8 52030n 0 53010n 0 53030n 1.8 54015n 1.8 54035n 0 55015n 0 
+ 55035n 1.8 56020n 1.8 56040n 0 57020n 0 57040n 1.8 58025n 1.8 58045n 0 59025n 0 
+ 59045n 1.8 60030n 1.8 60050n 0 61030n 0 61050n 1.8 62035n 1.8 62055n 0 63035n 0 
+ 63055n 1.8 64040n 1.8 64060n 0 65040n 0 65060n 1.8 66045n 1.8 66065n 0 67045n 0 
+ 67065n 1.8 68050n 1.8 68070n 0 69050n 0 69070n 1.8 70055n 1.8 70075n 0 71055n 0 
+ 71075n 1.8 72060n 1.8 72080n 0 73060n 0 73080n 1.8 74065n 1.8 74085n 0 75065n 0 
+ 75085n 1.8 76070n 1.8 76090n 0 77070n 0 77090n 1.8 78075n 1.8 78095n 0 79075n 0 
+ 79095n 1.8 80080n 1.8 80100n 0 81080n 0 81100n 1.8 82085n 1.8 82105n 0 83085n 0 
+ 83105n 1.8 84090n 1.8 84110n 0 85090n 0 85110n 1.8 85890n 1.8 85910n 0 86890n 0 
+ 86910n 1.8 87940n 1.8 87960n 0 88940n 0 88960n 1.8 89970n 1.8 89990n 0 90970n 0 
+ 90990n 1.8 91985n 1.8 92005n 0 92985n 0 93005n 1.8 93990n 1.8 94010n 0 94990n 0 
+ 95010n 1.8 95995n 1.8 96015n 0 96995n 0 97015n 1.8 98010n 1.8 98030n 0 99010n 0 
+ 99030n 1.8 100040n 1.8 100060n 0 101040n 0 101060n 1.8 102090n 1.8 102110n 0 103090n 0 
+ 103110n 1.8)
vrst rsrc 0 pwl(
+ 0n 1.8 3400n 1.8 3420n 0)
vte tsrc 0 pwl(
+ 0n 1.8 85500n 1.8 85520n 0)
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
compose tk values 2000e-9 3000e-9 4000e-9 5000e-9 6000e-9 7000e-9 8000e-9 9000e-9 10000e-9 11000e-9 12000e-9 13000e-9 14000e-9 15000e-9 16000e-9 17000e-9 18000e-9 19000e-9 20000e-9 21000e-9 22000e-9 23000e-9 24000e-9 25000e-9 26000e-9 27000e-9 28000e-9 29000e-9 30000e-9 31000e-9 32000e-9 33000e-9 34000e-9 35000e-9 36000e-9 37000e-9 38000e-9 39000e-9 40000e-9 41000e-9 42000e-9 43000e-9 44000e-9 45000e-9 46000e-9 47000e-9 48000e-9 49000e-9 50000e-9 51000e-9 52000e-9 53000e-9 54000e-9 55000e-9 56000e-9 57000e-9 58000e-9 59000e-9 60000e-9 61000e-9 62000e-9 63000e-9 64000e-9 65000e-9 66000e-9 67000e-9 68000e-9 69000e-9 70000e-9 71000e-9 72000e-9 73000e-9 74000e-9 75000e-9 76000e-9 77000e-9 78000e-9 79000e-9 80000e-9 81000e-9 82000e-9 83000e-9 84000e-9 85000e-9 86000e-9 87000e-9 88000e-9 89000e-9 90000e-9 91000e-9 92000e-9 93000e-9 94000e-9 95000e-9 96000e-9 97000e-9 98000e-9 99000e-9 100000e-9 101000e-9 102000e-9 103000e-9
compose lev values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose skewp values 150 250 100 100 105 105 110 110 115 115 120 120 125 125 130 130 135 135 140 140 145 145 150 150 155 155 160 160 165 165 170 170 175 175 180 180 185 185 190 190 195 195 200 200 205 205 210 210 215 215 220 220 225 225 230 230 235 235 240 240 245 245 250 250 255 255 260 260 265 265 270 270 275 275 280 280 285 285 290 290 295 295 300 300 100 100 150 150 180 180 195 195 200 200 205 205 220 220 250 250 300 300
let skew = skewp - 200
compose tev values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

* bench settings, then reltol 1e-4 at a quarter of the step
foreach pass 1
  if $pass = 1
    option reltol=1e-3
    tran 0.25n 104500n 0 0.5n
  else
    reset
    option reltol=1e-4
    tran 0.0625n 104500n 0 0.125n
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
    while k < 84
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
  let tb = tk[83] + 900n
  meas tran qd integ i(vdd) from=$&ta to=$&tb
  meas tran qc integ i(vcp) from=$&ta to=$&tb
  let e_pd_pj = -1.8 * qd / 82 * 1e12
  let e_cp_pj = -1.8 * qc / 82 * 1e12
  echo "energy_pd_pj = $&e_pd_pj"
  echo "energy_cp_pj = $&e_cp_pj"
  let t2 = 104200n
  meas tran i_rest avg i(vdd) from=$&t2 to=104500n
  meas tran i_rest_cp avg i(vcp) from=$&t2 to=104500n
end
.endc
.end
