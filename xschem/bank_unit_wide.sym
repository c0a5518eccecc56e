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
B 5 -102.5 -42.5 -97.5 -37.5 {name=t dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=g dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vb dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {t} -75 -45 0 0 0.2 0.2 {}
T {g} -75 -5 0 0 0.2 0.2 {}
T {vb} 75 -45 0 1 0.2 0.2 {}
T {vss} 75 -5 0 1 0.2 0.2 {}
