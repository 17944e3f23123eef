v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wts_lshift: control level shifters} -400 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -1060 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -1020 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -400 -980 0 0 {name=p4 lab=VSSD}
C {ipin.sym} -400 -940 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=th}
C {ipin.sym} -400 -860 0 0 {name=p7 lab=vco_en}
C {opin.sym} -400 -820 0 0 {name=p8 lab=pd_a}
C {opin.sym} -400 -780 0 0 {name=p9 lab=pdb_a}
C {opin.sym} -400 -740 0 0 {name=p10 lab=th_a}
C {opin.sym} -400 -700 0 0 {name=p11 lab=run_a}
T {pd: pdb_a = NOT pd_x, pd_a = NOT pdb_a; mpw_pd pulls pd_x up (pd_a=1) when VDDD collapses} -40 -740 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=mpi_pd L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X mult=1}
N -20 -600 -40 -600 {lab=pd}
C {lab_pin.sym} -40 -600 0 0 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -600 0 1 {name=l2 sig_type=std_logic lab=VDDD}
N 20 -630 20 -650 {lab=VDDD}
C {lab_pin.sym} 20 -650 0 1 {name=l3 sig_type=std_logic lab=VDDD}
T {input inverter on VDDD, gives the DCVS its
complement; P/N 2:1, L=0.35 against leakage} 130 -625 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=mni_pd L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N -20 -480 -40 -480 {lab=pd}
C {lab_pin.sym} -40 -480 0 0 {name=l4 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -480 0 1 {name=l5 sig_type=std_logic lab=VSSD}
N 20 -450 20 -430 {lab=VSSD}
C {lab_pin.sym} 20 -430 0 1 {name=l6 sig_type=std_logic lab=VSSD}
T {input inverter NMOS, minimum W} 130 -505 0 0 0.25 0.25 {}
N 20 -510 20 -570 {lab=pdb_d}
C {lab_pin.sym} 20 -540 0 1 {name=l7 sig_type=std_logic lab=pdb_d}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=mpa_pd L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 580 -600 560 -600 {lab=pd_x}
C {lab_pin.sym} 560 -600 0 0 {name=l8 sig_type=std_logic lab=pd_x}
C {lab_pin.sym} 620 -600 0 1 {name=l9 sig_type=std_logic lab=VDDA}
N 620 -630 620 -650 {lab=VDDA}
C {lab_pin.sym} 620 -650 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {DCVS load: minimum W, L=0.5, weaker than the
input NMOS at VDDD 1.62 V against VDDA 1.98 V (ff)} 730 -625 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -480 0 0 {name=mna_pd L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 580 -480 560 -480 {lab=pd}
C {lab_pin.sym} 560 -480 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 -480 0 1 {name=l12 sig_type=std_logic lab=VSSA}
N 620 -450 620 -430 {lab=VSSA}
C {lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=VSSA}
T {DCVS input, gate at VDDD level: W=1 beats the
load; L=0.35, not minimum: with L=0.15 the cell
leaked 0.67 uA in power-down at fast_hot} 730 -505 0 0 0.25 0.25 {}
N 620 -510 620 -570 {lab=pdb_x}
C {lab_pin.sym} 620 -540 0 1 {name=l14 sig_type=std_logic lab=pdb_x}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=mpb_pd L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 -600 1160 -600 {lab=pdb_x}
C {lab_pin.sym} 1160 -600 0 0 {name=l15 sig_type=std_logic lab=pdb_x}
C {lab_pin.sym} 1220 -600 0 1 {name=l16 sig_type=std_logic lab=VDDA}
N 1220 -630 1220 -650 {lab=VDDA}
C {lab_pin.sym} 1220 -650 0 1 {name=l17 sig_type=std_logic lab=VDDA}
T {DCVS load, as mpa_pd} 1330 -625 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -480 0 0 {name=mnb_pd L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 -480 1160 -480 {lab=pdb_d}
C {lab_pin.sym} 1160 -480 0 0 {name=l18 sig_type=std_logic lab=pdb_d}
C {lab_pin.sym} 1220 -480 0 1 {name=l19 sig_type=std_logic lab=VSSA}
N 1220 -450 1220 -430 {lab=VSSA}
C {lab_pin.sym} 1220 -430 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {DCVS input, as mna_pd} 1330 -505 0 0 0.25 0.25 {}
N 1220 -510 1220 -570 {lab=pd_x}
C {lab_pin.sym} 1220 -540 0 1 {name=l21 sig_type=std_logic lab=pd_x}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=mpw_pd L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 1780 -600 1760 -600 {lab=VDDD}
C {lab_pin.sym} 1760 -600 0 0 {name=l22 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 -600 0 1 {name=l23 sig_type=std_logic lab=VDDA}
N 1820 -630 1820 -650 {lab=VDDA}
C {lab_pin.sym} 1820 -650 0 1 {name=l24 sig_type=std_logic lab=VDDA}
N 1820 -570 1820 -550 {lab=pd_x}
C {lab_pin.sym} 1820 -550 0 1 {name=l25 sig_type=std_logic lab=pd_x}
T {pd wins when VDDD is low (F7): gate on VDDD,
so |Vgs| <= VDDA - VDDD (it only leaks) while
VDDD is in range; weak and long (0.42/4) so the
input NMOS holds pd_x low down to VDDD of about
0.5 V, then it pulls pd_x to VDDA} 1930 -625 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=mpo_pd L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix=X mult=1}
N 2380 -600 2360 -600 {lab=pd_x}
C {lab_pin.sym} 2360 -600 0 0 {name=l26 sig_type=std_logic lab=pd_x}
C {lab_pin.sym} 2420 -600 0 1 {name=l27 sig_type=std_logic lab=VDDA}
N 2420 -630 2420 -650 {lab=VDDA}
C {lab_pin.sym} 2420 -650 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {pd_x -> pdb_a: W=2 drives about 90 fF of
power-down gates in the core; L=0.35 against
leakage as mna_pd} 2530 -625 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -480 0 0 {name=mno_pd L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 2380 -480 2360 -480 {lab=pd_x}
C {lab_pin.sym} 2360 -480 0 0 {name=l29 sig_type=std_logic lab=pd_x}
C {lab_pin.sym} 2420 -480 0 1 {name=l30 sig_type=std_logic lab=VSSA}
N 2420 -450 2420 -430 {lab=VSSA}
C {lab_pin.sym} 2420 -430 0 1 {name=l31 sig_type=std_logic lab=VSSA}
T {NMOS half of mpo_pd} 2530 -505 0 0 0.25 0.25 {}
N 2420 -510 2420 -570 {lab=pdb_a}
C {lab_pin.sym} 2420 -540 0 1 {name=l32 sig_type=std_logic lab=pdb_a}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=mpo2_pd L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N 2980 -600 2960 -600 {lab=pdb_a}
C {lab_pin.sym} 2960 -600 0 0 {name=l33 sig_type=std_logic lab=pdb_a}
C {lab_pin.sym} 3020 -600 0 1 {name=l34 sig_type=std_logic lab=VDDA}
N 3020 -630 3020 -650 {lab=VDDA}
C {lab_pin.sym} 3020 -650 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {pdb_a -> pd_a: both outputs follow pd_x, so
pd_a=1 once mpw_pd has pulled pd_x up;
P/N 1/0.5, L=0.35 against leakage} 3130 -625 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -480 0 0 {name=mno2_pd L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X mult=1}
N 2980 -480 2960 -480 {lab=pdb_a}
C {lab_pin.sym} 2960 -480 0 0 {name=l36 sig_type=std_logic lab=pdb_a}
C {lab_pin.sym} 3020 -480 0 1 {name=l37 sig_type=std_logic lab=VSSA}
N 3020 -450 3020 -430 {lab=VSSA}
C {lab_pin.sym} 3020 -430 0 1 {name=l38 sig_type=std_logic lab=VSSA}
T {NMOS half of mpo2_pd} 3130 -505 0 0 0.25 0.25 {}
N 3020 -510 3020 -570 {lab=pd_a}
C {lab_pin.sym} 3020 -540 0 1 {name=l39 sig_type=std_logic lab=pd_a}
T {th: th_a = NOT thb_x; mpw_th pulls thb_x up (th_a=0) when VDDD collapses} -40 -120 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=mpi_th L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X mult=1}
N -20 20 -40 20 {lab=th}
C {lab_pin.sym} -40 20 0 0 {name=l40 sig_type=std_logic lab=th}
C {lab_pin.sym} 20 20 0 1 {name=l41 sig_type=std_logic lab=VDDD}
N 20 -10 20 -30 {lab=VDDD}
C {lab_pin.sym} 20 -30 0 1 {name=l42 sig_type=std_logic lab=VDDD}
T {input inverter, as mpi_pd} 130 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=mni_th L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N -20 140 -40 140 {lab=th}
C {lab_pin.sym} -40 140 0 0 {name=l43 sig_type=std_logic lab=th}
C {lab_pin.sym} 20 140 0 1 {name=l44 sig_type=std_logic lab=VSSD}
N 20 170 20 190 {lab=VSSD}
C {lab_pin.sym} 20 190 0 1 {name=l45 sig_type=std_logic lab=VSSD}
T {input inverter, as mni_pd} 130 115 0 0 0.25 0.25 {}
N 20 110 20 50 {lab=thb_d}
C {lab_pin.sym} 20 80 0 1 {name=l46 sig_type=std_logic lab=thb_d}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=mpa_th L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 580 20 560 20 {lab=th_x}
C {lab_pin.sym} 560 20 0 0 {name=l47 sig_type=std_logic lab=th_x}
C {lab_pin.sym} 620 20 0 1 {name=l48 sig_type=std_logic lab=VDDA}
N 620 -10 620 -30 {lab=VDDA}
C {lab_pin.sym} 620 -30 0 1 {name=l49 sig_type=std_logic lab=VDDA}
T {DCVS load, as mpa_pd} 730 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=mna_th L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 580 140 560 140 {lab=th}
C {lab_pin.sym} 560 140 0 0 {name=l50 sig_type=std_logic lab=th}
C {lab_pin.sym} 620 140 0 1 {name=l51 sig_type=std_logic lab=VSSA}
N 620 170 620 190 {lab=VSSA}
C {lab_pin.sym} 620 190 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {DCVS input, as mna_pd} 730 115 0 0 0.25 0.25 {}
N 620 110 620 50 {lab=thb_x}
C {lab_pin.sym} 620 80 0 1 {name=l53 sig_type=std_logic lab=thb_x}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=mpb_th L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 20 1160 20 {lab=thb_x}
C {lab_pin.sym} 1160 20 0 0 {name=l54 sig_type=std_logic lab=thb_x}
C {lab_pin.sym} 1220 20 0 1 {name=l55 sig_type=std_logic lab=VDDA}
N 1220 -10 1220 -30 {lab=VDDA}
C {lab_pin.sym} 1220 -30 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {DCVS load, as mpa_pd} 1330 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=mnb_th L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 140 1160 140 {lab=thb_d}
C {lab_pin.sym} 1160 140 0 0 {name=l57 sig_type=std_logic lab=thb_d}
C {lab_pin.sym} 1220 140 0 1 {name=l58 sig_type=std_logic lab=VSSA}
N 1220 170 1220 190 {lab=VSSA}
C {lab_pin.sym} 1220 190 0 1 {name=l59 sig_type=std_logic lab=VSSA}
T {DCVS input, as mna_pd} 1330 115 0 0 0.25 0.25 {}
N 1220 110 1220 50 {lab=th_x}
C {lab_pin.sym} 1220 80 0 1 {name=l60 sig_type=std_logic lab=th_x}
C {sky130_fd_pr/pfet_01v8.sym} 1800 20 0 0 {name=mpw_th L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 1780 20 1760 20 {lab=VDDD}
C {lab_pin.sym} 1760 20 0 0 {name=l61 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 20 0 1 {name=l62 sig_type=std_logic lab=VDDA}
N 1820 -10 1820 -30 {lab=VDDA}
C {lab_pin.sym} 1820 -30 0 1 {name=l63 sig_type=std_logic lab=VDDA}
N 1820 50 1820 70 {lab=thb_x}
C {lab_pin.sym} 1820 70 0 1 {name=l64 sig_type=std_logic lab=thb_x}
T {weak pull as mpw_pd: th_a=0 when VDDD is low} 1930 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 20 0 0 {name=mpo_th L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N 2380 20 2360 20 {lab=thb_x}
C {lab_pin.sym} 2360 20 0 0 {name=l65 sig_type=std_logic lab=thb_x}
C {lab_pin.sym} 2420 20 0 1 {name=l66 sig_type=std_logic lab=VDDA}
N 2420 -10 2420 -30 {lab=VDDA}
C {lab_pin.sym} 2420 -30 0 1 {name=l67 sig_type=std_logic lab=VDDA}
T {output inverter thb_x -> th_a, as mpo2_pd} 2530 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 0 {name=mno_th L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X mult=1}
N 2380 140 2360 140 {lab=thb_x}
C {lab_pin.sym} 2360 140 0 0 {name=l68 sig_type=std_logic lab=thb_x}
C {lab_pin.sym} 2420 140 0 1 {name=l69 sig_type=std_logic lab=VSSA}
N 2420 170 2420 190 {lab=VSSA}
C {lab_pin.sym} 2420 190 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {as mno2_pd} 2530 115 0 0 0.25 0.25 {}
N 2420 110 2420 50 {lab=th_a}
C {lab_pin.sym} 2420 80 0 1 {name=l71 sig_type=std_logic lab=th_a}
T {vco_en: run_a = NOT runb_x; mpw_run pulls runb_x up (run_a=0) when VDDD collapses} -40 500 0 0 0.35 0.35 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=mpi_run L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X mult=1}
N -20 640 -40 640 {lab=vco_en}
C {lab_pin.sym} -40 640 0 0 {name=l72 sig_type=std_logic lab=vco_en}
C {lab_pin.sym} 20 640 0 1 {name=l73 sig_type=std_logic lab=VDDD}
N 20 610 20 590 {lab=VDDD}
C {lab_pin.sym} 20 590 0 1 {name=l74 sig_type=std_logic lab=VDDD}
T {input inverter, as mpi_pd} 130 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=mni_run L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X mult=1}
N -20 760 -40 760 {lab=vco_en}
C {lab_pin.sym} -40 760 0 0 {name=l75 sig_type=std_logic lab=vco_en}
C {lab_pin.sym} 20 760 0 1 {name=l76 sig_type=std_logic lab=VSSD}
N 20 790 20 810 {lab=VSSD}
C {lab_pin.sym} 20 810 0 1 {name=l77 sig_type=std_logic lab=VSSD}
T {input inverter, as mni_pd} 130 735 0 0 0.25 0.25 {}
N 20 730 20 670 {lab=vco_enb_d}
C {lab_pin.sym} 20 700 0 1 {name=l78 sig_type=std_logic lab=vco_enb_d}
C {sky130_fd_pr/pfet_01v8.sym} 600 640 0 0 {name=mpa_run L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 580 640 560 640 {lab=run_x}
C {lab_pin.sym} 560 640 0 0 {name=l79 sig_type=std_logic lab=run_x}
C {lab_pin.sym} 620 640 0 1 {name=l80 sig_type=std_logic lab=VDDA}
N 620 610 620 590 {lab=VDDA}
C {lab_pin.sym} 620 590 0 1 {name=l81 sig_type=std_logic lab=VDDA}
T {DCVS load, as mpa_pd} 730 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=mna_run L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 580 760 560 760 {lab=vco_en}
C {lab_pin.sym} 560 760 0 0 {name=l82 sig_type=std_logic lab=vco_en}
C {lab_pin.sym} 620 760 0 1 {name=l83 sig_type=std_logic lab=VSSA}
N 620 790 620 810 {lab=VSSA}
C {lab_pin.sym} 620 810 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {DCVS input, as mna_pd} 730 735 0 0 0.25 0.25 {}
N 620 730 620 670 {lab=runb_x}
C {lab_pin.sym} 620 700 0 1 {name=l85 sig_type=std_logic lab=runb_x}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=mpb_run L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 640 1160 640 {lab=runb_x}
C {lab_pin.sym} 1160 640 0 0 {name=l86 sig_type=std_logic lab=runb_x}
C {lab_pin.sym} 1220 640 0 1 {name=l87 sig_type=std_logic lab=VDDA}
N 1220 610 1220 590 {lab=VDDA}
C {lab_pin.sym} 1220 590 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {DCVS load, as mpa_pd} 1330 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=mnb_run L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 760 1160 760 {lab=vco_enb_d}
C {lab_pin.sym} 1160 760 0 0 {name=l89 sig_type=std_logic lab=vco_enb_d}
C {lab_pin.sym} 1220 760 0 1 {name=l90 sig_type=std_logic lab=VSSA}
N 1220 790 1220 810 {lab=VSSA}
C {lab_pin.sym} 1220 810 0 1 {name=l91 sig_type=std_logic lab=VSSA}
T {DCVS input, as mna_pd} 1330 735 0 0 0.25 0.25 {}
N 1220 730 1220 670 {lab=run_x}
C {lab_pin.sym} 1220 700 0 1 {name=l92 sig_type=std_logic lab=run_x}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=mpw_run L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X mult=1}
N 1780 640 1760 640 {lab=VDDD}
C {lab_pin.sym} 1760 640 0 0 {name=l93 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 640 0 1 {name=l94 sig_type=std_logic lab=VDDA}
N 1820 610 1820 590 {lab=VDDA}
C {lab_pin.sym} 1820 590 0 1 {name=l95 sig_type=std_logic lab=VDDA}
N 1820 670 1820 690 {lab=runb_x}
C {lab_pin.sym} 1820 690 0 1 {name=l96 sig_type=std_logic lab=runb_x}
T {weak pull as mpw_pd: run_a=0 when VDDD is low} 1930 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 640 0 0 {name=mpo_run L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X mult=1}
N 2380 640 2360 640 {lab=runb_x}
C {lab_pin.sym} 2360 640 0 0 {name=l97 sig_type=std_logic lab=runb_x}
C {lab_pin.sym} 2420 640 0 1 {name=l98 sig_type=std_logic lab=VDDA}
N 2420 610 2420 590 {lab=VDDA}
C {lab_pin.sym} 2420 590 0 1 {name=l99 sig_type=std_logic lab=VDDA}
T {output inverter runb_x -> run_a, as mpo2_pd} 2530 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 760 0 0 {name=mno_run L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X mult=1}
N 2380 760 2360 760 {lab=runb_x}
C {lab_pin.sym} 2360 760 0 0 {name=l100 sig_type=std_logic lab=runb_x}
C {lab_pin.sym} 2420 760 0 1 {name=l101 sig_type=std_logic lab=VSSA}
N 2420 790 2420 810 {lab=VSSA}
C {lab_pin.sym} 2420 810 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {as mno2_pd} 2530 735 0 0 0.25 0.25 {}
N 2420 730 2420 670 {lab=run_a}
C {lab_pin.sym} 2420 700 0 1 {name=l103 sig_type=std_logic lab=run_a}
