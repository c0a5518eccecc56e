v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
L 4 -100 -180 -120 -180 {}
L 4 -100 -140 -120 -140 {}
L 4 -100 -100 -120 -100 {}
L 4 -100 -60 -120 -60 {}
L 4 -100 -20 -120 -20 {}
L 4 -100 20 -120 20 {}
L 4 -100 60 -120 60 {}
L 4 -100 100 -120 100 {}
L 4 -100 140 -120 140 {}
L 4 100 -180 120 -180 {}
L 4 100 -140 120 -140 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 100 140 120 140 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=p1 dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=p2 dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=s1 dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=s2 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=sct dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vcore dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vbuf dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=vss dir=inout}
B 5 -122.5 137.5 -117.5 142.5 {name=ibias dir=inout}
B 5 117.5 -182.5 122.5 -177.5 {name=band0 dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=band1 dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=band2 dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=band3 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=band4 dir=in}
B 5 117.5 17.5 122.5 22.5 {name=bd1 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=bd2 dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=outp dir=inout}
B 5 117.5 137.5 122.5 142.5 {name=outn dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 0 -220 0 0 0.2 0.2 {hcenter=true}
T {p1} -95 -185 0 0 0.2 0.2 {}
T {p2} -95 -145 0 0 0.2 0.2 {}
T {s1} -95 -105 0 0 0.2 0.2 {}
T {s2} -95 -65 0 0 0.2 0.2 {}
T {sct} -95 -25 0 0 0.2 0.2 {}
T {vcore} -95 15 0 0 0.2 0.2 {}
T {vbuf} -95 55 0 0 0.2 0.2 {}
T {vss} -95 95 0 0 0.2 0.2 {}
T {ibias} -95 135 0 0 0.2 0.2 {}
T {band0} 95 -185 0 1 0.2 0.2 {}
T {band1} 95 -145 0 1 0.2 0.2 {}
T {band2} 95 -105 0 1 0.2 0.2 {}
T {band3} 95 -65 0 1 0.2 0.2 {}
T {band4} 95 -25 0 1 0.2 0.2 {}
T {bd1} 95 15 0 1 0.2 0.2 {}
T {bd2} 95 55 0 1 0.2 0.2 {}
T {outp} 95 95 0 1 0.2 0.2 {}
T {outn} 95 135 0 1 0.2 0.2 {}
