v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: sized-charge start-up} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/startup.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p_VG lab=VG}
C {iopin.sym} -200 -170 0 0 {name=p_DRIVE lab=DRIVE}
C {iopin.sym} -200 -140 0 0 {name=p_TRIP lab=TRIP}
C {iopin.sym} -200 -110 0 0 {name=p_D1 lab=D1}
C {iopin.sym} -200 -80 0 0 {name=p_D2 lab=D2}
C {iopin.sym} -200 -50 0 0 {name=p_EN_I lab=EN_I}
C {iopin.sym} -200 -20 0 0 {name=p_ENB_I lab=ENB_I}
T {Injector} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPI W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {weak, carries DRIVE up on a slow supply ramp, when CP is not charged} -40 45 0 0 0.18 0.18 {}
T {Gate-line injector} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNI W=1.2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=VG}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=inject}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {charges CF and the gates on vg in about 0.2 us} -40 245 0 0 0.18 0.18 {}
T {Precharged charge for DRIVE} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=PRE}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {charges CP to VDD while EN is low} -40 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=MPX W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l13 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 240 400 0 0 {name=l14 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 280 370 0 1 {name=l15 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 280 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {shares CP with DRIVE until the trip} 220 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=CP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l17 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 520 430 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {0.8 pF, lands DRIVE near VDD/2, just above its operating point} 480 445 0 0 0.18 0.18 {}
T {Injector gate, NOR of tripped and ENB_I} -40 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPG1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=gate_upper}
C {lab_pin.sym} -20 600 0 0 {name=l20 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 600 0 0 {name=MPG2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l23 sig_type=std_logic lab=inject}
C {lab_pin.sym} 240 600 0 0 {name=l24 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 280 570 0 1 {name=l25 sig_type=std_logic lab=gate_upper}
C {lab_pin.sym} 280 600 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 600 0 0 {name=MNG1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l27 sig_type=std_logic lab=inject}
C {lab_pin.sym} 500 600 0 0 {name=l28 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 540 630 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 600 0 0 {name=MNG2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l31 sig_type=std_logic lab=inject}
C {lab_pin.sym} 760 600 0 0 {name=l32 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 800 630 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 600 0 0 {name=MPN W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l35 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 1020 600 0 0 {name=l36 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1060 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 600 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 600 0 0 {name=MNN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l39 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 1280 600 0 0 {name=l40 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1320 630 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {Core-current sense, cut off by the trip} -40 710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPC W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l43 sig_type=std_logic lab=sense_source}
C {lab_pin.sym} -20 800 0 0 {name=l44 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 20 770 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 800 0 0 {name=MPS W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=l47 sig_type=std_logic lab=sense}
C {lab_pin.sym} 240 800 0 0 {name=l48 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 770 0 1 {name=l49 sig_type=std_logic lab=sense_source}
C {lab_pin.sym} 280 800 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {one MP0 unit, 1:5 copy} 220 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 800 0 0 {name=RS1 W=0.35 L=50 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 770 0 0 {name=l51 sig_type=std_logic lab=sense}
C {lab_pin.sym} 520 830 0 0 {name=l52 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 500 800 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {0.73 MOhm with RS2, MNS 0.22 V over threshold at the final current, slow and cold} 480 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 780 800 0 0 {name=RS2 W=0.35 L=50 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 770 0 0 {name=l54 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 780 830 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 800 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Trip on the sense} -40 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MNS W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l57 sig_type=std_logic lab=arm}
C {lab_pin.sym} -20 1000 0 0 {name=l58 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 1030 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {Latch} -40 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MPK W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l61 sig_type=std_logic lab=arm}
C {lab_pin.sym} -20 1200 0 0 {name=l62 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 20 1170 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {12x MPB's W/L, arm wins as the supply rises; MNS still outruns it} -40 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1200 0 0 {name=MNA1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l65 sig_type=std_logic lab=arm}
C {lab_pin.sym} 240 1200 0 0 {name=l66 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 280 1230 0 1 {name=l67 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {stacked and long, low leakage on arm} 220 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1200 0 0 {name=MNA2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l69 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 1200 0 0 {name=l70 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 540 1230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1200 0 0 {name=MPB W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1230 0 1 {name=l73 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 760 1200 0 0 {name=l74 sig_type=std_logic lab=arm}
C {lab_pin.sym} 800 1170 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1200 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {weak, loses to MPK at low supply} 740 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1200 0 0 {name=MNB W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l77 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 1020 1200 0 0 {name=l78 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1060 1230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Trip buffer} -40 1310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MPT1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l81 sig_type=std_logic lab=tripped_b}
C {lab_pin.sym} -20 1400 0 0 {name=l82 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 20 1370 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1400 0 0 {name=MNT1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l85 sig_type=std_logic lab=tripped_b}
C {lab_pin.sym} 240 1400 0 0 {name=l86 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 280 1430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1400 0 0 {name=MPT2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1430 0 1 {name=l89 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 500 1400 0 0 {name=l90 sig_type=std_logic lab=tripped_b}
C {lab_pin.sym} 540 1370 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1400 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {drives the load filter's bypass gates} 480 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1400 0 0 {name=MNT2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l93 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 760 1400 0 0 {name=l94 sig_type=std_logic lab=tripped_b}
C {lab_pin.sym} 800 1430 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {Re-arm with EN low} -40 1510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MNR W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l97 sig_type=std_logic lab=tripped}
C {lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 20 1630 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {overrides MPB} -40 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1600 0 0 {name=MPR W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1630 0 1 {name=l101 sig_type=std_logic lab=arm}
C {lab_pin.sym} 240 1600 0 0 {name=l102 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 280 1570 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1600 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {Power-up arming} -40 1710 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CA model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l105 sig_type=std_logic lab=arm}
C {lab_pin.sym} 0 1830 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {0.4 pF, arm follows a fast supply from 0} -40 1845 0 0 0.18 0.18 {}
T {Wire loads} -40 1910 0 0 0.4 0.4 {}
C {capa.sym} 0 2000 0 0 {name=CW1 m=1 value=30f}
C {lab_pin.sym} 0 1970 0 0 {name=l107 sig_type=std_logic lab=VG}
C {lab_pin.sym} 0 2030 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 260 2000 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 260 1970 0 0 {name=l109 sig_type=std_logic lab=arm}
C {lab_pin.sym} 260 2030 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 520 2000 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} 520 1970 0 0 {name=l111 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 520 2030 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 780 2000 0 0 {name=CW4 m=1 value=10f}
C {lab_pin.sym} 780 1970 0 0 {name=l113 sig_type=std_logic lab=sense}
C {lab_pin.sym} 780 2030 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 2000 0 0 {name=CW5 m=1 value=10f}
C {lab_pin.sym} 1040 1970 0 0 {name=l115 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1040 2030 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 2000 0 0 {name=CW6 m=1 value=10f}
C {lab_pin.sym} 1300 1970 0 0 {name=l117 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 1300 2030 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2200 0 0 {name=CW7 m=1 value=10f}
C {lab_pin.sym} 0 2170 0 0 {name=l119 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 0 2230 0 0 {name=l120 sig_type=std_logic lab=VSS}
