v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wts_vcoout: ring output stage on VDDD} -400 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=tap}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=tapb}
C {opin.sym} -400 -740 0 0 {name=p5 lab=vco}
T {tap side: diode branch} -40 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=mpda L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N -20 -700 -40 -700 {lab=da}
C {lab_pin.sym} -40 -700 0 0 {name=l1 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 -700 0 1 {name=l2 sig_type=std_logic lab=VDDD}
N 20 -730 20 -750 {lab=VDDD}
C {lab_pin.sym} 20 -750 0 1 {name=l3 sig_type=std_logic lab=VDDD}
T {diode, 1:2 into mpq} 130 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=mnda L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
N -20 -500 -40 -500 {lab=tap}
C {lab_pin.sym} -40 -500 0 0 {name=l4 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 -500 0 1 {name=l5 sig_type=std_logic lab=VSSD}
N 20 -470 20 -450 {lab=VSSD}
C {lab_pin.sym} 20 -450 0 1 {name=l6 sig_type=std_logic lab=VSSD}
T {the ring's switch type, ten times its tap inverter's
NMOS: about 2 uA at a 0.7 V tap, ss, -40 degC} 130 -525 0 0 0.25 0.25 {}
N 20 -530 20 -670 {lab=da}
C {lab_pin.sym} 20 -600 0 1 {name=l7 sig_type=std_logic lab=da}
T {q: pulled up by the tap mirror, down by tapb} 560 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=mpq L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix=X mult=1}
N 580 -700 560 -700 {lab=da}
C {lab_pin.sym} 560 -700 0 0 {name=l8 sig_type=std_logic lab=da}
C {lab_pin.sym} 620 -700 0 1 {name=l9 sig_type=std_logic lab=VDDD}
N 620 -730 620 -750 {lab=VDDD}
C {lab_pin.sym} 620 -750 0 1 {name=l10 sig_type=std_logic lab=VDDD}
T {mirror output; no pull-down fights it} 730 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=mnq L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
N 580 -500 560 -500 {lab=tapb}
C {lab_pin.sym} 560 -500 0 0 {name=l11 sig_type=std_logic lab=tapb}
C {lab_pin.sym} 620 -500 0 1 {name=l12 sig_type=std_logic lab=VSSD}
N 620 -470 620 -450 {lab=VSSD}
C {lab_pin.sym} 620 -450 0 1 {name=l13 sig_type=std_logic lab=VSSD}
T {as mnda: its fall matches the mirror's rise} 730 -525 0 0 0.25 0.25 {}
N 620 -530 620 -670 {lab=q}
C {lab_pin.sym} 620 -600 0 1 {name=l14 sig_type=std_logic lab=q}
T {qb: pulled up by the tapb mirror, down by tap} 1160 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=mpqb L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 -700 1160 -700 {lab=db}
C {lab_pin.sym} 1160 -700 0 0 {name=l15 sig_type=std_logic lab=db}
C {lab_pin.sym} 1220 -700 0 1 {name=l16 sig_type=std_logic lab=VDDD}
N 1220 -730 1220 -750 {lab=VDDD}
C {lab_pin.sym} 1220 -750 0 1 {name=l17 sig_type=std_logic lab=VDDD}
T {as mpq} 1330 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=mnqb L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 -500 1160 -500 {lab=tap}
C {lab_pin.sym} 1160 -500 0 0 {name=l18 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1220 -500 0 1 {name=l19 sig_type=std_logic lab=VSSD}
N 1220 -470 1220 -450 {lab=VSSD}
C {lab_pin.sym} 1220 -450 0 1 {name=l20 sig_type=std_logic lab=VSSD}
T {as mnq} 1330 -525 0 0 0.25 0.25 {}
N 1220 -530 1220 -670 {lab=qb}
C {lab_pin.sym} 1220 -600 0 1 {name=l21 sig_type=std_logic lab=qb}
T {tapb side: diode branch} 1760 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=mpdb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N 1780 -700 1760 -700 {lab=db}
C {lab_pin.sym} 1760 -700 0 0 {name=l22 sig_type=std_logic lab=db}
C {lab_pin.sym} 1820 -700 0 1 {name=l23 sig_type=std_logic lab=VDDD}
N 1820 -730 1820 -750 {lab=VDDD}
C {lab_pin.sym} 1820 -750 0 1 {name=l24 sig_type=std_logic lab=VDDD}
T {as mpda} 1930 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=mndb L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 -500 1760 -500 {lab=tapb}
C {lab_pin.sym} 1760 -500 0 0 {name=l25 sig_type=std_logic lab=tapb}
C {lab_pin.sym} 1820 -500 0 1 {name=l26 sig_type=std_logic lab=VSSD}
N 1820 -470 1820 -450 {lab=VSSD}
C {lab_pin.sym} 1820 -450 0 1 {name=l27 sig_type=std_logic lab=VSSD}
T {as mnda} 1930 -525 0 0 0.25 0.25 {}
N 1820 -530 1820 -670 {lab=db}
C {lab_pin.sym} 1820 -600 0 1 {name=l28 sig_type=std_logic lab=db}
T {keepers} 2360 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=mkq L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 2380 -700 2360 -700 {lab=qb}
C {lab_pin.sym} 2360 -700 0 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2420 -700 0 1 {name=l30 sig_type=std_logic lab=VDDD}
N 2420 -730 2420 -750 {lab=VDDD}
C {lab_pin.sym} 2420 -750 0 1 {name=l31 sig_type=std_logic lab=VDDD}
N 2420 -670 2420 -650 {lab=q}
C {lab_pin.sym} 2420 -650 0 1 {name=l32 sig_type=std_logic lab=q}
T {keeper latch holds q, qb while both taps are low; L=4 so that
a 0.7 V tap still flips it at ss, -40 degC against VDDD 1.98 V} 2530 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=mkqb L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 2380 -500 2360 -500 {lab=q}
C {lab_pin.sym} 2360 -500 0 0 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 -500 0 1 {name=l34 sig_type=std_logic lab=VDDD}
N 2420 -530 2420 -550 {lab=VDDD}
C {lab_pin.sym} 2420 -550 0 1 {name=l35 sig_type=std_logic lab=VDDD}
N 2420 -470 2420 -450 {lab=qb}
C {lab_pin.sym} 2420 -450 0 1 {name=l36 sig_type=std_logic lab=qb}
T {as mkq} 2530 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=mknq L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N 2380 -300 2360 -300 {lab=qb}
C {lab_pin.sym} 2360 -300 0 0 {name=l51 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2420 -300 0 1 {name=l52 sig_type=std_logic lab=VSSD}
N 2420 -330 2420 -350 {lab=q}
C {lab_pin.sym} 2420 -350 0 1 {name=l53 sig_type=std_logic lab=q}
N 2420 -270 2420 -250 {lab=VSSD}
C {lab_pin.sym} 2420 -250 0 1 {name=l54 sig_type=std_logic lab=VSSD}
T {NMOS half of the latch: a low q or qb must not
drift up on leakage into the output inverters} 2530 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=mknqb L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N 2380 -100 2360 -100 {lab=q}
C {lab_pin.sym} 2360 -100 0 0 {name=l55 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 -100 0 1 {name=l56 sig_type=std_logic lab=VSSD}
N 2420 -130 2420 -150 {lab=qb}
C {lab_pin.sym} 2420 -150 0 1 {name=l57 sig_type=std_logic lab=qb}
N 2420 -70 2420 -50 {lab=VSSD}
C {lab_pin.sym} 2420 -50 0 1 {name=l58 sig_type=std_logic lab=VSSD}
T {as mknq} 2530 -125 0 0 0.25 0.25 {}
T {output inverter and its twin} 2960 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=mpo L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N 2980 -700 2960 -700 {lab=qb}
C {lab_pin.sym} 2960 -700 0 0 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 -700 0 1 {name=l38 sig_type=std_logic lab=VDDD}
N 3020 -730 3020 -750 {lab=VDDD}
C {lab_pin.sym} 3020 -750 0 1 {name=l39 sig_type=std_logic lab=VDDD}
T {drives the logic's vco pin and its wire,
about 10 fF; P/N 2:1} 3130 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -500 0 0 {name=mno L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X mult=1}
N 2980 -500 2960 -500 {lab=qb}
C {lab_pin.sym} 2960 -500 0 0 {name=l40 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 -500 0 1 {name=l41 sig_type=std_logic lab=VSSD}
N 3020 -470 3020 -450 {lab=VSSD}
C {lab_pin.sym} 3020 -450 0 1 {name=l42 sig_type=std_logic lab=VSSD}
N 3020 -530 3020 -670 {lab=vco}
C {lab_pin.sym} 3020 -600 0 1 {name=l43 sig_type=std_logic lab=vco}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -700 0 0 {name=mpt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N 3580 -700 3560 -700 {lab=q}
C {lab_pin.sym} 3560 -700 0 0 {name=l44 sig_type=std_logic lab=q}
C {lab_pin.sym} 3620 -700 0 1 {name=l45 sig_type=std_logic lab=VDDD}
N 3620 -730 3620 -750 {lab=VDDD}
C {lab_pin.sym} 3620 -750 0 1 {name=l46 sig_type=std_logic lab=VDDD}
T {twin of mpo on q: both sides carry the same
load, so the two edges stay alike} 3730 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -500 0 0 {name=mnt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X mult=1}
N 3580 -500 3560 -500 {lab=q}
C {lab_pin.sym} 3560 -500 0 0 {name=l47 sig_type=std_logic lab=q}
C {lab_pin.sym} 3620 -500 0 1 {name=l48 sig_type=std_logic lab=VSSD}
N 3620 -470 3620 -450 {lab=VSSD}
C {lab_pin.sym} 3620 -450 0 1 {name=l49 sig_type=std_logic lab=VSSD}
N 3620 -530 3620 -670 {lab=qt}
C {lab_pin.sym} 3620 -600 0 1 {name=l50 sig_type=std_logic lab=qt}
