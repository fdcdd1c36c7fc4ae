v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -260 -200 0 0 {name=p1 lab=up}
C {ipin.sym} -260 -160 0 0 {name=p2 lab=dn}
C {ipin.sym} -260 -120 0 0 {name=p3 lab=te}
C {ipin.sym} -260 -80 0 0 {name=p4 lab=nbias}
C {iopin.sym} -260 -40 0 0 {name=p5 lab=vtune}
C {iopin.sym} -260 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -260 40 0 0 {name=p7 lab=vss}
T {inputs} -40 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=vdd}
N 20 -250 20 -300 {lab=vdd}
N 20 -200 40 -200 {lab=vdd}
C {lab_pin.sym} 40 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {l 0.5: low leakage when hot} 30 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 230 20 250 {lab=vss}
N 20 250 20 300 {lab=vss}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 1 {name=l2 sig_type=std_logic lab=vss}
T {l 0.5: low leakage when hot} 30 300 0 0 0.2 0.2 {}
N 20 -170 20 170 {lab=upb}
N -20 -200 -40 -200 {lab=up}
N -40 -200 -40 200 {lab=up}
N -20 200 -40 200 {lab=up}
N -40 0 -60 0 {lab=up}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=up}
N 20 0 60 0 {lab=upb}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=upb}
C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 0 {name=MP21 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 -230 200 -250 {lab=vdd}
N 200 -250 200 -300 {lab=vdd}
N 200 -200 220 -200 {lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {sharp edge: no overlap of paths} 210 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 200 0 0 {name=MN21 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 230 200 250 {lab=vss}
N 200 250 200 300 {lab=vss}
N 200 200 220 200 {lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {sharp edge: no overlap of paths} 210 300 0 0 0.2 0.2 {}
N 200 -170 200 170 {lab=up2}
N 160 -200 140 -200 {lab=upb}
N 140 -200 140 200 {lab=upb}
N 160 200 140 200 {lab=upb}
N 140 0 120 0 {lab=upb}
C {lab_pin.sym} 120 0 0 0 {name=l7 sig_type=std_logic lab=upb}
N 200 0 240 0 {lab=up2}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=up2}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MP16 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 -230 380 -250 {lab=vdd}
N 380 -250 380 -300 {lab=vdd}
N 380 -200 400 -200 {lab=vdd}
C {lab_pin.sym} 400 -200 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {l 0.5: low leakage when hot} 390 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MN16 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 230 380 250 {lab=vss}
N 380 250 380 300 {lab=vss}
N 380 200 400 200 {lab=vss}
C {lab_pin.sym} 400 200 0 1 {name=l10 sig_type=std_logic lab=vss}
T {l 0.5: low leakage when hot} 390 300 0 0 0.2 0.2 {}
N 380 -170 380 170 {lab=dnb}
N 340 -200 320 -200 {lab=dn}
N 320 -200 320 200 {lab=dn}
N 340 200 320 200 {lab=dn}
N 320 0 300 0 {lab=dn}
C {lab_pin.sym} 300 0 0 0 {name=l11 sig_type=std_logic lab=dn}
N 380 0 420 0 {lab=dnb}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MP20 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 560 -230 560 -250 {lab=vdd}
N 560 -250 560 -300 {lab=vdd}
N 560 -200 580 -200 {lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {sharp edge: no overlap of paths} 570 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=MN20 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 560 230 560 250 {lab=vss}
N 560 250 560 300 {lab=vss}
N 560 200 580 200 {lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {sharp edge: no overlap of paths} 570 300 0 0 0.2 0.2 {}
N 560 -170 560 170 {lab=dn2}
N 520 -200 500 -200 {lab=dnb}
N 500 -200 500 200 {lab=dnb}
N 520 200 500 200 {lab=dnb}
N 500 0 480 0 {lab=dnb}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=dnb}
N 560 0 600 0 {lab=dn2}
C {lab_pin.sym} 600 0 0 1 {name=l16 sig_type=std_logic lab=dn2}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MP2 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 -230 740 -250 {lab=vdd}
N 740 -250 740 -300 {lab=vdd}
N 740 -200 760 -200 {lab=vdd}
C {lab_pin.sym} 760 -200 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {long l: slow te edge} 750 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 230 740 250 {lab=vss}
N 740 250 740 300 {lab=vss}
N 740 200 760 200 {lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {long l: slow te edge} 750 300 0 0 0.2 0.2 {}
N 740 -170 740 170 {lab=teb}
N 700 -200 680 -200 {lab=te}
N 680 -200 680 200 {lab=te}
N 700 200 680 200 {lab=te}
N 680 0 660 0 {lab=te}
C {lab_pin.sym} 660 0 0 0 {name=l19 sig_type=std_logic lab=te}
N 740 0 780 0 {lab=teb}
C {lab_pin.sym} 780 0 0 1 {name=l20 sig_type=std_logic lab=teb}
T {bias while te is high} 940 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=MP3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 980 -230 980 -250 {lab=vdd}
N 980 -250 980 -300 {lab=vdd}
N 980 -170 980 -150 {lab=pg}
C {lab_pin.sym} 980 -150 0 1 {name=l21 sig_type=std_logic lab=pg}
N 940 -200 920 -200 {lab=te}
C {lab_pin.sym} 920 -200 0 0 {name=l22 sig_type=std_logic lab=te}
N 980 -200 1000 -200 {lab=vdd}
C {lab_pin.sym} 1000 -200 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {bias off} 990 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MN4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 170 980 150 {lab=pg}
C {lab_pin.sym} 980 150 0 1 {name=l24 sig_type=std_logic lab=pg}
N 980 230 980 250 {lab=zf}
C {lab_pin.sym} 980 250 0 1 {name=l25 sig_type=std_logic lab=zf}
N 940 200 920 200 {lab=te}
C {lab_pin.sym} 920 200 0 0 {name=l26 sig_type=std_logic lab=te}
N 980 200 1000 200 {lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l27 sig_type=std_logic lab=vss}
T {long l: low leakage with te low} 990 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MN5 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 170 1160 150 {lab=zf}
C {lab_pin.sym} 1160 150 0 1 {name=l28 sig_type=std_logic lab=zf}
N 1160 230 1160 250 {lab=vss}
N 1160 250 1160 300 {lab=vss}
N 1120 200 1100 200 {lab=nbias}
C {lab_pin.sym} 1100 200 0 0 {name=l29 sig_type=std_logic lab=nbias}
N 1160 200 1180 200 {lab=vss}
C {lab_pin.sym} 1180 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {one nbias unit} 1170 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MN22 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1340 170 1340 150 {lab=zf}
C {lab_pin.sym} 1340 150 0 1 {name=l31 sig_type=std_logic lab=zf}
N 1340 230 1340 250 {lab=vss}
N 1340 250 1340 300 {lab=vss}
N 1300 200 1280 200 {lab=teb}
C {lab_pin.sym} 1280 200 0 0 {name=l32 sig_type=std_logic lab=teb}
N 1340 200 1360 200 {lab=vss}
C {lab_pin.sym} 1360 200 0 1 {name=l33 sig_type=std_logic lab=vss}
T {holds zf with te low} 1350 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -200 0 0 {name=MP6 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1340 -230 1340 -250 {lab=vdd}
N 1340 -250 1340 -300 {lab=vdd}
N 1340 -170 1340 -150 {lab=pg}
C {lab_pin.sym} 1340 -150 0 1 {name=l34 sig_type=std_logic lab=pg}
N 1300 -200 1280 -200 {lab=pg}
C {lab_pin.sym} 1280 -200 0 0 {name=l35 sig_type=std_logic lab=pg}
N 1340 -200 1360 -200 {lab=vdd}
C {lab_pin.sym} 1360 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pfet diode} 1350 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MP7 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 -230 1520 -250 {lab=vdd}
N 1520 -250 1520 -300 {lab=vdd}
N 1520 -170 1520 -150 {lab=ng}
C {lab_pin.sym} 1520 -150 0 1 {name=l37 sig_type=std_logic lab=ng}
N 1480 -200 1460 -200 {lab=pg}
C {lab_pin.sym} 1460 -200 0 0 {name=l38 sig_type=std_logic lab=pg}
N 1520 -200 1540 -200 {lab=vdd}
C {lab_pin.sym} 1540 -200 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {feeds the nfet diode} 1530 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN8 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 170 1520 150 {lab=ng}
C {lab_pin.sym} 1520 150 0 1 {name=l40 sig_type=std_logic lab=ng}
N 1520 230 1520 250 {lab=vss}
N 1520 250 1520 300 {lab=vss}
N 1480 200 1460 200 {lab=ng}
C {lab_pin.sym} 1460 200 0 0 {name=l41 sig_type=std_logic lab=ng}
N 1520 200 1540 200 {lab=vss}
C {lab_pin.sym} 1540 200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {nfet diode: one unit} 1530 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MN9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 170 1700 150 {lab=ng}
C {lab_pin.sym} 1700 150 0 1 {name=l43 sig_type=std_logic lab=ng}
N 1700 230 1700 250 {lab=vss}
N 1700 250 1700 300 {lab=vss}
N 1660 200 1640 200 {lab=teb}
C {lab_pin.sym} 1640 200 0 0 {name=l44 sig_type=std_logic lab=teb}
N 1700 200 1720 200 {lab=vss}
C {lab_pin.sym} 1720 200 0 1 {name=l45 sig_type=std_logic lab=vss}
T {bias off} 1710 300 0 0 0.2 0.2 {}
T {switch levels} 1880 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MPLO W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1920 -230 1920 -250 {lab=vdd}
N 1920 -250 1920 -300 {lab=vdd}
N 1880 -200 1860 -200 {lab=pg}
C {lab_pin.sym} 1860 -200 0 0 {name=l46 sig_type=std_logic lab=pg}
N 1920 -200 1940 -200 {lab=vdd}
C {lab_pin.sym} 1940 -200 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {one unit} 1930 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 60 0 0 {name=MNLO W=8 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 60 1940 60 {lab=vss}
C {lab_pin.sym} 1940 60 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as mnlo2} 1930 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MNLO2 W=8 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 230 1920 250 {lab=vss}
N 1920 250 1920 300 {lab=vss}
N 1920 200 1940 200 {lab=vss}
C {lab_pin.sym} 1940 200 0 1 {name=l49 sig_type=std_logic lab=vss}
T {wide: weak inversion, vlo near 0.9 v} 1930 300 0 0 0.2 0.2 {}
N 1920 -170 1920 30 {lab=vlo}
N 1920 90 1920 170 {lab=lo1}
N 1880 60 1860 60 {lab=vlo}
N 1860 60 1860 0 {lab=vlo}
N 1860 0 1920 0 {lab=vlo}
N 1880 200 1860 200 {lab=lo1}
N 1860 200 1860 130 {lab=lo1}
N 1860 130 1920 130 {lab=lo1}
N 1920 -60 1960 -60 {lab=vlo}
C {lab_pin.sym} 1960 -60 0 1 {name=l50 sig_type=std_logic lab=vlo}
C {lab_wire.sym} 1920 110 0 1 {name=l51 sig_type=std_logic lab=lo1}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -200 0 0 {name=MPHI W=4 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2140 -230 2140 -250 {lab=vdd}
N 2140 -250 2140 -300 {lab=vdd}
N 2140 -200 2160 -200 {lab=vdd}
C {lab_pin.sym} 2160 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {wide: weak inversion} 2150 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -60 0 0 {name=MPHI2 W=4 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2140 -60 2160 -60 {lab=vdd}
C {lab_pin.sym} 2160 -60 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {as mphi} 2150 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 200 0 0 {name=MNHI W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 230 2140 250 {lab=vss}
N 2140 250 2140 300 {lab=vss}
N 2100 200 2080 200 {lab=ng}
C {lab_pin.sym} 2080 200 0 0 {name=l54 sig_type=std_logic lab=ng}
N 2140 200 2160 200 {lab=vss}
C {lab_pin.sym} 2160 200 0 1 {name=l55 sig_type=std_logic lab=vss}
T {one unit} 2150 300 0 0 0.2 0.2 {}
N 2140 -170 2140 -90 {lab=hi1}
N 2140 -30 2140 170 {lab=vhi}
N 2100 -200 2080 -200 {lab=hi1}
N 2080 -200 2080 -130 {lab=hi1}
N 2080 -130 2140 -130 {lab=hi1}
N 2100 -60 2080 -60 {lab=vhi}
N 2080 -60 2080 0 {lab=vhi}
N 2080 0 2140 0 {lab=vhi}
N 2140 60 2180 60 {lab=vhi}
C {lab_pin.sym} 2180 60 0 1 {name=l56 sig_type=std_logic lab=vhi}
C {lab_wire.sym} 2140 -110 0 1 {name=l57 sig_type=std_logic lab=hi1}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MXH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2320 -230 2320 -250 {lab=vdd}
N 2320 -250 2320 -300 {lab=vdd}
N 2320 -170 2320 -150 {lab=vhi}
C {lab_pin.sym} 2320 -150 0 1 {name=l58 sig_type=std_logic lab=vhi}
N 2280 -200 2260 -200 {lab=te}
C {lab_pin.sym} 2260 -200 0 0 {name=l59 sig_type=std_logic lab=te}
N 2320 -200 2340 -200 {lab=vdd}
C {lab_pin.sym} 2340 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {min: vhi parked high} 2330 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MXL W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 170 2320 150 {lab=vlo}
C {lab_pin.sym} 2320 150 0 1 {name=l61 sig_type=std_logic lab=vlo}
N 2320 230 2320 250 {lab=vss}
N 2320 250 2320 300 {lab=vss}
N 2280 200 2260 200 {lab=teb}
C {lab_pin.sym} 2260 200 0 0 {name=l62 sig_type=std_logic lab=teb}
N 2320 200 2340 200 {lab=vss}
C {lab_pin.sym} 2340 200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {min: vlo parked low} 2330 300 0 0 0.2 0.2 {}
T {unit and up mirror} 2500 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 200 0 0 {name=MND W=0.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2540 170 2540 150 {lab=xd}
C {lab_pin.sym} 2540 150 0 1 {name=l64 sig_type=std_logic lab=xd}
N 2540 230 2540 250 {lab=vss}
N 2540 250 2540 300 {lab=vss}
N 2500 200 2480 200 {lab=ng}
C {lab_pin.sym} 2480 200 0 0 {name=l65 sig_type=std_logic lab=ng}
N 2540 200 2560 200 {lab=vss}
C {lab_pin.sym} 2560 200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {the unit: 1.5 units, up and down} 2550 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -200 0 0 {name=MPD W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2540 -230 2540 -250 {lab=vdd}
N 2540 -250 2540 -300 {lab=vdd}
N 2540 -170 2540 -150 {lab=pu}
C {lab_pin.sym} 2540 -150 0 1 {name=l67 sig_type=std_logic lab=pu}
N 2500 -200 2480 -200 {lab=pu}
C {lab_pin.sym} 2480 -200 0 0 {name=l68 sig_type=std_logic lab=pu}
N 2540 -200 2560 -200 {lab=vdd}
C {lab_pin.sym} 2560 -200 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {small: fast pu, equal to mpu} 2550 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MPU W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 -230 2720 -250 {lab=vdd}
N 2720 -250 2720 -300 {lab=vdd}
N 2720 -170 2720 -150 {lab=xu}
C {lab_pin.sym} 2720 -150 0 1 {name=l70 sig_type=std_logic lab=xu}
N 2680 -200 2660 -200 {lab=pu}
C {lab_pin.sym} 2660 -200 0 0 {name=l71 sig_type=std_logic lab=pu}
N 2720 -200 2740 -200 {lab=vdd}
C {lab_pin.sym} 2740 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {equal to mpd} 2730 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -200 0 0 {name=MPC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2900 -230 2900 -250 {lab=vdd}
N 2900 -250 2900 -300 {lab=vdd}
N 2900 -170 2900 -150 {lab=pu}
C {lab_pin.sym} 2900 -150 0 1 {name=l73 sig_type=std_logic lab=pu}
N 2860 -200 2840 -200 {lab=te}
C {lab_pin.sym} 2840 -200 0 0 {name=l74 sig_type=std_logic lab=te}
N 2900 -200 2920 -200 {lab=vdd}
C {lab_pin.sym} 2920 -200 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {min: mirror off} 2910 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MXD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 170 2720 150 {lab=xd}
C {lab_pin.sym} 2720 150 0 1 {name=l76 sig_type=std_logic lab=xd}
N 2720 230 2720 250 {lab=vss}
N 2720 250 2720 300 {lab=vss}
N 2680 200 2660 200 {lab=teb}
C {lab_pin.sym} 2660 200 0 0 {name=l77 sig_type=std_logic lab=teb}
N 2720 200 2740 200 {lab=vss}
C {lab_pin.sym} 2740 200 0 1 {name=l78 sig_type=std_logic lab=vss}
T {min: xd parked} 2730 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -200 0 0 {name=MXU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3080 -230 3080 -250 {lab=vdd}
N 3080 -250 3080 -300 {lab=vdd}
N 3080 -170 3080 -150 {lab=xu}
C {lab_pin.sym} 3080 -150 0 1 {name=l79 sig_type=std_logic lab=xu}
N 3040 -200 3020 -200 {lab=te}
C {lab_pin.sym} 3020 -200 0 0 {name=l80 sig_type=std_logic lab=te}
N 3080 -200 3100 -200 {lab=vdd}
C {lab_pin.sym} 3100 -200 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {min: xu parked} 3090 -310 0 0 0.2 0.2 {}
T {switch drivers} 3260 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -200 0 0 {name=MUA1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3300 -230 3300 -250 {lab=vdd}
N 3300 -250 3300 -300 {lab=vdd}
N 3300 -200 3320 -200 {lab=vdd}
C {lab_pin.sym} 3320 -200 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {min: gup at vdd or vhi} 3310 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 200 0 0 {name=MUA2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3300 230 3300 250 {lab=vhi}
C {lab_pin.sym} 3300 250 0 1 {name=l83 sig_type=std_logic lab=vhi}
N 3300 200 3320 200 {lab=vss}
C {lab_pin.sym} 3320 200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {min} 3310 300 0 0 0.2 0.2 {}
N 3300 -170 3300 170 {lab=gup}
N 3260 -200 3240 -200 {lab=up2}
N 3240 -200 3240 200 {lab=up2}
N 3260 200 3240 200 {lab=up2}
N 3240 0 3220 0 {lab=up2}
C {lab_pin.sym} 3220 0 0 0 {name=l85 sig_type=std_logic lab=up2}
N 3300 0 3340 0 {lab=gup}
C {lab_pin.sym} 3340 0 0 1 {name=l86 sig_type=std_logic lab=gup}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -200 0 0 {name=MUB1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -230 3480 -250 {lab=vdd}
N 3480 -250 3480 -300 {lab=vdd}
N 3480 -200 3500 -200 {lab=vdd}
C {lab_pin.sym} 3500 -200 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {min} 3490 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3460 200 0 0 {name=MUB2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3480 230 3480 250 {lab=vhi}
C {lab_pin.sym} 3480 250 0 1 {name=l88 sig_type=std_logic lab=vhi}
N 3480 200 3500 200 {lab=vss}
C {lab_pin.sym} 3500 200 0 1 {name=l89 sig_type=std_logic lab=vss}
T {min} 3490 300 0 0 0.2 0.2 {}
N 3480 -170 3480 170 {lab=gui}
N 3440 -200 3420 -200 {lab=upb}
N 3420 -200 3420 200 {lab=upb}
N 3440 200 3420 200 {lab=upb}
N 3420 0 3400 0 {lab=upb}
C {lab_pin.sym} 3400 0 0 0 {name=l90 sig_type=std_logic lab=upb}
N 3480 0 3520 0 {lab=gui}
C {lab_pin.sym} 3520 0 0 1 {name=l91 sig_type=std_logic lab=gui}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -200 0 0 {name=MDA1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3660 -230 3660 -250 {lab=vlo}
C {lab_pin.sym} 3660 -250 0 1 {name=l92 sig_type=std_logic lab=vlo}
N 3660 -200 3680 -200 {lab=vdd}
C {lab_pin.sym} 3680 -200 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {min: gdn at vlo or 0} 3670 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 200 0 0 {name=MDA2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3660 230 3660 250 {lab=vss}
N 3660 250 3660 300 {lab=vss}
N 3660 200 3680 200 {lab=vss}
C {lab_pin.sym} 3680 200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {min} 3670 300 0 0 0.2 0.2 {}
N 3660 -170 3660 170 {lab=gdn}
N 3620 -200 3600 -200 {lab=dnb}
N 3600 -200 3600 200 {lab=dnb}
N 3620 200 3600 200 {lab=dnb}
N 3600 0 3580 0 {lab=dnb}
C {lab_pin.sym} 3580 0 0 0 {name=l95 sig_type=std_logic lab=dnb}
N 3660 0 3700 0 {lab=gdn}
C {lab_pin.sym} 3700 0 0 1 {name=l96 sig_type=std_logic lab=gdn}
C {sky130_fd_pr/pfet_01v8.sym} 3820 -200 0 0 {name=MDB1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3840 -230 3840 -250 {lab=vlo}
C {lab_pin.sym} 3840 -250 0 1 {name=l97 sig_type=std_logic lab=vlo}
N 3840 -200 3860 -200 {lab=vdd}
C {lab_pin.sym} 3860 -200 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {min} 3850 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 200 0 0 {name=MDB2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3840 230 3840 250 {lab=vss}
N 3840 250 3840 300 {lab=vss}
N 3840 200 3860 200 {lab=vss}
C {lab_pin.sym} 3860 200 0 1 {name=l99 sig_type=std_logic lab=vss}
T {min} 3850 300 0 0 0.2 0.2 {}
N 3840 -170 3840 170 {lab=gdi}
N 3800 -200 3780 -200 {lab=dn2}
N 3780 -200 3780 200 {lab=dn2}
N 3800 200 3780 200 {lab=dn2}
N 3780 0 3760 0 {lab=dn2}
C {lab_pin.sym} 3760 0 0 0 {name=l100 sig_type=std_logic lab=dn2}
N 3840 0 3880 0 {lab=gdi}
C {lab_pin.sym} 3880 0 0 1 {name=l101 sig_type=std_logic lab=gdi}
T {steering} 4040 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 -200 0 0 {name=MP11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4080 -230 4080 -250 {lab=xu}
C {lab_pin.sym} 4080 -250 0 1 {name=l102 sig_type=std_logic lab=xu}
N 4040 -200 4020 -200 {lab=gup}
C {lab_pin.sym} 4020 -200 0 0 {name=l103 sig_type=std_logic lab=gup}
N 4080 -200 4100 -200 {lab=vdd}
C {lab_pin.sym} 4100 -200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {l 0.5: low hold leakage} 4090 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 200 0 0 {name=MN14 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4080 230 4080 250 {lab=xd}
C {lab_pin.sym} 4080 250 0 1 {name=l105 sig_type=std_logic lab=xd}
N 4040 200 4020 200 {lab=gdn}
C {lab_pin.sym} 4020 200 0 0 {name=l106 sig_type=std_logic lab=gdn}
N 4080 200 4100 200 {lab=vss}
C {lab_pin.sym} 4100 200 0 1 {name=l107 sig_type=std_logic lab=vss}
T {l 0.5: low hold leakage} 4090 300 0 0 0.2 0.2 {}
N 4080 -170 4080 170 {lab=vtune}
N 4080 0 4140 0 {lab=vtune}
C {lab_pin.sym} 4140 0 0 1 {name=l108 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -200 0 0 {name=MP12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4260 -230 4260 -250 {lab=xu}
C {lab_pin.sym} 4260 -250 0 1 {name=l109 sig_type=std_logic lab=xu}
N 4260 -170 4260 -150 {lab=vss}
C {lab_pin.sym} 4260 -150 0 1 {name=l110 sig_type=std_logic lab=vss}
N 4220 -200 4200 -200 {lab=gui}
C {lab_pin.sym} 4200 -200 0 0 {name=l111 sig_type=std_logic lab=gui}
N 4260 -200 4280 -200 {lab=vdd}
C {lab_pin.sym} 4280 -200 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {idle path, as mp11} 4270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 200 0 0 {name=MN15 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4260 170 4260 150 {lab=pu}
C {lab_pin.sym} 4260 150 0 1 {name=l113 sig_type=std_logic lab=pu}
N 4260 230 4260 250 {lab=xd}
C {lab_pin.sym} 4260 250 0 1 {name=l114 sig_type=std_logic lab=xd}
N 4220 200 4200 200 {lab=gdi}
C {lab_pin.sym} 4200 200 0 0 {name=l115 sig_type=std_logic lab=gdi}
N 4260 200 4280 200 {lab=vss}
C {lab_pin.sym} 4280 200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {idle path into the mirror} 4270 300 0 0 0.2 0.2 {}
N -40 -300 4280 -300 {lab=vdd}
C {lab_pin.sym} -40 -300 0 0 {name=l117 sig_type=std_logic lab=vdd}
N -40 300 4280 300 {lab=vss}
C {lab_pin.sym} -40 300 0 0 {name=l118 sig_type=std_logic lab=vss}
