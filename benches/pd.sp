* pd block bench: decision against q2 skew after rising and falling di edges, te high and low
* 230 devices (pd 86, its pump 44, ref 82, schmitt 10), 88,735 time points at tt with 2.86
* Newton iterations a point, 2.83 to 2.86 at slow and fast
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

* din edges every 1 us from 15 us, through the schmitt: two under rst, 82 with te high
* sweeping q2 from 100 ns early to 100 ns late in 5 ns steps on each edge direction, then
* 10 with te low
vdi disrc 0 pwl(
+ 0n 0 14990n 0 15010n {vdd} 15990n {vdd} 16010n 0 16990n 0 17010n {vdd} 17990n {vdd}
+ 18010n 0 18990n 0 19010n {vdd} 19990n {vdd} 20010n 0 20990n 0 21010n {vdd} 21990n {vdd}
+ 22010n 0 22990n 0 23010n {vdd} 23990n {vdd} 24010n 0 24990n 0 25010n {vdd} 25990n {vdd}
+ 26010n 0 26990n 0 27010n {vdd} 27990n {vdd} 28010n 0 28990n 0 29010n {vdd} 29990n {vdd}
+ 30010n 0 30990n 0 31010n {vdd} 31990n {vdd} 32010n 0 32990n 0 33010n {vdd} 33990n {vdd}
+ 34010n 0 34990n 0 35010n {vdd} 35990n {vdd} 36010n 0 36990n 0 37010n {vdd} 37990n {vdd}
+ 38010n 0 38990n 0 39010n {vdd} 39990n {vdd} 40010n 0 40990n 0 41010n {vdd} 41990n {vdd}
+ 42010n 0 42990n 0 43010n {vdd} 43990n {vdd} 44010n 0 44990n 0 45010n {vdd} 45990n {vdd}
+ 46010n 0 46990n 0 47010n {vdd} 47990n {vdd} 48010n 0 48990n 0 49010n {vdd} 49990n {vdd}
+ 50010n 0 50990n 0 51010n {vdd} 51990n {vdd} 52010n 0 52990n 0 53010n {vdd} 53990n {vdd}
+ 54010n 0 54990n 0 55010n {vdd} 55990n {vdd} 56010n 0 56990n 0 57010n {vdd} 57990n {vdd}
+ 58010n 0 58990n 0 59010n {vdd} 59990n {vdd} 60010n 0 60990n 0 61010n {vdd} 61990n {vdd}
+ 62010n 0 62990n 0 63010n {vdd} 63990n {vdd} 64010n 0 64990n 0 65010n {vdd} 65990n {vdd}
+ 66010n 0 66990n 0 67010n {vdd} 67990n {vdd} 68010n 0 68990n 0 69010n {vdd} 69990n {vdd}
+ 70010n 0 70990n 0 71010n {vdd} 71990n {vdd} 72010n 0 72990n 0 73010n {vdd} 73990n {vdd}
+ 74010n 0 74990n 0 75010n {vdd} 75990n {vdd} 76010n 0 76990n 0 77010n {vdd} 77990n {vdd}
+ 78010n 0 78990n 0 79010n {vdd} 79990n {vdd} 80010n 0 80990n 0 81010n {vdd} 81990n {vdd}
+ 82010n 0 82990n 0 83010n {vdd} 83990n {vdd} 84010n 0 84990n 0 85010n {vdd} 85990n {vdd}
+ 86010n 0 86990n 0 87010n {vdd} 87990n {vdd} 88010n 0 88990n 0 89010n {vdd} 89990n {vdd}
+ 90010n 0 90990n 0 91010n {vdd} 91990n {vdd} 92010n 0 92990n 0 93010n {vdd} 93990n {vdd}
+ 94010n 0 94990n 0 95010n {vdd} 95990n {vdd} 96010n 0 96990n 0 97010n {vdd} 97990n {vdd}
+ 98010n 0 98990n 0 99010n {vdd} 99990n {vdd} 100010n 0 100990n 0 101010n {vdd}
+ 101990n {vdd} 102010n 0 102990n 0 103010n {vdd} 103990n {vdd} 104010n 0 104990n 0
+ 105010n {vdd} 105990n {vdd} 106010n 0 106990n 0 107010n {vdd} 107990n {vdd} 108010n 0)
rdi disrc din 1k
* the schmitt is held enabled so that DI edges also reach the detector under its own rst
xsch din 0 di vdd 0 schmitt
vq2 q2src 0 pwl(
+ 0n {vdd} 14940n {vdd} 14960n 0 16040n 0 16060n {vdd} 16890n {vdd} 16910n 0 17890n 0
+ 17910n {vdd} 18895n {vdd} 18915n 0 19895n 0 19915n {vdd} 20900n {vdd} 20920n 0 21900n 0
+ 21920n {vdd} 22905n {vdd} 22925n 0 23905n 0 23925n {vdd} 24910n {vdd} 24930n 0 25910n 0
+ 25930n {vdd} 26915n {vdd} 26935n 0 27915n 0 27935n {vdd} 28920n {vdd} 28940n 0 29920n 0
+ 29940n {vdd} 30925n {vdd} 30945n 0 31925n 0 31945n {vdd} 32930n {vdd} 32950n 0 33930n 0
+ 33950n {vdd} 34935n {vdd} 34955n 0 35935n 0 35955n {vdd} 36940n {vdd} 36960n 0 37940n 0
+ 37960n {vdd} 38945n {vdd} 38965n 0 39945n 0 39965n {vdd} 40950n {vdd} 40970n 0 41950n 0
+ 41970n {vdd} 42955n {vdd} 42975n 0 43955n 0 43975n {vdd} 44960n {vdd} 44980n 0 45960n 0
+ 45980n {vdd} 46965n {vdd} 46985n 0 47965n 0 47985n {vdd} 48970n {vdd} 48990n 0 49970n 0
+ 49990n {vdd} 50975n {vdd} 50995n 0 51975n 0 51995n {vdd} 52980n {vdd} 53000n 0 53980n 0
+ 54000n {vdd} 54985n {vdd} 55005n 0 55985n 0 56005n {vdd} 56990n {vdd} 57010n 0 57990n 0
+ 58010n {vdd} 58995n {vdd} 59015n 0 59995n 0 60015n {vdd} 61000n {vdd} 61020n 0 62000n 0
+ 62020n {vdd} 63005n {vdd} 63025n 0 64005n 0 64025n {vdd} 65010n {vdd} 65030n 0 66010n 0
+ 66030n {vdd} 67015n {vdd} 67035n 0 68015n 0 68035n {vdd} 69020n {vdd} 69040n 0 70020n 0
+ 70040n {vdd} 71025n {vdd} 71045n 0 72025n 0 72045n {vdd} 73030n {vdd} 73050n 0 74030n 0
+ 74050n {vdd} 75035n {vdd} 75055n 0 76035n 0 76055n {vdd} 77040n {vdd} 77060n 0 78040n 0
+ 78060n {vdd} 79045n {vdd} 79065n 0 80045n 0 80065n {vdd} 81050n {vdd} 81070n 0 82050n 0
+ 82070n {vdd} 83055n {vdd} 83075n 0 84055n 0 84075n {vdd} 85060n {vdd} 85080n 0 86060n 0
+ 86080n {vdd} 87065n {vdd} 87085n 0 88065n 0 88085n {vdd} 89070n {vdd} 89090n 0 90070n 0
+ 90090n {vdd} 91075n {vdd} 91095n 0 92075n 0 92095n {vdd} 93080n {vdd} 93100n 0 94080n 0
+ 94100n {vdd} 95085n {vdd} 95105n 0 96085n 0 96105n {vdd} 97090n {vdd} 97110n 0 98090n 0
+ 98110n {vdd} 98890n {vdd} 98910n 0 99890n 0 99910n {vdd} 100970n {vdd} 100990n 0 101970n 0
+ 101990n {vdd} 102990n {vdd} 103010n 0 103990n 0 104010n {vdd} 105010n {vdd} 105030n 0
+ 106010n 0 106030n {vdd} 107090n {vdd} 107110n 0 108090n 0 108110n {vdd})
rq2 q2src q2 1k
vrst rstsrc 0 pwl(0 {vdd} 16.4u {vdd} 16.42u 0)
rrst rstsrc rst 1k
vte tesrc 0 pwl(0 {vdd} 98.5u {vdd} 98.52u 0)
rte tesrc te 1k

