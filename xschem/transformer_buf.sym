v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -80 -60 -100 -60 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 20 -100 20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=p1 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=p2 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=pct dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=s1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=s2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=sct dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {p1} -75 -65 0 0 0.2 0.2 {}
T {p2} -75 -25 0 0 0.2 0.2 {}
T {pct} -75 15 0 0 0.2 0.2 {}
T {s1} 75 -65 0 1 0.2 0.2 {}
T {s2} 75 -25 0 1 0.2 0.2 {}
T {sct} 75 15 0 1 0.2 0.2 {}
