v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 60 0 0 {name=p1 lab=en_i}
C {ipin.sym} -400 120 0 0 {name=p2 lab=trim[3:0]}
C {iopin.sym} -400 180 0 0 {name=p3 lab=nbias}
C {iopin.sym} -400 240 0 0 {name=p4 lab=ntrim}
C {iopin.sym} -400 300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=33.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=pg}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vdd}
T {core mirror, wide: weak inversion} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=33.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vdd}
T {core mirror, wide: weak inversion} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=vss}
T {one unit: nbias reference} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=4.0 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 920 30 0 0 {name=l21 lab=nr}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=vss}
T {8 units: sets delta vgs} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 lab=nr}
C {lab_pin.sym} 1200 30 0 0 {name=l24 lab=r1}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=vss}
T {sets core current} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R2 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l26 lab=r1}
C {lab_pin.sym} 1500 30 0 0 {name=l27 lab=r2}
C {lab_pin.sym} 1480 0 0 0 {name=l28 lab=vss}
T {sets core current} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R3 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=r2}
C {lab_pin.sym} 1800 30 0 0 {name=l30 lab=r3}
C {lab_pin.sym} 1780 0 0 0 {name=l31 lab=vss}
T {sets core current} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R4 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l32 lab=r3}
C {lab_pin.sym} 2100 30 0 0 {name=l33 lab=r4}
C {lab_pin.sym} 2080 0 0 0 {name=l34 lab=vss}
T {sets core current} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R5 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l35 lab=r4}
C {lab_pin.sym} 0 280 0 0 {name=l36 lab=r5}
C {lab_pin.sym} -20 250 0 0 {name=l37 lab=vss}
T {sets core current} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R6 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 0 {name=l38 lab=r5}
C {lab_pin.sym} 300 280 0 0 {name=l39 lab=r6}
C {lab_pin.sym} 280 250 0 0 {name=l40 lab=vss}
T {sets core current} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R7 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 0 {name=l41 lab=r6}
C {lab_pin.sym} 600 280 0 0 {name=l42 lab=r7}
C {lab_pin.sym} 580 250 0 0 {name=l43 lab=vss}
T {sets core current} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R8 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 0 {name=l44 lab=r7}
C {lab_pin.sym} 900 280 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=vss}
T {sets core current} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l47 lab=en_b}
C {lab_pin.sym} 1180 250 0 0 {name=l48 lab=en_i}
C {lab_pin.sym} 1220 280 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l50 lab=vss}
T {small: static logic} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l51 lab=en_b}
C {lab_pin.sym} 1480 250 0 0 {name=l52 lab=en_i}
C {lab_pin.sym} 1520 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l54 lab=vdd}
T {small: static logic} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 280 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 1780 250 0 0 {name=l56 lab=en_i}
C {lab_pin.sym} 1820 220 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1820 250 0 0 {name=l58 lab=vdd}
T {min: off switch} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 2080 250 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} 2120 280 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2120 250 0 0 {name=l62 lab=vss}
T {min: off switch} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l63 lab=ntrim}
C {lab_pin.sym} -20 500 0 0 {name=l64 lab=en_b}
C {lab_pin.sym} 20 530 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l66 lab=vss}
T {min: off switch} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l67 lab=kick}
C {lab_pin.sym} 280 500 0 0 {name=l68 lab=en_i}
C {lab_pin.sym} 320 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l70 lab=vdd}
T {min: precharge} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M11 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 580 500 0 0 {name=l72 lab=kick}
C {lab_pin.sym} 620 530 0 0 {name=l73 lab=ks}
C {lab_pin.sym} 620 500 0 0 {name=l74 lab=vss}
T {short: strong kick} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l75 lab=ks}
C {lab_pin.sym} 880 500 0 0 {name=l76 lab=en_i}
C {lab_pin.sym} 920 530 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l78 lab=vss}
T {min: blocks kick when off} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l79 lab=kick}
C {lab_pin.sym} 1180 500 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 1220 530 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l82 lab=vss}
T {releases kick at bias} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M14 W=20.0 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l83 lab=ntrim}
C {lab_pin.sym} 1480 500 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 1520 470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1520 500 0 0 {name=l86 lab=vdd}
T {base: code 15 current} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M15 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l87 lab=f0s0}
C {lab_pin.sym} 1780 500 0 0 {name=l88 lab=trim[0]}
C {lab_pin.sym} 1820 470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1820 500 0 0 {name=l90 lab=vdd}
T {trim switch, low ron} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M16 W=2 L=2.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 530 0 0 {name=l91 lab=ntrim}
C {lab_pin.sym} 2080 500 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 2120 470 0 0 {name=l93 lab=f0s0}
C {lab_pin.sym} 2120 500 0 0 {name=l94 lab=vdd}
T {trim finger, long l: w kept wide} 2140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M17 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l95 lab=f1s0}
C {lab_pin.sym} -20 750 0 0 {name=l96 lab=trim[1]}
C {lab_pin.sym} 20 720 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l98 lab=vdd}
T {trim switch, low ron} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M18 W=2 L=1.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=l99 lab=ntrim}
C {lab_pin.sym} 280 750 0 0 {name=l100 lab=pg}
C {lab_pin.sym} 320 720 0 0 {name=l101 lab=f1s0}
C {lab_pin.sym} 320 750 0 0 {name=l102 lab=vdd}
T {trim finger, long l: w kept wide} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M19 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l103 lab=f2s0}
C {lab_pin.sym} 580 750 0 0 {name=l104 lab=trim[2]}
C {lab_pin.sym} 620 720 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 620 750 0 0 {name=l106 lab=vdd}
T {trim switch, low ron} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=M20 W=3.181 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 780 0 0 {name=l107 lab=ntrim}
C {lab_pin.sym} 880 750 0 0 {name=l108 lab=pg}
C {lab_pin.sym} 920 720 0 0 {name=l109 lab=f2s0}
C {lab_pin.sym} 920 750 0 0 {name=l110 lab=vdd}
T {trim finger, ratio to base} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M21 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l111 lab=f3s0}
C {lab_pin.sym} 1180 750 0 0 {name=l112 lab=trim[3]}
C {lab_pin.sym} 1220 720 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 750 0 0 {name=l114 lab=vdd}
T {trim switch, low ron} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M22 W=13.664 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l115 lab=ntrim}
C {lab_pin.sym} 1480 750 0 0 {name=l116 lab=pg}
C {lab_pin.sym} 1520 720 0 0 {name=l117 lab=f3s0}
C {lab_pin.sym} 1520 750 0 0 {name=l118 lab=vdd}
T {trim finger, ratio to base} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=M23 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 780 0 0 {name=l119 lab=f4s0}
C {lab_pin.sym} 1780 750 0 0 {name=l120 lab=trim[2]}
C {lab_pin.sym} 1820 720 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1820 750 0 0 {name=l122 lab=vdd}
T {trim switch, low ron} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=M24 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 780 0 0 {name=l123 lab=f4s1}
C {lab_pin.sym} 2080 750 0 0 {name=l124 lab=trim[3]}
C {lab_pin.sym} 2120 720 0 0 {name=l125 lab=f4s0}
C {lab_pin.sym} 2120 750 0 0 {name=l126 lab=vdd}
T {trim switch, low ron} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M25 W=2 L=1.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l127 lab=ntrim}
C {lab_pin.sym} -20 1000 0 0 {name=l128 lab=pg}
C {lab_pin.sym} 20 970 0 0 {name=l129 lab=f4s1}
C {lab_pin.sym} 20 1000 0 0 {name=l130 lab=vdd}
T {trim finger, long l: w kept wide} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M26 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l131 lab=f5s0}
C {lab_pin.sym} 280 1000 0 0 {name=l132 lab=trim[1]}
C {lab_pin.sym} 320 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l134 lab=vdd}
T {trim switch, low ron} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M27 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l135 lab=f5s1}
C {lab_pin.sym} 580 1000 0 0 {name=l136 lab=trim[3]}
C {lab_pin.sym} 620 970 0 0 {name=l137 lab=f5s0}
C {lab_pin.sym} 620 1000 0 0 {name=l138 lab=vdd}
T {trim switch, low ron} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M28 W=2 L=1.57 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l139 lab=ntrim}
C {lab_pin.sym} 880 1000 0 0 {name=l140 lab=pg}
C {lab_pin.sym} 920 970 0 0 {name=l141 lab=f5s1}
C {lab_pin.sym} 920 1000 0 0 {name=l142 lab=vdd}
T {trim finger, long l: w kept wide} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M29 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l143 lab=f6s0}
C {lab_pin.sym} 1180 1000 0 0 {name=l144 lab=trim[1]}
C {lab_pin.sym} 1220 970 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l146 lab=vdd}
T {trim switch, low ron} 1240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M30 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l147 lab=f6s1}
C {lab_pin.sym} 1480 1000 0 0 {name=l148 lab=trim[2]}
C {lab_pin.sym} 1520 970 0 0 {name=l149 lab=f6s0}
C {lab_pin.sym} 1520 1000 0 0 {name=l150 lab=vdd}
T {trim switch, low ron} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M31 W=2 L=3.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l151 lab=ntrim}
C {lab_pin.sym} 1780 1000 0 0 {name=l152 lab=pg}
C {lab_pin.sym} 1820 970 0 0 {name=l153 lab=f6s1}
C {lab_pin.sym} 1820 1000 0 0 {name=l154 lab=vdd}
T {trim finger, long l: w kept wide} 1840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=M32 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l155 lab=f7s0}
C {lab_pin.sym} 2080 1000 0 0 {name=l156 lab=trim[0]}
C {lab_pin.sym} 2120 970 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2120 1000 0 0 {name=l158 lab=vdd}
T {trim switch, low ron} 2140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M33 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=l159 lab=f7s1}
C {lab_pin.sym} -20 1250 0 0 {name=l160 lab=trim[3]}
C {lab_pin.sym} 20 1220 0 0 {name=l161 lab=f7s0}
C {lab_pin.sym} 20 1250 0 0 {name=l162 lab=vdd}
T {trim switch, low ron} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=M34 W=2 L=2.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1280 0 0 {name=l163 lab=ntrim}
C {lab_pin.sym} 280 1250 0 0 {name=l164 lab=pg}
C {lab_pin.sym} 320 1220 0 0 {name=l165 lab=f7s1}
C {lab_pin.sym} 320 1250 0 0 {name=l166 lab=vdd}
T {trim finger, long l: w kept wide} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=M35 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1280 0 0 {name=l167 lab=f8s0}
C {lab_pin.sym} 580 1250 0 0 {name=l168 lab=trim[0]}
C {lab_pin.sym} 620 1220 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 620 1250 0 0 {name=l170 lab=vdd}
T {trim switch, low ron} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=M36 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1280 0 0 {name=l171 lab=f8s1}
C {lab_pin.sym} 880 1250 0 0 {name=l172 lab=trim[2]}
C {lab_pin.sym} 920 1220 0 0 {name=l173 lab=f8s0}
C {lab_pin.sym} 920 1250 0 0 {name=l174 lab=vdd}
T {trim switch, low ron} 940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=M37 W=2 L=4.22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 0 {name=l175 lab=ntrim}
C {lab_pin.sym} 1180 1250 0 0 {name=l176 lab=pg}
C {lab_pin.sym} 1220 1220 0 0 {name=l177 lab=f8s1}
C {lab_pin.sym} 1220 1250 0 0 {name=l178 lab=vdd}
T {trim finger, long l: w kept wide} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=M38 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l179 lab=ntrim}
C {lab_pin.sym} 1480 1250 0 0 {name=l180 lab=ntrim}
C {lab_pin.sym} 1520 1280 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1520 1250 0 0 {name=l182 lab=vss}
T {one unit: ntrim reference} 1540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=M39 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1280 0 0 {name=l183 lab=h1}
C {lab_pin.sym} 1780 1250 0 0 {name=l184 lab=pg}
C {lab_pin.sym} 1820 1220 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1820 1250 0 0 {name=l186 lab=vdd}
T {short l: strong boost} 1840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1250 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1280 0 0 {name=l187 lab=ntrim}
C {lab_pin.sym} 2080 1250 0 0 {name=l188 lab=done}
C {lab_pin.sym} 2120 1220 0 0 {name=l189 lab=h1}
C {lab_pin.sym} 2120 1250 0 0 {name=l190 lab=vdd}
T {min: boost switch} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M41 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l191 lab=y}
C {lab_pin.sym} -20 1500 0 0 {name=l192 lab=ntrim}
C {lab_pin.sym} 20 1530 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l194 lab=vss}
T {one unit: senses ntrim} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M42 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l195 lab=y1}
C {lab_pin.sym} 280 1500 0 0 {name=l196 lab=pg}
C {lab_pin.sym} 320 1470 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 320 1500 0 0 {name=l198 lab=vdd}
T {sets trip below i_t} 340 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l199 lab=y}
C {lab_pin.sym} 580 1500 0 0 {name=l200 lab=done}
C {lab_pin.sym} 620 1470 0 0 {name=l201 lab=y1}
C {lab_pin.sym} 620 1500 0 0 {name=l202 lab=vdd}
T {min: detector switch} 640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l203 lab=y}
C {lab_pin.sym} 880 1500 0 0 {name=l204 lab=en_i}
C {lab_pin.sym} 920 1470 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 920 1500 0 0 {name=l206 lab=vdd}
T {min: precharge} 940 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M45 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l207 lab=done}
C {lab_pin.sym} 1180 1500 0 0 {name=l208 lab=y}
C {lab_pin.sym} 1220 1530 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l210 lab=vss}
T {long l: low crowbar} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M46 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l211 lab=done}
C {lab_pin.sym} 1480 1500 0 0 {name=l212 lab=y}
C {lab_pin.sym} 1520 1470 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1520 1500 0 0 {name=l214 lab=vdd}
T {long l: low crowbar} 1540 1430 0 0 0.2 0.2 {}
