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
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 1 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 1 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M7 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 250 0 0 {name=M8 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 250 0 0 {name=M9 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M10 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -200 0 0 {name=M11 W=0.55 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 100 0 1 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 230 0 0 {name=M14 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -120 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 40 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -200 0 0 {name=M17 W=0.55 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -40 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 100 0 1 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 230 0 0 {name=M20 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -120 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 40 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 2 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -150 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 150 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 150 2 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -200 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -80 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 100 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 100 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -30 0 0 {name=C1 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -30 0 0 {name=C2 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
N 20 -60 40 -60 {lab=vdd}
N 20 60 40 60 {lab=vss}
N 20 -90 20 -360 {lab=vdd}
N 20 90 20 360 {lab=vss}
N -20 -60 -60 -60 {lab=in}
N -60 -60 -60 60 {lab=in}
N -60 60 -20 60 {lab=in}
N -60 0 -140 0 {lab=in}
N 20 -30 20 30 {lab=inb}
N 20 0 120 0 {lab=inb}
N 420 -200 400 -200 {lab=vdd}
N 420 100 400 100 {lab=vss}
N 420 -230 420 -360 {lab=vdd}
N 420 -170 420 70 {lab=ra}
N 460 -200 500 -200 {lab=in}
N 500 -200 500 100 {lab=in}
N 500 100 460 100 {lab=in}
N 500 -50 540 -50 {lab=in}
N 300 -60 420 -60 {lab=ra}
N 300 0 300 360 {lab=vss}
N 420 130 420 170 {lab=sn}
N 420 170 1320 170 {lab=sn}
N 1320 -200 1340 -200 {lab=vdd}
N 1320 100 1340 100 {lab=vss}
N 1320 -230 1320 -360 {lab=vdd}
N 1320 -170 1320 70 {lab=rb}
N 1280 -200 1240 -200 {lab=inb}
N 1240 -200 1240 100 {lab=inb}
N 1240 100 1280 100 {lab=inb}
N 1240 -50 1200 -50 {lab=inb}
N 1320 130 1320 170 {lab=sn}
N 1320 -60 1420 -60 {lab=rb}
N 1420 0 1420 360 {lab=vss}
N 620 250 640 250 {lab=vss}
N 780 250 800 250 {lab=vss}
N 940 250 960 250 {lab=vss}
N 1120 250 1140 250 {lab=vss}
N 620 220 620 170 {lab=sn}
N 620 280 620 360 {lab=vss}
N 780 220 780 170 {lab=sn}
N 780 280 780 360 {lab=vss}
N 940 220 940 170 {lab=sn}
N 940 280 940 360 {lab=vss}
N 1120 220 1120 170 {lab=sn}
N 1120 280 1120 360 {lab=vss}
N 580 250 580 320 {lab=ntrim}
N 740 250 740 320 {lab=ntrim}
N 900 250 900 320 {lab=ntrim}
N 540 320 900 320 {lab=ntrim}
N 1080 250 1040 250 {lab=vtune}
N 1620 -40 1640 -40 {lab=vss}
N 1580 -40 1540 -40 {lab=inb}
N 1620 -70 1620 -100 {lab=da}
N 1620 -100 1760 -100 {lab=da}
N 1620 -10 1620 360 {lab=vss}
N 1760 -200 1780 -200 {lab=vdd}
N 1760 -230 1760 -360 {lab=vdd}
N 1720 -200 1680 -200 {lab=ra}
N 1760 100 1740 100 {lab=vss}
N 1760 -170 1760 70 {lab=da}
N 1760 230 1780 230 {lab=vss}
N 1760 130 1760 200 {lab=ka}
N 1760 260 1760 360 {lab=vss}
N 1720 230 1680 230 {lab=ntrim}
N 1960 -120 1980 -120 {lab=vdd}
N 1960 40 1980 40 {lab=vss}
N 1960 -150 1960 -360 {lab=vdd}
N 1960 70 1960 360 {lab=vss}
N 1920 -120 1880 -120 {lab=da}
N 1880 -120 1880 40 {lab=da}
N 1880 40 1920 40 {lab=da}
N 1760 -40 1880 -40 {lab=da}
N 1960 -90 1960 10 {lab=dab}
N 1960 -40 2040 -40 {lab=dab}
N 2040 -40 2040 160 {lab=dab}
N 2040 160 1820 160 {lab=dab}
N 1820 160 1820 100 {lab=dab}
N 1820 100 1800 100 {lab=dab}
N 2320 -40 2340 -40 {lab=vss}
N 2280 -40 2240 -40 {lab=in}
N 2320 -70 2320 -100 {lab=db}
N 2320 -100 2460 -100 {lab=db}
N 2320 -10 2320 360 {lab=vss}
N 2460 -200 2480 -200 {lab=vdd}
N 2460 -230 2460 -360 {lab=vdd}
N 2420 -200 2380 -200 {lab=rb}
N 2460 100 2440 100 {lab=vss}
N 2460 -170 2460 70 {lab=db}
N 2460 230 2480 230 {lab=vss}
N 2460 130 2460 200 {lab=kb}
N 2460 260 2460 360 {lab=vss}
N 2420 230 2380 230 {lab=ntrim}
N 2660 -120 2680 -120 {lab=vdd}
N 2660 40 2680 40 {lab=vss}
N 2660 -150 2660 -360 {lab=vdd}
N 2660 70 2660 360 {lab=vss}
N 2620 -120 2580 -120 {lab=db}
N 2580 -120 2580 40 {lab=db}
N 2580 40 2620 40 {lab=db}
N 2460 -40 2580 -40 {lab=db}
N 2660 -90 2660 10 {lab=dbb}
N 2660 -40 2740 -40 {lab=dbb}
N 2740 -40 2740 160 {lab=dbb}
N 2740 160 2520 160 {lab=dbb}
N 2520 160 2520 100 {lab=dbb}
N 2520 100 2500 100 {lab=dbb}
N 3080 -150 3100 -150 {lab=vdd}
N 3180 -150 3160 -150 {lab=vss}
N 3080 -180 3180 -180 {lab=dab}
N 3130 -180 3130 -230 {lab=dab}
N 3040 -150 3020 -150 {lab=inb}
N 3220 -150 3260 -150 {lab=in}
N 3080 150 3100 150 {lab=vss}
N 3180 150 3160 150 {lab=vdd}
N 3080 180 3180 180 {lab=db}
N 3130 180 3130 230 {lab=db}
N 3040 150 3020 150 {lab=inb}
N 3220 150 3260 150 {lab=in}
N 3080 -120 3180 -120 {lab=m}
N 3080 120 3180 120 {lab=m}
N 3130 -120 3130 120 {lab=m}
N 3460 -200 3480 -200 {lab=vdd}
N 3460 -80 3480 -80 {lab=vdd}
N 3460 100 3480 100 {lab=vss}
N 3640 100 3660 100 {lab=vss}
N 3460 -230 3460 -360 {lab=vdd}
N 3460 -170 3460 -110 {lab=x1}
N 3460 -50 3460 70 {lab=q}
N 3460 130 3460 360 {lab=vss}
N 3640 130 3640 360 {lab=vss}
N 3420 -80 3380 -80 {lab=m}
N 3380 -80 3380 100 {lab=m}
N 3380 100 3420 100 {lab=m}
N 3130 0 3380 0 {lab=m}
N 3460 20 3720 20 {lab=q}
N 3640 70 3640 20 {lab=q}
N 3420 -200 3380 -200 {lab=rst}
N 3600 100 3560 100 {lab=rst}
N -140 -360 3460 -360 {lab=vdd}
N -140 360 3640 360 {lab=vss}
C {lab_pin.sym} 40 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=inb}
C {lab_pin.sym} 400 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 -120 0 0 {name=l7 sig_type=std_logic lab=ra}
C {lab_pin.sym} 540 -50 0 1 {name=l8 sig_type=std_logic lab=in}
C {lab_wire.sym} 560 170 0 0 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1340 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1320 -120 0 0 {name=l12 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1200 -50 0 0 {name=l13 sig_type=std_logic lab=inb}
C {lab_pin.sym} 640 250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 250 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 250 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l18 sig_type=std_logic lab=ntrim}
C {lab_pin.sym} 1040 250 0 0 {name=l19 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1640 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -40 0 0 {name=l21 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1780 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l23 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1740 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1760 -140 0 0 {name=l25 sig_type=std_logic lab=da}
C {lab_pin.sym} 1780 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1760 165 0 0 {name=l27 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1680 230 0 0 {name=l28 sig_type=std_logic lab=ntrim}
C {lab_pin.sym} 1980 -120 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 40 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2040 60 0 0 {name=l31 sig_type=std_logic lab=dab}
C {lab_pin.sym} 2340 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 -40 0 0 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 2480 -200 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l35 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2440 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2460 -140 0 0 {name=l37 sig_type=std_logic lab=db}
C {lab_pin.sym} 2480 230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2460 165 0 0 {name=l39 sig_type=std_logic lab=kb}
C {lab_pin.sym} 2380 230 0 0 {name=l40 sig_type=std_logic lab=ntrim}
C {lab_pin.sym} 2680 -120 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 40 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2740 60 0 0 {name=l43 sig_type=std_logic lab=dbb}
C {lab_pin.sym} 3100 -150 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3160 -150 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3130 -230 0 1 {name=l46 sig_type=std_logic lab=dab}
C {lab_pin.sym} 3020 -150 0 0 {name=l47 sig_type=std_logic lab=inb}
C {lab_pin.sym} 3260 -150 0 1 {name=l48 sig_type=std_logic lab=in}
C {lab_pin.sym} 3100 150 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 150 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3130 230 0 1 {name=l51 sig_type=std_logic lab=db}
C {lab_pin.sym} 3020 150 0 0 {name=l52 sig_type=std_logic lab=inb}
C {lab_pin.sym} 3260 150 0 1 {name=l53 sig_type=std_logic lab=in}
C {lab_pin.sym} 3480 -200 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 -80 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 100 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3460 -140 0 0 {name=l58 sig_type=std_logic lab=x1}
C {lab_wire.sym} 3180 0 0 0 {name=l59 sig_type=std_logic lab=m}
C {lab_pin.sym} 3720 20 0 1 {name=l60 sig_type=std_logic lab=q}
C {lab_pin.sym} 3380 -200 0 0 {name=l61 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3560 100 0 0 {name=l62 sig_type=std_logic lab=rst}
C {lab_pin.sym} -140 -360 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 360 0 0 {name=l64 sig_type=std_logic lab=vss}
T {input inverter, minimum size} 30 -90 0 0 0.2 0.2 {}
T {input inverter, minimum size} 30 90 0 0 0.2 0.2 {}
T {input inverter} -140 -440 0 0 0.3 0.3 {}
T {min size: precharge} 270 -250 0 0 0.2 0.2 {}
T {min size: small sink node} 240 130 0 0 0.2 0.2 {}
T {sets the delay} 310 -30 0 0 0.2 0.2 {}
T {min size: precharge} 1340 -250 0 0 0.2 0.2 {}
T {min size: small sink node} 1340 130 0 0 0.2 0.2 {}
T {sets the delay} 1440 -90 0 0 0.2 0.2 {}
T {unit: fixed current} 630 210 0 0 0.2 0.2 {}
T {unit: fixed current} 790 210 0 0 0.2 0.2 {}
T {unit: fixed current} 950 210 0 0 0.2 0.2 {}
T {unit on vtune: matches the cp replica} 1130 280 0 0 0.2 0.2 {}
T {two ramps, one shared sink} 300 -440 0 0 0.3 0.3 {}
T {min size: clears while idle} 1450 -10 0 0 0.2 0.2 {}
T {long l: fires about 1 v below vdd} 1780 -250 0 0 0.2 0.2 {}
T {min size: keeper} 1650 60 0 0 0.2 0.2 {}
T {unit: limits keeper current} 1780 260 0 0 0.2 0.2 {}
T {inverter, minimum size} 1970 -160 0 0 0.2 0.2 {}
T {inverter, minimum size} 1970 64 0 0 0.2 0.2 {}
T {detector a} 1540 -440 0 0 0.3 0.3 {}
T {min size: clears while idle} 2150 -10 0 0 0.2 0.2 {}
T {shorter l: db also drives the mux} 2480 -250 0 0 0.2 0.2 {}
T {min size: keeper} 2350 60 0 0 0.2 0.2 {}
T {unit: limits keeper current} 2480 260 0 0 0.2 0.2 {}
T {keeper inverter, minimum size} 2670 -160 0 0 0.2 0.2 {}
T {keeper inverter, minimum size} 2670 64 0 0 0.2 0.2 {}
T {detector b} 2240 -440 0 0 0.3 0.3 {}
T {min size: mux} 2920 -220 0 0 0.2 0.2 {}
T {min size: mux} 3180 -220 0 0 0.2 0.2 {}
T {min size: mux} 2920 210 0 0 0.2 0.2 {}
T {min size: mux} 3180 210 0 0 0.2 0.2 {}
T {selector} 3020 -440 0 0 0.3 0.3 {}
T {twice min: drives the line} 3470 -240 0 0 0.2 0.2 {}
T {twice min: drives the line} 3470 -60 0 0 0.2 0.2 {}
T {nor pull-down, minimum size} 3470 120 0 0 0.2 0.2 {}
T {reset pull-down, minimum size} 3650 120 0 0 0.2 0.2 {}
T {output nor with reset} 3380 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 250 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1280 220 1280 170 {lab=sn}
N 1280 280 1280 360 {lab=vss}
N 1280 250 1300 250 {lab=vss}
N 1240 250 1200 250 {lab=rst}
C {lab_pin.sym} 1300 250 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 250 0 0 {name=l91 sig_type=std_logic lab=rst}
T {min size: empties the ramps in rst} 1290 310 0 0 0.2 0.2 {}
