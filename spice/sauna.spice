* sauna: clockless wake-up receiver macro

.subckt sauna vdd vss en din trim[3] trim[2] trim[1] trim[0] wake
Xseq en ntrim en_i preset rst vdd vss seq
Xref en_i trim[3] trim[2] trim[1] trim[0] nbias ntrim ntimer vdd vss ref
Xschmitt din rst di vdd vss schmitt
Xcore di q1 q2 q3 q4 q5 q6 q7 q8 q9 vtune ntrim rst vdd vss core
Xpd di q2 te rst up dn nbias vdd vss pd
Xcp up dn te nbias vtune vdd vss cp
Xvpre preset ntrim vtune vdd vss vpre
Xmatcher q1 q3 q5 q7 q9 w9 w11 rst te launch wrst wake nbias vdd vss matcher
Xwindow launch ntimer vtune wrst w9 w11 vdd vss window
Xwires di q1 q2 q3 q4 q5 q6 q7 q8 q9 te up dn vtune ntrim ntimer nbias rst en_i preset
+ launch wrst w9 w11 wake vss wires
.ends sauna
