v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=din}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en_i}
C {opin.sym} -200 80 0 0 {name=p3 lab=di}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MP1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=din}
C {lab_pin.sym} 120 230 0 0 {name=l3 lab=a}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=vdd}
T {wide p: centres low threshold} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=a}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=din}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=x}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vdd}
T {wide p: centres low threshold} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MP3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l9 lab=a}
C {lab_pin.sym} 680 200 0 0 {name=l10 lab=x}
C {lab_pin.sym} 720 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l12 lab=vdd}
T {weak feedback: centres low threshold} 740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l14 lab=en_i}
C {lab_pin.sym} 1020 230 0 0 {name=l15 lab=x}
C {lab_pin.sym} 1020 200 0 0 {name=l16 lab=vdd}
T {min size: holds x high off} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1280 200 0 0 {name=l18 lab=din}
C {lab_pin.sym} 1320 230 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1320 200 0 0 {name=l20 lab=vss}
T {long l: limits crowbar} 1340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l21 lab=b}
C {lab_pin.sym} 1580 200 0 0 {name=l22 lab=din}
C {lab_pin.sym} 1620 230 0 0 {name=l23 lab=c}
C {lab_pin.sym} 1620 200 0 0 {name=l24 lab=vss}
T {long l: limits crowbar} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MN3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1880 200 0 0 {name=l26 lab=x}
C {lab_pin.sym} 1920 230 0 0 {name=l27 lab=b}
C {lab_pin.sym} 1920 200 0 0 {name=l28 lab=vss}
T {weak feedback: centres high threshold} 1940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l29 lab=c}
C {lab_pin.sym} 2180 200 0 0 {name=l30 lab=en_i}
C {lab_pin.sym} 2220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l32 lab=vss}
T {wide: off cuts all paths} 2240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MP5 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=x}
C {lab_pin.sym} 120 430 0 0 {name=l35 lab=di}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=vdd}
T {2x: drives line and pd} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=di}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=x}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vss}
T {2x: drives line and pd} 440 350 0 0 0.2 0.2 {}
