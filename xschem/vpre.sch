v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=vss}
T {four ntrim units, gate switched} 40 -70 0 0 0.2 0.2 {}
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
N 580 0 560 0 {lab=preset}
N 560 0 560 -170 {lab=preset}
N 820 30 820 50 {lab=vpre}
C {lab_pin.sym} 820 50 0 0 {name=l9 sig_type=std_logic lab=vpre}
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
T {replica of the cells variable device and the preset switch, opened after sa} 1140 -350 0 0 0.3 0.3 {}
N 1600 -30 1600 -110 {lab=p1}
N 1400 30 1400 110 {lab=p1}
N 1600 -110 1660 -110 {lab=p1}
N 1400 110 1660 110 {lab=p1}
N 1660 -110 1660 110 {lab=p1}
N 1360 0 1340 0 {lab=presetd}
N 1340 0 1340 -130 {lab=presetd}
N 1560 0 1540 0 {lab=presetd}
N 1540 0 1540 -130 {lab=presetd}
N 1340 -130 1540 -130 {lab=presetd}
C {lab_pin.sym} 1340 -130 0 0 {name=l14 sig_type=std_logic lab=presetd}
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
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -170 0 0 {name=l102 sig_type=std_logic lab=presetd}
C {sky130_fd_pr/pfet_01v8.sym} -900 -60 0 0 {name=MI1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 60 0 0 {name=MI2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -880 -90 -880 -110 {lab=vdd}
C {lab_pin.sym} -880 -110 0 1 {name=l103 sig_type=std_logic lab=vdd}
N -880 90 -880 110 {lab=vss}
C {lab_pin.sym} -880 110 0 1 {name=l104 sig_type=std_logic lab=vss}
N -880 -60 -860 -60 {lab=vdd}
C {lab_pin.sym} -860 -60 0 1 {name=l105 sig_type=std_logic lab=vdd}
N -880 60 -860 60 {lab=vss}
C {lab_pin.sym} -860 60 0 1 {name=l106 sig_type=std_logic lab=vss}
N -880 -30 -880 30 {lab=presetb}
N -880 0 -800 0 {lab=presetb}
C {lab_pin.sym} -800 0 0 1 {name=l107 sig_type=std_logic lab=presetb}
N -920 -60 -940 -60 {lab=pl}
N -940 -60 -940 60 {lab=pl}
N -920 60 -940 60 {lab=pl}
N -940 0 -960 0 {lab=pl}
C {lab_pin.sym} -960 0 0 0 {name=l108 sig_type=std_logic lab=pl}
C {sky130_fd_pr/pfet_01v8.sym} -720 -60 0 0 {name=MI3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 60 0 0 {name=MI4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -700 -90 -700 -110 {lab=vdd}
C {lab_pin.sym} -700 -110 0 1 {name=l109 sig_type=std_logic lab=vdd}
N -700 90 -700 110 {lab=vss}
C {lab_pin.sym} -700 110 0 1 {name=l110 sig_type=std_logic lab=vss}
N -700 -60 -680 -60 {lab=vdd}
C {lab_pin.sym} -680 -60 0 1 {name=l111 sig_type=std_logic lab=vdd}
N -700 60 -680 60 {lab=vss}
C {lab_pin.sym} -680 60 0 1 {name=l112 sig_type=std_logic lab=vss}
N -700 -30 -700 30 {lab=presetd}
N -700 0 -620 0 {lab=presetd}
C {lab_pin.sym} -620 0 0 1 {name=l113 sig_type=std_logic lab=presetd}
N -740 -60 -760 -60 {lab=presetb}
N -760 -60 -760 60 {lab=presetb}
N -740 60 -760 60 {lab=presetb}
N -760 0 -780 0 {lab=presetb}
C {lab_pin.sym} -780 0 0 0 {name=l114 sig_type=std_logic lab=presetb}
C {sky130_fd_pr/pfet_01v8.sym} -1440 -200 0 0 {name=MI7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1440 -60 0 0 {name=MS3 W=1.26 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1440 60 0 0 {name=MS4 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1440 200 0 0 {name=MI8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1420 -230 -1420 -250 {lab=vdd}
C {lab_pin.sym} -1420 -250 0 1 {name=l115 sig_type=std_logic lab=vdd}
N -1420 230 -1420 250 {lab=vss}
C {lab_pin.sym} -1420 250 0 1 {name=l116 sig_type=std_logic lab=vss}
N -1420 -170 -1420 -90 {lab=pas}
N -1420 90 -1420 170 {lab=pat}
N -1420 -30 -1420 30 {lab=pa}
N -1420 0 -1340 0 {lab=pa}
C {lab_pin.sym} -1340 0 0 1 {name=l117 sig_type=std_logic lab=pa}
N -1460 -200 -1480 -200 {lab=preset}
N -1480 -200 -1480 200 {lab=preset}
N -1460 200 -1480 200 {lab=preset}
N -1480 0 -1500 0 {lab=preset}
C {lab_pin.sym} -1500 0 0 0 {name=l118 sig_type=std_logic lab=preset}
N -1460 -60 -1470 -60 {lab=vss}
C {lab_pin.sym} -1470 -60 0 0 {name=l119 sig_type=std_logic lab=vss}
N -1460 60 -1470 60 {lab=vdd}
C {lab_pin.sym} -1470 60 0 0 {name=l120 sig_type=std_logic lab=vdd}
N -1420 -200 -1400 -200 {lab=vdd}
C {lab_pin.sym} -1400 -200 0 1 {name=l121 sig_type=std_logic lab=vdd}
N -1420 -60 -1400 -60 {lab=vdd}
C {lab_pin.sym} -1400 -60 0 1 {name=l122 sig_type=std_logic lab=vdd}
N -1420 60 -1400 60 {lab=vss}
C {lab_pin.sym} -1400 60 0 1 {name=l123 sig_type=std_logic lab=vss}
N -1420 200 -1400 200 {lab=vss}
C {lab_pin.sym} -1400 200 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1360 340 0 0 {name=MC1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1380 340 -1380 0 {lab=pa}
N -1340 310 -1340 290 {lab=vss}
C {lab_pin.sym} -1340 290 0 1 {name=l125 sig_type=std_logic lab=vss}
N -1340 370 -1340 390 {lab=vss}
C {lab_pin.sym} -1340 390 0 1 {name=l126 sig_type=std_logic lab=vss}
N -1340 340 -1320 340 {lab=vss}
C {lab_pin.sym} -1320 340 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -200 0 0 {name=MI9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -60 0 0 {name=MS1 W=1.26 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 60 0 0 {name=MS2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 200 0 0 {name=MI10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1180 -230 -1180 -250 {lab=vdd}
C {lab_pin.sym} -1180 -250 0 1 {name=l128 sig_type=std_logic lab=vdd}
N -1180 230 -1180 250 {lab=vss}
C {lab_pin.sym} -1180 250 0 1 {name=l129 sig_type=std_logic lab=vss}
N -1180 -170 -1180 -90 {lab=pls}
N -1180 90 -1180 170 {lab=plt}
N -1180 -30 -1180 30 {lab=pl}
N -1180 0 -1100 0 {lab=pl}
C {lab_pin.sym} -1100 0 0 1 {name=l130 sig_type=std_logic lab=pl}
N -1220 -200 -1240 -200 {lab=pa}
N -1240 -200 -1240 200 {lab=pa}
N -1220 200 -1240 200 {lab=pa}
N -1240 0 -1260 0 {lab=pa}
C {lab_pin.sym} -1260 0 0 0 {name=l131 sig_type=std_logic lab=pa}
N -1220 -60 -1230 -60 {lab=vss}
C {lab_pin.sym} -1230 -60 0 0 {name=l132 sig_type=std_logic lab=vss}
N -1220 60 -1230 60 {lab=vdd}
C {lab_pin.sym} -1230 60 0 0 {name=l133 sig_type=std_logic lab=vdd}
N -1180 -200 -1160 -200 {lab=vdd}
C {lab_pin.sym} -1160 -200 0 1 {name=l134 sig_type=std_logic lab=vdd}
N -1180 -60 -1160 -60 {lab=vdd}
C {lab_pin.sym} -1160 -60 0 1 {name=l135 sig_type=std_logic lab=vdd}
N -1180 60 -1160 60 {lab=vss}
C {lab_pin.sym} -1160 60 0 1 {name=l136 sig_type=std_logic lab=vss}
N -1180 200 -1160 200 {lab=vss}
C {lab_pin.sym} -1160 200 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1120 340 0 0 {name=MC2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1140 340 -1140 0 {lab=pl}
N -1100 310 -1100 290 {lab=vss}
C {lab_pin.sym} -1100 290 0 1 {name=l138 sig_type=std_logic lab=vss}
N -1100 370 -1100 390 {lab=vss}
C {lab_pin.sym} -1100 390 0 1 {name=l139 sig_type=std_logic lab=vss}
N -1100 340 -1080 340 {lab=vss}
C {lab_pin.sym} -1080 340 0 1 {name=l140 sig_type=std_logic lab=vss}
T {l 16 limiters and a gate load: slow pa and pl} -1460 -300 0 0 0.2 0.2 {}
T {trip near 0.3 v: clamp only once sa is off} -920 -190 0 0 0.2 0.2 {}
T {min} -740 -160 0 0 0.2 0.2 {}
T {min switches, so the fast preset edge barely reaches pa and pl} -1460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 -60 0 0 {name=MD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -460 -90 -460 -110 {lab=ntrim}
N -460 -110 -420 -110 {lab=ntrim}
N -420 -110 -420 -10 {lab=ntrim}
N -460 -30 -460 -10 {lab=ntrim}
N -460 -10 -420 -10 {lab=ntrim}
C {lab_pin.sym} -420 -110 0 1 {name=l141 sig_type=std_logic lab=ntrim}
N -460 -60 -440 -60 {lab=vss}
C {lab_pin.sym} -440 -60 0 1 {name=l142 sig_type=std_logic lab=vss}
N -500 -60 -520 -60 {lab=pa}
C {lab_pin.sym} -520 -60 0 0 {name=l143 sig_type=std_logic lab=pa}
T {min: takes back the charge of sa} -440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 -60 0 0 {name=MSA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 60 0 0 {name=MSB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -220 -90 -220 -110 {lab=ntrim}
C {lab_pin.sym} -220 -110 0 0 {name=l144 sig_type=std_logic lab=ntrim}
N -220 -30 -220 30 {lab=g}
N -220 0 -20 0 {lab=g}
C {lab_wire.sym} -120 0 0 0 {name=l145 sig_type=std_logic lab=g}
N -220 90 -220 110 {lab=vss}
C {lab_pin.sym} -220 110 0 1 {name=l146 sig_type=std_logic lab=vss}
N -220 -60 -200 -60 {lab=vss}
C {lab_pin.sym} -200 -60 0 1 {name=l147 sig_type=std_logic lab=vss}
N -220 60 -200 60 {lab=vss}
C {lab_pin.sym} -200 60 0 1 {name=l148 sig_type=std_logic lab=vss}
N -260 -60 -280 -60 {lab=pl}
C {lab_pin.sym} -280 -60 0 0 {name=l149 sig_type=std_logic lab=pl}
N -260 60 -280 60 {lab=presetb}
C {lab_pin.sym} -280 60 0 0 {name=l150 sig_type=std_logic lab=presetb}
T {min: same as the dummy} -200 -150 0 0 0.2 0.2 {}
T {min: gate clamp} -200 140 0 0 0.2 0.2 {}
T {gate switched so ntrim sees no kick when preset falls} -1680 -350 0 0 0.3 0.3 {}
T {wide: pulls the clamp gate down fast} -860 66 0 0 0.15 0.15 {}
T {min} -680 66 0 0 0.15 0.15 {}
T {min switch} -1400 -194 0 0 0.15 0.15 {}
T {l 16: slow rising edge} -1400 -54 0 0 0.15 0.15 {}
T {l 16: slow falling edge} -1400 66 0 0 0.15 0.15 {}
T {min switch} -1400 206 0 0 0.15 0.15 {}
T {min switch} -1160 -194 0 0 0.15 0.15 {}
T {l 16: slow rising edge} -1160 -54 0 0 0.15 0.15 {}
T {l 16: slow falling edge} -1160 66 0 0 0.15 0.15 {}
T {min switch} -1160 206 0 0 0.15 0.15 {}
T {gate load: about 50 ns edges} -1080 346 0 0 0.15 0.15 {}
