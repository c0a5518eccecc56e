* Stand-in tank with devices only.
.subckt tank p1 p2 vss
R0 p1 vss 1k
R1 p2 vss 1k
.ends tank
