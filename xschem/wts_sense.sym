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
B 5 -122.5 -32.5 -117.5 -27.5 {name=VDDA dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VSSA dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=pdb dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=th dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vs dir=out}
L 4 -120 -30 -100 -30 {}
T {VDDA} -95 -37 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {VSSA} -95 -17 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {pdb} -95 3 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {th} -95 23 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {vs} 95 -7 0 1 0.2 0.2 {}
T {@symname} -100 -80 0 0 0.3 0.3 {}
T {@name} -100 65 0 0 0.2 0.2 {}
