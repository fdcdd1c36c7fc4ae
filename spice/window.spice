* match window timer: eleven replica delay cells. The matcher launches a pulse of about
* two chips, longer than a cell delay and shorter than the gap to the next MATCH rise.

.subckt window launch ntrim vtune rst w9 w11 vdd vss
xc1 launch t1 ntrim vtune rst vdd vss delay_cell
xc2 t1 t2 ntrim vtune rst vdd vss delay_cell
xc3 t2 t3 ntrim vtune rst vdd vss delay_cell
xc4 t3 t4 ntrim vtune rst vdd vss delay_cell
xc5 t4 t5 ntrim vtune rst vdd vss delay_cell
xc6 t5 t6 ntrim vtune rst vdd vss delay_cell
xc7 t6 t7 ntrim vtune rst vdd vss delay_cell
xc8 t7 t8 ntrim vtune rst vdd vss delay_cell
xc9 t8 w9 ntrim vtune rst vdd vss delay_cell
xc10 w9 t10 ntrim vtune rst vdd vss delay_cell
xc11 t10 w11 ntrim vtune rst vdd vss delay_cell
.ends window
