v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -80 -40 -100 -40 {}
L 4 -80 0 -100 0 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=out dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=s dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {in} -75 -45 0 0 0.2 0.2 {}
T {out} -75 -5 0 0 0.2 0.2 {}
T {s} 75 -45 0 1 0.2 0.2 {}
T {b} 75 -5 0 1 0.2 0.2 {}
