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
C {ipin.sym} -400 -780 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 -740 0 0 {name=p5 lab=pdb}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=nbias}
C {ipin.sym} -400 -660 0 0 {name=p7 lab=vref}
C {opin.sym} -400 -620 0 0 {name=p8 lab=tap}
C {opin.sym} -400 -580 0 0 {name=p9 lab=tapb}
T {ring rail and PMOS bias} -40 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -700 0 0 {name=mf L=0.9 W=100 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 model=nfet_03v3_nvt spiceprefix=X mult=2}
N -20 -700 -40 -700 {lab=vref}
C {lab_pin.sym} -40 -700 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 -700 0 1 {name=l2 sig_type=std_logic lab=VSSA}
N 20 -730 20 -750 {lab=fd}
C {lab_pin.sym} 20 -750 0 1 {name=l3 sig_type=std_logic lab=fd}
N 20 -670 20 -650 {lab=vring}
C {lab_pin.sym} 20 -650 0 1 {name=l4 sig_type=std_logic lab=vring}
T {rail follower: W 200 so that its Vgs leaves vring near 1.05 V
at slow_cold; L 0.9, the longest of the native's bins} 130 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -880 0 0 {name=mc L=0.9 W=100 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 model=nfet_03v3_nvt spiceprefix=X mult=2}
N -20 -880 -40 -880 {lab=vrg}
C {lab_pin.sym} -40 -880 0 0 {name=l5 sig_type=std_logic lab=vrg}
C {lab_pin.sym} 20 -880 0 1 {name=l6 sig_type=std_logic lab=VSSA}
N 20 -910 20 -930 {lab=VDDA}
C {lab_pin.sym} 20 -930 0 1 {name=l7 sig_type=std_logic lab=VDDA}
N 20 -850 20 -830 {lab=fd}
C {lab_pin.sym} 20 -830 0 1 {name=l8 sig_type=std_logic lab=fd}
T {cascode on the follower's drain, as mf: holds fd about
0.25 V above vring, so VDDA does not pull the rail} 130 -905 0 0 0.25 0.25 {}
T {cascode gate bias} -40 -1240 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1100 0 0 {name=mnc L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1280 -1100 1260 -1100 {lab=nbias}
C {lab_pin.sym} 1260 -1100 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 -1100 0 1 {name=l10 sig_type=std_logic lab=VSSA}
N 1320 -1130 1320 -1150 {lab=pc}
C {lab_pin.sym} 1320 -1150 0 1 {name=l11 sig_type=std_logic lab=pc}
N 1320 -1070 1320 -1050 {lab=VSSA}
C {lab_pin.sym} 1320 -1050 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {one nbias unit feeds the cascode's bias} 1430 -1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -940 0 0 {name=mpc L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1280 -940 1260 -940 {lab=pc}
C {lab_pin.sym} 1260 -940 0 0 {name=l13 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1320 -940 0 1 {name=l14 sig_type=std_logic lab=VDDA}
N 1320 -970 1320 -990 {lab=VDDA}
C {lab_pin.sym} 1320 -990 0 1 {name=l15 sig_type=std_logic lab=VDDA}
N 1320 -910 1320 -890 {lab=pc}
C {lab_pin.sym} 1320 -890 0 1 {name=l16 sig_type=std_logic lab=pc}
T {PMOS diode at VDDA; L 8 as mnc} 1430 -965 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -780 0 0 {name=mpg L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1280 -780 1260 -780 {lab=pc}
C {lab_pin.sym} 1260 -780 0 0 {name=l17 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1320 -780 0 1 {name=l18 sig_type=std_logic lab=VDDA}
N 1320 -810 1320 -830 {lab=VDDA}
C {lab_pin.sym} 1320 -830 0 1 {name=l19 sig_type=std_logic lab=VDDA}
N 1320 -750 1320 -730 {lab=vrg}
C {lab_pin.sym} 1320 -730 0 1 {name=l20 sig_type=std_logic lab=vrg}
T {copy into vrg; long for its output resistance} 1430 -805 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2100 -1100 0 0 {name=mdg L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_05v0_nvt spiceprefix=X mult=1}
N 2080 -1100 2060 -1100 {lab=vrg}
C {lab_pin.sym} 2060 -1100 0 0 {name=l21 sig_type=std_logic lab=vrg}
C {lab_pin.sym} 2120 -1100 0 1 {name=l22 sig_type=std_logic lab=VSSA}
N 2120 -1130 2120 -1150 {lab=vrg}
C {lab_pin.sym} 2120 -1150 0 1 {name=l23 sig_type=std_logic lab=vrg}
N 2120 -1070 2120 -1050 {lab=vrr}
C {lab_pin.sym} 2120 -1050 0 1 {name=l24 sig_type=std_logic lab=vrr}
T {5 V native diode: vrg sits one Vgs (about 0.3 V)
above vrr, room for mc and mf at 1.71 V} 2230 -1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -940 0 0 {name=mrr L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8 spiceprefix=X mult=1}
N 2080 -940 2060 -940 {lab=VSSA}
C {lab_pin.sym} 2060 -940 0 0 {name=l25 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 -940 0 1 {name=l26 sig_type=std_logic lab=vrr}
N 2120 -970 2120 -990 {lab=vrr}
C {lab_pin.sym} 2120 -990 0 1 {name=l27 sig_type=std_logic lab=vrr}
N 2120 -910 2120 -890 {lab=VSSA}
C {lab_pin.sym} 2120 -890 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {replica of the vref source in wts_vcobias,
so that vrg follows vref} 2230 -965 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=mpb L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=3}
N 580 -700 560 -700 {lab=pr}
C {lab_pin.sym} 560 -700 0 0 {name=l29 sig_type=std_logic lab=pr}
C {lab_pin.sym} 620 -700 0 1 {name=l30 sig_type=std_logic lab=vring}
N 620 -730 620 -750 {lab=vring}
C {lab_pin.sym} 620 -750 0 1 {name=l31 sig_type=std_logic lab=vring}
N 620 -670 620 -650 {lab=pr}
C {lab_pin.sym} 620 -650 0 1 {name=l32 sig_type=std_logic lab=pr}
T {pr diode on vring; W/L 4 holds its Vsg near 0.6 V,
so the starving PMOS keep their headroom at slow_cold} 730 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -520 0 0 {name=mnb L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=3}
N 580 -520 560 -520 {lab=nbias}
C {lab_pin.sym} 560 -520 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -520 0 1 {name=l34 sig_type=std_logic lab=VSSA}
N 620 -550 620 -570 {lab=pr}
C {lab_pin.sym} 620 -570 0 1 {name=l35 sig_type=std_logic lab=pr}
N 620 -490 620 -470 {lab=VSSA}
C {lab_pin.sym} 620 -470 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {NMOS copy of nbias into mpb: two of the
nbias diode's units, as each starving NMOS} 730 -545 0 0 0.25 0.25 {}
T {starved stage 1: input i1, dump gate a3, node o1} -80 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -300 0 0 {name=p1s L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=3}
N -60 -300 -80 -300 {lab=pr}
C {lab_pin.sym} -80 -300 0 0 {name=l37 sig_type=std_logic lab=pr}
C {lab_pin.sym} -20 -300 0 1 {name=l38 sig_type=std_logic lab=vring}
N -20 -330 -20 -350 {lab=vring}
C {lab_pin.sym} -20 -350 0 1 {name=l39 sig_type=std_logic lab=vring}
N -20 -270 -20 -250 {lab=h1}
C {lab_pin.sym} -20 -250 0 1 {name=l40 sig_type=std_logic lab=h1}
T {starving PMOS: copy of mpb, its drain
held at the switches, never floating} 90 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -140 0 0 {name=p1w L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N -60 -140 -80 -140 {lab=i1}
C {lab_pin.sym} -80 -140 0 0 {name=l41 sig_type=std_logic lab=i1}
C {lab_pin.sym} -20 -140 0 1 {name=l42 sig_type=std_logic lab=vring}
N -20 -170 -20 -190 {lab=h1}
C {lab_pin.sym} -20 -190 0 1 {name=l43 sig_type=std_logic lab=h1}
N -20 -110 -20 -90 {lab=o1}
C {lab_pin.sym} -20 -90 0 1 {name=l44 sig_type=std_logic lab=o1}
T {output switch: small, it carries
only the starving current} 90 -165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 20 0 0 {name=p1d L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N -60 20 -80 20 {lab=a3}
C {lab_pin.sym} -80 20 0 0 {name=l45 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 20 0 1 {name=l46 sig_type=std_logic lab=vring}
N -20 -10 -20 -30 {lab=h1}
C {lab_pin.sym} -20 -30 0 1 {name=l47 sig_type=std_logic lab=h1}
N -20 50 -20 70 {lab=VSSA}
C {lab_pin.sym} -20 70 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {dump switch: steers the current to VSSA
while the node is not charged, so h stays put} 90 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 180 0 0 {name=n1w L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N -60 180 -80 180 {lab=i1}
C {lab_pin.sym} -80 180 0 0 {name=l49 sig_type=std_logic lab=i1}
C {lab_pin.sym} -20 180 0 1 {name=l50 sig_type=std_logic lab=VSSA}
N -20 150 -20 130 {lab=o1}
C {lab_pin.sym} -20 130 0 1 {name=l51 sig_type=std_logic lab=o1}
N -20 210 -20 230 {lab=f1}
C {lab_pin.sym} -20 230 0 1 {name=l52 sig_type=std_logic lab=f1}
T {output switch: lvt so that f keeps the
starving NMOS in saturation at slow_cold} 90 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 340 0 0 {name=n1d L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N -60 340 -80 340 {lab=a3}
C {lab_pin.sym} -80 340 0 0 {name=l53 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 340 0 1 {name=l54 sig_type=std_logic lab=VSSA}
N -20 310 -20 290 {lab=vring}
C {lab_pin.sym} -20 290 0 1 {name=l55 sig_type=std_logic lab=vring}
N -20 370 -20 390 {lab=f1}
C {lab_pin.sym} -20 390 0 1 {name=l56 sig_type=std_logic lab=f1}
T {dump switch to vring, as n1w} 90 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 500 0 0 {name=n1s L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=3}
N -60 500 -80 500 {lab=nbias}
C {lab_pin.sym} -80 500 0 0 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 500 0 1 {name=l58 sig_type=std_logic lab=VSSA}
N -20 470 -20 450 {lab=f1}
C {lab_pin.sym} -20 450 0 1 {name=l59 sig_type=std_logic lab=f1}
N -20 530 -20 550 {lab=VSSA}
C {lab_pin.sym} -20 550 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {starving NMOS: two of the nbias diode's
units, long for matching} 90 475 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -300 0 0 {name=a1p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 640 -300 620 -300 {lab=o1}
C {lab_pin.sym} 620 -300 0 0 {name=l61 sig_type=std_logic lab=o1}
C {lab_pin.sym} 680 -300 0 1 {name=l62 sig_type=std_logic lab=vring}
N 680 -330 680 -350 {lab=vring}
C {lab_pin.sym} 680 -350 0 1 {name=l63 sig_type=std_logic lab=vring}
N 680 -270 680 -250 {lab=a1}
C {lab_pin.sym} 680 -250 0 1 {name=l64 sig_type=std_logic lab=a1}
T {sense inverter: minimum, its gate is
part of the node's capacitance} 790 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -140 0 0 {name=a1n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 640 -140 620 -140 {lab=o1}
C {lab_pin.sym} 620 -140 0 0 {name=l65 sig_type=std_logic lab=o1}
C {lab_pin.sym} 680 -140 0 1 {name=l66 sig_type=std_logic lab=VSSA}
N 680 -170 680 -190 {lab=a1}
C {lab_pin.sym} 680 -190 0 1 {name=l67 sig_type=std_logic lab=a1}
N 680 -110 680 -90 {lab=VSSA}
C {lab_pin.sym} 680 -90 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {sense inverter: lvt, trip near half of vring} 790 -165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 20 0 0 {name=b1p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 640 20 620 20 {lab=a1}
C {lab_pin.sym} 620 20 0 0 {name=l69 sig_type=std_logic lab=a1}
C {lab_pin.sym} 680 20 0 1 {name=l70 sig_type=std_logic lab=vring}
N 680 -10 680 -30 {lab=vring}
C {lab_pin.sym} 680 -30 0 1 {name=l71 sig_type=std_logic lab=vring}
N 680 50 680 70 {lab=i2}
C {lab_pin.sym} 680 70 0 1 {name=l72 sig_type=std_logic lab=i2}
T {second inverter: sharp edge to the next
stage's switches} 790 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 180 0 0 {name=b1n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 640 180 620 180 {lab=a1}
C {lab_pin.sym} 620 180 0 0 {name=l73 sig_type=std_logic lab=a1}
C {lab_pin.sym} 680 180 0 1 {name=l74 sig_type=std_logic lab=VSSA}
N 680 150 680 130 {lab=i2}
C {lab_pin.sym} 680 130 0 1 {name=l75 sig_type=std_logic lab=i2}
N 680 210 680 230 {lab=VSSA}
C {lab_pin.sym} 680 230 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {second inverter, as a1n} 790 155 0 0 0.25 0.25 {}
T {starved stage 2: input i2, dump gate a1, node o2} 1420 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -300 0 0 {name=p2s L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=3}
N 1440 -300 1420 -300 {lab=pr}
C {lab_pin.sym} 1420 -300 0 0 {name=l77 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1480 -300 0 1 {name=l78 sig_type=std_logic lab=vring}
N 1480 -330 1480 -350 {lab=vring}
C {lab_pin.sym} 1480 -350 0 1 {name=l79 sig_type=std_logic lab=vring}
N 1480 -270 1480 -250 {lab=h2}
C {lab_pin.sym} 1480 -250 0 1 {name=l80 sig_type=std_logic lab=h2}
T {starving PMOS, as p1s} 1590 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -140 0 0 {name=p2w L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1440 -140 1420 -140 {lab=i2}
C {lab_pin.sym} 1420 -140 0 0 {name=l81 sig_type=std_logic lab=i2}
C {lab_pin.sym} 1480 -140 0 1 {name=l82 sig_type=std_logic lab=vring}
N 1480 -170 1480 -190 {lab=h2}
C {lab_pin.sym} 1480 -190 0 1 {name=l83 sig_type=std_logic lab=h2}
N 1480 -110 1480 -90 {lab=o2}
C {lab_pin.sym} 1480 -90 0 1 {name=l84 sig_type=std_logic lab=o2}
T {output switch, as p1w} 1590 -165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 20 0 0 {name=p2d L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1440 20 1420 20 {lab=a1}
C {lab_pin.sym} 1420 20 0 0 {name=l85 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1480 20 0 1 {name=l86 sig_type=std_logic lab=vring}
N 1480 -10 1480 -30 {lab=h2}
C {lab_pin.sym} 1480 -30 0 1 {name=l87 sig_type=std_logic lab=h2}
N 1480 50 1480 70 {lab=VSSA}
C {lab_pin.sym} 1480 70 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {dump switch, as p1d} 1590 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 180 0 0 {name=n2w L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1440 180 1420 180 {lab=i2}
C {lab_pin.sym} 1420 180 0 0 {name=l89 sig_type=std_logic lab=i2}
C {lab_pin.sym} 1480 180 0 1 {name=l90 sig_type=std_logic lab=VSSA}
N 1480 150 1480 130 {lab=o2}
C {lab_pin.sym} 1480 130 0 1 {name=l91 sig_type=std_logic lab=o2}
N 1480 210 1480 230 {lab=f2}
C {lab_pin.sym} 1480 230 0 1 {name=l92 sig_type=std_logic lab=f2}
T {output switch, as n1w} 1590 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 340 0 0 {name=n2d L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1440 340 1420 340 {lab=a1}
C {lab_pin.sym} 1420 340 0 0 {name=l93 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1480 340 0 1 {name=l94 sig_type=std_logic lab=VSSA}
N 1480 310 1480 290 {lab=vring}
C {lab_pin.sym} 1480 290 0 1 {name=l95 sig_type=std_logic lab=vring}
N 1480 370 1480 390 {lab=f2}
C {lab_pin.sym} 1480 390 0 1 {name=l96 sig_type=std_logic lab=f2}
T {dump switch, as n1d} 1590 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 500 0 0 {name=n2s L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=3}
N 1440 500 1420 500 {lab=nbias}
C {lab_pin.sym} 1420 500 0 0 {name=l97 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1480 500 0 1 {name=l98 sig_type=std_logic lab=VSSA}
N 1480 470 1480 450 {lab=f2}
C {lab_pin.sym} 1480 450 0 1 {name=l99 sig_type=std_logic lab=f2}
N 1480 530 1480 550 {lab=VSSA}
C {lab_pin.sym} 1480 550 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {starving NMOS, as n1s} 1590 475 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -300 0 0 {name=a2p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2140 -300 2120 -300 {lab=o2}
C {lab_pin.sym} 2120 -300 0 0 {name=l101 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2180 -300 0 1 {name=l102 sig_type=std_logic lab=vring}
N 2180 -330 2180 -350 {lab=vring}
C {lab_pin.sym} 2180 -350 0 1 {name=l103 sig_type=std_logic lab=vring}
N 2180 -270 2180 -250 {lab=a2}
C {lab_pin.sym} 2180 -250 0 1 {name=l104 sig_type=std_logic lab=a2}
T {sense inverter, as a1p} 2290 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -140 0 0 {name=a2n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 2140 -140 2120 -140 {lab=o2}
C {lab_pin.sym} 2120 -140 0 0 {name=l105 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2180 -140 0 1 {name=l106 sig_type=std_logic lab=VSSA}
N 2180 -170 2180 -190 {lab=a2}
C {lab_pin.sym} 2180 -190 0 1 {name=l107 sig_type=std_logic lab=a2}
N 2180 -110 2180 -90 {lab=VSSA}
C {lab_pin.sym} 2180 -90 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {sense inverter, as a1n} 2290 -165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 20 0 0 {name=b2p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2140 20 2120 20 {lab=a2}
C {lab_pin.sym} 2120 20 0 0 {name=l109 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2180 20 0 1 {name=l110 sig_type=std_logic lab=vring}
N 2180 -10 2180 -30 {lab=vring}
C {lab_pin.sym} 2180 -30 0 1 {name=l111 sig_type=std_logic lab=vring}
N 2180 50 2180 70 {lab=i3}
C {lab_pin.sym} 2180 70 0 1 {name=l112 sig_type=std_logic lab=i3}
T {second inverter, as b1p} 2290 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 180 0 0 {name=b2n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 2140 180 2120 180 {lab=a2}
C {lab_pin.sym} 2120 180 0 0 {name=l113 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2180 180 0 1 {name=l114 sig_type=std_logic lab=VSSA}
N 2180 150 2180 130 {lab=i3}
C {lab_pin.sym} 2180 130 0 1 {name=l115 sig_type=std_logic lab=i3}
N 2180 210 2180 230 {lab=VSSA}
C {lab_pin.sym} 2180 230 0 1 {name=l116 sig_type=std_logic lab=VSSA}
T {second inverter, as b1n} 2290 155 0 0 0.25 0.25 {}
T {starved stage 3: input i3, dump gate a2, node o3} 2920 -440 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -300 0 0 {name=p3s L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X mult=3}
N 2940 -300 2920 -300 {lab=pr}
C {lab_pin.sym} 2920 -300 0 0 {name=l117 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2980 -300 0 1 {name=l118 sig_type=std_logic lab=vring}
N 2980 -330 2980 -350 {lab=vring}
C {lab_pin.sym} 2980 -350 0 1 {name=l119 sig_type=std_logic lab=vring}
N 2980 -270 2980 -250 {lab=h3}
C {lab_pin.sym} 2980 -250 0 1 {name=l120 sig_type=std_logic lab=h3}
T {starving PMOS, as p1s} 3090 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -140 0 0 {name=p3w L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2940 -140 2920 -140 {lab=i3}
C {lab_pin.sym} 2920 -140 0 0 {name=l121 sig_type=std_logic lab=i3}
C {lab_pin.sym} 2980 -140 0 1 {name=l122 sig_type=std_logic lab=vring}
N 2980 -170 2980 -190 {lab=h3}
C {lab_pin.sym} 2980 -190 0 1 {name=l123 sig_type=std_logic lab=h3}
N 2980 -110 2980 -90 {lab=o3}
C {lab_pin.sym} 2980 -90 0 1 {name=l124 sig_type=std_logic lab=o3}
T {output switch, as p1w} 3090 -165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 20 0 0 {name=p3d L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2940 20 2920 20 {lab=a2}
C {lab_pin.sym} 2920 20 0 0 {name=l125 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2980 20 0 1 {name=l126 sig_type=std_logic lab=vring}
N 2980 -10 2980 -30 {lab=h3}
C {lab_pin.sym} 2980 -30 0 1 {name=l127 sig_type=std_logic lab=h3}
N 2980 50 2980 70 {lab=VSSA}
C {lab_pin.sym} 2980 70 0 1 {name=l128 sig_type=std_logic lab=VSSA}
T {dump switch, as p1d} 3090 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 180 0 0 {name=n3w L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 2940 180 2920 180 {lab=i3}
C {lab_pin.sym} 2920 180 0 0 {name=l129 sig_type=std_logic lab=i3}
C {lab_pin.sym} 2980 180 0 1 {name=l130 sig_type=std_logic lab=VSSA}
N 2980 150 2980 130 {lab=o3}
C {lab_pin.sym} 2980 130 0 1 {name=l131 sig_type=std_logic lab=o3}
N 2980 210 2980 230 {lab=f3}
C {lab_pin.sym} 2980 230 0 1 {name=l132 sig_type=std_logic lab=f3}
T {output switch, as n1w} 3090 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 340 0 0 {name=n3d L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 2940 340 2920 340 {lab=a2}
C {lab_pin.sym} 2920 340 0 0 {name=l133 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2980 340 0 1 {name=l134 sig_type=std_logic lab=VSSA}
N 2980 310 2980 290 {lab=vring}
C {lab_pin.sym} 2980 290 0 1 {name=l135 sig_type=std_logic lab=vring}
N 2980 370 2980 390 {lab=f3}
C {lab_pin.sym} 2980 390 0 1 {name=l136 sig_type=std_logic lab=f3}
T {dump switch, as n1d} 3090 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 500 0 0 {name=n3s L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=3}
N 2940 500 2920 500 {lab=nbias}
C {lab_pin.sym} 2920 500 0 0 {name=l137 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2980 500 0 1 {name=l138 sig_type=std_logic lab=VSSA}
N 2980 470 2980 450 {lab=f3}
C {lab_pin.sym} 2980 450 0 1 {name=l139 sig_type=std_logic lab=f3}
N 2980 530 2980 550 {lab=VSSA}
C {lab_pin.sym} 2980 550 0 1 {name=l140 sig_type=std_logic lab=VSSA}
T {starving NMOS, as n1s} 3090 475 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 -300 0 0 {name=a3p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 3640 -300 3620 -300 {lab=o3}
C {lab_pin.sym} 3620 -300 0 0 {name=l141 sig_type=std_logic lab=o3}
C {lab_pin.sym} 3680 -300 0 1 {name=l142 sig_type=std_logic lab=vring}
N 3680 -330 3680 -350 {lab=vring}
C {lab_pin.sym} 3680 -350 0 1 {name=l143 sig_type=std_logic lab=vring}
N 3680 -270 3680 -250 {lab=a3}
C {lab_pin.sym} 3680 -250 0 1 {name=l144 sig_type=std_logic lab=a3}
T {sense inverter, as a1p} 3790 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3660 -140 0 0 {name=a3n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 3640 -140 3620 -140 {lab=o3}
C {lab_pin.sym} 3620 -140 0 0 {name=l145 sig_type=std_logic lab=o3}
C {lab_pin.sym} 3680 -140 0 1 {name=l146 sig_type=std_logic lab=VSSA}
N 3680 -170 3680 -190 {lab=a3}
C {lab_pin.sym} 3680 -190 0 1 {name=l147 sig_type=std_logic lab=a3}
N 3680 -110 3680 -90 {lab=VSSA}
C {lab_pin.sym} 3680 -90 0 1 {name=l148 sig_type=std_logic lab=VSSA}
T {sense inverter, as a1n} 3790 -165 0 0 0.25 0.25 {}
T {loop gate: NAND3 (a3, run, pdb) -> i1} 3660 260 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 400 0 0 {name=gap L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 3680 400 3660 400 {lab=a3}
C {lab_pin.sym} 3660 400 0 0 {name=l149 sig_type=std_logic lab=a3}
C {lab_pin.sym} 3720 400 0 1 {name=l150 sig_type=std_logic lab=vring}
N 3720 370 3720 350 {lab=vring}
C {lab_pin.sym} 3720 350 0 1 {name=l151 sig_type=std_logic lab=vring}
N 3720 430 3720 450 {lab=i1}
C {lab_pin.sym} 3720 450 0 1 {name=l152 sig_type=std_logic lab=i1}
T {NAND pull-up, input a3, as a1p} 3830 375 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 560 0 0 {name=grp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 3680 560 3660 560 {lab=run}
C {lab_pin.sym} 3660 560 0 0 {name=l153 sig_type=std_logic lab=run}
C {lab_pin.sym} 3720 560 0 1 {name=l154 sig_type=std_logic lab=vring}
N 3720 530 3720 510 {lab=vring}
C {lab_pin.sym} 3720 510 0 1 {name=l155 sig_type=std_logic lab=vring}
N 3720 590 3720 610 {lab=i1}
C {lab_pin.sym} 3720 610 0 1 {name=l156 sig_type=std_logic lab=i1}
T {NAND pull-up, input run: holds the ring
while the window is closed} 3830 535 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 720 0 0 {name=gdp L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 3680 720 3660 720 {lab=pdb}
C {lab_pin.sym} 3660 720 0 0 {name=l157 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3720 720 0 1 {name=l158 sig_type=std_logic lab=vring}
N 3720 690 3720 670 {lab=vring}
C {lab_pin.sym} 3720 670 0 1 {name=l159 sig_type=std_logic lab=vring}
N 3720 750 3720 770 {lab=i1}
C {lab_pin.sym} 3720 770 0 1 {name=l160 sig_type=std_logic lab=i1}
T {NAND pull-up, input pdb: holds it in power-down} 3830 695 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 880 0 0 {name=gan L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 3680 880 3660 880 {lab=a3}
C {lab_pin.sym} 3660 880 0 0 {name=l161 sig_type=std_logic lab=a3}
C {lab_pin.sym} 3720 880 0 1 {name=l162 sig_type=std_logic lab=VSSA}
N 3720 850 3720 830 {lab=i1}
C {lab_pin.sym} 3720 830 0 1 {name=l163 sig_type=std_logic lab=i1}
N 3720 910 3720 930 {lab=gm1}
C {lab_pin.sym} 3720 930 0 1 {name=l164 sig_type=std_logic lab=gm1}
T {NAND pull-down, input a3, as a1n} 3830 855 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 1040 0 0 {name=grn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 3680 1040 3660 1040 {lab=run}
C {lab_pin.sym} 3660 1040 0 0 {name=l165 sig_type=std_logic lab=run}
C {lab_pin.sym} 3720 1040 0 1 {name=l166 sig_type=std_logic lab=VSSA}
N 3720 1010 3720 990 {lab=gm1}
C {lab_pin.sym} 3720 990 0 1 {name=l167 sig_type=std_logic lab=gm1}
N 3720 1070 3720 1090 {lab=gm2}
C {lab_pin.sym} 3720 1090 0 1 {name=l168 sig_type=std_logic lab=gm2}
T {NAND pull-down, input run, as a1n} 3830 1015 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 1200 0 0 {name=gdn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 3680 1200 3660 1200 {lab=pdb}
C {lab_pin.sym} 3660 1200 0 0 {name=l169 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3720 1200 0 1 {name=l170 sig_type=std_logic lab=VSSA}
N 3720 1170 3720 1150 {lab=gm2}
C {lab_pin.sym} 3720 1150 0 1 {name=l171 sig_type=std_logic lab=gm2}
N 3720 1230 3720 1250 {lab=VSSA}
C {lab_pin.sym} 3720 1250 0 1 {name=l172 sig_type=std_logic lab=VSSA}
T {NAND pull-down, input pdb, as a1n} 3830 1175 0 0 0.25 0.25 {}
T {tap buffers and clamps} 4860 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -700 0 0 {name=t1p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 4880 -700 4860 -700 {lab=a1}
C {lab_pin.sym} 4860 -700 0 0 {name=l173 sig_type=std_logic lab=a1}
C {lab_pin.sym} 4920 -700 0 1 {name=l174 sig_type=std_logic lab=vring}
N 4920 -730 4920 -750 {lab=vtb}
C {lab_pin.sym} 4920 -750 0 1 {name=l175 sig_type=std_logic lab=vtb}
N 4920 -670 4920 -650 {lab=tap}
C {lab_pin.sym} 4920 -650 0 1 {name=l176 sig_type=std_logic lab=tap}
T {tap = not a1: inverter on vring} 5030 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -540 0 0 {name=t1n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N 4880 -540 4860 -540 {lab=a1}
C {lab_pin.sym} 4860 -540 0 0 {name=l177 sig_type=std_logic lab=a1}
C {lab_pin.sym} 4920 -540 0 1 {name=l178 sig_type=std_logic lab=VSSA}
N 4920 -570 4920 -590 {lab=tap}
C {lab_pin.sym} 4920 -590 0 1 {name=l179 sig_type=std_logic lab=tap}
N 4920 -510 4920 -490 {lab=VSSA}
C {lab_pin.sym} 4920 -490 0 1 {name=l180 sig_type=std_logic lab=VSSA}
T {as t1p} 5030 -565 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -380 0 0 {name=t2p L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 4880 -380 4860 -380 {lab=i2}
C {lab_pin.sym} 4860 -380 0 0 {name=l181 sig_type=std_logic lab=i2}
C {lab_pin.sym} 4920 -380 0 1 {name=l182 sig_type=std_logic lab=vring}
N 4920 -410 4920 -430 {lab=vtb}
C {lab_pin.sym} 4920 -430 0 1 {name=l183 sig_type=std_logic lab=vtb}
N 4920 -350 4920 -330 {lab=tapb}
C {lab_pin.sym} 4920 -330 0 1 {name=l184 sig_type=std_logic lab=tapb}
T {tapb = not i2, the opposite phase} 5030 -405 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -220 0 0 {name=t2n L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N 4880 -220 4860 -220 {lab=i2}
C {lab_pin.sym} 4860 -220 0 0 {name=l185 sig_type=std_logic lab=i2}
C {lab_pin.sym} 4920 -220 0 1 {name=l186 sig_type=std_logic lab=VSSA}
N 4920 -250 4920 -270 {lab=tapb}
C {lab_pin.sym} 4920 -270 0 1 {name=l187 sig_type=std_logic lab=tapb}
N 4920 -190 4920 -170 {lab=VSSA}
C {lab_pin.sym} 4920 -170 0 1 {name=l188 sig_type=std_logic lab=VSSA}
T {as t2p} 5030 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -60 0 0 {name=t0h L=0.35 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 4880 -60 4860 -60 {lab=pd}
C {lab_pin.sym} 4860 -60 0 0 {name=l189 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4920 -60 0 1 {name=l190 sig_type=std_logic lab=vring}
N 4920 -90 4920 -110 {lab=vring}
C {lab_pin.sym} 4920 -110 0 1 {name=l191 sig_type=std_logic lab=vring}
N 4920 -30 4920 -10 {lab=vtb}
C {lab_pin.sym} 4920 -10 0 1 {name=l192 sig_type=std_logic lab=vtb}
T {buffer rail switch: opens in power-down so the
clamps below hold tap and tapb at VSSA} 5030 -85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 100 0 0 {name=t1c L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N 4880 100 4860 100 {lab=pd}
C {lab_pin.sym} 4860 100 0 0 {name=l193 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4920 100 0 1 {name=l194 sig_type=std_logic lab=VSSA}
N 4920 70 4920 50 {lab=tap}
C {lab_pin.sym} 4920 50 0 1 {name=l195 sig_type=std_logic lab=tap}
N 4920 130 4920 150 {lab=VSSA}
C {lab_pin.sym} 4920 150 0 1 {name=l196 sig_type=std_logic lab=VSSA}
T {pulls tap to VSSA in power-down, where the rail
collapses and the level shifter must see a defined input} 5030 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 260 0 0 {name=t2c L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N 4880 260 4860 260 {lab=pd}
C {lab_pin.sym} 4860 260 0 0 {name=l197 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4920 260 0 1 {name=l198 sig_type=std_logic lab=VSSA}
N 4920 230 4920 210 {lab=tapb}
C {lab_pin.sym} 4920 210 0 1 {name=l199 sig_type=std_logic lab=tapb}
N 4920 290 4920 310 {lab=VSSA}
C {lab_pin.sym} 4920 310 0 1 {name=l200 sig_type=std_logic lab=VSSA}
T {tapb, as t1c} 5030 235 0 0 0.25 0.25 {}
