v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wts_vco: current-starved ring} -400 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=run}
C {ipin.sym} -400 -780 0 0 {name=p9 lab=pd}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=pdb}
C {ipin.sym} -400 -700 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -660 0 0 {name=p6 lab=vref}
C {opin.sym} -400 -620 0 0 {name=p7 lab=tap}
C {opin.sym} -400 -580 0 0 {name=p8 lab=tapb}
T {ring rail} -40 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -700 0 0 {name=mf L=0.9 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 model=nfet_03v3_nvt spiceprefix=X mult=1}
N -20 -700 -40 -700 {lab=vref}
C {lab_pin.sym} -40 -700 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 -700 0 1 {name=l2 sig_type=std_logic lab=VSSA}
N 20 -730 20 -750 {lab=VDDA}
C {lab_pin.sym} 20 -750 0 1 {name=l3 sig_type=std_logic lab=VDDA}
N 20 -670 20 -650 {lab=vring}
C {lab_pin.sym} 20 -650 0 1 {name=l4 sig_type=std_logic lab=vring}
T {rail follower (native): vring = vref - Vgs, a rail
VDDA does not move (F9); L=0.9, the native's
longest, for the least drain (VDDA) pull; wide:
the whole ring current flows through it} 130 -725 0 0 0.25 0.25 {}
T {PMOS starving bias} 560 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=mpb L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 580 -700 560 -700 {lab=pr}
C {lab_pin.sym} 560 -700 0 0 {name=l5 sig_type=std_logic lab=pr}
C {lab_pin.sym} 620 -700 0 1 {name=l6 sig_type=std_logic lab=vring}
N 620 -730 620 -750 {lab=vring}
C {lab_pin.sym} 620 -750 0 1 {name=l7 sig_type=std_logic lab=vring}
T {lvt diode referred to vring; W/L 4/1 as the
starving PMOS it is mirrored into} 730 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -580 0 0 {name=mnb L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
N 580 -580 560 -580 {lab=nbias}
C {lab_pin.sym} 560 -580 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -580 0 1 {name=l9 sig_type=std_logic lab=VSSA}
N 620 -550 620 -530 {lab=VSSA}
C {lab_pin.sym} 620 -530 0 1 {name=l10 sig_type=std_logic lab=VSSA}
T {mirror of nbias into the mpb diode; W/L 2/1
as mnu} 730 -605 0 0 0.25 0.25 {}
N 620 -610 620 -670 {lab=pr}
C {lab_pin.sym} 620 -640 0 1 {name=l11 sig_type=std_logic lab=pr}
T {stage 1: NAND3 (run, pdb, n5) -> n1, unstarved (F7: held while not running, no floating node)} -40 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=g1a L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N -20 -300 -40 -300 {lab=run}
C {lab_pin.sym} -40 -300 0 0 {name=l33 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 -300 0 1 {name=l34 sig_type=std_logic lab=vring}
N 20 -330 20 -350 {lab=vring}
C {lab_pin.sym} 20 -350 0 1 {name=l35 sig_type=std_logic lab=vring}
N 20 -270 20 -250 {lab=n1}
C {lab_pin.sym} 20 -250 0 1 {name=l36 sig_type=std_logic lab=n1}
T {NAND input run: unstarved lvt PMOS on vring,
W=0.84 L=0.35} 130 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=g1b L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 580 -300 560 -300 {lab=n5}
C {lab_pin.sym} 560 -300 0 0 {name=l37 sig_type=std_logic lab=n5}
C {lab_pin.sym} 620 -300 0 1 {name=l38 sig_type=std_logic lab=vring}
N 620 -330 620 -350 {lab=vring}
C {lab_pin.sym} 620 -350 0 1 {name=l39 sig_type=std_logic lab=vring}
N 620 -270 620 -250 {lab=n1}
C {lab_pin.sym} 620 -250 0 1 {name=l40 sig_type=std_logic lab=n1}
T {NAND input n5 (ring feedback), as g1a} 730 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=g1e L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1180 -300 1160 -300 {lab=pdb}
C {lab_pin.sym} 1160 -300 0 0 {name=l41 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 -300 0 1 {name=l42 sig_type=std_logic lab=vring}
N 1220 -330 1220 -350 {lab=vring}
C {lab_pin.sym} 1220 -350 0 1 {name=l43 sig_type=std_logic lab=vring}
N 1220 -270 1220 -250 {lab=n1}
C {lab_pin.sym} 1220 -250 0 1 {name=l44 sig_type=std_logic lab=n1}
T {third NAND input pdb: holds n1 high in
power-down (F7), as g1a} 1330 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=g1c L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 -300 1760 -300 {lab=n5}
C {lab_pin.sym} 1760 -300 0 0 {name=l45 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1820 -300 0 1 {name=l46 sig_type=std_logic lab=VSSA}
N 1820 -330 1820 -350 {lab=n1}
C {lab_pin.sym} 1820 -350 0 1 {name=l47 sig_type=std_logic lab=n1}
T {NAND pull-down, input n5: unstarved, L=0.15
W=0.84 as g1a} 1930 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -180 0 0 {name=g1d L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 -180 1760 -180 {lab=run}
C {lab_pin.sym} 1760 -180 0 0 {name=l48 sig_type=std_logic lab=run}
C {lab_pin.sym} 1820 -180 0 1 {name=l49 sig_type=std_logic lab=VSSA}
T {NAND pull-down, input run: as g1c} 1930 -205 0 0 0.25 0.25 {}
N 1820 -210 1820 -270 {lab=g1}
C {lab_pin.sym} 1820 -240 0 1 {name=l50 sig_type=std_logic lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -60 0 0 {name=g1f L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 -60 1760 -60 {lab=pdb}
C {lab_pin.sym} 1760 -60 0 0 {name=l51 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1820 -60 0 1 {name=l52 sig_type=std_logic lab=VSSA}
N 1820 -30 1820 -10 {lab=VSSA}
C {lab_pin.sym} 1820 -10 0 1 {name=l53 sig_type=std_logic lab=VSSA}
T {NAND pull-down, input pdb (third input): as g1c} 1930 -85 0 0 0.25 0.25 {}
N 1820 -90 1820 -150 {lab=g2}
C {lab_pin.sym} 1820 -120 0 1 {name=l54 sig_type=std_logic lab=g2}
T {starved stages 2-5: lvt PMOS because vring is only about 1.3 V; switch devices twice minimum width set the
stage load (159-256 MHz over -40..125 degC at tt, transfer bench of the CI run of 91200c6); starving devices L=1, separate instances (F9 mismatch)} -40 60 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=s2p L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
N -20 260 -40 260 {lab=pr}
C {lab_pin.sym} -40 260 0 0 {name=l55 sig_type=std_logic lab=pr}
C {lab_pin.sym} 20 260 0 1 {name=l56 sig_type=std_logic lab=vring}
N 20 230 20 210 {lab=vring}
C {lab_pin.sym} 20 210 0 1 {name=l57 sig_type=std_logic lab=vring}
T {starving PMOS: mirror of mpb, L=1; a separate
instance a stage (F9 mismatch)} 130 235 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 380 0 0 {name=s2a L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8_lvt spiceprefix=X mult=1}
N -20 380 -40 380 {lab=n1}
C {lab_pin.sym} -40 380 0 0 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 380 0 1 {name=l59 sig_type=std_logic lab=vring}
T {switch PMOS: lvt (vring about 1.3 V), twice
minimum W sets the stage load (159-256 MHz at tt)} 130 355 0 0 0.25 0.25 {}
N 20 350 20 290 {lab=h2}
C {lab_pin.sym} 20 320 0 1 {name=l60 sig_type=std_logic lab=h2}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=s2b L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X mult=1}
N -20 500 -40 500 {lab=n1}
C {lab_pin.sym} -40 500 0 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 500 0 1 {name=l62 sig_type=std_logic lab=VSSA}
T {switch NMOS: twice minimum W, as s2a} 130 475 0 0 0.25 0.25 {}
N 20 470 20 410 {lab=n2}
C {lab_pin.sym} 20 440 0 1 {name=l63 sig_type=std_logic lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=s2n L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
N -20 620 -40 620 {lab=nbias}
C {lab_pin.sym} -40 620 0 0 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 620 0 1 {name=l65 sig_type=std_logic lab=VSSA}
N 20 650 20 670 {lab=VSSA}
C {lab_pin.sym} 20 670 0 1 {name=l66 sig_type=std_logic lab=VSSA}
T {starving NMOS: mirror of nbias (W/L as mnu),
L=1; a separate instance a stage (F9)} 130 595 0 0 0.25 0.25 {}
N 20 590 20 530 {lab=f2}
C {lab_pin.sym} 20 560 0 1 {name=l67 sig_type=std_logic lab=f2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 260 0 0 {name=s3p L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 580 260 560 260 {lab=pr}
C {lab_pin.sym} 560 260 0 0 {name=l68 sig_type=std_logic lab=pr}
C {lab_pin.sym} 620 260 0 1 {name=l69 sig_type=std_logic lab=vring}
N 620 230 620 210 {lab=vring}
C {lab_pin.sym} 620 210 0 1 {name=l70 sig_type=std_logic lab=vring}
T {starving PMOS, as s2p} 730 235 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 380 0 0 {name=s3a L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 580 380 560 380 {lab=n2}
C {lab_pin.sym} 560 380 0 0 {name=l71 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 380 0 1 {name=l72 sig_type=std_logic lab=vring}
T {switch PMOS, as s2a} 730 355 0 0 0.25 0.25 {}
N 620 350 620 290 {lab=h3}
C {lab_pin.sym} 620 320 0 1 {name=l73 sig_type=std_logic lab=h3}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=s3b L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X mult=1}
N 580 500 560 500 {lab=n2}
C {lab_pin.sym} 560 500 0 0 {name=l74 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 500 0 1 {name=l75 sig_type=std_logic lab=VSSA}
T {switch NMOS, as s2b} 730 475 0 0 0.25 0.25 {}
N 620 470 620 410 {lab=n3}
C {lab_pin.sym} 620 440 0 1 {name=l76 sig_type=std_logic lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=s3n L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
N 580 620 560 620 {lab=nbias}
C {lab_pin.sym} 560 620 0 0 {name=l77 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 620 0 1 {name=l78 sig_type=std_logic lab=VSSA}
N 620 650 620 670 {lab=VSSA}
C {lab_pin.sym} 620 670 0 1 {name=l79 sig_type=std_logic lab=VSSA}
T {starving NMOS, as s2n} 730 595 0 0 0.25 0.25 {}
N 620 590 620 530 {lab=f3}
C {lab_pin.sym} 620 560 0 1 {name=l80 sig_type=std_logic lab=f3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=s4p L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1180 260 1160 260 {lab=pr}
C {lab_pin.sym} 1160 260 0 0 {name=l81 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1220 260 0 1 {name=l82 sig_type=std_logic lab=vring}
N 1220 230 1220 210 {lab=vring}
C {lab_pin.sym} 1220 210 0 1 {name=l83 sig_type=std_logic lab=vring}
T {starving PMOS, as s2p} 1330 235 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 380 0 0 {name=s4a L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1180 380 1160 380 {lab=n3}
C {lab_pin.sym} 1160 380 0 0 {name=l84 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 380 0 1 {name=l85 sig_type=std_logic lab=vring}
T {switch PMOS, as s2a} 1330 355 0 0 0.25 0.25 {}
N 1220 350 1220 290 {lab=h4}
C {lab_pin.sym} 1220 320 0 1 {name=l86 sig_type=std_logic lab=h4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=s4b L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 500 1160 500 {lab=n3}
C {lab_pin.sym} 1160 500 0 0 {name=l87 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 500 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {switch NMOS, as s2b} 1330 475 0 0 0.25 0.25 {}
N 1220 470 1220 410 {lab=n4}
C {lab_pin.sym} 1220 440 0 1 {name=l89 sig_type=std_logic lab=n4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=s4n L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 620 1160 620 {lab=nbias}
C {lab_pin.sym} 1160 620 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 620 0 1 {name=l91 sig_type=std_logic lab=VSSA}
N 1220 650 1220 670 {lab=VSSA}
C {lab_pin.sym} 1220 670 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {starving NMOS, as s2n} 1330 595 0 0 0.25 0.25 {}
N 1220 590 1220 530 {lab=f4}
C {lab_pin.sym} 1220 560 0 1 {name=l93 sig_type=std_logic lab=f4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=s5p L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1780 260 1760 260 {lab=pr}
C {lab_pin.sym} 1760 260 0 0 {name=l94 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1820 260 0 1 {name=l95 sig_type=std_logic lab=vring}
N 1820 230 1820 210 {lab=vring}
C {lab_pin.sym} 1820 210 0 1 {name=l96 sig_type=std_logic lab=vring}
T {starving PMOS, as s2p} 1930 235 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 380 0 0 {name=s5a L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1780 380 1760 380 {lab=n4}
C {lab_pin.sym} 1760 380 0 0 {name=l97 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1820 380 0 1 {name=l98 sig_type=std_logic lab=vring}
T {switch PMOS, as s2a} 1930 355 0 0 0.25 0.25 {}
N 1820 350 1820 290 {lab=h5}
C {lab_pin.sym} 1820 320 0 1 {name=l99 sig_type=std_logic lab=h5}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=s5b L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 500 1760 500 {lab=n4}
C {lab_pin.sym} 1760 500 0 0 {name=l100 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1820 500 0 1 {name=l101 sig_type=std_logic lab=VSSA}
T {switch NMOS, as s2b} 1930 475 0 0 0.25 0.25 {}
N 1820 470 1820 410 {lab=n5}
C {lab_pin.sym} 1820 440 0 1 {name=l102 sig_type=std_logic lab=n5}
C {sky130_fd_pr/nfet_01v8.sym} 1800 620 0 0 {name=s5n L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 620 1760 620 {lab=nbias}
C {lab_pin.sym} 1760 620 0 0 {name=l103 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 620 0 1 {name=l104 sig_type=std_logic lab=VSSA}
N 1820 650 1820 670 {lab=VSSA}
C {lab_pin.sym} 1820 670 0 1 {name=l105 sig_type=std_logic lab=VSSA}
T {starving NMOS, as s2n} 1930 595 0 0 0.25 0.25 {}
N 1820 590 1820 530 {lab=f5}
C {lab_pin.sym} 1820 560 0 1 {name=l106 sig_type=std_logic lab=f5}
T {tap buffers} 3360 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -700 0 0 {name=t1p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 3380 -700 0 0 {name=l200 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3420 -730 0 1 {name=l201 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 3420 -700 0 1 {name=l202 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3420 -670 0 1 {name=l203 sig_type=std_logic lab=tap}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -580 0 0 {name=t1n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 3380 -580 0 0 {name=l204 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3420 -610 0 1 {name=l205 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3420 -580 0 1 {name=l206 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3420 -550 0 1 {name=l207 sig_type=std_logic lab=VSSA}
T {unstarved inverter on vring, n2 -> m1: the ring node
sees one small gate instead of b1, whose drain swings to
VDDA and fed VDDA back into the ring through its gate-drain
capacitance (F9); minimum lvt PMOS as in the ring} 3530 -705 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -400 0 0 {name=t2p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 3380 -400 0 0 {name=l208 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3420 -430 0 1 {name=l209 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 3420 -400 0 1 {name=l210 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3420 -370 0 1 {name=l211 sig_type=std_logic lab=tapb}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -280 0 0 {name=t2n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 3380 -280 0 0 {name=l212 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3420 -310 0 1 {name=l213 sig_type=std_logic lab=tapb}
C {lab_pin.sym} 3420 -280 0 1 {name=l214 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3420 -250 0 1 {name=l215 sig_type=std_logic lab=VSSA}
T {unstarved inverter on vring, n1 -> m2, as t1} 3530 -405 0 0 0.25 0.25 {}
T {tap clamps} 3360 -160 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 200 0 0 {name=t0h L=0.35 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 3380 200 0 0 {name=l224 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3420 170 0 1 {name=l225 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3420 200 0 1 {name=l226 sig_type=std_logic lab=vring}
C {lab_pin.sym} 3420 230 0 1 {name=l227 sig_type=std_logic lab=vtb}
T {buffer rail switch: opens in power-down so the
clamps do not fight t1p and t2p; four times their W,
shared, since one buffer pulls up at a time} 3530 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -60 0 0 {name=t1c L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 3380 -60 0 0 {name=l216 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3420 -90 0 1 {name=l217 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3420 -60 0 1 {name=l218 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3420 -30 0 1 {name=l219 sig_type=std_logic lab=VSSA}
T {pulls tap to VSSA in power-down, where the rail
falls to about 0.3 V and t1 would leave tap there;
minimum, as t1n: with t0h open it only sinks leakage} 3530 -65 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 60 0 0 {name=t2c L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 3380 60 0 0 {name=l220 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3420 30 0 1 {name=l221 sig_type=std_logic lab=tapb}
C {lab_pin.sym} 3420 60 0 1 {name=l222 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3420 90 0 1 {name=l223 sig_type=std_logic lab=VSSA}
T {tapb, as t1c} 3530 55 0 0 0.25 0.25 {}
