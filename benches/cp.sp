* cp block bench: up and down steps on the hold capacitor at vtune 0.4, 0.65 and 0.9 V
* 500 devices (three pumps of 44 with their detectors, ref 82, schmitt 10), 17,493 time
* points at tt with 2.42 Newton iterations a point, 2.41 to 2.42 at slow and fast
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

* gates of the line and timer cells on ntrim and ntimer, and of the matcher on nbias
xlt 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0
xlw 0 ntimer 0 0 sky130_fd_pr__nfet_01v8 W=36 L=2 nf=1 ad=10.4 as=10.4 pd=72.58 ps=72.58 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0
xlb 0 nbias 0 0 sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0

* din edges from 20 us through the schmitt, deciding up on a rising edge, down on a falling
* one, down on a rising one and up on a falling one, twice (q2 50 ns late for up, early for
* down)
vdi disrc 0 pwl(
+ 0n 0 19990n 0 20010n {vdd} 20990n {vdd} 21010n 0 21990n 0 22010n {vdd} 22990n {vdd}
+ 23010n 0 23990n 0 24010n {vdd} 24990n {vdd} 25010n 0 25990n 0 26010n {vdd} 26990n {vdd}
+ 27010n 0)
rdi disrc din 1k
* the schmitt is held enabled so that DI edges also reach the detector under its own rst
xsch din 0 di vdd 0 schmitt
vq2 q2src 0 pwl(
+ 0n {vdd} 20040n {vdd} 20060n 0 20940n 0 20960n {vdd} 21940n {vdd} 21960n 0 23040n 0
+ 23060n {vdd} 24040n {vdd} 24060n 0 24940n 0 24960n {vdd} 25940n {vdd} 25960n 0 27040n 0
+ 27060n {vdd})
rq2 q2src q2 1k
vrst rstsrc 0 pwl(0 {vdd} 19.5u {vdd} 19.52u 0)
rrst rstsrc rst 1k
vte tesrc 0 {vdd}
rte tesrc te 1k

* one detector and pump for each vtune level, each pump on its own hold capacitor and
* the tune gates of twenty cells
.subckt hold vtune vss
xh1 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xg vss vtune vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
.ends hold
xpd_0p4 di q2 te rst up_0p4 dn_0p4 nbias vdd 0 pd
xdut_0p4 up_0p4 dn_0p4 te nbias vtune_0p4 vdd 0 cp
xhold_0p4 vtune_0p4 0 hold
xpd_0p65 di q2 te rst up_0p65 dn_0p65 nbias vdd 0 pd
xdut_0p65 up_0p65 dn_0p65 te nbias vtune_0p65 vdd 0 cp
xhold_0p65 vtune_0p65 0 hold
xpd_0p9 di q2 te rst up_0p9 dn_0p9 nbias vdd 0 pd
xdut_0p9 up_0p9 dn_0p9 te nbias vtune_0p9 vdd 0 cp
xhold_0p9 vtune_0p9 0 hold
.ic v(vtune_0p4)=0.4 v(vtune_0p65)=0.65 v(vtune_0p9)=0.9

.control
set num_threads=1
save vtune_0p4 vtune_0p65 vtune_0p9
tran 2n 28.5u 0 2n
rusage tranpoints traniter trantime

* step of each edge, summed by direction (edges 0, 3, 4 and 7 are up)
foreach level 0p4 0p65 0p9
  let up_sum = 0
  let dn_sum = 0
  let k = 0
  while k lt 8
    let t0 = 20u + k * 1u - 30n
    let t1 = t0 + 630n
    meas tran v_before find v(vtune_$level) at=$&t0
    meas tran v_after find v(vtune_$level) at=$&t1
    let kind = k - 4 * floor(k / 4)
    if (kind eq 0) or (kind eq 3)
      let up_sum = up_sum + v_after - v_before
    else
      let dn_sum = dn_sum + v_before - v_after
    end
    let k = k + 1
  end
  let up_mv_$level = up_sum / 4 * 1e3
  let dn_mv_$level = dn_sum / 4 * 1e3
  let ratio_$level = dn_mv_$level / up_mv_$level
  print up_mv_$level dn_mv_$level ratio_$level
end
.endc
.end
