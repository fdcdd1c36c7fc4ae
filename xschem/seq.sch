v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=vss}
T {small: pin load} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 0 240 0 {lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {small: pin load} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {drives about 10 gates} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {drives about 10 gates} 640 80 0 0 0.2 0.2 {}
T {enable buffer} -40 -350 0 0 0.3 0.3 {}
N 220 -30 220 -110 {lab=vdd}
N 620 -30 620 -110 {lab=vdd}
N 220 -110 620 -110 {lab=vdd}
C {lab_pin.sym} 220 -110 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=en}
N -40 0 -40 -130 {lab=en}
N 180 0 160 0 {lab=en}
N 160 0 160 -130 {lab=en}
N -40 -130 160 -130 {lab=en}
C {lab_pin.sym} -40 -130 0 0 {name=l6 sig_type=std_logic lab=en}
N 20 -30 20 -150 {lab=en_b}
N 380 0 360 0 {lab=en_b}
N 360 0 360 -150 {lab=en_b}
N 580 0 560 0 {lab=en_b}
N 560 0 560 -150 {lab=en_b}
N 220 30 220 110 {lab=en_b}
N 20 -150 680 -150 {lab=en_b}
N 220 110 680 110 {lab=en_b}
N 680 -150 680 110 {lab=en_b}
C {lab_pin.sym} 20 -150 0 0 {name=l7 sig_type=std_logic lab=en_b}
N 420 -30 420 -170 {lab=en_i}
N 620 30 620 130 {lab=en_i}
N 420 -170 700 -170 {lab=en_i}
N 620 130 700 130 {lab=en_i}
N 700 -170 700 130 {lab=en_i}
C {lab_pin.sym} 420 -170 0 0 {name=l8 sig_type=std_logic lab=en_i}
N 20 30 20 150 {lab=vss}
N 420 30 420 150 {lab=vss}
N 20 150 420 150 {lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {sets preset time} 1020 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1200 0 1220 0 {lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {min: precharge} 1220 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M6 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 0 1420 0 {lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {one unit: ramp sink} 1420 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=M7 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 0 1620 0 {lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {one unit: ramp sink} 1620 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 0 0 0 {name=M8 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1800 0 1820 0 {lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {delay cell style threshold} 1820 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=M9 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 0 2020 0 {lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {one unit: detector load} 2020 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2200 0 2220 0 {lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {min: opens after trip} 2220 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2400 0 2420 0 {lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {min: reset} 2420 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 0 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2600 0 2620 0 {lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {long l: low crowbar} 2620 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 0 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2800 0 2820 0 {lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {long l: low crowbar} 2820 80 0 0 0.2 0.2 {}
T {preset ramp on ntrim and its detector} 940 -350 0 0 0.3 0.3 {}
N 1200 -30 1200 -110 {lab=vdd}
N 1800 -30 1800 -110 {lab=vdd}
N 2800 -30 2800 -110 {lab=vdd}
N 1200 -110 2800 -110 {lab=vdd}
C {lab_pin.sym} 1200 -110 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 2200 -30 2200 -130 {lab=det}
N 2400 -30 2400 -130 {lab=det}
N 2560 0 2540 0 {lab=det}
N 2540 0 2540 -130 {lab=det}
N 2760 0 2740 0 {lab=det}
N 2740 0 2740 -130 {lab=det}
N 1800 30 1800 110 {lab=det}
N 2200 -130 2860 -130 {lab=det}
N 1800 110 2860 110 {lab=det}
N 2860 -130 2860 110 {lab=det}
N 2360 0 2340 0 {lab=en_b}
C {lab_pin.sym} 2340 0 0 0 {name=l20 sig_type=std_logic lab=en_b}
N 1160 0 1140 0 {lab=en_i}
C {lab_pin.sym} 1140 0 0 0 {name=l21 sig_type=std_logic lab=en_i}
N 1360 0 1340 0 {lab=ntrim}
N 1340 0 1340 -150 {lab=ntrim}
N 1560 0 1540 0 {lab=ntrim}
N 1540 0 1540 -150 {lab=ntrim}
N 1960 0 1940 0 {lab=ntrim}
N 1940 0 1940 -150 {lab=ntrim}
N 1340 -150 1940 -150 {lab=ntrim}
C {lab_pin.sym} 1340 -150 0 0 {name=l22 sig_type=std_logic lab=ntrim}
N 2160 0 2140 0 {lab=pb}
N 2140 0 2140 -170 {lab=pb}
N 2600 -30 2600 -170 {lab=pb}
N 2800 30 2800 130 {lab=pb}
N 2140 -170 2880 -170 {lab=pb}
N 2800 130 2880 130 {lab=pb}
N 2880 -170 2880 130 {lab=pb}
C {lab_pin.sym} 2140 -170 0 0 {name=l23 sig_type=std_logic lab=pb}
N 2000 -30 2000 -190 {lab=pd1}
N 2200 30 2200 150 {lab=pd1}
N 2000 -190 2900 -190 {lab=pd1}
N 2200 150 2900 150 {lab=pd1}
N 2900 -190 2900 150 {lab=pd1}
N 980 -30 980 -210 {lab=ramp}
N 1400 -30 1400 -210 {lab=ramp}
N 1600 -30 1600 -210 {lab=ramp}
N 1760 0 1740 0 {lab=ramp}
N 1740 0 1740 -210 {lab=ramp}
N 1200 30 1200 170 {lab=ramp}
N 980 -210 2920 -210 {lab=ramp}
N 1200 170 2920 170 {lab=ramp}
N 2920 -210 2920 170 {lab=ramp}
N 980 30 980 190 {lab=vss}
N 1400 30 1400 190 {lab=vss}
N 1600 30 1600 190 {lab=vss}
N 2000 30 2000 190 {lab=vss}
N 2400 30 2400 190 {lab=vss}
N 2600 30 2600 190 {lab=vss}
N 980 190 2600 190 {lab=vss}
C {lab_pin.sym} 980 190 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 0 3240 0 {lab=vss}
C {lab_pin.sym} 3240 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {small: static logic} 3240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3420 0 3440 0 {lab=vdd}
C {lab_pin.sym} 3440 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {small: static logic} 3440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 0 3640 0 {lab=vss}
C {lab_pin.sym} 3640 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {drives the preset net} 3640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3820 0 3840 0 {lab=vdd}
C {lab_pin.sym} 3840 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives the preset net} 3840 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=M18 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4020 0 4040 0 {lab=vss}
C {lab_pin.sym} 4040 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {weak pull-down: slow fall of d1} 4040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4220 0 4240 0 {lab=vdd}
C {lab_pin.sym} 4240 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {min: delay stage} 4240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {delays rst behind preset} 4440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 0 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4620 0 4640 0 {lab=vss}
C {lab_pin.sym} 4640 0 0 1 {name=l31 sig_type=std_logic lab=vss}
T {min: delay stage} 4640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4820 0 4840 0 {lab=vdd}
C {lab_pin.sym} 4840 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {min: delay stage} 4840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 0 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5020 0 5040 0 {lab=vdd}
C {lab_pin.sym} 5040 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {drives 50 ff} 5040 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5220 0 5240 0 {lab=vdd}
C {lab_pin.sym} 5240 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {drives 50 ff} 5240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=M24 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5420 0 5440 0 {lab=vss}
C {lab_pin.sym} 5440 0 0 1 {name=l35 sig_type=std_logic lab=vss}
T {long l: rst falls in about 15 ns} 5440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=M25 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5620 0 5640 0 {lab=vss}
C {lab_pin.sym} 5640 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {long l: rst falls in about 15 ns} 5640 -70 0 0 0.2 0.2 {}
T {preset, then rst a few ns later} 3160 -350 0 0 0.3 0.3 {}
N 3420 -30 3420 -110 {lab=vdd}
N 3820 -30 3820 -110 {lab=vdd}
N 4220 -30 4220 -110 {lab=vdd}
N 4820 -30 4820 -110 {lab=vdd}
N 5020 -30 5020 -110 {lab=vdd}
N 5220 -30 5220 -110 {lab=vdd}
N 3420 -110 5220 -110 {lab=vdd}
C {lab_pin.sym} 3420 -110 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 4020 -30 4020 -130 {lab=d1}
N 4400 -30 4400 -130 {lab=d1}
N 4580 0 4560 0 {lab=d1}
N 4560 0 4560 -130 {lab=d1}
N 4780 0 4760 0 {lab=d1}
N 4760 0 4760 -130 {lab=d1}
N 4220 30 4220 110 {lab=d1}
N 4020 -130 5680 -130 {lab=d1}
N 4220 110 5680 110 {lab=d1}
N 5680 -130 5680 110 {lab=d1}
N 4620 -30 4620 -150 {lab=d2}
N 5180 0 5160 0 {lab=d2}
N 5160 0 5160 -150 {lab=d2}
N 5580 0 5560 0 {lab=d2}
N 5560 0 5560 -150 {lab=d2}
N 4820 30 4820 130 {lab=d2}
N 4620 -150 5700 -150 {lab=d2}
N 4820 130 5700 130 {lab=d2}
N 5700 -150 5700 130 {lab=d2}
N 3220 -30 3220 -170 {lab=db}
N 3580 0 3560 0 {lab=db}
N 3560 0 3560 -170 {lab=db}
N 3780 0 3760 0 {lab=db}
N 3760 0 3760 -170 {lab=db}
N 3980 0 3960 0 {lab=db}
N 3960 0 3960 -170 {lab=db}
N 4180 0 4160 0 {lab=db}
N 4160 0 4160 -170 {lab=db}
N 3420 30 3420 150 {lab=db}
N 3220 -170 5720 -170 {lab=db}
N 3420 150 5720 150 {lab=db}
N 5720 -170 5720 150 {lab=db}
N 4980 0 4960 0 {lab=en_i}
N 4960 0 4960 -190 {lab=en_i}
N 5380 0 5360 0 {lab=en_i}
N 5360 0 5360 -190 {lab=en_i}
N 4960 -190 5360 -190 {lab=en_i}
C {lab_pin.sym} 4960 -190 0 0 {name=l38 sig_type=std_logic lab=en_i}
N 3180 0 3160 0 {lab=pb}
N 3160 0 3160 -210 {lab=pb}
N 3380 0 3360 0 {lab=pb}
N 3360 0 3360 -210 {lab=pb}
N 3160 -210 3360 -210 {lab=pb}
C {lab_pin.sym} 3160 -210 0 0 {name=l39 sig_type=std_logic lab=pb}
N 3620 -30 3620 -230 {lab=preset}
N 3820 30 3820 170 {lab=preset}
N 3620 -230 5740 -230 {lab=preset}
N 3820 170 5740 170 {lab=preset}
N 5740 -230 5740 170 {lab=preset}
C {lab_pin.sym} 3620 -230 0 0 {name=l40 sig_type=std_logic lab=preset}
N 5620 -30 5620 -250 {lab=rs1}
N 5420 30 5420 190 {lab=rs1}
N 5620 -250 5760 -250 {lab=rs1}
N 5420 190 5760 190 {lab=rs1}
N 5760 -250 5760 190 {lab=rs1}
N 5420 -30 5420 -270 {lab=rst}
N 5020 30 5020 210 {lab=rst}
N 5220 30 5220 210 {lab=rst}
N 5420 -270 5780 -270 {lab=rst}
N 5020 210 5780 210 {lab=rst}
N 5780 -270 5780 210 {lab=rst}
C {lab_pin.sym} 5420 -270 0 0 {name=l41 sig_type=std_logic lab=rst}
N 3220 30 3220 230 {lab=vss}
N 3620 30 3620 230 {lab=vss}
N 4020 30 4020 230 {lab=vss}
N 4400 30 4400 230 {lab=vss}
N 4620 30 4620 230 {lab=vss}
N 5620 30 5620 230 {lab=vss}
N 3220 230 5620 230 {lab=vss}
C {lab_pin.sym} 3220 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=ntrim}
C {opin.sym} -400 -120 0 0 {name=p3 lab=en_i}
C {opin.sym} -400 -80 0 0 {name=p4 lab=preset}
C {opin.sym} -400 -40 0 0 {name=p5 lab=rst}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
