v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=preset}
C {ipin.sym} -400 120 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ntrim}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vtune}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=upb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {min size} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=upb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=up}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {min size} 420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {one unit} 780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {long l: matches pump source} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=u1}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
T {long l: low hold leakage} 1500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=u1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=upb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=u2}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {long l: low hold leakage} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7 W=0.8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=u2}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vtune}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {sets the up packet} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M8 W=1.0 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l29 lab=vtune}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 380 230 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
T {sets the down packet} 420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 740 230 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 740 200 0 0 {name=l36 lab=vss}
T {long l: low hold leakage} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 1060 200 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 1100 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=l40 lab=vss}
T {long l: low hold leakage} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M11 W=2 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l41 lab=m1}
C {lab_pin.sym} 1420 200 0 0 {name=l42 lab=ntrim}
C {lab_pin.sym} 1460 230 0 0 {name=l43 lab=m2}
C {lab_pin.sym} 1460 200 0 0 {name=l44 lab=vss}
T {four units} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=m2}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=preset}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
T {min size} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M13 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=m1}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=m1}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {short for fast start} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l54 lab=preset}
C {lab_pin.sym} 380 430 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 380 400 0 0 {name=l56 lab=vdd}
T {min size: mirror off} 420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M15 W=13 L=1 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l58 lab=m1}
C {lab_pin.sym} 740 430 0 0 {name=l59 lab=vpre}
C {lab_pin.sym} 740 400 0 0 {name=l60 lab=vdd}
T {13 fingers: d_max/d_pre near 1.48} 780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M16 W=20.0 L=2 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l61 lab=vpre}
C {lab_pin.sym} 1060 400 0 0 {name=l62 lab=vpre}
C {lab_pin.sym} 1100 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1100 400 0 0 {name=l64 lab=vss}
T {replica of the cell tune device} 1140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l65 lab=vtune}
C {lab_pin.sym} 1420 400 0 0 {name=l66 lab=preset}
C {lab_pin.sym} 1460 430 0 0 {name=l67 lab=p1}
C {lab_pin.sym} 1460 400 0 0 {name=l68 lab=vss}
T {long l: low hold leakage} 1500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l69 lab=p1}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=preset}
C {lab_pin.sym} 1820 430 0 0 {name=l71 lab=vpre}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vss}
T {long l: low hold leakage} 1860 340 0 0 0.2 0.2 {}
