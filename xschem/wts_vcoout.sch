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
T {DCVS level shifter from the ring taps (vring swing) to VDDD, then an inverter} 1160 -840 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=b3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 -700 1160 -700 {lab=qb}
C {lab_pin.sym} 1160 -700 0 0 {name=l12 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -700 0 1 {name=l13 sig_type=std_logic lab=VDDD}
N 1220 -730 1220 -750 {lab=VDDD}
C {lab_pin.sym} 1220 -750 0 1 {name=l14 sig_type=std_logic lab=VDDD}
T {DCVS load: minimum PMOS, weaker than b1} 1330 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -580 0 0 {name=b1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 -580 1160 -580 {lab=tap}
C {lab_pin.sym} 1160 -580 0 0 {name=l15 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1220 -580 0 1 {name=l16 sig_type=std_logic lab=VSSD}
N 1220 -550 1220 -530 {lab=VSSD}
C {lab_pin.sym} 1220 -530 0 1 {name=l17 sig_type=std_logic lab=VSSD}
T {DCVS input on m1 (buffered n1, vring swing);
W=1 against b3's 0.42 so it flips the latch} 1330 -605 0 0 0.25 0.25 {}
N 1220 -610 1220 -670 {lab=q}
C {lab_pin.sym} 1220 -640 0 1 {name=l18 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=b4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 1780 -700 1760 -700 {lab=q}
C {lab_pin.sym} 1760 -700 0 0 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -700 0 1 {name=l20 sig_type=std_logic lab=VDDD}
N 1820 -730 1820 -750 {lab=VDDD}
C {lab_pin.sym} 1820 -750 0 1 {name=l21 sig_type=std_logic lab=VDDD}
T {DCVS load: minimum PMOS, weaker than b2} 1930 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -580 0 0 {name=b2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1780 -580 1760 -580 {lab=tapb}
C {lab_pin.sym} 1760 -580 0 0 {name=l22 sig_type=std_logic lab=tapb}
C {lab_pin.sym} 1820 -580 0 1 {name=l23 sig_type=std_logic lab=VSSD}
N 1820 -550 1820 -530 {lab=VSSD}
C {lab_pin.sym} 1820 -530 0 1 {name=l24 sig_type=std_logic lab=VSSD}
T {DCVS input on m2 (complement of m1), as b1} 1930 -605 0 0 0.25 0.25 {}
N 1820 -610 1820 -670 {lab=qb}
C {lab_pin.sym} 1820 -640 0 1 {name=l25 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=b5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N 2380 -700 2360 -700 {lab=q}
C {lab_pin.sym} 2360 -700 0 0 {name=l26 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 -700 0 1 {name=l27 sig_type=std_logic lab=VDDD}
N 2420 -730 2420 -750 {lab=VDDD}
C {lab_pin.sym} 2420 -750 0 1 {name=l28 sig_type=std_logic lab=VDDD}
T {output inverter to the counter's input;
P/N 1/0.5} 2530 -725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -580 0 0 {name=b6 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X mult=1}
N 2380 -580 2360 -580 {lab=q}
C {lab_pin.sym} 2360 -580 0 0 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 -580 0 1 {name=l30 sig_type=std_logic lab=VSSD}
N 2420 -550 2420 -530 {lab=VSSD}
C {lab_pin.sym} 2420 -530 0 1 {name=l31 sig_type=std_logic lab=VSSD}
T {output inverter, NMOS half} 2530 -605 0 0 0.25 0.25 {}
N 2420 -610 2420 -670 {lab=vco}
C {lab_pin.sym} 2420 -640 0 1 {name=l32 sig_type=std_logic lab=vco}
