v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp: error amplifier tail, load, second stage and gate-line driver} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/amp.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p_S lab=S}
C {iopin.sym} -200 -170 0 0 {name=p_D1 lab=D1}
C {iopin.sym} -200 -140 0 0 {name=p_D2 lab=D2}
C {iopin.sym} -200 -110 0 0 {name=p_VG lab=VG}
C {iopin.sym} -200 -80 0 0 {name=p_DRIVE lab=DRIVE}
C {iopin.sym} -200 -50 0 0 {name=p_TRIP lab=TRIP}
C {iopin.sym} -200 -20 0 0 {name=p_EN_I lab=EN_I}
C {iopin.sym} -200 10 0 0 {name=p_ENB_I lab=ENB_I}
C {iopin.sym} -200 40 0 0 {name=p_IB lab=IB}
T {Bias from IB} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNB W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {2 uA PTAT from bias} -40 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MNB2 W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MPB W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {Bias floor} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=IBF}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 260 200 0 0 {name=RF1 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 170 0 0 {name=l17 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 260 230 0 0 {name=l18 sig_type=std_logic lab=ibf_1}
C {lab_pin.sym} 240 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {about 2.3 MOhm, 1 uA at tt} 220 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 200 0 0 {name=RF2 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l20 sig_type=std_logic lab=ibf_1}
C {lab_pin.sym} 520 230 0 0 {name=l21 sig_type=std_logic lab=ibf_2}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 200 0 0 {name=RF3 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 170 0 0 {name=l23 sig_type=std_logic lab=ibf_2}
C {lab_pin.sym} 780 230 0 0 {name=l24 sig_type=std_logic lab=ibf_3}
C {lab_pin.sym} 760 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 200 0 0 {name=RF4 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l26 sig_type=std_logic lab=ibf_3}
C {lab_pin.sym} 1040 230 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Tail} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPT1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l29 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {2 units, 4 uA tail, for gm1 and the UGB} -40 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=MPT2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l33 sig_type=std_logic lab=S}
C {lab_pin.sym} 240 400 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Second-stage load, gate filtered} -40 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 600 0 0 {name=RL1 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 630 0 0 {name=l38 sig_type=std_logic lab=vbl_1}
C {lab_pin.sym} -20 600 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {about 4 MOhm in four pieces} -40 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 260 600 0 0 {name=RL2 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 570 0 0 {name=l40 sig_type=std_logic lab=vbl_1}
C {lab_pin.sym} 260 630 0 0 {name=l41 sig_type=std_logic lab=vbl_2}
C {lab_pin.sym} 240 600 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 600 0 0 {name=RL3 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l43 sig_type=std_logic lab=vbl_2}
C {lab_pin.sym} 520 630 0 0 {name=l44 sig_type=std_logic lab=vbl_3}
C {lab_pin.sym} 500 600 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 600 0 0 {name=RL4 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 570 0 0 {name=l46 sig_type=std_logic lab=vbl_3}
C {lab_pin.sym} 780 630 0 0 {name=l47 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 760 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l49 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1040 630 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {0.5 pF, filter pole near 80 kHz} 1000 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 600 0 0 {name=MPW W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l51 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1280 600 0 0 {name=l52 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1320 570 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 600 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {bypasses the filter until the start-up trips} 1260 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNW W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l55 sig_type=std_logic lab=VBL}
C {lab_pin.sym} -20 800 0 0 {name=l56 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 20 830 0 1 {name=l57 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 800 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 800 0 0 {name=MPWI W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=l59 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 240 800 0 0 {name=l60 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 280 770 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 800 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=MNWI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l63 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 500 800 0 0 {name=l64 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 540 830 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 800 0 0 {name=MPL1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l67 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 760 800 0 0 {name=l68 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 800 770 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 800 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {2 units, 4 uA, matches MN2 at balance} 740 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 800 0 0 {name=MPL2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l71 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1020 800 0 0 {name=l72 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1060 770 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {Mirror load} -40 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=ML1 W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l75 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 1000 0 0 {name=l76 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 1030 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {400 um2 each, for the offset budget} -40 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1000 0 0 {name=ML2 W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l79 sig_type=std_logic lab=D2}
C {lab_pin.sym} 240 1000 0 0 {name=l80 sig_type=std_logic lab=D2}
C {lab_pin.sym} 280 1030 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1000 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {Second stage} -40 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MN2 W=40 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l83 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} -20 1200 0 0 {name=l84 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 1230 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {2x ML1 at 2x current, no systematic offset} -40 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1200 0 0 {name=CC model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l87 sig_type=std_logic lab=D1}
C {lab_pin.sym} 260 1230 0 0 {name=l88 sig_type=std_logic lab=DRIVE}
T {3 pF Miller, core loop UGB near 0.3 MHz} 220 1245 0 0 0.18 0.18 {}
T {Gate-line driver} -40 1310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MN3 W=4 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l89 sig_type=std_logic lab=VG}
C {lab_pin.sym} -20 1400 0 0 {name=l90 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 20 1430 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {long, low gm: sets the loop gain, DRIVE 1.3 to 1.9 V} -40 1445 0 0 0.18 0.18 {}
T {Power-down} -40 1510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MNU W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l93 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} -20 1600 0 0 {name=l94 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 20 1630 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {MN3 off, known charge on CC at wake} -40 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1600 0 0 {name=MPU W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1630 0 1 {name=l97 sig_type=std_logic lab=VG}
C {lab_pin.sym} 240 1600 0 0 {name=l98 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 280 1570 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1600 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {holds vg at VDD, the core's zero-current state} 220 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1600 0 0 {name=MPUB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1630 0 1 {name=l101 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 1600 0 0 {name=l102 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 540 1570 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1600 0 0 {name=MND1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l105 sig_type=std_logic lab=D1}
C {lab_pin.sym} 760 1600 0 0 {name=l106 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 800 1630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1600 0 0 {name=MND2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l109 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1020 1600 0 0 {name=l110 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 1060 1630 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1600 0 0 {name=MNDB W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l113 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 1600 0 0 {name=l114 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 1320 1630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MNDS W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l117 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 1800 0 0 {name=l118 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 20 1830 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {S and the pair's n-well start from VSS at every wake} -40 1845 0 0 0.18 0.18 {}
T {Wire loads} -40 1910 0 0 0.4 0.4 {}
C {capa.sym} 0 2000 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 0 1970 0 0 {name=l121 sig_type=std_logic lab=D1}
C {lab_pin.sym} 0 2030 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 260 2000 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 260 1970 0 0 {name=l123 sig_type=std_logic lab=D2}
C {lab_pin.sym} 260 2030 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 520 2000 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 520 1970 0 0 {name=l125 sig_type=std_logic lab=S}
C {lab_pin.sym} 520 2030 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 780 2000 0 0 {name=CW4 m=1 value=50f}
C {lab_pin.sym} 780 1970 0 0 {name=l127 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 780 2030 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 2000 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 1040 1970 0 0 {name=l129 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 2030 0 0 {name=l130 sig_type=std_logic lab=VSS}
