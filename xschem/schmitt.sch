v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -420 0 0 0 {name=p1 lab=din}
C {ipin.sym} -420 40 0 0 {name=p2 lab=rst}
C {opin.sym} -420 80 0 0 {name=p3 lab=di}
C {iopin.sym} -420 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -420 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -130 0 0 {name=MP2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -160 0 0 {name=MP3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -130 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=MN3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP5 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 10 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -240 40 -240 {lab=vdd}
N 20 -130 40 -130 {lab=vdd}
N 20 40 40 40 {lab=vss}
N 20 140 40 140 {lab=vss}
N 20 240 40 240 {lab=vss}
N 20 -320 20 -270 {lab=vdd}
N 20 -210 20 -160 {lab=a}
N 20 -100 20 10 {lab=x}
N 20 70 20 110 {lab=b}
N 20 170 20 210 {lab=c}
N 20 270 20 320 {lab=vss}
N -60 -240 -60 140 {lab=din}
N -60 -240 -20 -240 {lab=din}
N -60 -130 -20 -130 {lab=din}
N -60 40 -20 40 {lab=din}
N -60 140 -20 140 {lab=din}
N -60 -45 -140 -45 {lab=din}
N -20 240 -140 240 {lab=run}
N 20 -45 880 -45 {lab=x}
N 260 -160 280 -160 {lab=vdd}
N 20 -190 260 -190 {lab=a}
N 260 -130 260 320 {lab=vss}
N 220 -45 220 -160 {lab=x}
N 480 60 500 60 {lab=vss}
N 20 90 480 90 {lab=b}
N 480 30 480 -320 {lab=vdd}
N 440 -45 440 60 {lab=x}
N 700 -130 720 -130 {lab=vdd}
N 700 -160 700 -320 {lab=vdd}
N 700 -100 700 -45 {lab=x}
N 660 -130 620 -130 {lab=run}
N 920 -100 940 -100 {lab=vdd}
N 920 10 940 10 {lab=vss}
N 920 -130 920 -320 {lab=vdd}
N 920 40 920 320 {lab=vss}
N 880 -100 880 10 {lab=x}
N 920 -70 920 -20 {lab=di}
N 920 -45 1000 -45 {lab=di}
N -140 -320 920 -320 {lab=vdd}
N -140 320 920 320 {lab=vss}
C {lab_pin.sym} 40 -240 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 40 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 240 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -190 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_wire.sym} 20 90 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_wire.sym} 20 190 0 0 {name=l8 sig_type=std_logic lab=c}
C {lab_pin.sym} -140 -45 0 0 {name=l9 sig_type=std_logic lab=din}
C {lab_pin.sym} -140 240 0 0 {name=l10 sig_type=std_logic lab=run}
C {lab_wire.sym} 60 -45 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -130 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -130 0 0 {name=l15 sig_type=std_logic lab=run}
C {lab_pin.sym} 940 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 10 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -45 0 1 {name=l18 sig_type=std_logic lab=di}
C {lab_pin.sym} -140 -320 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wide p: centres low threshold} -264 -232 0 0 0.2 0.2 {}
T {wide p: centres low threshold} -264 -122 0 0 0.2 0.2 {}
T {long l: limits crowbar} -222 48 0 0 0.2 0.2 {}
T {long l: limits crowbar} -222 148 0 0 0.2 0.2 {}
T {wide: off cuts all paths} -234 248 0 0 0.2 0.2 {}
T {weak feedback: centres low threshold} 270 -152 0 0 0.2 0.2 {}
T {weak feedback: centres high threshold} 490 68 0 0 0.2 0.2 {}
T {min size: holds x high off} 710 -122 0 0 0.2 0.2 {}
T {2x: drives line and pd} 930 -92 0 0 0.2 0.2 {}
T {2x: drives line and pd} 930 18 0 0 0.2 0.2 {}
T {schmitt trigger with enable} -140 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 150 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -280 120 -280 100 {lab=vdd}
N -280 150 -260 150 {lab=vdd}
N -280 180 -280 220 {lab=run}
N -280 250 -260 250 {lab=vss}
N -280 280 -280 300 {lab=vss}
N -320 150 -320 250 {lab=rst}
N -320 200 -360 200 {lab=rst}
N -280 200 -220 200 {lab=run}
C {lab_pin.sym} -280 100 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 150 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 200 0 0 {name=l25 sig_type=std_logic lab=rst}
C {lab_pin.sym} -220 200 0 1 {name=l26 sig_type=std_logic lab=run}
T {min size: run from rst} -250 160 0 0 0.2 0.2 {}
T {min size: run from rst} -250 260 0 0 0.2 0.2 {}
