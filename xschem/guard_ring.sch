v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p-tap ring around the cell, no devices} 0 -60 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=b}
