* match window timer: a timer cell of nine cell delays to w9, then two line cells to w11

.subckt window launch ntrim vtune rst w9 w11 vdd vss
xt9 launch w9 ntrim vtune rst vdd vss timer_cell
xc10 w9 t10 ntrim vtune rst vdd vss delay_cell
xc11 t10 w11 ntrim vtune rst vdd vss delay_cell
.ends window
