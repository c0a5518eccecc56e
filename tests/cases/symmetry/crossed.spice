* Stand-in tank where p1 and p2 couple alike to s1, so each drain sees a different gate
* from its mirror.
.subckt tank p1 p2 s1 s2 vss
C0 p1 vss 10f
C1 p2 vss 10f
C2 p1 s1 3f
C3 p2 s1 3f
C4 p1 s2 1f
C5 p2 s2 1f
.ends tank
