v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wts_vco} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=run}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=pdb}
C {ipin.sym} -400 -740 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=vref}
C {opin.sym} -400 -660 0 0 {name=p7 lab=tap}
C {opin.sym} -400 -620 0 0 {name=p8 lab=tapb}
T {ring rail and PMOS bias} 160 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -750 0 0 {name=mf L=0.9 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 model=nfet_03v3_nvt spiceprefix=X mult=1}
C {lab_pin.sym} 220 -780 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -750 0 0 {name=l2 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 -720 0 1 {name=l3 sig_type=std_logic lab=vring}
C {lab_pin.sym} 220 -750 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {native follower: vring = vref - Vgs, a rail that VDDA does not set} 280 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -570 0 0 {name=mnb L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -600 0 1 {name=l5 sig_type=std_logic lab=pr}
C {lab_pin.sym} 180 -570 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 -540 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 -570 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {copy of nbias into the pr diode, as mnu} 280 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -390 0 0 {name=mpb L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 220 -420 0 1 {name=l9 sig_type=std_logic lab=vring}
C {lab_pin.sym} 180 -390 0 0 {name=l10 sig_type=std_logic lab=pr}
C {lab_pin.sym} 220 -360 0 1 {name=l11 sig_type=std_logic lab=pr}
C {lab_pin.sym} 220 -390 0 1 {name=l12 sig_type=std_logic lab=vring}
T {pr diode on vring, as the starving PMOS} 280 -410 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -210 0 0 {name=mph L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 220 -240 0 1 {name=l13 sig_type=std_logic lab=vring}
C {lab_pin.sym} 180 -210 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 -180 0 1 {name=l15 sig_type=std_logic lab=pr}
C {lab_pin.sym} 220 -210 0 1 {name=l16 sig_type=std_logic lab=vring}
T {holds pr at vring in power-down, so the starving PMOS are off} 280 -230 0 0 0.22 0.22 {}
T {stage 1: NAND2 (run, n5), starved} 1060 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -750 0 0 {name=g1h L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -780 0 1 {name=l17 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1080 -750 0 0 {name=l18 sig_type=std_logic lab=run}
C {lab_pin.sym} 1120 -720 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 -750 0 1 {name=l20 sig_type=std_logic lab=vring}
T {holds n1 at vring while the ring is stopped; off when running} 1180 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -570 0 0 {name=s1p L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -600 0 1 {name=l21 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1080 -570 0 0 {name=l22 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1120 -540 0 1 {name=l23 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1120 -570 0 1 {name=l24 sig_type=std_logic lab=vring}
T {starving PMOS, a separate instance a stage} 1180 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -390 0 0 {name=s1a L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -420 0 1 {name=l25 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1080 -390 0 0 {name=l26 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1120 -360 0 1 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 -390 0 1 {name=l28 sig_type=std_logic lab=vring}
T {switch PMOS; L 0.5 for matching, its load set by the starving current} 1180 -410 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -210 0 0 {name=s1b L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -240 0 1 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1080 -210 0 0 {name=l30 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1120 -180 0 1 {name=l31 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1120 -210 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {switch NMOS; L 0.5 brings its Vth sigma from 24 to about 7 mV} 1180 -230 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -30 0 0 {name=g1d L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -60 0 1 {name=l33 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1080 -30 0 0 {name=l34 sig_type=std_logic lab=run}
C {lab_pin.sym} 1120 0 0 1 {name=l35 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1120 -30 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {run input in series, as s1b} 1180 -50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=s1n L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 120 0 1 {name=l37 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1080 150 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1120 180 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 150 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {starving NMOS, a copy of mnu, a separate instance a stage} 1180 130 0 0 0.22 0.22 {}
T {stage 2: starved inverter} 1960 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -750 0 0 {name=s2p L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -780 0 1 {name=l41 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1980 -750 0 0 {name=l42 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2020 -720 0 1 {name=l43 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2020 -750 0 1 {name=l44 sig_type=std_logic lab=vring}
T {starving PMOS, a separate instance a stage} 2080 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -570 0 0 {name=s2a L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -600 0 1 {name=l45 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1980 -570 0 0 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 -540 0 1 {name=l47 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2020 -570 0 1 {name=l48 sig_type=std_logic lab=vring}
T {switch PMOS; L 0.5 for matching, its load set by the starving current} 2080 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -390 0 0 {name=s2b L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -420 0 1 {name=l49 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1980 -390 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 -360 0 1 {name=l51 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2020 -390 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {switch NMOS; L 0.5 brings its Vth sigma from 24 to about 7 mV} 2080 -410 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -210 0 0 {name=s2n L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -240 0 1 {name=l53 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1980 -210 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 -180 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 -210 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {starving NMOS, a copy of mnu, a separate instance a stage} 2080 -230 0 0 0.22 0.22 {}
T {stage 3: starved inverter} 2860 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -750 0 0 {name=s3p L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -780 0 1 {name=l57 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2880 -750 0 0 {name=l58 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2920 -720 0 1 {name=l59 sig_type=std_logic lab=h3}
C {lab_pin.sym} 2920 -750 0 1 {name=l60 sig_type=std_logic lab=vring}
T {starving PMOS, a separate instance a stage} 2980 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -570 0 0 {name=s3a L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -600 0 1 {name=l61 sig_type=std_logic lab=h3}
C {lab_pin.sym} 2880 -570 0 0 {name=l62 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2920 -540 0 1 {name=l63 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2920 -570 0 1 {name=l64 sig_type=std_logic lab=vring}
T {switch PMOS; L 0.5 for matching, its load set by the starving current} 2980 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -390 0 0 {name=s3b L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -420 0 1 {name=l65 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2880 -390 0 0 {name=l66 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2920 -360 0 1 {name=l67 sig_type=std_logic lab=f3}
C {lab_pin.sym} 2920 -390 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {switch NMOS; L 0.5 brings its Vth sigma from 24 to about 7 mV} 2980 -410 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -210 0 0 {name=s3n L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -240 0 1 {name=l69 sig_type=std_logic lab=f3}
C {lab_pin.sym} 2880 -210 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2920 -180 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2920 -210 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {starving NMOS, a copy of mnu, a separate instance a stage} 2980 -230 0 0 0.22 0.22 {}
T {stage 4: starved inverter} 3760 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -750 0 0 {name=s4p L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 3820 -780 0 1 {name=l73 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3780 -750 0 0 {name=l74 sig_type=std_logic lab=pr}
C {lab_pin.sym} 3820 -720 0 1 {name=l75 sig_type=std_logic lab=h4}
C {lab_pin.sym} 3820 -750 0 1 {name=l76 sig_type=std_logic lab=vring}
T {starving PMOS, a separate instance a stage} 3880 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -570 0 0 {name=s4a L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 3820 -600 0 1 {name=l77 sig_type=std_logic lab=h4}
C {lab_pin.sym} 3780 -570 0 0 {name=l78 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3820 -540 0 1 {name=l79 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3820 -570 0 1 {name=l80 sig_type=std_logic lab=vring}
T {switch PMOS; L 0.5 for matching, its load set by the starving current} 3880 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -390 0 0 {name=s4b L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 3820 -420 0 1 {name=l81 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3780 -390 0 0 {name=l82 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3820 -360 0 1 {name=l83 sig_type=std_logic lab=f4}
C {lab_pin.sym} 3820 -390 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {switch NMOS; L 0.5 brings its Vth sigma from 24 to about 7 mV} 3880 -410 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -210 0 0 {name=s4n L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 3820 -240 0 1 {name=l85 sig_type=std_logic lab=f4}
C {lab_pin.sym} 3780 -210 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3820 -180 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3820 -210 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {starving NMOS, a copy of mnu, a separate instance a stage} 3880 -230 0 0 0.22 0.22 {}
T {stage 5: starved inverter} 4660 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 -750 0 0 {name=s5p L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 4720 -780 0 1 {name=l89 sig_type=std_logic lab=vring}
C {lab_pin.sym} 4680 -750 0 0 {name=l90 sig_type=std_logic lab=pr}
C {lab_pin.sym} 4720 -720 0 1 {name=l91 sig_type=std_logic lab=h5}
C {lab_pin.sym} 4720 -750 0 1 {name=l92 sig_type=std_logic lab=vring}
T {starving PMOS, a separate instance a stage} 4780 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 -570 0 0 {name=s5a L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 4720 -600 0 1 {name=l93 sig_type=std_logic lab=h5}
C {lab_pin.sym} 4680 -570 0 0 {name=l94 sig_type=std_logic lab=n4}
C {lab_pin.sym} 4720 -540 0 1 {name=l95 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4720 -570 0 1 {name=l96 sig_type=std_logic lab=vring}
T {switch PMOS; L 0.5 for matching, its load set by the starving current} 4780 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -390 0 0 {name=s5b L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 4720 -420 0 1 {name=l97 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4680 -390 0 0 {name=l98 sig_type=std_logic lab=n4}
C {lab_pin.sym} 4720 -360 0 1 {name=l99 sig_type=std_logic lab=f5}
C {lab_pin.sym} 4720 -390 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {switch NMOS; L 0.5 brings its Vth sigma from 24 to about 7 mV} 4780 -410 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -210 0 0 {name=s5n L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 4720 -240 0 1 {name=l101 sig_type=std_logic lab=f5}
C {lab_pin.sym} 4680 -210 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4720 -180 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 4720 -210 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {starving NMOS, a copy of mnu, a separate instance a stage} 4780 -230 0 0 0.22 0.22 {}
T {tap buffers} 5560 -900 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 -750 0 0 {name=t1p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 5620 -780 0 1 {name=l105 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5580 -750 0 0 {name=l106 sig_type=std_logic lab=n2}
C {lab_pin.sym} 5620 -720 0 1 {name=l107 sig_type=std_logic lab=tap}
C {lab_pin.sym} 5620 -750 0 1 {name=l108 sig_type=std_logic lab=vring}
T {tap inverter on vring} 5680 -770 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -570 0 0 {name=t1n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 5620 -600 0 1 {name=l109 sig_type=std_logic lab=tap}
C {lab_pin.sym} 5580 -570 0 0 {name=l110 sig_type=std_logic lab=n2}
C {lab_pin.sym} 5620 -540 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5620 -570 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {tap inverter on vring} 5680 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 -390 0 0 {name=t2p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 5620 -420 0 1 {name=l113 sig_type=std_logic lab=vring}
C {lab_pin.sym} 5580 -390 0 0 {name=l114 sig_type=std_logic lab=n1}
C {lab_pin.sym} 5620 -360 0 1 {name=l115 sig_type=std_logic lab=tapb}
C {lab_pin.sym} 5620 -390 0 1 {name=l116 sig_type=std_logic lab=vring}
T {tapb inverter on vring} 5680 -410 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -210 0 0 {name=t2n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 5620 -240 0 1 {name=l117 sig_type=std_logic lab=tapb}
C {lab_pin.sym} 5580 -210 0 0 {name=l118 sig_type=std_logic lab=n1}
C {lab_pin.sym} 5620 -180 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5620 -210 0 1 {name=l120 sig_type=std_logic lab=VSSA}
T {tapb inverter on vring} 5680 -230 0 0 0.22 0.22 {}
