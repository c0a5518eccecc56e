* Stand-in tank whose s2 has no capacitance.
.subckt tank p1 p2 s1 s2 vss
C0 p1 vss 10f
C1 p2 vss 10f
C2 p1 s1 3f
.ends tank
