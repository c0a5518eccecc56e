v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank unit of weight 16: MIM from t to x, switch from x to vss, bias resistor from x to vb} -200 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=t}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=t}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=g}
C {lab_pin.sym} -300 -60 0 0 {name=l4 sig_type=std_logic lab=g}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=vb}
C {lab_pin.sym} -300 -20 0 0 {name=l6 sig_type=std_logic lab=vb}
C {devices/iopin.sym} -300 20 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -300 20 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=C1
model=cap_mim_m3_1
W=19.85
L=19.85
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l9 sig_type=std_logic lab=t}
C {lab_pin.sym} 0 -120 0 0 {name=l10 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=256
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -100 0 0 {name=R1
L=8.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -130 0 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 200 -70 0 0 {name=l16 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 -100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 50 0 0 {name=R2
L=8.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 20 0 0 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 200 80 0 0 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 180 50 0 0 {name=l20 sig_type=std_logic lab=vss}
