v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -80 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VDDA dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSSA dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=run dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=pdb dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=nbias dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=vref dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=tap dir=out}
B 5 117.5 7.5 122.5 12.5 {name=tapb dir=out}
L 4 -120 -50 -100 -50 {}
T {VDDA} -95 -57 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {VSSA} -95 -37 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {run} -95 -17 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {pd} -95 3 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {pdb} -95 23 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {nbias} -95 43 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {vref} -95 63 0 0 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {tap} 95 -17 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
T {tapb} 95 3 0 1 0.2 0.2 {}
T {@symname} -100 -100 0 0 0.3 0.3 {}
T {@name} -100 95 0 0 0.2 0.2 {}
