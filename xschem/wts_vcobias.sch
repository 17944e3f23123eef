v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wts_vcobias: ring bias from vs} -400 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -1060 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -1020 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -980 0 0 {name=p4 lab=pdb}
C {ipin.sym} -400 -940 0 0 {name=p5 lab=vs}
C {opin.sym} -400 -900 0 0 {name=p6 lab=pbias}
C {opin.sym} -400 -860 0 0 {name=p7 lab=nbias}
C {opin.sym} -400 -820 0 0 {name=p8 lab=vref}
C {opin.sym} -400 -780 0 0 {name=p9 lab=ga}
C {ipin.sym} -400 -740 0 0 {name=p10 lab=g}
T {compensation branch} -40 -960 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=mpd1 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} -20 -800 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -830 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -800 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -770 0 1 {name=l4 sig_type=std_logic lab=pbias}
T {diode unit, 1 of 4 (W/L 64/6 in all): lvt and
wide so pbias sits 0.84 V under VDDA at slow_cold,
which leaves the pass device 0.2 V of drain} 100 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=mpd2 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 580 -800 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -830 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -800 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -770 0 1 {name=l8 sig_type=std_logic lab=pbias}
T {diode unit 2, as mpd1} 700 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -800 0 0 {name=mpd3 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -800 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -830 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -800 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -770 0 1 {name=l12 sig_type=std_logic lab=pbias}
T {diode unit 3, as mpd1} 1300 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -800 0 0 {name=mpd4 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -800 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 -830 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -800 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -770 0 1 {name=l16 sig_type=std_logic lab=pbias}
T {diode unit 4, as mpd1} 1900 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=mpo L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 -800 0 0 {name=l17 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2420 -830 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 -800 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 -770 0 1 {name=l20 sig_type=std_logic lab=pbias}
T {power-down pull-up of pbias;
minimum size (a switch)} 2500 -825 0 0 0.2 0.2 {}
T {NBias up-converter} -40 -660 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=mpu1 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} -20 -500 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -530 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -500 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -470 0 1 {name=l24 sig_type=std_logic lab=pu}
T {copy unit, 1 of 4: the mpd unit, so
I_nb = I_in; every unit its own instance} 100 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=mpu2 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 580 -500 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -530 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -500 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -470 0 1 {name=l28 sig_type=std_logic lab=pu}
T {copy unit 2, as mpu1} 700 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=mpu3 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -500 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -530 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -500 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -470 0 1 {name=l32 sig_type=std_logic lab=pu}
T {copy unit 3, as mpu1} 1300 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 0 {name=mpu4 L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -500 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 -530 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -500 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -470 0 1 {name=l36 sig_type=std_logic lab=pu}
T {copy unit 4, as mpu1} 1900 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -500 0 0 {name=muc L=2 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2380 -500 0 0 {name=l37 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2420 -530 0 1 {name=l38 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2420 -500 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 -470 0 1 {name=l40 sig_type=std_logic lab=nbias}
T {cascode: takes every VDDA step off the
copies; W/L 16 keeps 0.3 V on mpu at
slow_cold, L=2 for its own output resistance} 2500 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -500 0 0 {name=mcb L=8 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2980 -500 0 0 {name=l41 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3020 -530 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 -500 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 -470 0 1 {name=l44 sig_type=std_logic lab=vpc}
T {cascode gate, referred to VDDA; W/L 1.5/8
puts vpc one Vsg + 0.3-0.4 V under VDDA} 3100 -525 0 0 0.2 0.2 {}
T {nbias diode and cascode bias} -40 -360 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=mnb1 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -200 0 0 {name=l45 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -230 0 1 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -200 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -170 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {diode unit, 1 of 4: the ring's starving
unit (W 2, L 8), about 2.5 uA each at tt} 100 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=mnb2 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -200 0 0 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -230 0 1 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -200 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 -170 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {diode unit 2, as mnb1} 700 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=mnb3 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -200 0 0 {name=l53 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 -230 0 1 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 -200 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 -170 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {diode unit 3, as mnb1} 1300 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=mnb4 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -200 0 0 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 -230 0 1 {name=l58 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 -200 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1820 -170 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {diode unit 4, as mnb1} 1900 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=mno L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 -200 0 0 {name=l61 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 -230 0 1 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2420 -200 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 -170 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {holds nbias at VSSA in power-down;
minimum size (a switch)} 2500 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=mnc L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2980 -200 0 0 {name=l65 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3020 -230 0 1 {name=l66 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3020 -200 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3020 -170 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {feeds mcb: an nbias unit, long, so
vpc does not follow the tail's supply shift} 3100 -225 0 0 0.2 0.2 {}
T {input amplifier} -40 40 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=mls L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 3580 200 0 0 {name=l155 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3620 170 0 1 {name=l156 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3620 200 0 1 {name=l157 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3620 230 0 1 {name=l158 sig_type=std_logic lab=vda}
T {supply switch of the loads, opened in power-down: with
vs high and g held low the native pair conducts at Vgs = 0;
L=0.5 for its leakage at fast_hot (0.16 uA at L=0.15);
W/L 8 drops under 10 mV, common to both loads} 3700 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=mla L=12 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} -20 200 0 0 {name=l69 sig_type=std_logic lab=la}
C {lab_pin.sym} 20 170 0 1 {name=l70 sig_type=std_logic lab=vda}
C {lab_pin.sym} 20 200 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 230 0 1 {name=l72 sig_type=std_logic lab=la}
T {load diode on the vs side, whose drain
moves least; lvt so ga reaches 1.45 V at
slow_cold; W*L 384 and gm/I under half
the pair's: 0.35 mV at the input} 100 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=mlb L=12 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 580 200 0 0 {name=l73 sig_type=std_logic lab=la}
C {lab_pin.sym} 620 170 0 1 {name=l74 sig_type=std_logic lab=vda}
C {lab_pin.sym} 620 200 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 230 0 1 {name=l76 sig_type=std_logic lab=ga}
T {load copy on the x side, as mla} 700 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=cc model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l77 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1200 230 0 1 {name=l78 sig_type=std_logic lab=VSSA}
T {output pole; 54 fF: the load doublet,
not the x pole, sets the margin} 1300 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=mpt L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1780 200 0 0 {name=l79 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 170 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 200 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 230 0 1 {name=l82 sig_type=std_logic lab=tb}
T {tail reference: one mpd unit, I_in/4;
pbias does not follow VDDA's steps} 1900 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=mtd L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 200 0 0 {name=l83 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2420 170 0 1 {name=l84 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2420 200 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 230 0 1 {name=l86 sig_type=std_logic lab=VSSA}
T {tail diode, as mt} 2500 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=mto L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2980 200 0 0 {name=l87 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3020 170 0 1 {name=l88 sig_type=std_logic lab=tb}
C {lab_pin.sym} 3020 200 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3020 230 0 1 {name=l90 sig_type=std_logic lab=VSSA}
T {cuts the tail in power-down;
minimum size (a switch)} 3100 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 500 0 0 {name=ma L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_05v0_nvt spiceprefix=X mult=1}
C {lab_pin.sym} -20 500 0 0 {name=l91 sig_type=std_logic lab=vs}
C {lab_pin.sym} 20 470 0 1 {name=l92 sig_type=std_logic lab=la}
C {lab_pin.sym} 20 500 0 1 {name=l93 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 530 0 1 {name=l94 sig_type=std_logic lab=tail}
T {pair, vs side (non-inverting), the only
gate on vs: native so its source sits 0.1-0.45 V
under vs; W*L 160 for 0.47 mV each (no size
factor); W/L 10 keeps the tail 0.12 V at slow_cold} 100 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 500 0 0 {name=mb L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_05v0_nvt spiceprefix=X mult=1}
C {lab_pin.sym} 580 500 0 0 {name=l95 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 470 0 1 {name=l96 sig_type=std_logic lab=ga}
C {lab_pin.sym} 620 500 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 530 0 1 {name=l98 sig_type=std_logic lab=tail}
T {pair, x side (inverting), as ma} 700 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=mt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 500 0 0 {name=l99 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1220 470 0 1 {name=l100 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 500 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 530 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {tail, 2.5 uA at tt: W/L 5 for a
Vdsat near 0.06 V, under the pair's
lowest source voltage} 1300 475 0 0 0.2 0.2 {}
T {pass device and R} 1760 360 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=mps L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1780 500 0 0 {name=l103 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 470 0 1 {name=l104 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 500 0 1 {name=l105 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1820 530 0 1 {name=l106 sig_type=std_logic lab=x}
T {pulls I_in from pbias, mismatch inside
the loop: 35 fF on g; lvt and W/L 32 so g
stays 0.1 V under ga's top at slow_cold
with vs at 0.65 V} 1900 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=mgo L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 500 0 0 {name=l107 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 470 0 1 {name=l108 sig_type=std_logic lab=g}
C {lab_pin.sym} 2420 500 0 1 {name=l109 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 530 0 1 {name=l110 sig_type=std_logic lab=VSSA}
T {cuts the pass device in power-down;
minimum size (a switch)} 2500 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 800 0 0 {name=r1 L=108 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 1 {name=l111 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 800 0 0 {name=l112 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1800 830 0 1 {name=l113 sig_type=std_logic lab=r12}
T {R, 1 of 4 in series (50 kohm in all): 10 uA
at vs = 0.5 V, tt; W*L 1230 for 0.06 % sigma,
heads included} 1900 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 800 0 0 {name=r2 L=108 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 770 0 1 {name=l114 sig_type=std_logic lab=r12}
C {lab_pin.sym} 2380 800 0 0 {name=l115 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2400 830 0 1 {name=l116 sig_type=std_logic lab=r23}
T {R, 2 of 4, as r1} 2500 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 3000 800 0 0 {name=r3 L=108 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 770 0 1 {name=l117 sig_type=std_logic lab=r23}
C {lab_pin.sym} 2980 800 0 0 {name=l118 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3000 830 0 1 {name=l119 sig_type=std_logic lab=r34}
T {R, 3 of 4, as r1} 3100 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 3600 800 0 0 {name=r4 L=108 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 770 0 1 {name=l120 sig_type=std_logic lab=r34}
C {lab_pin.sym} 3580 800 0 0 {name=l121 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3600 830 0 1 {name=l122 sig_type=std_logic lab=VSSA}
T {R, 4 of 4, as r1} 3700 775 0 0 0.2 0.2 {}
T {ring-rail reference} -40 960 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=mpr L=6 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} -20 1100 0 0 {name=l123 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1070 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1100 0 1 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1130 0 1 {name=l126 sig_type=std_logic lab=vref}
T {one mpd unit, I_in/4 into mr1} 100 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=mr1 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 580 1100 0 0 {name=l127 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1070 0 1 {name=l128 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 1100 0 1 {name=l129 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 1130 0 1 {name=l130 sig_type=std_logic lab=VSSA}
T {PMOS diode to VSSA, source and body at vref:
W/L 8/4 puts vref at 1.07 V or more at fast_hot
and leaves mpr 0.3 V at slow_cold} 700 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=mro L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 1100 0 0 {name=l131 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 1070 0 1 {name=l132 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 1100 0 1 {name=l133 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 1130 0 1 {name=l134 sig_type=std_logic lab=VSSA}
T {holds vref at VSSA in power-down;
minimum size (a switch)} 1300 1075 0 0 0.2 0.2 {}
T {start-up} -40 1260 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=msp L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1400 0 0 {name=l135 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 1370 0 1 {name=l136 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1400 0 1 {name=l137 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1430 0 1 {name=l138 sig_type=std_logic lab=sn}
T {weak pull-up of sn; gate on vref so it
draws well under 1 uA while running} 100 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=msn L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 580 1400 0 0 {name=l139 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 1370 0 1 {name=l140 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 1400 0 1 {name=l141 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1430 0 1 {name=l142 sig_type=std_logic lab=VSSA}
T {ends the start-up once g lifts the pass
device: g sits at 0.7 V or more whenever
I_in flows; stronger than msp} 700 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=mst L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 1400 0 0 {name=l143 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 1370 0 1 {name=l144 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 1400 0 1 {name=l145 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 1430 0 1 {name=l146 sig_type=std_logic lab=sw}
T {pulls pbias down from VDDA, which starts
the tail, the copies and vref} 1300 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=msv L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 1400 0 0 {name=l147 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1820 1370 0 1 {name=l148 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 1400 0 1 {name=l149 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1820 1430 0 1 {name=l150 sig_type=std_logic lab=sw}
T {pulls vpc down, so the cascode conducts
before nbias (and mnc) are up} 1900 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=msw L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 1400 0 0 {name=l151 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2420 1370 0 1 {name=l152 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2420 1400 0 1 {name=l153 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 1430 0 1 {name=l154 sig_type=std_logic lab=VSSA}
T {opens the start-up path in power-down,
where sn is high and pbias at VDDA;
minimum size (a switch)} 2500 1375 0 0 0.2 0.2 {}
