* wiring capacitors of two nets split into nodes
.subckt cell sp sn vss
Rw1 sp sp__a_1n0 10
Cw0 sp sp__a_1n0 2e-15
Cw1 sp__a_1n0 vss 3.5e-15
Cw2 sp sn 0.5f
Cw3 sn__a_2n1 vss 1.25f
C4 spx vss 7f
.ends
