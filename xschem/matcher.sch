v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=q1}
C {ipin.sym} -200 40 0 0 {name=p2 lab=q3}
C {ipin.sym} -200 80 0 0 {name=p3 lab=q5}
C {ipin.sym} -200 120 0 0 {name=p4 lab=q7}
C {ipin.sym} -200 160 0 0 {name=p5 lab=q9}
C {ipin.sym} -200 200 0 0 {name=p6 lab=w9}
C {ipin.sym} -200 240 0 0 {name=p7 lab=w11}
C {ipin.sym} -200 280 0 0 {name=p8 lab=rst}
C {opin.sym} -200 320 0 0 {name=p9 lab=te}
C {opin.sym} -200 360 0 0 {name=p10 lab=launch}
C {opin.sym} -200 400 0 0 {name=p11 lab=wrst}
C {opin.sym} -200 440 0 0 {name=p12 lab=wake}
C {ipin.sym} -200 480 0 0 {name=p13 lab=nbias}
C {iopin.sym} -200 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -200 560 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=q3}
C {lab_pin.sym} 120 230 0 0 {name=l3 lab=q3b}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=vdd}
T {min size} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l5 lab=q3b}
C {lab_pin.sym} 400 200 0 0 {name=l6 lab=q3}
C {lab_pin.sym} 440 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l8 lab=vss}
T {min size} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 200 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 170 0 0 {name=l9 lab=q3}
C {lab_pin.sym} 720 200 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 760 230 0 0 {name=l11 lab=te}
C {lab_pin.sym} 760 200 0 0 {name=l12 lab=vdd}
T {min size: pass gate} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 200 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l13 lab=te}
C {lab_pin.sym} 1040 200 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 1080 230 0 0 {name=l15 lab=q3b}
C {lab_pin.sym} 1080 200 0 0 {name=l16 lab=vss}
T {min size: pass gate} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l17 lab=te}
C {lab_pin.sym} 1360 200 0 0 {name=l18 lab=q3b}
C {lab_pin.sym} 1400 230 0 0 {name=l19 lab=q1}
C {lab_pin.sym} 1400 200 0 0 {name=l20 lab=vss}
T {min size: pass gate} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l21 lab=q1}
C {lab_pin.sym} 1680 200 0 0 {name=l22 lab=q3}
C {lab_pin.sym} 1720 230 0 0 {name=l23 lab=te}
C {lab_pin.sym} 1720 200 0 0 {name=l24 lab=vdd}
T {min size: pass gate} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 80 420 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 120 450 0 0 {name=l27 lab=mb}
C {lab_pin.sym} 120 420 0 0 {name=l28 lab=vdd}
T {min size} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 420 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 400 420 0 0 {name=l30 lab=q3b}
C {lab_pin.sym} 440 450 0 0 {name=l31 lab=mb}
C {lab_pin.sym} 440 420 0 0 {name=l32 lab=vdd}
T {min size} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 420 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 390 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 720 420 0 0 {name=l34 lab=q5}
C {lab_pin.sym} 760 450 0 0 {name=l35 lab=mb}
C {lab_pin.sym} 760 420 0 0 {name=l36 lab=vdd}
T {min size} 780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 420 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 390 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1040 420 0 0 {name=l38 lab=q7}
C {lab_pin.sym} 1080 450 0 0 {name=l39 lab=mb}
C {lab_pin.sym} 1080 420 0 0 {name=l40 lab=vdd}
T {min size} 1100 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 420 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 390 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1360 420 0 0 {name=l42 lab=q9}
C {lab_pin.sym} 1400 450 0 0 {name=l43 lab=mb}
C {lab_pin.sym} 1400 420 0 0 {name=l44 lab=vdd}
T {min size} 1420 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 420 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 1680 420 0 0 {name=l46 lab=q9}
C {lab_pin.sym} 1720 450 0 0 {name=l47 lab=mb1}
C {lab_pin.sym} 1720 420 0 0 {name=l48 lab=vss}
T {min size} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 0 {name=l49 lab=mb1}
C {lab_pin.sym} 80 640 0 0 {name=l50 lab=q7}
C {lab_pin.sym} 120 670 0 0 {name=l51 lab=mb2}
C {lab_pin.sym} 120 640 0 0 {name=l52 lab=vss}
T {min size} 140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l53 lab=mb2}
C {lab_pin.sym} 400 640 0 0 {name=l54 lab=q5}
C {lab_pin.sym} 440 670 0 0 {name=l55 lab=mb3}
C {lab_pin.sym} 440 640 0 0 {name=l56 lab=vss}
T {min size} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 640 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 610 0 0 {name=l57 lab=mb3}
C {lab_pin.sym} 720 640 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 760 670 0 0 {name=l59 lab=mb4}
C {lab_pin.sym} 760 640 0 0 {name=l60 lab=vss}
T {min size} 780 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 640 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 610 0 0 {name=l61 lab=mb4}
C {lab_pin.sym} 1040 640 0 0 {name=l62 lab=q3b}
C {lab_pin.sym} 1080 670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1080 640 0 0 {name=l64 lab=vss}
T {min size} 1100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 640 0 0 {name=MP9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 610 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1360 640 0 0 {name=l66 lab=mb}
C {lab_pin.sym} 1400 670 0 0 {name=l67 lab=m1}
C {lab_pin.sym} 1400 640 0 0 {name=l68 lab=vdd}
T {min size} 1420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 640 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 610 0 0 {name=l69 lab=m1}
C {lab_pin.sym} 1680 640 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1720 670 0 0 {name=l71 lab=m}
C {lab_pin.sym} 1720 640 0 0 {name=l72 lab=vdd}
T {min size} 1740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 0 {name=l73 lab=m}
C {lab_pin.sym} 80 860 0 0 {name=l74 lab=mb}
C {lab_pin.sym} 120 890 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 120 860 0 0 {name=l76 lab=vss}
T {min size} 140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 860 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l77 lab=m}
C {lab_pin.sym} 400 860 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 440 890 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 860 0 0 {name=l80 lab=vss}
T {min size} 460 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 860 0 0 {name=MP11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 830 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 720 860 0 0 {name=l82 lab=m}
C {lab_pin.sym} 760 890 0 0 {name=l83 lab=t1}
C {lab_pin.sym} 760 860 0 0 {name=l84 lab=vdd}
T {min size: fast reset} 780 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 860 0 0 {name=MN11 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 830 0 0 {name=l85 lab=t1}
C {lab_pin.sym} 1040 860 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1080 890 0 0 {name=l87 lab=u1}
C {lab_pin.sym} 1080 860 0 0 {name=l88 lab=vss}
T {bias unit: 25 na} 1100 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 860 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 830 0 0 {name=l89 lab=u1}
C {lab_pin.sym} 1360 860 0 0 {name=l90 lab=m}
C {lab_pin.sym} 1400 890 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1400 860 0 0 {name=l92 lab=vss}
T {min size: switch below bias} 1420 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 860 0 0 {name=MP12 W=0.42 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 830 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1680 860 0 0 {name=l94 lab=t1}
C {lab_pin.sym} 1720 890 0 0 {name=l95 lab=fm}
C {lab_pin.sym} 1720 860 0 0 {name=l96 lab=vdd}
T {long l: low crowbar} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=MN13 W=0.42 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1050 0 0 {name=l97 lab=fm}
C {lab_pin.sym} 80 1080 0 0 {name=l98 lab=t1}
C {lab_pin.sym} 120 1110 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 120 1080 0 0 {name=l100 lab=vss}
T {long l: low crowbar} 140 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1080 0 0 {name=MN14 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1050 0 0 {name=l101 lab=t1}
C {lab_pin.sym} 400 1080 0 0 {name=l102 lab=fm}
C {lab_pin.sym} 440 1110 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 440 1080 0 0 {name=l104 lab=vss}
T {long l: snaps fm, reset wins} 460 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1080 0 0 {name=MP13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1050 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 720 1080 0 0 {name=l106 lab=fm}
C {lab_pin.sym} 760 1110 0 0 {name=l107 lab=fmb}
C {lab_pin.sym} 760 1080 0 0 {name=l108 lab=vdd}
T {min size} 780 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1080 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1050 0 0 {name=l109 lab=fmb}
C {lab_pin.sym} 1040 1080 0 0 {name=l110 lab=fm}
C {lab_pin.sym} 1080 1110 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1080 1080 0 0 {name=l112 lab=vss}
T {min size} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1080 0 0 {name=MP14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1050 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1360 1080 0 0 {name=l114 lab=w11}
C {lab_pin.sym} 1400 1110 0 0 {name=l115 lab=w11b}
C {lab_pin.sym} 1400 1080 0 0 {name=l116 lab=vdd}
T {min size} 1420 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1080 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1050 0 0 {name=l117 lab=w11b}
C {lab_pin.sym} 1680 1080 0 0 {name=l118 lab=w11}
C {lab_pin.sym} 1720 1110 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1720 1080 0 0 {name=l120 lab=vss}
T {min size} 1740 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MN17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l121 lab=win}
C {lab_pin.sym} 80 1300 0 0 {name=l122 lab=w11b}
C {lab_pin.sym} 120 1330 0 0 {name=l123 lab=w9}
C {lab_pin.sym} 120 1300 0 0 {name=l124 lab=vss}
T {min size: pass gate} 140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MP15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l125 lab=w9}
C {lab_pin.sym} 400 1300 0 0 {name=l126 lab=w11}
C {lab_pin.sym} 440 1330 0 0 {name=l127 lab=win}
C {lab_pin.sym} 440 1300 0 0 {name=l128 lab=vdd}
T {min size: pass gate} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1300 0 0 {name=MN18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1270 0 0 {name=l129 lab=win}
C {lab_pin.sym} 720 1300 0 0 {name=l130 lab=w11}
C {lab_pin.sym} 760 1330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 760 1300 0 0 {name=l132 lab=vss}
T {min size: holds win low} 780 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1300 0 0 {name=MN19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 0 {name=l133 lab=cn}
C {lab_pin.sym} 1040 1300 0 0 {name=l134 lab=fmb}
C {lab_pin.sym} 1080 1330 0 0 {name=l135 lab=win}
C {lab_pin.sym} 1080 1300 0 0 {name=l136 lab=vss}
T {min size: sample switch} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1300 0 0 {name=MP16 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1360 1300 0 0 {name=l138 lab=cn}
C {lab_pin.sym} 1400 1330 0 0 {name=l139 lab=capb}
C {lab_pin.sym} 1400 1300 0 0 {name=l140 lab=vdd}
T {long l: low trip, easy write} 1420 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=MN20 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 0 {name=l141 lab=capb}
C {lab_pin.sym} 1680 1300 0 0 {name=l142 lab=cn}
C {lab_pin.sym} 1720 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1720 1300 0 0 {name=l144 lab=vss}
T {wide: low trip, easy write} 1740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1520 0 0 {name=MP17 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1490 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 80 1520 0 0 {name=l146 lab=capb}
C {lab_pin.sym} 120 1550 0 0 {name=l147 lab=cn}
C {lab_pin.sym} 120 1520 0 0 {name=l148 lab=vdd}
T {long l: keeper loses to writes} 140 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1520 0 0 {name=MN21 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1490 0 0 {name=l149 lab=cn}
C {lab_pin.sym} 400 1520 0 0 {name=l150 lab=capb}
C {lab_pin.sym} 440 1550 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 440 1520 0 0 {name=l152 lab=vss}
T {long l: keeper loses to writes} 460 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1520 0 0 {name=MN22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1490 0 0 {name=l153 lab=wk}
C {lab_pin.sym} 720 1520 0 0 {name=l154 lab=fm}
C {lab_pin.sym} 760 1550 0 0 {name=l155 lab=wk1}
C {lab_pin.sym} 760 1520 0 0 {name=l156 lab=vss}
T {min size: set stack} 780 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1520 0 0 {name=MN23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1490 0 0 {name=l157 lab=wk1}
C {lab_pin.sym} 1040 1520 0 0 {name=l158 lab=cn}
C {lab_pin.sym} 1080 1550 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1080 1520 0 0 {name=l160 lab=vss}
T {min size: set stack} 1100 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1520 0 0 {name=MN24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1490 0 0 {name=l161 lab=wkc}
C {lab_pin.sym} 1360 1520 0 0 {name=l162 lab=rst}
C {lab_pin.sym} 1400 1550 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1400 1520 0 0 {name=l164 lab=vss}
T {min size: clears wake} 1420 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1520 0 0 {name=MP18 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1490 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1680 1520 0 0 {name=l166 lab=wkc}
C {lab_pin.sym} 1720 1550 0 0 {name=l167 lab=wk}
C {lab_pin.sym} 1720 1520 0 0 {name=l168 lab=vdd}
T {long l: set stack wins} 1740 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1740 0 0 {name=MN25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1710 0 0 {name=l169 lab=wk}
C {lab_pin.sym} 80 1740 0 0 {name=l170 lab=wkc}
C {lab_pin.sym} 120 1770 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 120 1740 0 0 {name=l172 lab=vss}
T {min size: firm hold} 140 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1740 0 0 {name=MP19 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1710 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 400 1740 0 0 {name=l174 lab=wk}
C {lab_pin.sym} 440 1770 0 0 {name=l175 lab=wkc}
C {lab_pin.sym} 440 1740 0 0 {name=l176 lab=vdd}
T {long l: rst wins} 460 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1740 0 0 {name=MN26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1710 0 0 {name=l177 lab=wkc}
C {lab_pin.sym} 720 1740 0 0 {name=l178 lab=wk}
C {lab_pin.sym} 760 1770 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 760 1740 0 0 {name=l180 lab=vss}
T {min size: firm hold} 780 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1740 0 0 {name=MP20 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1710 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1040 1740 0 0 {name=l182 lab=wk}
C {lab_pin.sym} 1080 1770 0 0 {name=l183 lab=wake}
C {lab_pin.sym} 1080 1740 0 0 {name=l184 lab=vdd}
T {wide: drives 50 ff} 1100 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1740 0 0 {name=MN27 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1710 0 0 {name=l185 lab=wake}
C {lab_pin.sym} 1360 1740 0 0 {name=l186 lab=wk}
C {lab_pin.sym} 1400 1770 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1400 1740 0 0 {name=l188 lab=vss}
T {min size: drives 50 ff} 1420 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1740 0 0 {name=MP21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1710 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1680 1740 0 0 {name=l190 lab=fm}
C {lab_pin.sym} 1720 1770 0 0 {name=l191 lab=t2}
C {lab_pin.sym} 1720 1740 0 0 {name=l192 lab=vdd}
T {min size: fast reset} 1740 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1960 0 0 {name=MN28 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1930 0 0 {name=l193 lab=t2}
C {lab_pin.sym} 80 1960 0 0 {name=l194 lab=nbias}
C {lab_pin.sym} 120 1990 0 0 {name=l195 lab=u2}
C {lab_pin.sym} 120 1960 0 0 {name=l196 lab=vss}
T {bias unit: 25 na} 140 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1960 0 0 {name=MN29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1930 0 0 {name=l197 lab=u2}
C {lab_pin.sym} 400 1960 0 0 {name=l198 lab=fm}
C {lab_pin.sym} 440 1990 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 440 1960 0 0 {name=l200 lab=vss}
T {min size: switch below bias} 460 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1960 0 0 {name=MP22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1930 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 720 1960 0 0 {name=l202 lab=t2}
C {lab_pin.sym} 760 1990 0 0 {name=l203 lab=done}
C {lab_pin.sym} 760 1960 0 0 {name=l204 lab=vdd}
T {wide: early trip, short pulse} 780 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1960 0 0 {name=MN30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1930 0 0 {name=l205 lab=done}
C {lab_pin.sym} 1040 1960 0 0 {name=l206 lab=t2}
C {lab_pin.sym} 1080 1990 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1080 1960 0 0 {name=l208 lab=vss}
T {min size: small ramp load} 1100 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1960 0 0 {name=MN31 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1930 0 0 {name=l209 lab=t2}
C {lab_pin.sym} 1360 1960 0 0 {name=l210 lab=done}
C {lab_pin.sym} 1400 1990 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1400 1960 0 0 {name=l212 lab=vss}
T {long l: snaps done, reset wins} 1420 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1960 0 0 {name=MP23 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1930 0 0 {name=l213 lab=fm}
C {lab_pin.sym} 1680 1960 0 0 {name=l214 lab=done}
C {lab_pin.sym} 1720 1990 0 0 {name=l215 lab=os}
C {lab_pin.sym} 1720 1960 0 0 {name=l216 lab=vdd}
T {long l: restart after capture} 1740 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2180 0 0 {name=MN32 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2150 0 0 {name=l217 lab=os}
C {lab_pin.sym} 80 2180 0 0 {name=l218 lab=done}
C {lab_pin.sym} 120 2210 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 120 2180 0 0 {name=l220 lab=vss}
T {min size} 140 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2180 0 0 {name=MN33 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2150 0 0 {name=l221 lab=os}
C {lab_pin.sym} 400 2180 0 0 {name=l222 lab=fmb}
C {lab_pin.sym} 440 2210 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 440 2180 0 0 {name=l224 lab=vss}
T {min size: holds os until fmb} 460 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 2180 0 0 {name=MP24 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 2150 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 720 2180 0 0 {name=l226 lab=armb}
C {lab_pin.sym} 760 2210 0 0 {name=l227 lab=arm}
C {lab_pin.sym} 760 2180 0 0 {name=l228 lab=vdd}
T {long l: rst wins} 780 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2180 0 0 {name=MN34 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2150 0 0 {name=l229 lab=arm}
C {lab_pin.sym} 1040 2180 0 0 {name=l230 lab=armb}
C {lab_pin.sym} 1080 2210 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1080 2180 0 0 {name=l232 lab=vss}
T {min size: firm hold} 1100 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2180 0 0 {name=MP25 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2150 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1360 2180 0 0 {name=l234 lab=arm}
C {lab_pin.sym} 1400 2210 0 0 {name=l235 lab=armb}
C {lab_pin.sym} 1400 2180 0 0 {name=l236 lab=vdd}
T {long l: done wins} 1420 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2180 0 0 {name=MN35 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2150 0 0 {name=l237 lab=armb}
C {lab_pin.sym} 1680 2180 0 0 {name=l238 lab=arm}
C {lab_pin.sym} 1720 2210 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1720 2180 0 0 {name=l240 lab=vss}
T {min size: firm hold} 1740 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=MN36 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2370 0 0 {name=l241 lab=armb}
C {lab_pin.sym} 80 2400 0 0 {name=l242 lab=done}
C {lab_pin.sym} 120 2430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 120 2400 0 0 {name=l244 lab=vss}
T {min size: sets arm} 140 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=MN37 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l245 lab=arm}
C {lab_pin.sym} 400 2400 0 0 {name=l246 lab=rst}
C {lab_pin.sym} 440 2430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 440 2400 0 0 {name=l248 lab=vss}
T {min size: clears arm} 460 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 2400 0 0 {name=MP26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 2370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 720 2400 0 0 {name=l250 lab=armb}
C {lab_pin.sym} 760 2430 0 0 {name=l251 lab=l1}
C {lab_pin.sym} 760 2400 0 0 {name=l252 lab=vdd}
T {min size} 780 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 2400 0 0 {name=MP27 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2370 0 0 {name=l253 lab=l1}
C {lab_pin.sym} 1040 2400 0 0 {name=l254 lab=os}
C {lab_pin.sym} 1080 2430 0 0 {name=l255 lab=launch}
C {lab_pin.sym} 1080 2400 0 0 {name=l256 lab=vdd}
T {min size} 1100 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2400 0 0 {name=MN38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l257 lab=launch}
C {lab_pin.sym} 1360 2400 0 0 {name=l258 lab=armb}
C {lab_pin.sym} 1400 2430 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1400 2400 0 0 {name=l260 lab=vss}
T {min size} 1420 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2400 0 0 {name=MN39 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2370 0 0 {name=l261 lab=launch}
C {lab_pin.sym} 1680 2400 0 0 {name=l262 lab=os}
C {lab_pin.sym} 1720 2430 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1720 2400 0 0 {name=l264 lab=vss}
T {min size} 1740 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2620 0 0 {name=MP28 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2590 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 80 2620 0 0 {name=l266 lab=launch}
C {lab_pin.sym} 120 2650 0 0 {name=l267 lab=wrst}
C {lab_pin.sym} 120 2620 0 0 {name=l268 lab=vdd}
T {min size} 140 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2620 0 0 {name=MN40 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2590 0 0 {name=l269 lab=wrst}
C {lab_pin.sym} 400 2620 0 0 {name=l270 lab=launch}
C {lab_pin.sym} 440 2650 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 440 2620 0 0 {name=l272 lab=vss}
T {min size} 460 2560 0 0 0.2 0.2 {}
