* refstart bench, trim code 0
.include /tmp/ci/main/build/signoff/sauna/spec/refstart/tt/header.spice
.include /tmp/ci/main/build/signoff/sauna/spec/refstart/tt/cells.spice
.include /tmp/ci/main/spice/core.spice
.include /tmp/ci/main/spice/window.spice
.include /tmp/ci/main/spice/wires.spice
.include /tmp/ci/main/spice/sauna.spice

Vdd vdd 0 1.8
Vss vss 0 0
Xdut vdd vss en din trim[3] trim[2] trim[1] trim[0] wake sauna
Ven en_src 0 PWL(0 0 1e-06 0 1.02e-06 1.8)
Ren en_src en 1k
Vdin din_src 0 PWL(0 0 1 0)
Rdin din_src din 1k
Vtrim0 trim_src0 0 0
Rtrim0 trim_src0 trim[0] 10k
Vtrim1 trim_src1 0 0
Rtrim1 trim_src1 trim[1] 10k
Vtrim2 trim_src2 0 0
Rtrim2 trim_src2 trim[2] 10k
Vtrim3 trim_src3 0 0
Rtrim3 trim_src3 trim[3] 10k
Cwake wake 0 50f
Xprobe probe_d xdut.ntrim vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
Vprobe probe_d 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=3e-3
save v(en) i(vprobe)
tran 20n 0.0001
wrdata nobyp.txt v(en) i(vprobe)
.endc
.end
