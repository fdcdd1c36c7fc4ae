* ideal stand-in of the macro for testing the benches' plumbing; not a design
* cells of 500 ns on both edges (a ramp of 1 V/us on 1 pF for each input level, held at 1.5 V,
* reset in about 10 ns), PRESET for 9 us after EN, WAKE from 45 us after EN at trim
* codes 5 to 9 only, and a fixed 10.8 MOhm load on the supply (0.3 uW at 1.8 V)

.subckt sauna vdd vss en din trim[3] trim[2] trim[1] trim[0] wake
Rload vdd vss 10.8Meg
Rvtune vtune vss 1Meg

Bdi di vss V = 0.9 + 0.9 * tanh(50 * (v(din) - 0.9))
Bs1 vss s1 I = v(di) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s1) - 1.5)) : -0.1m * v(s1)
Cs1 s1 vss 1p
Rs1 s1 vss 1G
Br1 vss r1 I = v(di) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r1) - 1.5)) : -0.1m * v(r1)
Cr1 r1 vss 1p
Rr1 r1 vss 1G
B1 q1 vss V = v(di) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s1) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r1)))
Bs2 vss s2 I = v(q1) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s2) - 1.5)) : -0.1m * v(s2)
Cs2 s2 vss 1p
Rs2 s2 vss 1G
Br2 vss r2 I = v(q1) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r2) - 1.5)) : -0.1m * v(r2)
Cr2 r2 vss 1p
Rr2 r2 vss 1G
B2 q2 vss V = v(q1) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s2) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r2)))
Bs3 vss s3 I = v(q2) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s3) - 1.5)) : -0.1m * v(s3)
Cs3 s3 vss 1p
Rs3 s3 vss 1G
Br3 vss r3 I = v(q2) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r3) - 1.5)) : -0.1m * v(r3)
Cr3 r3 vss 1p
Rr3 r3 vss 1G
B3 q3 vss V = v(q2) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s3) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r3)))
Bs4 vss s4 I = v(q3) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s4) - 1.5)) : -0.1m * v(s4)
Cs4 s4 vss 1p
Rs4 s4 vss 1G
Br4 vss r4 I = v(q3) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r4) - 1.5)) : -0.1m * v(r4)
Cr4 r4 vss 1p
Rr4 r4 vss 1G
B4 q4 vss V = v(q3) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s4) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r4)))
Bs5 vss s5 I = v(q4) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s5) - 1.5)) : -0.1m * v(s5)
Cs5 s5 vss 1p
Rs5 s5 vss 1G
Br5 vss r5 I = v(q4) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r5) - 1.5)) : -0.1m * v(r5)
Cr5 r5 vss 1p
Rr5 r5 vss 1G
B5 q5 vss V = v(q4) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s5) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r5)))
Bs6 vss s6 I = v(q5) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s6) - 1.5)) : -0.1m * v(s6)
Cs6 s6 vss 1p
Rs6 s6 vss 1G
Br6 vss r6 I = v(q5) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r6) - 1.5)) : -0.1m * v(r6)
Cr6 r6 vss 1p
Rr6 r6 vss 1G
B6 q6 vss V = v(q5) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s6) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r6)))
Bs7 vss s7 I = v(q6) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s7) - 1.5)) : -0.1m * v(s7)
Cs7 s7 vss 1p
Rs7 s7 vss 1G
Br7 vss r7 I = v(q6) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r7) - 1.5)) : -0.1m * v(r7)
Cr7 r7 vss 1p
Rr7 r7 vss 1G
B7 q7 vss V = v(q6) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s7) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r7)))
Bs8 vss s8 I = v(q7) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s8) - 1.5)) : -0.1m * v(s8)
Cs8 s8 vss 1p
Rs8 s8 vss 1G
Br8 vss r8 I = v(q7) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r8) - 1.5)) : -0.1m * v(r8)
Cr8 r8 vss 1p
Rr8 r8 vss 1G
B8 q8 vss V = v(q7) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s8) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r8)))
Bs9 vss s9 I = v(q8) > 0.9 ? 0.5u - 0.5u * tanh(20 * (v(s9) - 1.5)) : -0.1m * v(s9)
Cs9 s9 vss 1p
Rs9 s9 vss 1G
Br9 vss r9 I = v(q8) < 0.9 ? 0.5u - 0.5u * tanh(20 * (v(r9) - 1.5)) : -0.1m * v(r9)
Cr9 r9 vss 1p
Rr9 r9 vss 1G
B9 q9 vss V = v(q8) > 0.9 ? 0.9 + 0.9 * tanh(50 * (v(s9) - 0.5)) : 0.9 + 0.9 * tanh(50 * (0.5 - v(r9)))

Rpre en en_late 12.984Meg
Cpre en_late vss 1p
Bpreset preset vss V = 0.9 + 0.9 * tanh(50 * (v(en) - v(en_late) - 0.9))

Rwake en en_wake 63.478Meg
Cwake en_wake vss 1p
Bcode code vss V = (v(trim[0]) > 0.9 ? 1 : 0) + (v(trim[1]) > 0.9 ? 2 : 0) + (v(trim[2]) > 0.9 ? 4 : 0) + (v(trim[3]) > 0.9 ? 8 : 0)
Bwake wake vss V = (v(code) > 4.5 && v(code) < 9.5) ? 0.9 + 0.9 * tanh(50 * (min(v(en), v(en_wake)) - 0.9)) : 0
.ends sauna
