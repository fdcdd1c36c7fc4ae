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
C {iopin.sym} -400 300 0 0 {name=p7 lab=ntimer}
C {iopin.sym} -400 360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 420 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 1 {name=M1 W=33.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M2 W=33.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 1 {name=M3 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M4 W=4.0 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R1 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 80 0 0 {name=R2 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 160 0 0 {name=R3 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 240 0 0 {name=R4 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=R5 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 80 0 0 {name=R6 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 160 0 0 {name=R7 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 240 0 0 {name=R8 W=0.35 L=455 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -100 40 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -100 -120 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 170 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -300 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -160 0 0 {name=M11 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -40 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -170 0 0 {name=M14 W=20.0 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -400 0 0 {name=M15 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -170 0 0 {name=M16 W=2 L=2.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -400 0 0 {name=M17 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -170 0 0 {name=M18 W=2 L=1.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -400 0 0 {name=M19 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -170 0 0 {name=M20 W=3.181 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -400 0 0 {name=M21 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -170 0 0 {name=M22 W=13.664 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=M23 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -290 0 0 {name=M24 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -170 0 0 {name=M25 W=2 L=1.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -400 0 0 {name=M26 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -290 0 0 {name=M27 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -170 0 0 {name=M28 W=2 L=1.57 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -400 0 0 {name=M29 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -290 0 0 {name=M30 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -170 0 0 {name=M31 W=2 L=3.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -400 0 0 {name=M32 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -290 0 0 {name=M33 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -170 0 0 {name=M34 W=2 L=2.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -400 0 0 {name=M35 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -290 0 0 {name=M36 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -170 0 0 {name=M37 W=2 L=4.22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 170 0 0 {name=M38 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -170 0 0 {name=M39 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 40 0 0 {name=M41 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -300 0 0 {name=M42 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -180 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -300 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 0 0 0 {name=M45 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -160 0 0 {name=M46 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -80 -120 -60 -120 {lab=vdd}
N -80 40 -60 40 {lab=vss}
N -80 -150 -80 -480 {lab=vdd}
N -80 70 -80 480 {lab=vss}
N -120 -120 -160 -120 {lab=en_i}
N -160 -120 -160 40 {lab=en_i}
N -160 40 -120 40 {lab=en_i}
N -160 -40 -240 -40 {lab=en_i}
N -80 -90 -80 10 {lab=en_b}
N -80 -40 -10 -40 {lab=en_b}
N 220 -300 200 -300 {lab=vdd}
N 420 -300 440 -300 {lab=vdd}
N 220 -100 200 -100 {lab=vss}
N 420 -100 440 -100 {lab=vss}
N 220 -330 220 -480 {lab=vdd}
N 420 -330 420 -480 {lab=vdd}
N 220 -70 220 480 {lab=vss}
N 260 -300 380 -300 {lab=pg}
N 220 -270 220 -130 {lab=nbias}
N 420 -270 420 -130 {lab=pg}
N 320 -300 320 -240 {lab=pg}
N 320 -240 420 -240 {lab=pg}
N 420 -240 640 -240 {lab=pg}
N 260 -100 380 -100 {lab=nbias}
N 300 -100 300 -160 {lab=nbias}
N 300 -160 220 -160 {lab=nbias}
N 220 -160 60 -160 {lab=nbias}
N 420 -70 420 -30 {lab=nr}
N 420 30 420 50 {lab=r1}
N 420 110 420 130 {lab=r2}
N 420 190 420 210 {lab=r3}
N 420 270 420 300 {lab=r4}
N 420 300 490 300 {lab=r4}
N 490 300 490 -60 {lab=r4}
N 490 -60 560 -60 {lab=r4}
N 560 -60 560 -30 {lab=r4}
N 560 30 560 50 {lab=r5}
N 560 110 560 130 {lab=r6}
N 560 190 560 210 {lab=r7}
N 560 270 560 480 {lab=vss}
N 640 -300 660 -300 {lab=vdd}
N 640 -330 640 -480 {lab=vdd}
N 640 -270 640 -240 {lab=pg}
N 600 -300 570 -300 {lab=en_i}
N 60 -100 80 -100 {lab=vss}
N 60 -130 60 -160 {lab=nbias}
N 60 -70 60 480 {lab=vss}
N 20 -100 -20 -100 {lab=en_b}
N 940 -300 960 -300 {lab=vdd}
N 940 -100 960 -100 {lab=vss}
N 940 -330 940 -480 {lab=vdd}
N 940 -70 940 480 {lab=vss}
N 940 -270 940 -130 {lab=kick}
N 900 -300 860 -300 {lab=en_i}
N 900 -100 860 -100 {lab=nbias}
N 1140 -160 1160 -160 {lab=vss}
N 1140 -40 1160 -40 {lab=vss}
N 1140 -190 1140 -260 {lab=pg}
N 1140 -130 1140 -70 {lab=ks}
N 1140 -10 1140 480 {lab=vss}
N 940 -200 1040 -200 {lab=kick}
N 1040 -200 1040 -160 {lab=kick}
N 1040 -160 1100 -160 {lab=kick}
N 1100 -40 1060 -40 {lab=en_i}
N 1520 -170 1540 -170 {lab=vdd}
N 1520 -200 1520 -480 {lab=vdd}
N 1480 -170 1480 -90 {lab=pg}
N 1520 -140 1520 60 {lab=ntrim}
N 1760 -400 1780 -400 {lab=vdd}
N 1760 -430 1760 -480 {lab=vdd}
N 1720 -400 1690 -400 {lab=trim[0]}
N 1760 -170 1780 -170 {lab=vdd}
N 1760 -370 1760 -200 {lab=f0s0}
N 1720 -170 1720 -90 {lab=pg}
N 1760 -140 1760 60 {lab=ntrim}
N 2000 -400 2020 -400 {lab=vdd}
N 2000 -430 2000 -480 {lab=vdd}
N 1960 -400 1930 -400 {lab=trim[1]}
N 2000 -170 2020 -170 {lab=vdd}
N 2000 -370 2000 -200 {lab=f1s0}
N 1960 -170 1960 -90 {lab=pg}
N 2000 -140 2000 60 {lab=ntrim}
N 2240 -400 2260 -400 {lab=vdd}
N 2240 -430 2240 -480 {lab=vdd}
N 2200 -400 2170 -400 {lab=trim[2]}
N 2240 -170 2260 -170 {lab=vdd}
N 2240 -370 2240 -200 {lab=f2s0}
N 2200 -170 2200 -90 {lab=pg}
N 2240 -140 2240 60 {lab=ntrim}
N 2480 -400 2500 -400 {lab=vdd}
N 2480 -430 2480 -480 {lab=vdd}
N 2440 -400 2410 -400 {lab=trim[3]}
N 2480 -170 2500 -170 {lab=vdd}
N 2480 -370 2480 -200 {lab=f3s0}
N 2440 -170 2440 -90 {lab=pg}
N 2480 -140 2480 60 {lab=ntrim}
N 2720 -400 2740 -400 {lab=vdd}
N 2720 -430 2720 -480 {lab=vdd}
N 2680 -400 2650 -400 {lab=trim[2]}
N 2720 -290 2740 -290 {lab=vdd}
N 2680 -290 2650 -290 {lab=trim[3]}
N 2720 -370 2720 -320 {lab=f4s0}
N 2720 -170 2740 -170 {lab=vdd}
N 2720 -260 2720 -200 {lab=f4s1}
N 2680 -170 2680 -90 {lab=pg}
N 2720 -140 2720 60 {lab=ntrim}
N 2960 -400 2980 -400 {lab=vdd}
N 2960 -430 2960 -480 {lab=vdd}
N 2920 -400 2890 -400 {lab=trim[1]}
N 2960 -290 2980 -290 {lab=vdd}
N 2920 -290 2890 -290 {lab=trim[3]}
N 2960 -370 2960 -320 {lab=f5s0}
N 2960 -170 2980 -170 {lab=vdd}
N 2960 -260 2960 -200 {lab=f5s1}
N 2920 -170 2920 -90 {lab=pg}
N 2960 -140 2960 60 {lab=ntrim}
N 3200 -400 3220 -400 {lab=vdd}
N 3200 -430 3200 -480 {lab=vdd}
N 3160 -400 3130 -400 {lab=trim[1]}
N 3200 -290 3220 -290 {lab=vdd}
N 3160 -290 3130 -290 {lab=trim[2]}
N 3200 -370 3200 -320 {lab=f6s0}
N 3200 -170 3220 -170 {lab=vdd}
N 3200 -260 3200 -200 {lab=f6s1}
N 3160 -170 3160 -90 {lab=pg}
N 3200 -140 3200 60 {lab=ntrim}
N 3440 -400 3460 -400 {lab=vdd}
N 3440 -430 3440 -480 {lab=vdd}
N 3400 -400 3370 -400 {lab=trim[0]}
N 3440 -290 3460 -290 {lab=vdd}
N 3400 -290 3370 -290 {lab=trim[3]}
N 3440 -370 3440 -320 {lab=f7s0}
N 3440 -170 3460 -170 {lab=vdd}
N 3440 -260 3440 -200 {lab=f7s1}
N 3400 -170 3400 -90 {lab=pg}
N 3440 -140 3440 60 {lab=ntrim}
N 3680 -400 3700 -400 {lab=vdd}
N 3680 -430 3680 -480 {lab=vdd}
N 3640 -400 3610 -400 {lab=trim[0]}
N 3680 -290 3700 -290 {lab=vdd}
N 3640 -290 3610 -290 {lab=trim[2]}
N 3680 -370 3680 -320 {lab=f8s0}
N 3680 -170 3700 -170 {lab=vdd}
N 3680 -260 3680 -200 {lab=f8s1}
N 3640 -170 3640 -90 {lab=pg}
N 3680 -140 3680 60 {lab=ntrim}
N 3920 -170 3940 -170 {lab=vdd}
N 3920 0 3940 0 {lab=vdd}
N 3920 -200 3920 -480 {lab=vdd}
N 3880 -170 3880 -90 {lab=pg}
N 3920 -140 3920 -30 {lab=h1}
N 3880 0 3840 0 {lab=done}
N 3920 30 3920 60 {lab=ntrim}
N 1440 -90 3880 -90 {lab=pg}
N 1520 60 4000 60 {lab=ntrim}
N 1640 170 1660 170 {lab=vss}
N 1640 140 1640 60 {lab=ntrim}
N 1640 200 1640 480 {lab=vss}
N 1600 170 1580 170 {lab=ntrim}
N 1580 170 1580 110 {lab=ntrim}
N 1580 110 1640 110 {lab=ntrim}
N 1920 170 1940 170 {lab=vss}
N 1920 140 1920 60 {lab=ntrim}
N 1920 200 1920 480 {lab=vss}
N 1880 170 1840 170 {lab=en_b}
N 4320 -300 4340 -300 {lab=vdd}
N 4320 -180 4340 -180 {lab=vdd}
N 4320 40 4340 40 {lab=vss}
N 4320 -330 4320 -480 {lab=vdd}
N 4320 -270 4320 -210 {lab=y1}
N 4320 -150 4320 10 {lab=y}
N 4320 70 4320 480 {lab=vss}
N 4280 -300 4240 -300 {lab=pg}
N 4280 40 4250 40 {lab=ntrim}
N 4500 -300 4520 -300 {lab=vdd}
N 4500 -330 4500 -480 {lab=vdd}
N 4460 -300 4420 -300 {lab=en_i}
N 4500 -270 4500 -80 {lab=y}
N 4720 -160 4740 -160 {lab=vdd}
N 4720 0 4740 0 {lab=vss}
N 4720 -190 4720 -480 {lab=vdd}
N 4720 30 4720 480 {lab=vss}
N 4320 -80 4640 -80 {lab=y}
N 4680 -160 4640 -160 {lab=y}
N 4640 -160 4640 0 {lab=y}
N 4640 0 4680 0 {lab=y}
N 4720 -130 4720 -30 {lab=done}
N 4720 -80 4800 -80 {lab=done}
N 4800 -80 4800 200 {lab=done}
N 4800 200 4200 200 {lab=done}
N 4200 200 4200 -180 {lab=done}
N 4200 -180 4280 -180 {lab=done}
N -240 -480 7820 -480 {lab=vdd}
N -240 480 7820 480 {lab=vss}
C {lab_pin.sym} -60 -120 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 40 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -40 0 0 {name=l3 sig_type=std_logic lab=en_i}
C {lab_pin.sym} -10 -40 0 1 {name=l4 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 200 -300 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 520 -240 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_wire.sym} 140 -160 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 400 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 -50 0 0 {name=l12 sig_type=std_logic lab=nr}
C {lab_pin.sym} 400 80 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 40 0 0 {name=l14 sig_type=std_logic lab=r1}
C {lab_pin.sym} 400 160 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 120 0 0 {name=l16 sig_type=std_logic lab=r2}
C {lab_pin.sym} 400 240 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 200 0 0 {name=l18 sig_type=std_logic lab=r3}
C {lab_pin.sym} 540 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 490 120 0 0 {name=l20 sig_type=std_logic lab=r4}
C {lab_pin.sym} 540 80 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 40 0 0 {name=l22 sig_type=std_logic lab=r5}
C {lab_pin.sym} 540 160 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 120 0 0 {name=l24 sig_type=std_logic lab=r6}
C {lab_pin.sym} 540 240 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 200 0 0 {name=l26 sig_type=std_logic lab=r7}
C {lab_pin.sym} 660 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 -300 0 0 {name=l28 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 80 -100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 960 -300 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_wire.sym} 940 -160 0 0 {name=l33 sig_type=std_logic lab=kick}
C {lab_pin.sym} 860 -300 0 0 {name=l34 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 860 -100 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1160 -160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -40 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -260 0 1 {name=l38 sig_type=std_logic lab=pg}
C {lab_wire.sym} 1140 -100 0 0 {name=l39 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1060 -40 0 0 {name=l40 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1540 -170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1690 -400 0 0 {name=l43 sig_type=std_logic lab=trim[0]}
C {lab_wire.sym} 1760 -350 0 0 {name=l44 sig_type=std_logic lab=f0s0}
C {lab_pin.sym} 1780 -170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -400 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -400 0 0 {name=l47 sig_type=std_logic lab=trim[1]}
C {lab_wire.sym} 2000 -350 0 0 {name=l48 sig_type=std_logic lab=f1s0}
C {lab_pin.sym} 2020 -170 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -400 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2170 -400 0 0 {name=l51 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 2240 -350 0 0 {name=l52 sig_type=std_logic lab=f2s0}
C {lab_pin.sym} 2260 -170 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 -400 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2410 -400 0 0 {name=l55 sig_type=std_logic lab=trim[3]}
C {lab_wire.sym} 2480 -350 0 0 {name=l56 sig_type=std_logic lab=f3s0}
C {lab_pin.sym} 2500 -170 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 -400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2650 -400 0 0 {name=l59 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 2720 -350 0 0 {name=l60 sig_type=std_logic lab=f4s0}
C {lab_pin.sym} 2740 -290 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2650 -290 0 0 {name=l62 sig_type=std_logic lab=trim[3]}
C {lab_wire.sym} 2720 -240 0 0 {name=l63 sig_type=std_logic lab=f4s1}
C {lab_pin.sym} 2740 -170 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -400 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2890 -400 0 0 {name=l66 sig_type=std_logic lab=trim[1]}
C {lab_wire.sym} 2960 -350 0 0 {name=l67 sig_type=std_logic lab=f5s0}
C {lab_pin.sym} 2980 -290 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2890 -290 0 0 {name=l69 sig_type=std_logic lab=trim[3]}
C {lab_wire.sym} 2960 -240 0 0 {name=l70 sig_type=std_logic lab=f5s1}
C {lab_pin.sym} 2980 -170 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3130 -400 0 0 {name=l73 sig_type=std_logic lab=trim[1]}
C {lab_wire.sym} 3200 -350 0 0 {name=l74 sig_type=std_logic lab=f6s0}
C {lab_pin.sym} 3220 -290 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3130 -290 0 0 {name=l76 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 3200 -240 0 0 {name=l77 sig_type=std_logic lab=f6s1}
C {lab_pin.sym} 3220 -170 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 -400 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3370 -400 0 0 {name=l80 sig_type=std_logic lab=trim[0]}
C {lab_wire.sym} 3440 -350 0 0 {name=l81 sig_type=std_logic lab=f7s0}
C {lab_pin.sym} 3460 -290 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3370 -290 0 0 {name=l83 sig_type=std_logic lab=trim[3]}
C {lab_wire.sym} 3440 -240 0 0 {name=l84 sig_type=std_logic lab=f7s1}
C {lab_pin.sym} 3460 -170 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 -400 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3610 -400 0 0 {name=l87 sig_type=std_logic lab=trim[0]}
C {lab_wire.sym} 3680 -350 0 0 {name=l88 sig_type=std_logic lab=f8s0}
C {lab_pin.sym} 3700 -290 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3610 -290 0 0 {name=l90 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 3680 -240 0 0 {name=l91 sig_type=std_logic lab=f8s1}
C {lab_pin.sym} 3700 -170 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 -170 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 0 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3920 -70 0 0 {name=l95 sig_type=std_logic lab=h1}
C {lab_pin.sym} 3840 0 0 0 {name=l96 sig_type=std_logic lab=done}
C {lab_pin.sym} 1440 -90 0 0 {name=l97 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4000 60 0 1 {name=l98 sig_type=std_logic lab=ntrim}
C {lab_pin.sym} 1660 170 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 170 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 170 0 0 {name=l101 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 4340 -300 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4340 -180 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4340 40 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4320 -240 0 0 {name=l105 sig_type=std_logic lab=y1}
C {lab_wire.sym} 4320 -40 0 0 {name=l106 sig_type=std_logic lab=y}
C {lab_pin.sym} 4240 -300 0 0 {name=l107 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4250 40 0 0 {name=l108 sig_type=std_logic lab=ntrim}
C {lab_pin.sym} 4520 -300 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 -300 0 0 {name=l110 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 4740 -160 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4740 0 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4800 -80 0 0 {name=l113 sig_type=std_logic lab=done}
C {lab_pin.sym} -240 -480 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 480 0 0 {name=l115 sig_type=std_logic lab=vss}
T {small: static logic} -70 -168 0 0 0.2 0.2 {}
T {small: static logic} -70 70 0 0 0.2 0.2 {}
T {enable} -240 -580 0 0 0.3 0.3 {}
T {core mirror, wide: weak inversion} -10 -348 0 0 0.2 0.2 {}
T {core mirror, wide: weak inversion} 430 -348 0 0 0.2 0.2 {}
T {one unit: nbias reference} 250 -70 0 0 0.2 0.2 {}
T {8 units: sets delta vgs} 430 -148 0 0 0.2 0.2 {}
T {sets core current} 262 -4 0 0 0.2 0.2 {}
T {sets core current} 262 76 0 0 0.2 0.2 {}
T {sets core current} 262 156 0 0 0.2 0.2 {}
T {sets core current} 262 236 0 0 0.2 0.2 {}
T {sets core current} 580 -4 0 0 0.2 0.2 {}
T {sets core current} 580 76 0 0 0.2 0.2 {}
T {sets core current} 580 156 0 0 0.2 0.2 {}
T {sets core current} 580 236 0 0 0.2 0.2 {}
T {min: off switch} 650 -348 0 0 0.2 0.2 {}
T {min: off switch} 70 -70 0 0 0.2 0.2 {}
T {beta multiplier core} -20 -580 0 0 0.3 0.3 {}
T {min: precharge} 950 -348 0 0 0.2 0.2 {}
T {releases kick at bias} 950 -70 0 0 0.2 0.2 {}
T {short: strong kick} 1150 -208 0 0 0.2 0.2 {}
T {min: blocks kick when off} 1150 -10 0 0 0.2 0.2 {}
T {start-up} 860 -580 0 0 0.3 0.3 {}
T {base: code 15 current} 1530 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 1770 -448 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 1770 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 2010 -448 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 2010 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 2250 -448 0 0 0.2 0.2 {}
T {trim finger, ratio to base} 2250 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 2490 -448 0 0 0.2 0.2 {}
T {trim finger, ratio to base} 2490 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 2730 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 2730 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 2730 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 2970 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 2970 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 2970 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 3210 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 3210 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 3210 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 3450 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 3450 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 3450 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 3690 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 3690 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 3690 -218 0 0 0.2 0.2 {}
T {short l: strong boost} 3930 -218 0 0 0.2 0.2 {}
T {min: boost switch} 3930 30 0 0 0.2 0.2 {}
T {one unit: ntrim reference} 1650 200 0 0 0.2 0.2 {}
T {min: off switch} 1930 200 0 0 0.2 0.2 {}
T {trim mirror} 1440 -580 0 0 0.3 0.3 {}
T {sets trip below i_t} 4330 -348 0 0 0.2 0.2 {}
T {min: detector switch} 4330 -168 0 0 0.2 0.2 {}
T {one unit: senses ntrim} 4330 70 0 0 0.2 0.2 {}
T {min: precharge} 4510 -348 0 0 0.2 0.2 {}
T {long l: low crowbar} 4730 -208 0 0 0.2 0.2 {}
T {long l: low crowbar} 4730 30 0 0 0.2 0.2 {}
T {trim done detector} 4200 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 170 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -170 0 0 {name=M48 W=20.0 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5540 -400 0 0 {name=M49 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5540 -170 0 0 {name=M50 W=2 L=2.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5780 -400 0 0 {name=M51 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5780 -170 0 0 {name=M52 W=2 L=1.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6020 -400 0 0 {name=M53 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6020 -170 0 0 {name=M54 W=3.181 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6260 -400 0 0 {name=M55 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6260 -170 0 0 {name=M56 W=13.664 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -400 0 0 {name=M57 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -290 0 0 {name=M58 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -170 0 0 {name=M59 W=2 L=1.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6740 -400 0 0 {name=M60 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6740 -290 0 0 {name=M61 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6740 -170 0 0 {name=M62 W=2 L=1.57 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6980 -400 0 0 {name=M63 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6980 -290 0 0 {name=M64 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6980 -170 0 0 {name=M65 W=2 L=3.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7220 -400 0 0 {name=M66 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7220 -290 0 0 {name=M67 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7220 -170 0 0 {name=M68 W=2 L=2.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7460 -400 0 0 {name=M69 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7460 -290 0 0 {name=M70 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7460 -170 0 0 {name=M71 W=2 L=4.22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5420 170 0 0 {name=M72 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7700 -170 0 0 {name=M73 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7700 0 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5320 -170 5340 -170 {lab=vdd}
N 5320 -200 5320 -480 {lab=vdd}
N 5280 -170 5280 -90 {lab=pg}
N 5320 -140 5320 60 {lab=ntimer}
N 5560 -400 5580 -400 {lab=vdd}
N 5560 -430 5560 -480 {lab=vdd}
N 5520 -400 5490 -400 {lab=trim[0]}
N 5560 -170 5580 -170 {lab=vdd}
N 5560 -370 5560 -200 {lab=g0s0}
N 5520 -170 5520 -90 {lab=pg}
N 5560 -140 5560 60 {lab=ntimer}
N 5800 -400 5820 -400 {lab=vdd}
N 5800 -430 5800 -480 {lab=vdd}
N 5760 -400 5730 -400 {lab=trim[1]}
N 5800 -170 5820 -170 {lab=vdd}
N 5800 -370 5800 -200 {lab=g1s0}
N 5760 -170 5760 -90 {lab=pg}
N 5800 -140 5800 60 {lab=ntimer}
N 6040 -400 6060 -400 {lab=vdd}
N 6040 -430 6040 -480 {lab=vdd}
N 6000 -400 5970 -400 {lab=trim[2]}
N 6040 -170 6060 -170 {lab=vdd}
N 6040 -370 6040 -200 {lab=g2s0}
N 6000 -170 6000 -90 {lab=pg}
N 6040 -140 6040 60 {lab=ntimer}
N 6280 -400 6300 -400 {lab=vdd}
N 6280 -430 6280 -480 {lab=vdd}
N 6240 -400 6210 -400 {lab=trim[3]}
N 6280 -170 6300 -170 {lab=vdd}
N 6280 -370 6280 -200 {lab=g3s0}
N 6240 -170 6240 -90 {lab=pg}
N 6280 -140 6280 60 {lab=ntimer}
N 6520 -400 6540 -400 {lab=vdd}
N 6520 -430 6520 -480 {lab=vdd}
N 6480 -400 6450 -400 {lab=trim[2]}
N 6520 -290 6540 -290 {lab=vdd}
N 6480 -290 6450 -290 {lab=trim[3]}
N 6520 -370 6520 -320 {lab=g4s0}
N 6520 -170 6540 -170 {lab=vdd}
N 6520 -260 6520 -200 {lab=g4s1}
N 6480 -170 6480 -90 {lab=pg}
N 6520 -140 6520 60 {lab=ntimer}
N 6760 -400 6780 -400 {lab=vdd}
N 6760 -430 6760 -480 {lab=vdd}
N 6720 -400 6690 -400 {lab=trim[1]}
N 6760 -290 6780 -290 {lab=vdd}
N 6720 -290 6690 -290 {lab=trim[3]}
N 6760 -370 6760 -320 {lab=g5s0}
N 6760 -170 6780 -170 {lab=vdd}
N 6760 -260 6760 -200 {lab=g5s1}
N 6720 -170 6720 -90 {lab=pg}
N 6760 -140 6760 60 {lab=ntimer}
N 7000 -400 7020 -400 {lab=vdd}
N 7000 -430 7000 -480 {lab=vdd}
N 6960 -400 6930 -400 {lab=trim[1]}
N 7000 -290 7020 -290 {lab=vdd}
N 6960 -290 6930 -290 {lab=trim[2]}
N 7000 -370 7000 -320 {lab=g6s0}
N 7000 -170 7020 -170 {lab=vdd}
N 7000 -260 7000 -200 {lab=g6s1}
N 6960 -170 6960 -90 {lab=pg}
N 7000 -140 7000 60 {lab=ntimer}
N 7240 -400 7260 -400 {lab=vdd}
N 7240 -430 7240 -480 {lab=vdd}
N 7200 -400 7170 -400 {lab=trim[0]}
N 7240 -290 7260 -290 {lab=vdd}
N 7200 -290 7170 -290 {lab=trim[3]}
N 7240 -370 7240 -320 {lab=g7s0}
N 7240 -170 7260 -170 {lab=vdd}
N 7240 -260 7240 -200 {lab=g7s1}
N 7200 -170 7200 -90 {lab=pg}
N 7240 -140 7240 60 {lab=ntimer}
N 7480 -400 7500 -400 {lab=vdd}
N 7480 -430 7480 -480 {lab=vdd}
N 7440 -400 7410 -400 {lab=trim[0]}
N 7480 -290 7500 -290 {lab=vdd}
N 7440 -290 7410 -290 {lab=trim[2]}
N 7480 -370 7480 -320 {lab=g8s0}
N 7480 -170 7500 -170 {lab=vdd}
N 7480 -260 7480 -200 {lab=g8s1}
N 7440 -170 7440 -90 {lab=pg}
N 7480 -140 7480 60 {lab=ntimer}
N 7720 -170 7740 -170 {lab=vdd}
N 7720 0 7740 0 {lab=vdd}
N 7720 -200 7720 -480 {lab=vdd}
N 7680 -170 7680 -90 {lab=pg}
N 7720 -140 7720 -30 {lab=h2}
N 7680 0 7640 0 {lab=done}
N 7720 30 7720 60 {lab=ntimer}
N 5240 -90 7680 -90 {lab=pg}
N 5320 60 7800 60 {lab=ntimer}
N 5440 170 5460 170 {lab=vss}
N 5440 140 5440 60 {lab=ntimer}
N 5440 200 5440 480 {lab=vss}
N 5400 170 5380 170 {lab=ntimer}
N 5380 170 5380 110 {lab=ntimer}
N 5380 110 5440 110 {lab=ntimer}
N 5720 170 5740 170 {lab=vss}
N 5720 140 5720 60 {lab=ntimer}
N 5720 200 5720 480 {lab=vss}
N 5680 170 5640 170 {lab=en_b}
C {lab_pin.sym} 5340 -170 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 -400 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5490 -400 0 0 {name=l118 sig_type=std_logic lab=trim[0]}
C {lab_wire.sym} 5560 -350 0 0 {name=l119 sig_type=std_logic lab=g0s0}
C {lab_pin.sym} 5580 -170 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 -400 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5730 -400 0 0 {name=l122 sig_type=std_logic lab=trim[1]}
C {lab_wire.sym} 5800 -350 0 0 {name=l123 sig_type=std_logic lab=g1s0}
C {lab_pin.sym} 5820 -170 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6060 -400 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5970 -400 0 0 {name=l126 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 6040 -350 0 0 {name=l127 sig_type=std_logic lab=g2s0}
C {lab_pin.sym} 6060 -170 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6300 -400 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6210 -400 0 0 {name=l130 sig_type=std_logic lab=trim[3]}
C {lab_wire.sym} 6280 -350 0 0 {name=l131 sig_type=std_logic lab=g3s0}
C {lab_pin.sym} 6300 -170 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6540 -400 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6450 -400 0 0 {name=l134 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 6520 -350 0 0 {name=l135 sig_type=std_logic lab=g4s0}
C {lab_pin.sym} 6540 -290 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6450 -290 0 0 {name=l137 sig_type=std_logic lab=trim[3]}
C {lab_wire.sym} 6520 -240 0 0 {name=l138 sig_type=std_logic lab=g4s1}
C {lab_pin.sym} 6540 -170 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6780 -400 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6690 -400 0 0 {name=l141 sig_type=std_logic lab=trim[1]}
C {lab_wire.sym} 6760 -350 0 0 {name=l142 sig_type=std_logic lab=g5s0}
C {lab_pin.sym} 6780 -290 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6690 -290 0 0 {name=l144 sig_type=std_logic lab=trim[3]}
C {lab_wire.sym} 6760 -240 0 0 {name=l145 sig_type=std_logic lab=g5s1}
C {lab_pin.sym} 6780 -170 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7020 -400 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6930 -400 0 0 {name=l148 sig_type=std_logic lab=trim[1]}
C {lab_wire.sym} 7000 -350 0 0 {name=l149 sig_type=std_logic lab=g6s0}
C {lab_pin.sym} 7020 -290 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6930 -290 0 0 {name=l151 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 7000 -240 0 0 {name=l152 sig_type=std_logic lab=g6s1}
C {lab_pin.sym} 7020 -170 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7260 -400 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7170 -400 0 0 {name=l155 sig_type=std_logic lab=trim[0]}
C {lab_wire.sym} 7240 -350 0 0 {name=l156 sig_type=std_logic lab=g7s0}
C {lab_pin.sym} 7260 -290 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7170 -290 0 0 {name=l158 sig_type=std_logic lab=trim[3]}
C {lab_wire.sym} 7240 -240 0 0 {name=l159 sig_type=std_logic lab=g7s1}
C {lab_pin.sym} 7260 -170 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7500 -400 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7410 -400 0 0 {name=l162 sig_type=std_logic lab=trim[0]}
C {lab_wire.sym} 7480 -350 0 0 {name=l163 sig_type=std_logic lab=g8s0}
C {lab_pin.sym} 7500 -290 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7410 -290 0 0 {name=l165 sig_type=std_logic lab=trim[2]}
C {lab_wire.sym} 7480 -240 0 0 {name=l166 sig_type=std_logic lab=g8s1}
C {lab_pin.sym} 7500 -170 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7740 -170 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7740 0 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 7720 -70 0 0 {name=l170 sig_type=std_logic lab=h2}
C {lab_pin.sym} 7640 0 0 0 {name=l171 sig_type=std_logic lab=done}
C {lab_pin.sym} 5240 -90 0 0 {name=l172 sig_type=std_logic lab=pg}
C {lab_pin.sym} 7800 60 0 1 {name=l173 sig_type=std_logic lab=ntimer}
C {lab_pin.sym} 5460 170 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5740 170 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5640 170 0 0 {name=l176 sig_type=std_logic lab=en_b}
T {base: code 15 current} 5330 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 5570 -448 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 5570 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 5810 -448 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 5810 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 6050 -448 0 0 0.2 0.2 {}
T {trim finger, ratio to base} 6050 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 6290 -448 0 0 0.2 0.2 {}
T {trim finger, ratio to base} 6290 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 6530 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 6530 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 6530 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 6770 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 6770 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 6770 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 7010 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 7010 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 7010 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 7250 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 7250 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 7250 -218 0 0 0.2 0.2 {}
T {trim switch, low ron} 7490 -448 0 0 0.2 0.2 {}
T {trim switch, low ron} 7490 -338 0 0 0.2 0.2 {}
T {trim finger, long l: w kept wide} 7490 -218 0 0 0.2 0.2 {}
T {short l: strong boost} 7730 -218 0 0 0.2 0.2 {}
T {min: boost switch} 7730 30 0 0 0.2 0.2 {}
T {one unit: ntimer reference} 5450 200 0 0 0.2 0.2 {}
T {min: off switch} 5730 200 0 0 0.2 0.2 {}
T {timer mirror} 5240 -580 0 0 0.3 0.3 {}
