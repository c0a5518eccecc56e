* Stand-in tank with a coupling from p1 to tail that p2 lacks.
.subckt tank p1 p2 s1 s2 vss
X0 p1 s2 tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=0.825 as=0.825
X1 p2 s1 tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=0.825 as=0.825
R0 tail vss 1m
C0 p1 vss 10f
C1 vss p2 0.01p
C2 p1 s1 2.5e-15
C3 p2 s2 2.5fF
C4 s1 p1 0.5f
C5 p2 s2 500e-18
C6 p1 s2 1f
C7 s1 p2 1.0e-15
C8 s1 vss 6f
C9 s2 vss 6.05f
C10 p1 p2 1.2f
C11 s1 s2 4f
C12 tail vss 20f
C13 p1 tail 0.3f
.ends tank
