v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=vdd}
N 20 -170 20 -150 {lab=upb}
N -20 -200 -40 -200 {lab=up}
N 20 -200 40 -200 {lab=vdd}
N 20 170 20 150 {lab=upb}
N 20 230 20 250 {lab=vss}
N -20 200 -50 200 {lab=up}
N 20 200 40 200 {lab=vss}
N 160 -230 160 -250 {lab=vdd}
N 160 -170 160 -150 {lab=up2}
N 120 -200 100 -200 {lab=upb}
N 160 -200 180 -200 {lab=vdd}
N 160 170 160 150 {lab=up2}
N 160 230 160 250 {lab=vss}
N 120 200 90 200 {lab=upb}
N 160 200 180 200 {lab=vss}
N 300 -230 300 -250 {lab=vdd}
N 300 -170 300 -150 {lab=dnb}
N 260 -200 240 -200 {lab=dn}
N 300 -200 320 -200 {lab=vdd}
N 300 170 300 150 {lab=dnb}
N 300 230 300 250 {lab=vss}
N 260 200 230 200 {lab=dn}
N 300 200 320 200 {lab=vss}
N 440 -230 440 -250 {lab=vdd}
N 440 -170 440 -150 {lab=dn2}
N 400 -200 380 -200 {lab=dnb}
N 440 -200 460 -200 {lab=vdd}
N 440 170 440 150 {lab=dn2}
N 440 230 440 250 {lab=vss}
N 400 200 370 200 {lab=dnb}
N 440 200 460 200 {lab=vss}
N 580 -230 580 -250 {lab=vdd}
N 580 -170 580 -150 {lab=teb}
N 540 -200 520 -200 {lab=te}
N 580 -200 600 -200 {lab=vdd}
N 580 170 580 150 {lab=teb}
N 580 230 580 250 {lab=vss}
N 540 200 510 200 {lab=te}
N 580 200 600 200 {lab=vss}
N 820 -230 820 -250 {lab=vdd}
N 820 -170 820 -150 {lab=pg}
N 780 -200 760 -200 {lab=te}
N 820 -200 840 -200 {lab=vdd}
N 820 170 820 150 {lab=pg}
N 820 230 820 250 {lab=zf}
N 780 200 750 200 {lab=te}
N 820 200 840 200 {lab=vss}
N 960 170 960 150 {lab=zf}
N 960 230 960 250 {lab=vss}
N 920 200 890 200 {lab=nbias}
N 960 200 980 200 {lab=vss}
N 1100 170 1100 150 {lab=zf}
N 1100 230 1100 250 {lab=vss}
N 1060 200 1030 200 {lab=teb}
N 1100 200 1120 200 {lab=vss}
N 1100 -230 1100 -250 {lab=vdd}
N 1100 -170 1100 -150 {lab=pg}
N 1060 -200 1040 -200 {lab=pg}
N 1100 -200 1120 -200 {lab=vdd}
N 1240 -230 1240 -250 {lab=vdd}
N 1240 -170 1240 -150 {lab=ng}
N 1200 -200 1180 -200 {lab=pg}
N 1240 -200 1260 -200 {lab=vdd}
N 1240 170 1240 150 {lab=ng}
N 1240 230 1240 250 {lab=vss}
N 1200 200 1170 200 {lab=ng}
N 1240 200 1260 200 {lab=vss}
N 1380 170 1380 150 {lab=ng}
N 1380 230 1380 250 {lab=vss}
N 1340 200 1310 200 {lab=teb}
N 1380 200 1400 200 {lab=vss}
N 1620 170 1620 150 {lab=vdd}
N 1620 230 1620 250 {lab=f}
N 1580 200 1550 200 {lab=vtune}
N 1620 200 1640 200 {lab=vss}
N 1760 170 1760 150 {lab=f}
N 1760 230 1760 250 {lab=vss}
N 1720 200 1690 200 {lab=ng}
N 1760 200 1780 200 {lab=vss}
N 1760 -230 1760 -250 {lab=vdd}
N 1760 -170 1760 -150 {lab=f}
N 1720 -200 1700 -200 {lab=te}
N 1760 -200 1780 -200 {lab=vdd}
N 2000 -230 2000 -250 {lab=vdd}
N 2000 -170 2000 -150 {lab=yu}
N 1960 -200 1940 -200 {lab=pg}
N 2000 -200 2020 -200 {lab=vdd}
N 2140 -230 2140 -250 {lab=yu}
N 2140 -170 2140 -150 {lab=vtune}
N 2100 -200 2080 -200 {lab=upb}
N 2140 -200 2160 -200 {lab=vdd}
N 2280 -230 2280 -250 {lab=yu}
N 2280 -170 2280 -150 {lab=f}
N 2240 -200 2220 -200 {lab=up2}
N 2280 -200 2300 -200 {lab=vdd}
N 2520 170 2520 150 {lab=yd}
N 2520 230 2520 250 {lab=vss}
N 2480 200 2450 200 {lab=ng}
N 2520 200 2540 200 {lab=vss}
N 2660 170 2660 150 {lab=vtune}
N 2660 230 2660 250 {lab=yd}
N 2620 200 2590 200 {lab=dn2}
N 2660 200 2680 200 {lab=vss}
N 2800 170 2800 150 {lab=f}
N 2800 230 2800 250 {lab=yd}
N 2760 200 2730 200 {lab=dnb}
N 2800 200 2820 200 {lab=vss}
N 20 -250 20 -300 {lab=vdd}
N 160 -250 160 -300 {lab=vdd}
N 300 -250 300 -300 {lab=vdd}
N 440 -250 440 -300 {lab=vdd}
N 580 -250 580 -300 {lab=vdd}
N 20 -300 160 -300 {lab=vdd}
N 160 -300 300 -300 {lab=vdd}
N 300 -300 440 -300 {lab=vdd}
N 440 -300 580 -300 {lab=vdd}
N 20 -150 20 -130 {lab=upb}
N 20 150 20 -130 {lab=upb}
N 100 -200 100 -130 {lab=upb}
N 90 200 90 -130 {lab=upb}
N 20 -130 90 -130 {lab=upb}
N 90 -130 100 -130 {lab=upb}
N -40 -200 -40 -130 {lab=up}
N -50 200 -50 -130 {lab=up}
N -50 -130 -40 -130 {lab=up}
N 20 250 20 300 {lab=vss}
N 160 250 160 300 {lab=vss}
N 300 250 300 300 {lab=vss}
N 440 250 440 300 {lab=vss}
N 580 250 580 300 {lab=vss}
N 20 300 160 300 {lab=vss}
N 160 300 300 300 {lab=vss}
N 300 300 440 300 {lab=vss}
N 440 300 580 300 {lab=vss}
N 160 -150 160 -130 {lab=up2}
N 160 150 160 -130 {lab=up2}
N 300 -150 300 -130 {lab=dnb}
N 300 150 300 -130 {lab=dnb}
N 380 -200 380 -130 {lab=dnb}
N 370 200 370 -130 {lab=dnb}
N 300 -130 370 -130 {lab=dnb}
N 370 -130 380 -130 {lab=dnb}
N 240 -200 240 -130 {lab=dn}
N 230 200 230 -130 {lab=dn}
N 230 -130 240 -130 {lab=dn}
N 440 -150 440 -130 {lab=dn2}
N 440 150 440 -130 {lab=dn2}
N 580 -150 580 -130 {lab=teb}
N 580 150 580 -130 {lab=teb}
N 520 -200 520 -130 {lab=te}
N 510 200 510 -130 {lab=te}
N 510 -130 520 -130 {lab=te}
N 820 -250 820 -300 {lab=vdd}
N 1100 -250 1100 -300 {lab=vdd}
N 1240 -250 1240 -300 {lab=vdd}
N 820 -300 1100 -300 {lab=vdd}
N 1100 -300 1240 -300 {lab=vdd}
N 820 -150 820 -130 {lab=pg}
N 820 150 820 -130 {lab=pg}
N 1100 -150 1100 -130 {lab=pg}
N 1040 -200 1040 -130 {lab=pg}
N 1180 -200 1180 -130 {lab=pg}
N 820 -130 1040 -130 {lab=pg}
N 1040 -130 1100 -130 {lab=pg}
N 1100 -130 1180 -130 {lab=pg}
N 760 -200 760 -130 {lab=te}
N 750 200 750 -130 {lab=te}
N 750 -130 760 -130 {lab=te}
N 820 250 820 270 {lab=zf}
N 820 270 860 270 {lab=zf}
N 860 270 860 -120 {lab=zf}
N 960 150 960 -120 {lab=zf}
N 1100 150 1100 -120 {lab=zf}
N 860 -120 960 -120 {lab=zf}
N 960 -120 1100 -120 {lab=zf}
N 960 250 960 300 {lab=vss}
N 1100 250 1100 300 {lab=vss}
N 1240 250 1240 300 {lab=vss}
N 1380 250 1380 300 {lab=vss}
N 960 300 1100 300 {lab=vss}
N 1100 300 1240 300 {lab=vss}
N 1240 300 1380 300 {lab=vss}
N 890 200 890 -110 {lab=nbias}
N 1030 200 1030 -110 {lab=teb}
N 1310 200 1310 -110 {lab=teb}
N 1030 -110 1310 -110 {lab=teb}
N 1240 -150 1240 -120 {lab=ng}
N 1240 150 1240 -120 {lab=ng}
N 1170 200 1170 -120 {lab=ng}
N 1380 150 1380 -120 {lab=ng}
N 1170 -120 1240 -120 {lab=ng}
N 1240 -120 1380 -120 {lab=ng}
N 1760 -250 1760 -300 {lab=vdd}
N 1620 250 1620 270 {lab=f}
N 1620 270 1660 270 {lab=f}
N 1660 270 1660 -130 {lab=f}
N 1760 150 1760 -130 {lab=f}
N 1760 -150 1760 -130 {lab=f}
N 1660 -130 1760 -130 {lab=f}
N 1550 200 1550 -130 {lab=vtune}
N 1760 250 1760 300 {lab=vss}
N 1690 200 1690 -120 {lab=ng}
N 1700 -200 1700 -110 {lab=te}
N 2000 -250 2000 -300 {lab=vdd}
N 2000 -150 2000 -130 {lab=yu}
N 2140 -250 2140 -270 {lab=yu}
N 2140 -270 2170 -270 {lab=yu}
N 2170 -270 2170 -130 {lab=yu}
N 2280 -250 2280 -270 {lab=yu}
N 2280 -270 2310 -270 {lab=yu}
N 2310 -270 2310 -130 {lab=yu}
N 2000 -130 2170 -130 {lab=yu}
N 2170 -130 2310 -130 {lab=yu}
N 1940 -200 1940 -130 {lab=pg}
N 2140 -150 2140 -120 {lab=vtune}
N 2080 -200 2080 -120 {lab=upb}
N 2280 -150 2280 -120 {lab=f}
N 2220 -200 2220 -120 {lab=up2}
N 2520 150 2520 -130 {lab=yd}
N 2660 250 2660 270 {lab=yd}
N 2660 270 2700 270 {lab=yd}
N 2700 270 2700 -130 {lab=yd}
N 2800 250 2800 270 {lab=yd}
N 2800 270 2840 270 {lab=yd}
N 2840 270 2840 -130 {lab=yd}
N 2520 -130 2700 -130 {lab=yd}
N 2700 -130 2840 -130 {lab=yd}
N 2520 250 2520 300 {lab=vss}
N 2450 200 2450 -130 {lab=ng}
N 2660 150 2660 -120 {lab=vtune}
N 2590 200 2590 -120 {lab=dn2}
N 2800 150 2800 -120 {lab=f}
N 2730 200 2730 -120 {lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {l 0.5: low leakage when hot} -40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {l 0.5: low leakage when hot} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -200 0 0 {name=MP21 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sharp edge: no overlap of paths} 100 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=MN21 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sharp edge: no overlap of paths} 100 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 0 {name=MP16 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {l 0.5: low leakage when hot} 240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=MN16 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {l 0.5: low leakage when hot} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -200 0 0 {name=MP20 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sharp edge: no overlap of paths} 380 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN20 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sharp edge: no overlap of paths} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=MP2 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long l: slow te edge} 520 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long l: slow te edge} 520 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias off} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long l: low leakage with te low} 760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=MN5 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {units} 900 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MN22 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds zf with te low} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MP6 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet diode} 1040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -200 0 0 {name=MP7 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feeds the nfet diode} 1180 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 200 0 0 {name=MN8 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet diode} 1180 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=MN9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias off} 1320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN17 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower: idle level near vtune} 1560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 200 0 0 {name=MN18 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower bias} 1700 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -200 0 0 {name=MP19 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds f with te low} 1700 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -200 0 0 {name=MP10 W=0.5 L=0.88 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {l 0.88: up equals down} 1940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -200 0 0 {name=MP11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {l 0.5: low hold leakage} 2080 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -200 0 0 {name=MP12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {idle path} 2220 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MN13 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {down sink} 2460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 200 0 0 {name=MN14 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {l 0.5: low hold leakage} 2600 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 200 0 0 {name=MN15 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {idle path} 2740 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -200 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -200 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 200 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -200 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -200 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 200 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 -200 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 200 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l29 sig_type=std_logic lab=upb}
C {lab_pin.sym} -50 -130 0 0 {name=l30 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -130 0 0 {name=l32 sig_type=std_logic lab=up2}
C {lab_pin.sym} 300 -130 0 0 {name=l33 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 230 -130 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 -130 0 0 {name=l35 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 580 -130 0 0 {name=l36 sig_type=std_logic lab=teb}
C {lab_pin.sym} 510 -130 0 0 {name=l37 sig_type=std_logic lab=te}
C {lab_pin.sym} 820 -300 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -130 0 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 750 -130 0 0 {name=l40 sig_type=std_logic lab=te}
C {lab_pin.sym} 960 300 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 890 -110 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1030 -110 0 0 {name=l43 sig_type=std_logic lab=teb}
C {lab_pin.sym} 1170 -120 0 0 {name=l44 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 150 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -300 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -130 0 0 {name=l47 sig_type=std_logic lab=f}
C {lab_pin.sym} 1550 -130 0 0 {name=l48 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1760 300 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1690 -120 0 0 {name=l50 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1700 -110 0 0 {name=l51 sig_type=std_logic lab=te}
C {lab_pin.sym} 2000 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -130 0 0 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2140 -120 0 0 {name=l54 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2080 -120 0 0 {name=l55 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2280 -120 0 0 {name=l56 sig_type=std_logic lab=f}
C {lab_pin.sym} 2220 -120 0 0 {name=l57 sig_type=std_logic lab=up2}
C {lab_pin.sym} 2520 300 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2450 -130 0 0 {name=l59 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2660 -120 0 0 {name=l60 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2590 -120 0 0 {name=l61 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 2800 -120 0 0 {name=l62 sig_type=std_logic lab=f}
C {lab_pin.sym} 2730 -120 0 0 {name=l63 sig_type=std_logic lab=dnb}
C {ipin.sym} -260 -200 0 0 {name=p1 lab=up}
C {ipin.sym} -260 -160 0 0 {name=p2 lab=dn}
C {ipin.sym} -260 -120 0 0 {name=p3 lab=te}
C {ipin.sym} -260 -80 0 0 {name=p4 lab=nbias}
C {iopin.sym} -260 -40 0 0 {name=p5 lab=vtune}
C {iopin.sym} -260 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -260 40 0 0 {name=p7 lab=vss}
T {inputs} -40 -460 0 0 0.4 0.4 {}
T {bias while te is high} 760 -460 0 0 0.4 0.4 {}
T {idle level} 1560 -460 0 0 0.4 0.4 {}
T {up} 1940 -460 0 0 0.4 0.4 {}
T {down} 2460 -460 0 0 0.4 0.4 {}
