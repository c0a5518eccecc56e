.subckt tank p1 p2 vss
C0 p1 vss 10f
C1 p2 vss 10f
+ m=2
.ends tank
