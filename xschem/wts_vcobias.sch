v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wts_vcobias} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=pdb}
C {ipin.sym} -400 -740 0 0 {name=p5 lab=vs}
C {opin.sym} -400 -700 0 0 {name=p6 lab=pbias}
C {opin.sym} -400 -660 0 0 {name=p7 lab=nbias}
C {opin.sym} -400 -620 0 0 {name=p8 lab=vref}
T {input branch} 160 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -750 0 0 {name=mi1 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 220 -780 0 1 {name=l1 sig_type=std_logic lab=nd}
C {lab_pin.sym} 180 -750 0 0 {name=l2 sig_type=std_logic lab=vs}
C {lab_pin.sym} 220 -720 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 -750 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {reads vs directly in weak inversion; W*L 80 um^2 for 0.61 mV of Vth sigma} 280 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -570 0 0 {name=mcas L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -600 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 -570 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 -540 0 1 {name=l7 sig_type=std_logic lab=nd}
C {lab_pin.sym} 220 -570 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {cascode, gate on vref: keeps VDDA off nd and cuts the branch in power-down} 280 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -390 0 0 {name=mpd L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 220 -420 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -390 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -360 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -390 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {diode of the input current; W*L 128 um^2 for 1 mV, pbias above 0.85 V at 7 uA} 280 -410 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -210 0 0 {name=mpo L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -240 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -210 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 -180 0 1 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -210 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {pulls pbias to VDDA in power-down} 280 -230 0 0 0.22 0.22 {}
T {NBias up-converter} 1060 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -750 0 0 {name=mpu L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -780 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 -750 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1120 -720 0 1 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1120 -750 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {2:1 copy into the nbias diode; more current pushes the ring into its drive limit} 1180 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -570 0 0 {name=mnu L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -600 0 1 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1080 -570 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1120 -540 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 -570 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {nbias diode, as the ring's starving NMOS} 1180 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -390 0 0 {name=mno L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -420 0 1 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1080 -390 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 -360 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 -390 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {holds nbias at VSSA in power-down} 1180 -410 0 0 0.22 0.22 {}
T {ring-rail reference} 1960 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -750 0 0 {name=mpr L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -780 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 -750 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 -720 0 1 {name=l31 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 -750 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {1:1 copy into the vref diode} 2080 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -570 0 0 {name=mr1 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -600 0 1 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1980 -570 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 -540 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 -570 0 1 {name=l36 sig_type=std_logic lab=vref}
T {PMOS diode to VSSA: vref about 1.2-1.4 V, independent of VDDA} 2080 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -390 0 0 {name=mro L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -420 0 1 {name=l37 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1980 -390 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 -360 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 -390 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {holds vref at VSSA in power-down} 2080 -410 0 0 0.22 0.22 {}
T {start-up} 2860 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -750 0 0 {name=mst1 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -780 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2880 -750 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2920 -720 0 1 {name=l43 sig_type=std_logic lab=xst}
C {lab_pin.sym} 2920 -750 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {lifts vref while pbias sits at VDDA; off once running (pbias under vref)} 2980 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -570 0 0 {name=mst2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -600 0 1 {name=l45 sig_type=std_logic lab=xst}
C {lab_pin.sym} 2880 -570 0 0 {name=l46 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2920 -540 0 1 {name=l47 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2920 -570 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {opens the start-up path in power-down} 2980 -590 0 0 0.22 0.22 {}
