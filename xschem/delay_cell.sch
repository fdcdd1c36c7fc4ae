v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=q}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ntrim}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vtune}
C {ipin.sym} -400 160 0 0 {name=p5 lab=rst}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {min size} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {min size} 420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=ra}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {min size: precharge} 780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=ra}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=sn}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {min size: small sink node} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=inb}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=rb}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
T {min size: precharge} 1500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=rb}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {min size: small sink node} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=sn}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ntrim}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {unit: fixed current} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M8 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l29 lab=sn}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=ntrim}
C {lab_pin.sym} 380 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
T {unit: fixed current} 420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M9 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=ntrim}
C {lab_pin.sym} 740 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l36 lab=vss}
T {unit: fixed current} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M10 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 1060 200 0 0 {name=l38 lab=vtune}
C {lab_pin.sym} 1100 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=l40 lab=vss}
T {unit on vtune: matches the cp replica} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=M11 W=0.55 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l42 lab=ra}
C {lab_pin.sym} 1460 230 0 0 {name=l43 lab=da}
C {lab_pin.sym} 1460 200 0 0 {name=l44 lab=vdd}
T {long l: fires about 1 v below vdd} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=da}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=inb}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
T {min size: clears while idle} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=da}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=dab}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=ka}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {min size: keeper} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M14 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l53 lab=ka}
C {lab_pin.sym} 340 400 0 0 {name=l54 lab=ntrim}
C {lab_pin.sym} 380 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l56 lab=vss}
T {unit: limits keeper current} 420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l58 lab=da}
C {lab_pin.sym} 740 430 0 0 {name=l59 lab=dab}
C {lab_pin.sym} 740 400 0 0 {name=l60 lab=vdd}
T {min size} 780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l61 lab=dab}
C {lab_pin.sym} 1060 400 0 0 {name=l62 lab=da}
C {lab_pin.sym} 1100 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1100 400 0 0 {name=l64 lab=vss}
T {min size} 1140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=M17 W=0.55 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l66 lab=rb}
C {lab_pin.sym} 1460 430 0 0 {name=l67 lab=db}
C {lab_pin.sym} 1460 400 0 0 {name=l68 lab=vdd}
T {shorter l: db also drives the mux} 1500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l69 lab=db}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=in}
C {lab_pin.sym} 1820 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vss}
T {min size: clears while idle} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=db}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=dbb}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=kb}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {min size: keeper} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M20 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l77 lab=kb}
C {lab_pin.sym} 340 600 0 0 {name=l78 lab=ntrim}
C {lab_pin.sym} 380 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l80 lab=vss}
T {unit: limits keeper current} 420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=l82 lab=db}
C {lab_pin.sym} 740 630 0 0 {name=l83 lab=dbb}
C {lab_pin.sym} 740 600 0 0 {name=l84 lab=vdd}
T {min size} 780 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l85 lab=dbb}
C {lab_pin.sym} 1060 600 0 0 {name=l86 lab=db}
C {lab_pin.sym} 1100 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1100 600 0 0 {name=l88 lab=vss}
T {min size} 1140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l89 lab=m}
C {lab_pin.sym} 1420 600 0 0 {name=l90 lab=in}
C {lab_pin.sym} 1460 630 0 0 {name=l91 lab=dab}
C {lab_pin.sym} 1460 600 0 0 {name=l92 lab=vss}
T {min size: mux} 1500 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l93 lab=dab}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=inb}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=m}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=vdd}
T {min size: mux} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=m}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=inb}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=db}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {min size: mux} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l101 lab=db}
C {lab_pin.sym} 340 800 0 0 {name=l102 lab=in}
C {lab_pin.sym} 380 830 0 0 {name=l103 lab=m}
C {lab_pin.sym} 380 800 0 0 {name=l104 lab=vdd}
T {min size: mux} 420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 700 800 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 740 830 0 0 {name=l107 lab=x1}
C {lab_pin.sym} 740 800 0 0 {name=l108 lab=vdd}
T {twice min: drives the line} 780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 800 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l109 lab=x1}
C {lab_pin.sym} 1060 800 0 0 {name=l110 lab=m}
C {lab_pin.sym} 1100 830 0 0 {name=l111 lab=q}
C {lab_pin.sym} 1100 800 0 0 {name=l112 lab=vdd}
T {twice min: drives the line} 1140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1420 800 0 0 {name=l114 lab=m}
C {lab_pin.sym} 1460 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1460 800 0 0 {name=l116 lab=vss}
T {min size} 1500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l117 lab=q}
C {lab_pin.sym} 1780 800 0 0 {name=l118 lab=rst}
C {lab_pin.sym} 1820 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l120 lab=vss}
T {min size} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=ra}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=vss}
T {sets the delay} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1200 0 0 {name=C2 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l123 lab=rb}
C {lab_pin.sym} 360 1230 0 0 {name=l124 lab=vss}
T {sets the delay} 400 1140 0 0 0.2 0.2 {}
