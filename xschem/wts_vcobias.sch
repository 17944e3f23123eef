v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wts_vcobias: ring bias from vs} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=pdb}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=vs}
C {opin.sym} -400 -500 0 0 {name=p6 lab=pbias}
C {opin.sym} -400 -460 0 0 {name=p7 lab=nbias}
C {opin.sym} -400 -420 0 0 {name=p8 lab=vref}
T {input branch} -40 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -180 0 0 {name=mi1 L=0.9 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_03v3_nvt spiceprefix=X mult=1}
N -20 -180 -40 -180 {lab=vs}
C {lab_pin.sym} -40 -180 0 0 {name=l4 sig_type=std_logic lab=vs}
C {lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=VSSA}
T {native input reads vs (0.3-0.55 V) in strong
inversion (F3); L=0.9 is the native's longest} 130 -205 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 -210 0 1 {name=l39 sig_type=std_logic lab=nd}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 -60 2 0 {name=r1 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -60 0 1 {name=l7 sig_type=std_logic lab=VSSA}
T {source degeneration (L=2 on the 0.35 um
high-po): linearises I(vs); a small R keeps
the input's fractional slope} 150 -85 0 0 0.25 0.25 {}
N 20 -90 20 -150 {lab=ns}
C {lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {cascode: holds the native's drain near vref - Vgs, so VDDA, which moves pbias,
does not move the input current (F9: 1.8 %/100 mV of f without it); its gate on
vref, which pd pulls to VSSA, so it is also the input's power-down switch (a switch
in the degeneration path moved the current with VDDA through its on-resistance)} -400 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=mcas L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
N 580 -60 560 -60 {lab=vref}
C {lab_pin.sym} 560 -60 0 0 {name=l9 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 -60 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 -90 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -30 0 1 {name=l40 sig_type=std_logic lab=nd}
T {cascode W/L 4/0.5: Vgs well under vref's 1.2 V
so the native keeps 0.5 V of drain} 730 -85 0 0 0.25 0.25 {}
T {power-down pull-up} 560 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=mpo L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 580 -300 560 -300 {lab=pdb}
C {lab_pin.sym} 560 -300 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 -300 0 1 {name=l14 sig_type=std_logic lab=VDDA}
N 620 -330 620 -350 {lab=VDDA}
C {lab_pin.sym} 620 -350 0 1 {name=l15 sig_type=std_logic lab=VDDA}
N 620 -270 620 -250 {lab=pbias}
C {lab_pin.sym} 620 -250 0 1 {name=l16 sig_type=std_logic lab=pbias}
T {pulls pbias to VDDA in power-down so every
mirror of it is off; minimum size (a switch)} 730 -325 0 0 0.25 0.25 {}
T {NBias up-converter} 1160 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=mnu L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 -180 1160 -180 {lab=nbias}
C {lab_pin.sym} 1160 -180 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 -180 0 1 {name=l21 sig_type=std_logic lab=VSSA}
N 1220 -210 1220 -240 {lab=nbias}
C {lab_pin.sym} 1220 -240 0 1 {name=l23 sig_type=std_logic lab=nbias}
N 1220 -150 1220 -130 {lab=VSSA}
C {lab_pin.sym} 1220 -130 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {nbias diode; W/L 2/1 as the ring's starving
NMOS it is mirrored into} 1330 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -180 0 0 {name=mno L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 -180 1760 -180 {lab=pd}
C {lab_pin.sym} 1760 -180 0 0 {name=l24 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 -180 0 1 {name=l25 sig_type=std_logic lab=VSSA}
N 1820 -210 1820 -230 {lab=nbias}
C {lab_pin.sym} 1820 -230 0 1 {name=l26 sig_type=std_logic lab=nbias}
N 1820 -150 1820 -130 {lab=VSSA}
C {lab_pin.sym} 1820 -130 0 1 {name=l27 sig_type=std_logic lab=VSSA}
T {holds nbias at VSSA in power-down;
minimum size (a switch)} 1930 -205 0 0 0.25 0.25 {}
T {ring-rail reference} 1160 20 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=mr1 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 280 1160 280 {lab=VSSA}
C {lab_pin.sym} 1160 280 0 0 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 280 0 1 {name=l32 sig_type=std_logic lab=vref}
N 1220 250 1220 220 {lab=vref}
C {lab_pin.sym} 1220 220 0 1 {name=l34 sig_type=std_logic lab=vref}
N 1220 310 1220 330 {lab=VSSA}
C {lab_pin.sym} 1220 330 0 1 {name=l33 sig_type=std_logic lab=VSSA}
T {PMOS diode to VSSA, source and body at vref:
|Vgs| sits near its zero-TC point and does
not depend on VDDA; W/L 12/4 puts vref near
1.2-1.4 V at its 1:4 current, L=4 for matching
and a vring that the mirror's Vds moves little} 1330 255 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=mro L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 280 1760 280 {lab=pd}
C {lab_pin.sym} 1760 280 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 280 0 1 {name=l36 sig_type=std_logic lab=VSSA}
N 1820 250 1820 230 {lab=vref}
C {lab_pin.sym} 1820 230 0 1 {name=l37 sig_type=std_logic lab=vref}
N 1820 310 1820 330 {lab=VSSA}
C {lab_pin.sym} 1820 330 0 1 {name=l38 sig_type=std_logic lab=VSSA}
T {holds vref at VSSA in power-down;
minimum size (a switch)} 1930 255 0 0 0.25 0.25 {}
T {start-up} 2360 20 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=mst1 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 160 0 0 {name=l300 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 130 0 1 {name=l301 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 160 0 1 {name=l302 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 190 0 1 {name=l303 sig_type=std_logic lab=xst}
T {start-up: with no current pbias sits at VDDA and vref at VSSA, the cascode is off and
nothing starts; mst1 (gate on pbias) then lifts vref. Running, pbias is 0.2-0.7 V under
vref, so mst1 is off; L=2, minimum W, for the least leakage at fast_hot} 2530 135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 280 0 0 {name=mst2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 280 0 0 {name=l304 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2420 250 0 1 {name=l305 sig_type=std_logic lab=xst}
C {lab_pin.sym} 2420 280 0 1 {name=l306 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 310 0 1 {name=l307 sig_type=std_logic lab=vref}
T {opens the start-up path in power-down (pbias at VDDA, vref held at VSSA by mro):
no current there; minimum size (a switch)} 2530 255 0 0 0.25 0.25 {}
T {pbias mirror: one row of W 8 units} -40 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=mpd1 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} -20 -700 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -730 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -700 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -670 0 1 {name=l44 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=mpd2 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 180 -700 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -730 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -700 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -670 0 1 {name=l48 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=mpd3 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 380 -700 0 0 {name=l49 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -730 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 -700 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 -670 0 1 {name=l52 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=mpd4 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 580 -700 0 0 {name=l53 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -730 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -700 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -670 0 1 {name=l56 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=mpu1 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -700 0 0 {name=l57 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -730 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -700 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -670 0 1 {name=l60 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -700 0 0 {name=mpu2 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -700 0 0 {name=l61 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -730 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -700 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -670 0 1 {name=l64 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -700 0 0 {name=mpr L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -700 0 0 {name=l65 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 -730 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 -700 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 -670 0 1 {name=l68 sig_type=std_logic lab=vref}
T {mpd, the diode-connected compensation branch: 32/4 as four
units, lvt and wide so pbias leaves the cascode headroom at
VDDA = 1.62 V; L=4 so the mirrors' Vds changes with VDDA
move their currents little (F9)} 0 -630 0 0 0.25 0.25 {}
T {mpu: 16/4 as two units against mpd's four:
1:2 of the input current into the nbias
diode; L=4 for VDDA (F9)} 1200 -630 0 0 0.25 0.25 {}
T {mpr: one unit against mpd's four: 1:4 of
the input current into the mr1 diode;
L=4 for VDDA (F9)} 2000 -630 0 0 0.25 0.25 {}
T {every unit is its own instance, because copies made with m share one
mismatch draw; the layout places them D U D R D U D (D mpd, U mpu, R mpr)
between two dummies, so the three centroids meet at the row's centre} 1200 -870 0 0 0.25 0.25 {}
