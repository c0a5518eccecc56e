v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4:3 met5 transformer of the buffer, one res_generic_m5 marker at the outer end of each half-winding} -200 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=p1}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=p1}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=p2}
C {lab_pin.sym} -300 -60 0 0 {name=l4 sig_type=std_logic lab=p2}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=pct}
C {lab_pin.sym} -300 -20 0 0 {name=l6 sig_type=std_logic lab=pct}
C {devices/iopin.sym} -300 20 0 0 {name=p7 lab=s1}
C {lab_pin.sym} -300 20 0 0 {name=l8 sig_type=std_logic lab=s1}
C {devices/iopin.sym} -300 60 0 0 {name=p9 lab=s2}
C {lab_pin.sym} -300 60 0 0 {name=l10 sig_type=std_logic lab=s2}
C {devices/iopin.sym} -300 100 0 0 {name=p11 lab=sct}
C {lab_pin.sym} -300 100 0 0 {name=l12 sig_type=std_logic lab=sct}
C {sky130_fd_pr/res_generic_m5.sym} 0 0 0 0 {name=R1
W=6
L=2
model=res_generic_m5
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 30 0 0 {name=l14 sig_type=std_logic lab=pct}
C {sky130_fd_pr/res_generic_m5.sym} 150 0 0 0 {name=R2
W=6
L=2
model=res_generic_m5
mult=1}
C {lab_pin.sym} 150 -30 0 0 {name=l15 sig_type=std_logic lab=pct}
C {lab_pin.sym} 150 30 0 0 {name=l16 sig_type=std_logic lab=p2}
C {sky130_fd_pr/res_generic_m5.sym} 300 0 0 0 {name=R3
W=8
L=2
model=res_generic_m5
mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=sct}
C {sky130_fd_pr/res_generic_m5.sym} 450 0 0 0 {name=R4
W=8
L=2
model=res_generic_m5
mult=1}
C {lab_pin.sym} 450 -30 0 0 {name=l19 sig_type=std_logic lab=sct}
C {lab_pin.sym} 450 30 0 0 {name=l20 sig_type=std_logic lab=s2}
