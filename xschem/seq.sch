v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 60 0 0 {name=p1 lab=en}
C {iopin.sym} -400 120 0 0 {name=p2 lab=ntrim}
C {opin.sym} -400 180 0 0 {name=p3 lab=en_i}
C {opin.sym} -400 240 0 0 {name=p4 lab=preset}
C {opin.sym} -400 300 0 0 {name=p5 lab=rst}
C {iopin.sym} -400 360 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 420 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
T {small: pin load} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l12 lab=en_b}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vdd}
T {small: pin load} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l16 lab=en_i}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=vss}
T {drives about 10 gates} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l20 lab=en_i}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} 920 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l23 lab=vdd}
T {drives about 10 gates} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l24 lab=ramp}
C {lab_pin.sym} 1200 30 0 0 {name=l25 lab=vss}
T {sets preset time} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l26 lab=ramp}
C {lab_pin.sym} 1480 0 0 0 {name=l27 lab=en_i}
C {lab_pin.sym} 1520 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l29 lab=vdd}
T {min: precharge} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l30 lab=ramp}
C {lab_pin.sym} 1780 0 0 0 {name=l31 lab=ntrim}
C {lab_pin.sym} 1820 30 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l33 lab=vss}
T {one unit: ramp sink} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M7 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l34 lab=ramp}
C {lab_pin.sym} 2080 0 0 0 {name=l35 lab=ntrim}
C {lab_pin.sym} 2120 30 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l37 lab=vss}
T {one unit: ramp sink} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M8 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l38 lab=det}
C {lab_pin.sym} -20 250 0 0 {name=l39 lab=ramp}
C {lab_pin.sym} 20 220 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l41 lab=vdd}
T {delay cell style threshold} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M9 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l42 lab=pd1}
C {lab_pin.sym} 280 250 0 0 {name=l43 lab=ntrim}
C {lab_pin.sym} 320 280 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l45 lab=vss}
T {one unit: detector load} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l46 lab=det}
C {lab_pin.sym} 580 250 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 620 280 0 0 {name=l48 lab=pd1}
C {lab_pin.sym} 620 250 0 0 {name=l49 lab=vss}
T {min: opens after trip} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l50 lab=det}
C {lab_pin.sym} 880 250 0 0 {name=l51 lab=en_b}
C {lab_pin.sym} 920 280 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l53 lab=vss}
T {min: reset} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1180 250 0 0 {name=l55 lab=det}
C {lab_pin.sym} 1220 280 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l57 lab=vss}
T {long l: low crowbar} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1480 250 0 0 {name=l59 lab=det}
C {lab_pin.sym} 1520 220 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l61 lab=vdd}
T {long l: low crowbar} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l62 lab=db}
C {lab_pin.sym} 1780 250 0 0 {name=l63 lab=pb}
C {lab_pin.sym} 1820 280 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l65 lab=vss}
T {small: static logic} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 280 0 0 {name=l66 lab=db}
C {lab_pin.sym} 2080 250 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 2120 220 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 2120 250 0 0 {name=l69 lab=vdd}
T {small: static logic} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l70 lab=preset}
C {lab_pin.sym} -20 500 0 0 {name=l71 lab=db}
C {lab_pin.sym} 20 530 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l73 lab=vss}
T {drives the preset net} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l74 lab=preset}
C {lab_pin.sym} 280 500 0 0 {name=l75 lab=db}
C {lab_pin.sym} 320 470 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l77 lab=vdd}
T {drives the preset net} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 580 500 0 0 {name=l79 lab=en_i}
C {lab_pin.sym} 620 470 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 620 500 0 0 {name=l81 lab=vdd}
T {drives 50 ff} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 880 500 0 0 {name=l83 lab=db}
C {lab_pin.sym} 920 470 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 920 500 0 0 {name=l85 lab=vdd}
T {drives 50 ff} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 1180 500 0 0 {name=l87 lab=en_i}
C {lab_pin.sym} 1220 530 0 0 {name=l88 lab=rs1}
C {lab_pin.sym} 1220 500 0 0 {name=l89 lab=vss}
T {drives 50 ff} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l90 lab=rs1}
C {lab_pin.sym} 1480 500 0 0 {name=l91 lab=db}
C {lab_pin.sym} 1520 530 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l93 lab=vss}
T {drives 50 ff} 1540 430 0 0 0.2 0.2 {}
