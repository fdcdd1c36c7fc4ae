v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=in}
C {opin.sym} -500 -360 0 0 {name=p2 lab=q}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=ntrim}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=vtune}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=rst}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=vss}
T {input} -200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -300 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size} -140 -294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -180 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} -140 -174 0 0 0.2 0.2 {}
N -160 -330 -160 -360 {lab=vdd}
C {lab_pin.sym} -160 -360 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -160 -150 -160 -120 {lab=vss}
C {lab_pin.sym} -160 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
N -160 -300 -140 -300 {lab=vdd}
C {lab_pin.sym} -140 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
N -160 -180 -140 -180 {lab=vss}
C {lab_pin.sym} -140 -180 0 1 {name=l4 sig_type=std_logic lab=vss}
N -160 -270 -160 -210 {lab=inb}
N -160 -240 -60 -240 {lab=inb}
C {lab_pin.sym} -60 -240 0 1 {name=l5 sig_type=std_logic lab=inb}
N -200 -300 -240 -300 {lab=in}
N -200 -180 -240 -180 {lab=in}
N -240 -300 -240 -180 {lab=in}
N -240 -240 -280 -240 {lab=in}
C {lab_pin.sym} -280 -240 0 0 {name=l6 sig_type=std_logic lab=in}
T {set gate: in and not q} 100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -420 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size} 200 -414 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -330 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size} 200 -324 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -240 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size} 200 -234 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -60 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 200 -54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -60 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 360 -54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 520 -54 0 0 0.2 0.2 {}
N 180 -450 180 -480 {lab=vdd}
C {lab_pin.sym} 180 -480 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 180 -390 180 -360 {lab=}
N 180 -300 180 -270 {lab=}
N 180 -420 200 -420 {lab=vdd}
C {lab_pin.sym} 200 -420 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 180 -330 200 -330 {lab=vdd}
C {lab_pin.sym} 200 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 180 -240 200 -240 {lab=vdd}
C {lab_pin.sym} 200 -240 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 180 -210 180 -120 {lab=ga}
N 180 -90 180 -120 {lab=ga}
N 180 -60 200 -60 {lab=vss}
C {lab_pin.sym} 200 -60 0 1 {name=l11 sig_type=std_logic lab=vss}
N 340 -90 340 -120 {lab=ga}
N 340 -60 360 -60 {lab=vss}
C {lab_pin.sym} 360 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
N 500 -90 500 -120 {lab=ga}
N 500 -60 520 -60 {lab=vss}
C {lab_pin.sym} 520 -60 0 1 {name=l13 sig_type=std_logic lab=vss}
N 180 -120 500 -120 {lab=ga}
N 180 -30 180 0 {lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=vss}
N 340 -30 340 0 {lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l15 sig_type=std_logic lab=vss}
N 500 -30 500 0 {lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=vss}
N 140 -420 100 -420 {lab=rst}
C {lab_pin.sym} 100 -420 0 0 {name=l17 sig_type=std_logic lab=rst}
N 140 -60 100 -60 {lab=rst}
C {lab_pin.sym} 100 -60 0 0 {name=l18 sig_type=std_logic lab=rst}
N 140 -330 100 -330 {lab=q}
C {lab_pin.sym} 100 -330 0 0 {name=l19 sig_type=std_logic lab=q}
N 300 -60 260 -60 {lab=q}
C {lab_pin.sym} 260 -60 0 0 {name=l20 sig_type=std_logic lab=q}
N 140 -240 100 -240 {lab=inb}
C {lab_pin.sym} 100 -240 0 0 {name=l21 sig_type=std_logic lab=inb}
N 460 -60 420 -60 {lab=inb}
C {lab_pin.sym} 420 -60 0 0 {name=l22 sig_type=std_logic lab=inb}
N 500 -120 580 -120 {lab=ga}
C {lab_pin.sym} 580 -120 0 1 {name=l23 sig_type=std_logic lab=ga}
T {reset gate: not in and q} 700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -420 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size} 800 -414 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -330 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size} 800 -324 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -150 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 800 -144 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -150 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 960 -144 0 0 0.2 0.2 {}
N 780 -450 780 -480 {lab=vdd}
C {lab_pin.sym} 780 -480 0 0 {name=l24 sig_type=std_logic lab=vdd}
N 780 -390 780 -360 {lab=}
N 780 -420 800 -420 {lab=vdd}
C {lab_pin.sym} 800 -420 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 780 -330 800 -330 {lab=vdd}
C {lab_pin.sym} 800 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 780 -300 780 -210 {lab=gb}
N 780 -180 780 -210 {lab=gb}
N 780 -150 800 -150 {lab=vss}
C {lab_pin.sym} 800 -150 0 1 {name=l27 sig_type=std_logic lab=vss}
N 940 -180 940 -210 {lab=gb}
N 940 -150 960 -150 {lab=vss}
C {lab_pin.sym} 960 -150 0 1 {name=l28 sig_type=std_logic lab=vss}
N 780 -210 940 -210 {lab=gb}
N 780 -120 780 -90 {lab=vss}
C {lab_pin.sym} 780 -90 0 0 {name=l29 sig_type=std_logic lab=vss}
N 940 -120 940 -90 {lab=vss}
C {lab_pin.sym} 940 -90 0 0 {name=l30 sig_type=std_logic lab=vss}
N 740 -420 700 -420 {lab=qb}
C {lab_pin.sym} 700 -420 0 0 {name=l31 sig_type=std_logic lab=qb}
N 740 -150 700 -150 {lab=qb}
C {lab_pin.sym} 700 -150 0 0 {name=l32 sig_type=std_logic lab=qb}
N 740 -330 700 -330 {lab=in}
C {lab_pin.sym} 700 -330 0 0 {name=l33 sig_type=std_logic lab=in}
N 900 -150 860 -150 {lab=in}
C {lab_pin.sym} 860 -150 0 0 {name=l34 sig_type=std_logic lab=in}
N 940 -210 1020 -210 {lab=gb}
C {lab_pin.sym} 1020 -210 0 1 {name=l35 sig_type=std_logic lab=gb}
T {ramps and sink} 1260 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size: fast reset} 1340 -294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M14 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long: caps the current when it closes} 1340 -54 0 0 0.2 0.2 {}
N 1320 -330 1320 -360 {lab=vdd}
C {lab_pin.sym} 1320 -360 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 1320 -300 1340 -300 {lab=vdd}
C {lab_pin.sym} 1340 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1320 -60 1340 -60 {lab=vss}
C {lab_pin.sym} 1340 -60 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1280 -300 1240 -300 {lab=ga}
C {lab_pin.sym} 1240 -300 0 0 {name=l39 sig_type=std_logic lab=ga}
N 1280 -60 1240 -60 {lab=ga}
C {lab_pin.sym} 1240 -60 0 0 {name=l40 sig_type=std_logic lab=ga}
N 1320 -270 1320 -90 {lab=ra}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -180 0 0 {name=C1 model=cap_mim_m3_1 W=5.13 L=5.13 MF=10 spiceprefix=X}
T {ten units of 5.13 um: nine cell delays} 1450 -190 0 0 0.2 0.2 {}
N 1320 -210 1420 -210 {lab=ra}
N 1420 -150 1420 -120 {lab=vss}
C {lab_pin.sym} 1420 -120 0 0 {name=l41 sig_type=std_logic lab=vss}
N 1420 -210 1560 -210 {lab=ra}
C {lab_pin.sym} 1560 -210 0 1 {name=l42 sig_type=std_logic lab=ra}
N 1320 -30 1320 60 {lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size: fast reset} 1740 -294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=M16 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long: caps the current when it closes} 1740 -54 0 0 0.2 0.2 {}
N 1720 -330 1720 -360 {lab=vdd}
C {lab_pin.sym} 1720 -360 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 1720 -300 1740 -300 {lab=vdd}
C {lab_pin.sym} 1740 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1720 -60 1740 -60 {lab=vss}
C {lab_pin.sym} 1740 -60 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1680 -300 1640 -300 {lab=gb}
C {lab_pin.sym} 1640 -300 0 0 {name=l46 sig_type=std_logic lab=gb}
N 1680 -60 1640 -60 {lab=gb}
C {lab_pin.sym} 1640 -60 0 0 {name=l47 sig_type=std_logic lab=gb}
N 1720 -270 1720 -90 {lab=rb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -180 0 0 {name=C2 model=cap_mim_m3_1 W=5.13 L=5.13 MF=10 spiceprefix=X}
T {ten units of 5.13 um: nine cell delays} 1850 -190 0 0 0.2 0.2 {}
N 1720 -210 1820 -210 {lab=rb}
N 1820 -150 1820 -120 {lab=vss}
C {lab_pin.sym} 1820 -120 0 0 {name=l48 sig_type=std_logic lab=vss}
N 1820 -210 1960 -210 {lab=rb}
C {lab_pin.sym} 1960 -210 0 1 {name=l49 sig_type=std_logic lab=rb}
N 1720 -30 1720 60 {lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 1280 180 0 0 {name=M17 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit: fixed current} 1320 186 0 0 0.2 0.2 {}
N 1300 150 1300 60 {lab=sn}
N 1300 210 1300 240 {lab=vss}
C {lab_pin.sym} 1300 240 0 0 {name=l50 sig_type=std_logic lab=vss}
N 1300 180 1320 180 {lab=vss}
C {lab_pin.sym} 1320 180 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1260 180 1220 180 {lab=ntrim}
C {lab_pin.sym} 1220 180 0 0 {name=l52 sig_type=std_logic lab=ntrim}
C {sky130_fd_pr/nfet_01v8.sym} 1430 180 0 0 {name=M18 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit: fixed current} 1470 186 0 0 0.2 0.2 {}
N 1450 150 1450 60 {lab=sn}
N 1450 210 1450 240 {lab=vss}
C {lab_pin.sym} 1450 240 0 0 {name=l53 sig_type=std_logic lab=vss}
N 1450 180 1470 180 {lab=vss}
C {lab_pin.sym} 1470 180 0 1 {name=l54 sig_type=std_logic lab=vss}
N 1410 180 1370 180 {lab=ntrim}
C {lab_pin.sym} 1370 180 0 0 {name=l55 sig_type=std_logic lab=ntrim}
C {sky130_fd_pr/nfet_01v8.sym} 1580 180 0 0 {name=M19 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit: fixed current} 1620 186 0 0 0.2 0.2 {}
N 1600 150 1600 60 {lab=sn}
N 1600 210 1600 240 {lab=vss}
C {lab_pin.sym} 1600 240 0 0 {name=l56 sig_type=std_logic lab=vss}
N 1600 180 1620 180 {lab=vss}
C {lab_pin.sym} 1620 180 0 1 {name=l57 sig_type=std_logic lab=vss}
N 1560 180 1520 180 {lab=ntrim}
C {lab_pin.sym} 1520 180 0 0 {name=l58 sig_type=std_logic lab=ntrim}
C {sky130_fd_pr/nfet_01v8.sym} 1730 180 0 0 {name=M20 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit on vtune: vpre replica} 1770 186 0 0 0.2 0.2 {}
N 1750 150 1750 60 {lab=sn}
N 1750 210 1750 240 {lab=vss}
C {lab_pin.sym} 1750 240 0 0 {name=l59 sig_type=std_logic lab=vss}
N 1750 180 1770 180 {lab=vss}
C {lab_pin.sym} 1770 180 0 1 {name=l60 sig_type=std_logic lab=vss}
N 1710 180 1670 180 {lab=vtune}
C {lab_pin.sym} 1670 180 0 0 {name=l61 sig_type=std_logic lab=vtune}
N 1300 60 1750 60 {lab=sn}
C {lab_wire.sym} 1530 60 0 0 {name=l0 sig_type=std_logic lab=sn}
T {detectors} 2200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -300 0 0 {name=M21 W=0.55 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long: fires about 0.9 v below vdd} 2300 -294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -60 0 0 {name=M22 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit: threshold current} 2300 -54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -60 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size: clears in reset} 2460 -54 0 0 0.2 0.2 {}
N 2280 -330 2280 -360 {lab=vdd}
C {lab_pin.sym} 2280 -360 0 0 {name=l62 sig_type=std_logic lab=vdd}
N 2280 -300 2300 -300 {lab=vdd}
C {lab_pin.sym} 2300 -300 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 2240 -300 2200 -300 {lab=ra}
C {lab_pin.sym} 2200 -300 0 0 {name=l64 sig_type=std_logic lab=ra}
N 2280 -270 2280 -90 {lab=da}
N 2280 -130 2440 -130 {lab=da}
N 2440 -130 2440 -90 {lab=da}
N 2440 -130 2520 -130 {lab=da}
C {lab_pin.sym} 2520 -130 0 1 {name=l65 sig_type=std_logic lab=da}
N 2280 -30 2280 0 {lab=vss}
C {lab_pin.sym} 2280 0 0 0 {name=l66 sig_type=std_logic lab=vss}
N 2280 -60 2300 -60 {lab=vss}
C {lab_pin.sym} 2300 -60 0 1 {name=l67 sig_type=std_logic lab=vss}
N 2440 -30 2440 0 {lab=vss}
C {lab_pin.sym} 2440 0 0 0 {name=l68 sig_type=std_logic lab=vss}
N 2440 -60 2460 -60 {lab=vss}
C {lab_pin.sym} 2460 -60 0 1 {name=l69 sig_type=std_logic lab=vss}
N 2240 -60 2200 -60 {lab=ntrim}
C {lab_pin.sym} 2200 -60 0 0 {name=l70 sig_type=std_logic lab=ntrim}
N 2400 -60 2400 0 {lab=rst}
C {lab_pin.sym} 2400 0 0 0 {name=l71 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M24 W=0.55 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long: fires about 0.9 v below vdd} 2740 -294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=M25 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit: threshold current} 2740 -54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -60 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size: clears in reset} 2900 -54 0 0 0.2 0.2 {}
N 2720 -330 2720 -360 {lab=vdd}
C {lab_pin.sym} 2720 -360 0 0 {name=l72 sig_type=std_logic lab=vdd}
N 2720 -300 2740 -300 {lab=vdd}
C {lab_pin.sym} 2740 -300 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 2680 -300 2640 -300 {lab=rb}
C {lab_pin.sym} 2640 -300 0 0 {name=l74 sig_type=std_logic lab=rb}
N 2720 -270 2720 -90 {lab=db}
N 2720 -130 2880 -130 {lab=db}
N 2880 -130 2880 -90 {lab=db}
N 2880 -130 2960 -130 {lab=db}
C {lab_pin.sym} 2960 -130 0 1 {name=l75 sig_type=std_logic lab=db}
N 2720 -30 2720 0 {lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l76 sig_type=std_logic lab=vss}
N 2720 -60 2740 -60 {lab=vss}
C {lab_pin.sym} 2740 -60 0 1 {name=l77 sig_type=std_logic lab=vss}
N 2880 -30 2880 0 {lab=vss}
C {lab_pin.sym} 2880 0 0 0 {name=l78 sig_type=std_logic lab=vss}
N 2880 -60 2900 -60 {lab=vss}
C {lab_pin.sym} 2900 -60 0 1 {name=l79 sig_type=std_logic lab=vss}
N 2680 -60 2640 -60 {lab=ntrim}
C {lab_pin.sym} 2640 -60 0 0 {name=l80 sig_type=std_logic lab=ntrim}
N 2840 -60 2840 0 {lab=rst}
C {lab_pin.sym} 2840 0 0 0 {name=l81 sig_type=std_logic lab=rst}
T {latch: set by da, reset by db and rst} 3180 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -420 0 0 {name=M27 W=1 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the next cell} 3300 -414 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -330 0 0 {name=M28 W=1 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the next cell} 3300 -324 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -240 0 0 {name=M29 W=1 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the next cell} 3300 -234 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -60 0 0 {name=M30 W=0.42 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {l=0.6: flips over several time steps} 3300 -54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -60 0 0 {name=M31 W=0.42 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {l=0.6: flips over several time steps} 3460 -54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -60 0 0 {name=M32 W=0.42 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {l=0.6: flips over several time steps} 3620 -54 0 0 0.2 0.2 {}
N 3280 -450 3280 -480 {lab=vdd}
C {lab_pin.sym} 3280 -480 0 0 {name=l82 sig_type=std_logic lab=vdd}
N 3280 -390 3280 -360 {lab=}
N 3280 -300 3280 -270 {lab=}
N 3280 -420 3300 -420 {lab=vdd}
C {lab_pin.sym} 3300 -420 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 3280 -330 3300 -330 {lab=vdd}
C {lab_pin.sym} 3300 -330 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 3280 -240 3300 -240 {lab=vdd}
C {lab_pin.sym} 3300 -240 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 3280 -210 3280 -120 {lab=q}
N 3280 -90 3280 -120 {lab=q}
N 3280 -60 3300 -60 {lab=vss}
C {lab_pin.sym} 3300 -60 0 1 {name=l86 sig_type=std_logic lab=vss}
N 3440 -90 3440 -120 {lab=q}
N 3440 -60 3460 -60 {lab=vss}
C {lab_pin.sym} 3460 -60 0 1 {name=l87 sig_type=std_logic lab=vss}
N 3600 -90 3600 -120 {lab=q}
N 3600 -60 3620 -60 {lab=vss}
C {lab_pin.sym} 3620 -60 0 1 {name=l88 sig_type=std_logic lab=vss}
N 3280 -120 3600 -120 {lab=q}
N 3280 -30 3280 0 {lab=vss}
C {lab_pin.sym} 3280 0 0 0 {name=l89 sig_type=std_logic lab=vss}
N 3440 -30 3440 0 {lab=vss}
C {lab_pin.sym} 3440 0 0 0 {name=l90 sig_type=std_logic lab=vss}
N 3600 -30 3600 0 {lab=vss}
C {lab_pin.sym} 3600 0 0 0 {name=l91 sig_type=std_logic lab=vss}
N 3240 -420 3200 -420 {lab=rst}
C {lab_pin.sym} 3200 -420 0 0 {name=l92 sig_type=std_logic lab=rst}
N 3240 -60 3200 -60 {lab=rst}
C {lab_pin.sym} 3200 -60 0 0 {name=l93 sig_type=std_logic lab=rst}
N 3240 -330 3200 -330 {lab=db}
C {lab_pin.sym} 3200 -330 0 0 {name=l94 sig_type=std_logic lab=db}
N 3400 -60 3360 -60 {lab=db}
C {lab_pin.sym} 3360 -60 0 0 {name=l95 sig_type=std_logic lab=db}
N 3240 -240 3200 -240 {lab=qb}
C {lab_pin.sym} 3200 -240 0 0 {name=l96 sig_type=std_logic lab=qb}
N 3560 -60 3520 -60 {lab=qb}
C {lab_pin.sym} 3520 -60 0 0 {name=l97 sig_type=std_logic lab=qb}
N 3600 -120 3680 -120 {lab=q}
C {lab_pin.sym} 3680 -120 0 1 {name=l98 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -420 0 0 {name=M33 W=1 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as wide as the q stack: same load on da and db} 3940 -414 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -330 0 0 {name=M34 W=1 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as wide as the q stack: same load on da and db} 3940 -324 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -150 0 0 {name=M35 W=0.42 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {l=0.6: flips over several time steps} 3940 -144 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 -150 0 0 {name=M36 W=0.42 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {l=0.6: flips over several time steps} 4100 -144 0 0 0.2 0.2 {}
N 3920 -450 3920 -480 {lab=vdd}
C {lab_pin.sym} 3920 -480 0 0 {name=l99 sig_type=std_logic lab=vdd}
N 3920 -390 3920 -360 {lab=}
N 3920 -420 3940 -420 {lab=vdd}
C {lab_pin.sym} 3940 -420 0 1 {name=l100 sig_type=std_logic lab=vdd}
N 3920 -330 3940 -330 {lab=vdd}
C {lab_pin.sym} 3940 -330 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 3920 -300 3920 -210 {lab=qb}
N 3920 -180 3920 -210 {lab=qb}
N 3920 -150 3940 -150 {lab=vss}
C {lab_pin.sym} 3940 -150 0 1 {name=l102 sig_type=std_logic lab=vss}
N 4080 -180 4080 -210 {lab=qb}
N 4080 -150 4100 -150 {lab=vss}
C {lab_pin.sym} 4100 -150 0 1 {name=l103 sig_type=std_logic lab=vss}
N 3920 -210 4080 -210 {lab=qb}
N 3920 -120 3920 -90 {lab=vss}
C {lab_pin.sym} 3920 -90 0 0 {name=l104 sig_type=std_logic lab=vss}
N 4080 -120 4080 -90 {lab=vss}
C {lab_pin.sym} 4080 -90 0 0 {name=l105 sig_type=std_logic lab=vss}
N 3880 -420 3840 -420 {lab=da}
C {lab_pin.sym} 3840 -420 0 0 {name=l106 sig_type=std_logic lab=da}
N 3880 -150 3840 -150 {lab=da}
C {lab_pin.sym} 3840 -150 0 0 {name=l107 sig_type=std_logic lab=da}
N 3880 -330 3840 -330 {lab=q}
C {lab_pin.sym} 3840 -330 0 0 {name=l108 sig_type=std_logic lab=q}
N 4040 -150 4000 -150 {lab=q}
C {lab_pin.sym} 4000 -150 0 0 {name=l109 sig_type=std_logic lab=q}
N 4080 -210 4160 -210 {lab=qb}
C {lab_pin.sym} 4160 -210 0 1 {name=l110 sig_type=std_logic lab=qb}
