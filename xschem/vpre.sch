v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=vss}
T {four ntrim units} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {enable} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 0 440 0 {lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {mirror input} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {parks the mirror off} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 W=13 L=1 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 0 840 0 {lab=vdd}
C {lab_pin.sym} 840 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {13 times: about 1.3 uA} 840 -70 0 0 0.2 0.2 {}
T {mirror of ntrim, on only while preset is high} -40 -350 0 0 0.3 0.3 {}
N 420 -30 420 -110 {lab=vdd}
N 620 -30 620 -110 {lab=vdd}
N 820 -30 820 -110 {lab=vdd}
N 420 -110 820 -110 {lab=vdd}
C {lab_pin.sym} 420 -110 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 20 -30 20 -130 {lab=m1}
N 380 0 360 0 {lab=m1}
N 360 0 360 -130 {lab=m1}
N 780 0 760 0 {lab=m1}
N 760 0 760 -130 {lab=m1}
N 420 30 420 110 {lab=m1}
N 620 30 620 110 {lab=m1}
N 20 -130 880 -130 {lab=m1}
N 420 110 880 110 {lab=m1}
N 880 -130 880 110 {lab=m1}
N 220 -30 220 -150 {lab=m2}
N 20 30 20 130 {lab=m2}
N 220 -150 900 -150 {lab=m2}
N 20 130 900 130 {lab=m2}
N 900 -150 900 130 {lab=m2}
N -20 0 -40 0 {lab=ntrim}
C {lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=ntrim}
N 180 0 160 0 {lab=preset}
N 160 0 160 -170 {lab=preset}
N 580 0 560 0 {lab=preset}
N 560 0 560 -170 {lab=preset}
N 160 -170 560 -170 {lab=preset}
C {lab_pin.sym} 160 -170 0 0 {name=l8 sig_type=std_logic lab=preset}
N 820 30 820 50 {lab=vpre}
C {lab_pin.sym} 820 50 0 0 {name=l9 sig_type=std_logic lab=vpre}
N 220 30 220 50 {lab=vss}
C {lab_pin.sym} 220 50 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=M6 W=20 L=2 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 0 1220 0 {lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {40 fingers of the cell device: 1.3 units each} 1220 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 0 1420 0 {lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {stacked long switch: low leakage} 1420 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 0 1620 0 {lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {stacked long switch: low leakage} 1620 -70 0 0 0.2 0.2 {}
T {replica of the cells variable device and the preset switch} 1140 -350 0 0 0.3 0.3 {}
N 1600 -30 1600 -110 {lab=p1}
N 1400 30 1400 110 {lab=p1}
N 1600 -110 1660 -110 {lab=p1}
N 1400 110 1660 110 {lab=p1}
N 1660 -110 1660 110 {lab=p1}
N 1360 0 1340 0 {lab=preset}
N 1340 0 1340 -130 {lab=preset}
N 1560 0 1540 0 {lab=preset}
N 1540 0 1540 -130 {lab=preset}
N 1340 -130 1540 -130 {lab=preset}
C {lab_pin.sym} 1340 -130 0 0 {name=l14 sig_type=std_logic lab=preset}
N 1200 -30 1200 -150 {lab=vpre}
N 1160 0 1140 0 {lab=vpre}
N 1140 0 1140 -150 {lab=vpre}
N 1600 30 1600 130 {lab=vpre}
N 1140 -150 1680 -150 {lab=vpre}
N 1600 130 1680 130 {lab=vpre}
N 1680 -150 1680 130 {lab=vpre}
C {lab_pin.sym} 1140 -150 0 0 {name=l15 sig_type=std_logic lab=vpre}
N 1400 -30 1400 -50 {lab=vtune}
C {lab_pin.sym} 1400 -50 0 0 {name=l16 sig_type=std_logic lab=vtune}
N 1200 30 1200 50 {lab=vss}
C {lab_pin.sym} 1200 50 0 0 {name=l17 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=preset}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=ntrim}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vtune}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
