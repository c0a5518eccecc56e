v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:40 pfet mirror, reference diode-connected} -200 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=in}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=out}
C {lab_pin.sym} -300 -60 0 0 {name=l4 sig_type=std_logic lab=out}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=s}
C {lab_pin.sym} -300 -20 0 0 {name=l6 sig_type=std_logic lab=s}
C {devices/iopin.sym} -300 20 0 0 {name=p7 lab=b}
C {lab_pin.sym} -300 20 0 0 {name=l8 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=9.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
L=0.15
W=374.4
nf=160
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=l15 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=b}
