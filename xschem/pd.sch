v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=di}
C {ipin.sym} -200 40 0 0 {name=p2 lab=q2}
C {ipin.sym} -200 80 0 0 {name=p3 lab=te}
C {ipin.sym} -200 120 0 0 {name=p4 lab=rst}
C {opin.sym} -200 160 0 0 {name=p5 lab=up}
C {opin.sym} -200 200 0 0 {name=p6 lab=dn}
C {ipin.sym} -200 240 0 0 {name=p7 lab=nbias}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=di}
C {lab_pin.sym} 120 230 0 0 {name=l3 lab=dib}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=vdd}
T {min size} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l5 lab=dib}
C {lab_pin.sym} 400 200 0 0 {name=l6 lab=di}
C {lab_pin.sym} 440 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l8 lab=vss}
T {min size} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 200 0 0 {name=MP2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l10 lab=s}
C {lab_pin.sym} 760 230 0 0 {name=l11 lab=sb}
C {lab_pin.sym} 760 200 0 0 {name=l12 lab=vdd}
T {long l: low trip, easy write} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 200 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 1040 200 0 0 {name=l14 lab=s}
C {lab_pin.sym} 1080 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l16 lab=vss}
T {wide: low trip, easy write} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 200 0 0 {name=MP3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1360 200 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 1400 230 0 0 {name=l19 lab=s}
C {lab_pin.sym} 1400 200 0 0 {name=l20 lab=vdd}
T {long l: keeper loses to writes} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l21 lab=s}
C {lab_pin.sym} 1680 200 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 1720 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l24 lab=vss}
T {long l: keeper loses to writes} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l25 lab=s}
C {lab_pin.sym} 80 420 0 0 {name=l26 lab=done}
C {lab_pin.sym} 120 450 0 0 {name=l27 lab=di}
C {lab_pin.sym} 120 420 0 0 {name=l28 lab=vss}
T {min size: write at ramp end} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l29 lab=s}
C {lab_pin.sym} 400 420 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 440 450 0 0 {name=l31 lab=di}
C {lab_pin.sym} 440 420 0 0 {name=l32 lab=vss}
T {min size: track di in rst} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 420 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 390 0 0 {name=l33 lab=s}
C {lab_pin.sym} 720 420 0 0 {name=l34 lab=tesb}
C {lab_pin.sym} 760 450 0 0 {name=l35 lab=di}
C {lab_pin.sym} 760 420 0 0 {name=l36 lab=vss}
T {min size: track di, te low} 780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 420 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 390 0 0 {name=l37 lab=p}
C {lab_pin.sym} 1040 420 0 0 {name=l38 lab=sb}
C {lab_pin.sym} 1080 450 0 0 {name=l39 lab=di}
C {lab_pin.sym} 1080 420 0 0 {name=l40 lab=vss}
T {min size} 1100 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 420 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 390 0 0 {name=l41 lab=di}
C {lab_pin.sym} 1360 420 0 0 {name=l42 lab=s}
C {lab_pin.sym} 1400 450 0 0 {name=l43 lab=p}
C {lab_pin.sym} 1400 420 0 0 {name=l44 lab=vdd}
T {min size} 1420 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 420 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l45 lab=p}
C {lab_pin.sym} 1680 420 0 0 {name=l46 lab=s}
C {lab_pin.sym} 1720 450 0 0 {name=l47 lab=dib}
C {lab_pin.sym} 1720 420 0 0 {name=l48 lab=vss}
T {min size} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 0 {name=l49 lab=dib}
C {lab_pin.sym} 80 640 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 120 670 0 0 {name=l51 lab=p}
C {lab_pin.sym} 120 640 0 0 {name=l52 lab=vdd}
T {min size} 140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MP6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 400 640 0 0 {name=l54 lab=p}
C {lab_pin.sym} 440 670 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 440 640 0 0 {name=l56 lab=vdd}
T {long l: samplers reopen late} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 640 0 0 {name=MN9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 610 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 720 640 0 0 {name=l58 lab=p}
C {lab_pin.sym} 760 670 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 760 640 0 0 {name=l60 lab=vss}
T {long l: samplers reopen late} 780 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 640 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 610 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1040 640 0 0 {name=l62 lab=p}
C {lab_pin.sym} 1080 670 0 0 {name=l63 lab=t}
C {lab_pin.sym} 1080 640 0 0 {name=l64 lab=vdd}
T {min size: fast reset} 1100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 640 0 0 {name=MN10 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 610 0 0 {name=l65 lab=t}
C {lab_pin.sym} 1360 640 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 1400 670 0 0 {name=l67 lab=u}
C {lab_pin.sym} 1400 640 0 0 {name=l68 lab=vss}
T {bias unit: 25 na} 1420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 610 0 0 {name=l69 lab=u}
C {lab_pin.sym} 1680 640 0 0 {name=l70 lab=p}
C {lab_pin.sym} 1720 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1720 640 0 0 {name=l72 lab=vss}
T {min size: switch below bias} 1740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 860 0 0 {name=MP8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 0 {name=l73 lab=p}
C {lab_pin.sym} 80 860 0 0 {name=l74 lab=t}
C {lab_pin.sym} 120 890 0 0 {name=l75 lab=w}
C {lab_pin.sym} 120 860 0 0 {name=l76 lab=vdd}
T {wide: high trip, window opens} 140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 860 0 0 {name=MN12 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l77 lab=w}
C {lab_pin.sym} 400 860 0 0 {name=l78 lab=t}
C {lab_pin.sym} 440 890 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 860 0 0 {name=l80 lab=vss}
T {long l: high trip, low crowbar} 460 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 860 0 0 {name=MP9 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 830 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 720 860 0 0 {name=l82 lab=t}
C {lab_pin.sym} 760 890 0 0 {name=l83 lab=done}
C {lab_pin.sym} 760 860 0 0 {name=l84 lab=vdd}
T {long l: low trip, low crowbar} 780 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 860 0 0 {name=MN13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 830 0 0 {name=l85 lab=done}
C {lab_pin.sym} 1040 860 0 0 {name=l86 lab=t}
C {lab_pin.sym} 1080 890 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1080 860 0 0 {name=l88 lab=vss}
T {wide: low trip} 1100 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 860 0 0 {name=MN14 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 830 0 0 {name=l89 lab=t}
C {lab_pin.sym} 1360 860 0 0 {name=l90 lab=done}
C {lab_pin.sym} 1400 890 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1400 860 0 0 {name=l92 lab=vss}
T {long l: reset pfet wins} 1420 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 860 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 830 0 0 {name=l93 lab=c}
C {lab_pin.sym} 1680 860 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 1720 890 0 0 {name=l95 lab=q2}
C {lab_pin.sym} 1720 860 0 0 {name=l96 lab=vss}
T {min size: sample switch} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1050 0 0 {name=l97 lab=a}
C {lab_pin.sym} 80 1080 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 120 1110 0 0 {name=l99 lab=c}
C {lab_pin.sym} 120 1080 0 0 {name=l100 lab=vss}
T {min size: writes a when s low} 140 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1080 0 0 {name=MN17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1050 0 0 {name=l101 lab=b}
C {lab_pin.sym} 400 1080 0 0 {name=l102 lab=s}
C {lab_pin.sym} 440 1110 0 0 {name=l103 lab=c}
C {lab_pin.sym} 440 1080 0 0 {name=l104 lab=vss}
T {min size: writes b when s high} 460 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1080 0 0 {name=MP10 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1050 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 720 1080 0 0 {name=l106 lab=b}
C {lab_pin.sym} 760 1110 0 0 {name=l107 lab=a}
C {lab_pin.sym} 760 1080 0 0 {name=l108 lab=vdd}
T {long l: weak cell, low trip} 780 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1080 0 0 {name=MN18 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1050 0 0 {name=l109 lab=a}
C {lab_pin.sym} 1040 1080 0 0 {name=l110 lab=b}
C {lab_pin.sym} 1080 1110 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1080 1080 0 0 {name=l112 lab=vss}
T {long l: weak cell, writable} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1080 0 0 {name=MP11 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1050 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1360 1080 0 0 {name=l114 lab=a}
C {lab_pin.sym} 1400 1110 0 0 {name=l115 lab=b}
C {lab_pin.sym} 1400 1080 0 0 {name=l116 lab=vdd}
T {long l: weak cell, low trip} 1420 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1080 0 0 {name=MN19 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1050 0 0 {name=l117 lab=b}
C {lab_pin.sym} 1680 1080 0 0 {name=l118 lab=a}
C {lab_pin.sym} 1720 1110 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1720 1080 0 0 {name=l120 lab=vss}
T {long l: weak cell, writable} 1740 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MN20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l121 lab=ten}
C {lab_pin.sym} 80 1300 0 0 {name=l122 lab=pb}
C {lab_pin.sym} 120 1330 0 0 {name=l123 lab=te}
C {lab_pin.sym} 120 1300 0 0 {name=l124 lab=vss}
T {min size: sample switch} 140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MP12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l126 lab=ten}
C {lab_pin.sym} 440 1330 0 0 {name=l127 lab=tesb}
C {lab_pin.sym} 440 1300 0 0 {name=l128 lab=vdd}
T {min size} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1300 0 0 {name=MN21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1270 0 0 {name=l129 lab=tesb}
C {lab_pin.sym} 720 1300 0 0 {name=l130 lab=ten}
C {lab_pin.sym} 760 1330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 760 1300 0 0 {name=l132 lab=vss}
T {min size} 780 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1300 0 0 {name=MP13 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1040 1300 0 0 {name=l134 lab=tesb}
C {lab_pin.sym} 1080 1330 0 0 {name=l135 lab=ten}
C {lab_pin.sym} 1080 1300 0 0 {name=l136 lab=vdd}
T {long l: keeper loses to writes} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1300 0 0 {name=MN22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l137 lab=up}
C {lab_pin.sym} 1360 1300 0 0 {name=l138 lab=a}
C {lab_pin.sym} 1400 1330 0 0 {name=l139 lab=w}
C {lab_pin.sym} 1400 1300 0 0 {name=l140 lab=vss}
T {min size: pass gate} 1420 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1300 0 0 {name=MP14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 0 {name=l141 lab=w}
C {lab_pin.sym} 1680 1300 0 0 {name=l142 lab=b}
C {lab_pin.sym} 1720 1330 0 0 {name=l143 lab=up}
C {lab_pin.sym} 1720 1300 0 0 {name=l144 lab=vdd}
T {min size: pass gate} 1740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1520 0 0 {name=MN23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1490 0 0 {name=l145 lab=up}
C {lab_pin.sym} 80 1520 0 0 {name=l146 lab=b}
C {lab_pin.sym} 120 1550 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 120 1520 0 0 {name=l148 lab=vss}
T {min size: holds up low} 140 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1520 0 0 {name=MN24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1490 0 0 {name=l149 lab=dn}
C {lab_pin.sym} 400 1520 0 0 {name=l150 lab=b}
C {lab_pin.sym} 440 1550 0 0 {name=l151 lab=w}
C {lab_pin.sym} 440 1520 0 0 {name=l152 lab=vss}
T {min size: pass gate} 460 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1520 0 0 {name=MP15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1490 0 0 {name=l153 lab=w}
C {lab_pin.sym} 720 1520 0 0 {name=l154 lab=a}
C {lab_pin.sym} 760 1550 0 0 {name=l155 lab=dn}
C {lab_pin.sym} 760 1520 0 0 {name=l156 lab=vdd}
T {min size: pass gate} 780 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1520 0 0 {name=MN25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1490 0 0 {name=l157 lab=dn}
C {lab_pin.sym} 1040 1520 0 0 {name=l158 lab=a}
C {lab_pin.sym} 1080 1550 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1080 1520 0 0 {name=l160 lab=vss}
T {min size: holds dn low} 1100 1460 0 0 0.2 0.2 {}
