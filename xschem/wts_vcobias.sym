v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -70 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDDA dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSSA dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=pdb dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vs dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=pbias dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=nbias dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vref dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ga dir=out}
B 5 117.5 57.5 122.5 62.5 {name=g dir=in}
L 4 -120 -40 -100 -40 {}
T {VDDA} -95 -47 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {VSSA} -95 -27 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {pd} -95 -7 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {pdb} -95 13 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {vs} -95 33 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {pbias} 95 -27 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {nbias} 95 -7 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {vref} 95 13 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {ga} 95 33 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {g} 95 53 0 1 0.2 0.2 {}
T {@symname} -100 -90 0 0 0.3 0.3 {}
T {@name} -100 95 0 0 0.2 0.2 {}
