* delay line core: nine cells and the vtune hold capacitor

.subckt core di q1 q2 q3 q4 q5 q6 q7 q8 q9 vtune ntrim rst vdd vss
xc1 di q1 ntrim vtune rst vdd vss delay_cell
xc2 q1 q2 ntrim vtune rst vdd vss delay_cell
xc3 q2 q3 ntrim vtune rst vdd vss delay_cell
xc4 q3 q4 ntrim vtune rst vdd vss delay_cell
xc5 q4 q5 ntrim vtune rst vdd vss delay_cell
xc6 q5 q6 ntrim vtune rst vdd vss delay_cell
xc7 q6 q7 ntrim vtune rst vdd vss delay_cell
xc8 q7 q8 ntrim vtune rst vdd vss delay_cell
xc9 q8 q9 ntrim vtune rst vdd vss delay_cell

* hold capacitor, four 1 pF plates
xh1 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh2 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh3 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xh4 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ends core
