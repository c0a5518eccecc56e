* lo_core, extracted by Magic
.subckt lo_core p1 p2 s1 s2 sct vcore vbuf vss ibias band0 band1 band2 band3 band4 bd1 bd2 outp outn
X0 p1 s2 tail vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33
+ w=5 l=0.15
X1 p2 s1 tail vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 p1 xcp1_x0 sky130_fd_pr__cap_mim_m3_1 l=2.97 w=2.97
Cw0 p1 vss 2e-15
Cw1 vss p1 1e-15
Cw2 p1 band0 5e-16
Cw3 p1 xcp1_x0 2.5e-16
Cw4 p1 s2 3e-15
Cw5 s2 p1 1e-15
Cw6 p2 vss 4e-15
Cw7 p2 untied_substrate 5e-16
Cw8 p2 s1 2e-15
Cw9 s1 vss 3e-14
Cw10 s1 s2 1.5e-15
Cw11 s2 vcore 3e-14
Cw12 s1 xcs2_x4 1e-16
Cw13 xcs1_x0 xcs1_x1 2e-16
Cw14 xcs1_x0 vss 1e-15
Cw15 xcs1_x1 vss 2e-15
Cw16 xcs1_x2 vss 4e-15
Cw17 xcs1_x3 vss 8e-15
Cw18 xcs1_x4 vss 1.6e-14
Cw19 xcs2_x0 vss 1e-15
Cw20 xcs2_x1 vss 2e-15
Cw21 xcs2_x2 vss 4e-15
Cw22 xcs2_x3 vss 8e-15
Cw23 xcs2_x4 vss 1.6e-14
Cw24 xcp1_x0 vss 5e-16
Cw25 xcp1_x1 vss 1e-15
Cw26 xcp1_x2 vss 2e-15
Cw27 xcp1_x3 vss 4e-15
Cw28 xcp1_x4 vss 8e-15
Cw29 xcp2_x0 vss 5e-16
Cw30 xcp2_x1 vss 1e-15
Cw31 xcp2_x2 vss 2e-15
Cw32 xcp2_x3 vss 4e-15
CW33 XCP2_X4 VSS 8E-15
Rsubstrate untied_substrate 0 1m
.ends lo_core
