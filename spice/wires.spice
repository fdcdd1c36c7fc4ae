* estimated wire loads on the nets between blocks, about 0.1 fF per um of metal 1 or 2
* with the blocks placed as in the plan's floorplan; dropped for a block once it is extracted

.subckt wires di q1 q2 q3 q4 q5 q6 q7 q8 q9 te up dn vtune ntrim ntimer nbias rst en_i preset
+ launch wrst w9 w11 wake vss
* input and taps, 60 to 150 um each
Cdi di vss 12f
Cq1 q1 vss 12f
Cq2 q2 vss 12f
Cq3 q3 vss 12f
Cq4 q4 vss 6f
Cq5 q5 vss 12f
Cq6 q6 vss 6f
Cq7 q7 vss 12f
Cq8 q8 vss 6f
Cq9 q9 vss 15f

* detector and pump
Cte te vss 10f
Cup up vss 5f
Cdn dn vss 5f
Cvtune vtune vss 30f

* bias and control spines along both rows of cells, about 400 um
Cntrim ntrim vss 45f
Cntimer ntimer vss 20f
Cnbias nbias vss 20f
Crst rst vss 45f
Cen_i en_i vss 20f
Cpreset preset vss 5f

* timer
Claunch launch vss 8f
Cwrst wrst vss 40f
Cw9 w9 vss 15f
Cw11 w11 vss 15f
Cwake wake vss 10f
.ends wires