xdut di q2 te rst up dn nbias vdd 0 pd

* the pump, its hold capacitor and the tune gates of twenty cells
xcp up dn te nbias vtune vdd 0 cp
xh1 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xg 0 vtune 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
.ic v(vtune)=0.6

.control
set num_threads=1
save vdd di q2 up dn
tran 2n 109.5u 0 2n
rusage tranpoints traniter trantime
meas tran supply find v(vdd) at=1u
let half = supply / 2

* decision of each edge: 1 up, -1 down, 0 none, 2 both
let nedges = 94
let decision = vector(nedges) * 0
let skew = vector(nedges) * 0
let k = 0
while k lt nedges
  let tedge = 15u + k * 1u
  let t0 = tedge - 30n
  let t1 = tedge + 600n
  let q0 = tedge - 150n
  let q1 = tedge + 150n
  meas tran up_max max v(up) from=$&t0 to=$&t1
  meas tran dn_max max v(dn) from=$&t0 to=$&t1
  meas tran t_di when v(di)=$&half from=$&t0 to=$&t1
  meas tran t_q2 when v(q2)=$&half from=$&q0 to=$&q1
  let skew[k] = (t_q2 - t_di) * 1e9
  let decision[k] = (up_max gt half) - (dn_max gt half) + 2 * (up_max gt half) * (dn_max gt half)
  let k = k + 1
end

* flip point and flip count per di edge direction over the te-high sweep
foreach direction 0 1
  let flips = 0
  let flip = 1000
  let previous = decision[2 + $direction]
  let last = skew[2 + $direction]
  let k = 4 + $direction
  while k lt 84
    if decision[k] ne previous
      let flips = flips + 1
      let flip = (skew[k] + last) / 2
      let previous = decision[k]
    end
    let last = skew[k]
    let k = k + 2
  end
  if $direction = 0
    let flip_rise_ns = flip
    let flips_rise = flips
  else
    let flip_fall_ns = flip
    let flips_fall = flips
  end
end

* pulses under rst or with te low
let pulses_te_low = 0
let k = 0
while k lt nedges
  if (k lt 2) or (k ge 84)
    let pulses_te_low = pulses_te_low + (decision[k] ne 0)
  end
  let k = k + 1
end
print flip_rise_ns flips_rise flip_fall_ns flips_fall pulses_te_low
.endc
.end
