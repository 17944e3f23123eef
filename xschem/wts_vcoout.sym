v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDDD dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSSD dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=tap dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=tapb dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vco dir=out}
L 4 -120 -40 -100 -40 {}
T {VDDD} -95 -47 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {VSSD} -95 -27 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {tap} -95 -7 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {tapb} -95 13 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {vco} 95 -7 0 1 0.2 0.2 {}
T {@symname} -100 -80 0 0 0.3 0.3 {}
T {@name} -100 65 0 0 0.2 0.2 {}
