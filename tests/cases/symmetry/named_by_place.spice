* Stand-in tank with bank nodes named by instance and resistor midpoints named by place.
.subckt tank p1 p2 s1 s2 vss
C0 p1 vss 10f
C1 p2 vss 10f
C2 s1 vss 6f
C3 s2 vss 6f
C4 p1 xcp1_x0 2f
C5 p2 xcp2_x0 2f
C6 p1 net_n38_685_n21_935 0.05f
C7 p2 net_37_505_n21_935 0.05f
C8 p1 bg1 1f
C9 p2 bg2 1f
C10 s1 tail 5f
C11 s2 tail 5.3f
.ends tank
