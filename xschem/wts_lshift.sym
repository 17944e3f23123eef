v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDDA dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSSA dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VDDD dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSSD dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=pd dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=th dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vco_en dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=pd_a dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=pdb_a dir=out}
B 5 117.5 7.5 122.5 12.5 {name=th_a dir=out}
B 5 117.5 27.5 122.5 32.5 {name=run_a dir=out}
L 4 -120 -60 -100 -60 {}
T {VDDA} -95 -67 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {VSSA} -95 -47 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {VDDD} -95 -27 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {VSSD} -95 -7 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {pd} -95 13 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {th} -95 33 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {vco_en} -95 53 0 0 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {pd_a} 95 -37 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {pdb_a} 95 -17 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
T {th_a} 95 3 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {run_a} 95 23 0 1 0.2 0.2 {}
T {@symname} -100 -110 0 0 0.3 0.3 {}
T {@name} -100 95 0 0 0.2 0.2 {}
