v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wts_sense: sampled sub-threshold stack} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=pdb}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=th}
C {opin.sym} -400 -540 0 0 {name=p5 lab=vs}
T {reference} -40 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=mp1 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N -20 -300 -40 -300 {lab=va1}
C {lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=va1}
C {lab_pin.sym} 20 -300 0 1 {name=l2 sig_type=std_logic lab=VDDA}
N 20 -330 20 -350 {lab=VDDA}
C {lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=VDDA}
T {diode load of the reference; L=2 so the
mirror ratio holds over VDDA} 130 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=mn1 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X mult=1}
N -20 -180 -40 -180 {lab=pdb}
C {lab_pin.sym} -40 -180 0 0 {name=l4 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=VSSA}
N 20 -150 20 -130 {lab=VSSA}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=VSSA}
T {reference and power-down switch; long and
narrow to keep I1 small at fast_hot; W=0.5 because
the model gives NaN at L=20 W=0.42, ss, -40 degC} 130 -205 0 0 0.25 0.25 {}
N 20 -210 20 -270 {lab=va1}
C {lab_pin.sym} 20 -240 0 1 {name=l7 sig_type=std_logic lab=va1}
T {tracking source, T/H switch, stack, footer} 560 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=mp2 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N 580 -300 560 -300 {lab=va1}
C {lab_pin.sym} 560 -300 0 0 {name=l8 sig_type=std_logic lab=va1}
C {lab_pin.sym} 620 -300 0 1 {name=l9 sig_type=std_logic lab=VDDA}
N 620 -330 620 -350 {lab=VDDA}
C {lab_pin.sym} 620 -350 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {tracking source, 1 of 4; 4:1 so vs settles
within the wake at ff, 125 degC, 1.62 V} 730 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=mp2b L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -300 0 0 {name=l32 sig_type=std_logic lab=va1}
C {lab_pin.sym} 1120 -300 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 -330 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 -270 0 1 {name=l35 sig_type=std_logic lab=it}
T {tracking source, 2 of 4} 1230 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=mp2c L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -180 0 0 {name=l36 sig_type=std_logic lab=va1}
C {lab_pin.sym} 1120 -180 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 -210 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 -150 0 1 {name=l39 sig_type=std_logic lab=it}
T {tracking source, 3 of 4} 1230 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=mp2d L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -60 0 0 {name=l40 sig_type=std_logic lab=va1}
C {lab_pin.sym} 1120 -60 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 -90 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 -30 0 1 {name=l43 sig_type=std_logic lab=it}
T {tracking source, 4 of 4} 1230 -85 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=mp3 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 580 -180 560 -180 {lab=th}
C {lab_pin.sym} 560 -180 0 0 {name=l11 sig_type=std_logic lab=th}
C {lab_pin.sym} 620 -180 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {T/H switch on the source side, so it switches
at any vs; minimum W keeps its off current and
junction on vs small; L=0.5 for less leakage hot} 730 -205 0 0 0.25 0.25 {}
N 620 -210 620 -270 {lab=it}
C {lab_pin.sym} 620 -240 0 1 {name=l13 sig_type=std_logic lab=it}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=mn4 L=8 W=4 nf=2 ad=0.92 as=0.92 pd=4.92 ps=4.92 model=nfet_01v8 spiceprefix=X mult=1}
N 580 -60 560 -60 {lab=vs}
C {lab_pin.sym} 560 -60 0 0 {name=l14 sig_type=std_logic lab=vs}
C {lab_pin.sym} 620 -60 0 1 {name=l15 sig_type=std_logic lab=VSSA}
T {stack 1 of 4, gates on vs: one diode of 4L;
L=8 keeps vs above 0.35 V at the close, fast_hot;
W=4 so I_s/C on vs stays as before cmim;
nf=2 as drawn (ABCD over DCBA)} 730 -85 0 0 0.25 0.25 {}
N 620 -90 620 -150 {lab=vs}
C {lab_pin.sym} 620 -120 0 1 {name=l16 sig_type=std_logic lab=vs}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=mn5 L=8 W=4 nf=2 ad=0.92 as=0.92 pd=4.92 ps=4.92 model=nfet_01v8 spiceprefix=X mult=1}
N 580 60 560 60 {lab=vs}
C {lab_pin.sym} 560 60 0 0 {name=l17 sig_type=std_logic lab=vs}
C {lab_pin.sym} 620 60 0 1 {name=l18 sig_type=std_logic lab=VSSA}
T {stack 2 of 4: as mn4} 730 35 0 0 0.25 0.25 {}
N 620 30 620 -30 {lab=s1}
C {lab_pin.sym} 620 0 0 1 {name=l19 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=mn6 L=8 W=4 nf=2 ad=0.92 as=0.92 pd=4.92 ps=4.92 model=nfet_01v8 spiceprefix=X mult=1}
N 580 180 560 180 {lab=vs}
C {lab_pin.sym} 560 180 0 0 {name=l20 sig_type=std_logic lab=vs}
C {lab_pin.sym} 620 180 0 1 {name=l21 sig_type=std_logic lab=VSSA}
T {stack 3 of 4: as mn4} 730 155 0 0 0.25 0.25 {}
N 620 150 620 90 {lab=s2}
C {lab_pin.sym} 620 120 0 1 {name=l22 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=mn7 L=8 W=4 nf=2 ad=0.92 as=0.92 pd=4.92 ps=4.92 model=nfet_01v8 spiceprefix=X mult=1}
N 580 300 560 300 {lab=vs}
C {lab_pin.sym} 560 300 0 0 {name=l23 sig_type=std_logic lab=vs}
C {lab_pin.sym} 620 300 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {stack 4 of 4: as mn4} 730 275 0 0 0.25 0.25 {}
N 620 270 620 210 {lab=s3}
C {lab_pin.sym} 620 240 0 1 {name=l25 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=mn8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
N 580 420 560 420 {lab=pdb}
C {lab_pin.sym} 560 420 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 420 0 1 {name=l27 sig_type=std_logic lab=VSSA}
N 620 450 620 470 {lab=VSSA}
C {lab_pin.sym} 620 470 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {footer: cuts the stack in power-down, so
nothing else touches vs; wide for no drop} 730 395 0 0 0.25 0.25 {}
N 620 390 620 330 {lab=sf}
C {lab_pin.sym} 620 360 0 1 {name=l29 sig_type=std_logic lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -60 0 0 {name=cmim model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l30 sig_type=std_logic lab=vs}
C {lab_pin.sym} 300 -30 0 0 {name=l31 sig_type=std_logic lab=VSSA}
T {noise cap: 72 fF at cap low (>= 70 fF);
MIM for a linear, leak-free C; bottom plate
on VSSA shields vs} 130 25 0 0 0.25 0.25 {}
