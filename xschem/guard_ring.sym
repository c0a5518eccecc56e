v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 20 {}
L 4 60 20 -60 20 {}
L 4 -60 20 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {b} -55 -5 0 0 0.2 0.2 {}
