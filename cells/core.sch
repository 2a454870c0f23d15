v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: Kuijk bandgap core} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/core.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VBG lab=VBG}
C {iopin.sym} -200 -230 0 0 {name=p_VA lab=VA}
C {iopin.sym} -200 -200 0 0 {name=p_VB lab=VB}
C {iopin.sym} -200 -170 0 0 {name=p_VSS lab=VSS}
T {Q1, unit emitter} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VA}
T {1x, 5 uA a branch at tt} -40 45 0 0 0.18 0.18 {}
T {Q2, eight units for ln 8} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=E2}
T {repeated, never m=} -40 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pnp_05v5.sym} 260 200 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 170 0 1 {name=l9 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 520 200 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 170 0 1 {name=l12 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 780 200 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 170 0 1 {name=l15 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 1040 200 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 170 0 1 {name=l18 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 1300 200 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 170 0 1 {name=l21 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 0 400 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 370 0 1 {name=l24 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 260 400 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 370 0 1 {name=l27 sig_type=std_logic lab=E2}
T {Array dummies, 5x5 less nine} -40 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 600 0 0 {name=QD_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 570 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 260 600 0 0 {name=QD_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 600 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 570 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 520 600 0 0 {name=QD_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 570 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 780 600 0 0 {name=QD_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 600 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 570 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1040 600 0 0 {name=QD_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 570 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1300 600 0 0 {name=QD_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 570 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 800 0 0 {name=QD_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 770 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 260 800 0 0 {name=QD_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 800 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 770 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 520 800 0 0 {name=QD_9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 770 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 780 800 0 0 {name=QD_10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 800 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 770 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1040 800 0 0 {name=QD_11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 770 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1300 800 0 0 {name=QD_12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 770 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 1000 0 0 {name=QD_13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 970 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 260 1000 0 0 {name=QD_14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 1030 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1000 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 970 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 520 1000 0 0 {name=QD_15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1000 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 970 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 780 1000 0 0 {name=QD_16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1030 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1000 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 970 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {R2a, VBG to VA} -40 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1200 0 0 {name=R2A_1 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l76 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 0 1230 0 0 {name=l77 sig_type=std_logic lab=ra1}
C {lab_pin.sym} -20 1200 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {2.7 kOhm unit, R2/R1 = 8.75 from the drift sweep} -40 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 260 1200 0 0 {name=R2A_2 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1170 0 0 {name=l79 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 260 1230 0 0 {name=l80 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 240 1200 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 1200 0 0 {name=R2A_3 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1170 0 0 {name=l82 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 520 1230 0 0 {name=l83 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 500 1200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 1200 0 0 {name=R2A_4 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1170 0 0 {name=l85 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 780 1230 0 0 {name=l86 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 760 1200 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 1200 0 0 {name=R2A_5 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l88 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 1040 1230 0 0 {name=l89 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 1020 1200 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 1200 0 0 {name=R2A_6 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l91 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 1300 1230 0 0 {name=l92 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 1280 1200 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1400 0 0 {name=R2A_7 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l94 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 0 1430 0 0 {name=l95 sig_type=std_logic lab=ra7}
C {lab_pin.sym} -20 1400 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 1400 0 0 {name=R2A_8 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1370 0 0 {name=l97 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 260 1430 0 0 {name=l98 sig_type=std_logic lab=ra8}
C {lab_pin.sym} 240 1400 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 1400 0 0 {name=R2A_9 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1370 0 0 {name=l100 sig_type=std_logic lab=ra8}
C {lab_pin.sym} 520 1430 0 0 {name=l101 sig_type=std_logic lab=ra9}
C {lab_pin.sym} 500 1400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 1400 0 0 {name=R2A_10 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1370 0 0 {name=l103 sig_type=std_logic lab=ra9}
C {lab_pin.sym} 780 1430 0 0 {name=l104 sig_type=std_logic lab=ra10}
C {lab_pin.sym} 760 1400 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 1400 0 0 {name=R2A_11 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l106 sig_type=std_logic lab=ra10}
C {lab_pin.sym} 1040 1430 0 0 {name=l107 sig_type=std_logic lab=ra11}
C {lab_pin.sym} 1020 1400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 1400 0 0 {name=R2A_12 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l109 sig_type=std_logic lab=ra11}
C {lab_pin.sym} 1300 1430 0 0 {name=l110 sig_type=std_logic lab=ra12}
C {lab_pin.sym} 1280 1400 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1600 0 0 {name=R2A_13 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l112 sig_type=std_logic lab=ra12}
C {lab_pin.sym} 0 1630 0 0 {name=l113 sig_type=std_logic lab=ra13}
C {lab_pin.sym} -20 1600 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 1600 0 0 {name=R2A_14 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1570 0 0 {name=l115 sig_type=std_logic lab=ra13}
C {lab_pin.sym} 260 1630 0 0 {name=l116 sig_type=std_logic lab=ra14}
C {lab_pin.sym} 240 1600 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 1600 0 0 {name=R2A_15 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1570 0 0 {name=l118 sig_type=std_logic lab=ra14}
C {lab_pin.sym} 520 1630 0 0 {name=l119 sig_type=std_logic lab=ra15}
C {lab_pin.sym} 500 1600 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 1600 0 0 {name=R2A_16 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1570 0 0 {name=l121 sig_type=std_logic lab=ra15}
C {lab_pin.sym} 780 1630 0 0 {name=l122 sig_type=std_logic lab=ra16}
C {lab_pin.sym} 760 1600 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 1600 0 0 {name=R2A_17 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l124 sig_type=std_logic lab=ra16}
C {lab_pin.sym} 1040 1630 0 0 {name=l125 sig_type=std_logic lab=ra17}
C {lab_pin.sym} 1020 1600 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 1600 0 0 {name=R2A_18 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l127 sig_type=std_logic lab=ra17}
C {lab_pin.sym} 1300 1630 0 0 {name=l128 sig_type=std_logic lab=ra18}
C {lab_pin.sym} 1280 1600 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1800 0 0 {name=R2A_19 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l130 sig_type=std_logic lab=ra18}
C {lab_pin.sym} 0 1830 0 0 {name=l131 sig_type=std_logic lab=ra19}
C {lab_pin.sym} -20 1800 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 1800 0 0 {name=R2A_20 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1770 0 0 {name=l133 sig_type=std_logic lab=ra19}
C {lab_pin.sym} 260 1830 0 0 {name=l134 sig_type=std_logic lab=ra20}
C {lab_pin.sym} 240 1800 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 1800 0 0 {name=R2A_21 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1770 0 0 {name=l136 sig_type=std_logic lab=ra20}
C {lab_pin.sym} 520 1830 0 0 {name=l137 sig_type=std_logic lab=ra21}
C {lab_pin.sym} 500 1800 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 1800 0 0 {name=R2A_22 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1770 0 0 {name=l139 sig_type=std_logic lab=ra21}
C {lab_pin.sym} 780 1830 0 0 {name=l140 sig_type=std_logic lab=ra22}
C {lab_pin.sym} 760 1800 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 1800 0 0 {name=R2A_23 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l142 sig_type=std_logic lab=ra22}
C {lab_pin.sym} 1040 1830 0 0 {name=l143 sig_type=std_logic lab=ra23}
C {lab_pin.sym} 1020 1800 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 1800 0 0 {name=R2A_24 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l145 sig_type=std_logic lab=ra23}
C {lab_pin.sym} 1300 1830 0 0 {name=l146 sig_type=std_logic lab=ra24}
C {lab_pin.sym} 1280 1800 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2000 0 0 {name=R2A_25 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l148 sig_type=std_logic lab=ra24}
C {lab_pin.sym} 0 2030 0 0 {name=l149 sig_type=std_logic lab=ra25}
C {lab_pin.sym} -20 2000 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 2000 0 0 {name=R2A_26 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1970 0 0 {name=l151 sig_type=std_logic lab=ra25}
C {lab_pin.sym} 260 2030 0 0 {name=l152 sig_type=std_logic lab=ra26}
C {lab_pin.sym} 240 2000 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2000 0 0 {name=R2A_27 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1970 0 0 {name=l154 sig_type=std_logic lab=ra26}
C {lab_pin.sym} 520 2030 0 0 {name=l155 sig_type=std_logic lab=ra27}
C {lab_pin.sym} 500 2000 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 2000 0 0 {name=R2A_28 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1970 0 0 {name=l157 sig_type=std_logic lab=ra27}
C {lab_pin.sym} 780 2030 0 0 {name=l158 sig_type=std_logic lab=ra28}
C {lab_pin.sym} 760 2000 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2000 0 0 {name=R2A_29 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l160 sig_type=std_logic lab=ra28}
C {lab_pin.sym} 1040 2030 0 0 {name=l161 sig_type=std_logic lab=ra29}
C {lab_pin.sym} 1020 2000 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 2000 0 0 {name=R2A_30 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1970 0 0 {name=l163 sig_type=std_logic lab=ra29}
C {lab_pin.sym} 1300 2030 0 0 {name=l164 sig_type=std_logic lab=ra30}
C {lab_pin.sym} 1280 2000 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2200 0 0 {name=R2A_31 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=l166 sig_type=std_logic lab=ra30}
C {lab_pin.sym} 0 2230 0 0 {name=l167 sig_type=std_logic lab=ra31}
C {lab_pin.sym} -20 2200 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 2200 0 0 {name=R2A_32 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2170 0 0 {name=l169 sig_type=std_logic lab=ra31}
C {lab_pin.sym} 260 2230 0 0 {name=l170 sig_type=std_logic lab=ra32}
C {lab_pin.sym} 240 2200 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2200 0 0 {name=R2A_33 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2170 0 0 {name=l172 sig_type=std_logic lab=ra32}
C {lab_pin.sym} 520 2230 0 0 {name=l173 sig_type=std_logic lab=ra33}
C {lab_pin.sym} 500 2200 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 2200 0 0 {name=R2A_34 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2170 0 0 {name=l175 sig_type=std_logic lab=ra33}
C {lab_pin.sym} 780 2230 0 0 {name=l176 sig_type=std_logic lab=ra34}
C {lab_pin.sym} 760 2200 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2200 0 0 {name=R2A_35 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l178 sig_type=std_logic lab=ra34}
C {lab_pin.sym} 1040 2230 0 0 {name=l179 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1020 2200 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {R2b, VBG to VB} -40 2310 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2400 0 0 {name=R2B_1 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l181 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 0 2430 0 0 {name=l182 sig_type=std_logic lab=rb1}
C {lab_pin.sym} -20 2400 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 2400 0 0 {name=R2B_2 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2370 0 0 {name=l184 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 260 2430 0 0 {name=l185 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 240 2400 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2400 0 0 {name=R2B_3 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2370 0 0 {name=l187 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 520 2430 0 0 {name=l188 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 500 2400 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 2400 0 0 {name=R2B_4 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2370 0 0 {name=l190 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 780 2430 0 0 {name=l191 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 760 2400 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2400 0 0 {name=R2B_5 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2370 0 0 {name=l193 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1040 2430 0 0 {name=l194 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1020 2400 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 2400 0 0 {name=R2B_6 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2370 0 0 {name=l196 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1300 2430 0 0 {name=l197 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1280 2400 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2600 0 0 {name=R2B_7 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 0 {name=l199 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 0 2630 0 0 {name=l200 sig_type=std_logic lab=rb7}
C {lab_pin.sym} -20 2600 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 2600 0 0 {name=R2B_8 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2570 0 0 {name=l202 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 260 2630 0 0 {name=l203 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 240 2600 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2600 0 0 {name=R2B_9 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2570 0 0 {name=l205 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 520 2630 0 0 {name=l206 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 500 2600 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 2600 0 0 {name=R2B_10 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2570 0 0 {name=l208 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 780 2630 0 0 {name=l209 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 760 2600 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2600 0 0 {name=R2B_11 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2570 0 0 {name=l211 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1040 2630 0 0 {name=l212 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1020 2600 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 2600 0 0 {name=R2B_12 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2570 0 0 {name=l214 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1300 2630 0 0 {name=l215 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1280 2600 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2800 0 0 {name=R2B_13 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 0 {name=l217 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 0 2830 0 0 {name=l218 sig_type=std_logic lab=rb13}
C {lab_pin.sym} -20 2800 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 2800 0 0 {name=R2B_14 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2770 0 0 {name=l220 sig_type=std_logic lab=rb13}
C {lab_pin.sym} 260 2830 0 0 {name=l221 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 240 2800 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2800 0 0 {name=R2B_15 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2770 0 0 {name=l223 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 520 2830 0 0 {name=l224 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 500 2800 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 2800 0 0 {name=R2B_16 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2770 0 0 {name=l226 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 780 2830 0 0 {name=l227 sig_type=std_logic lab=rb16}
C {lab_pin.sym} 760 2800 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2800 0 0 {name=R2B_17 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2770 0 0 {name=l229 sig_type=std_logic lab=rb16}
C {lab_pin.sym} 1040 2830 0 0 {name=l230 sig_type=std_logic lab=rb17}
C {lab_pin.sym} 1020 2800 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 2800 0 0 {name=R2B_18 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2770 0 0 {name=l232 sig_type=std_logic lab=rb17}
C {lab_pin.sym} 1300 2830 0 0 {name=l233 sig_type=std_logic lab=rb18}
C {lab_pin.sym} 1280 2800 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3000 0 0 {name=R2B_19 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l235 sig_type=std_logic lab=rb18}
C {lab_pin.sym} 0 3030 0 0 {name=l236 sig_type=std_logic lab=rb19}
C {lab_pin.sym} -20 3000 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 3000 0 0 {name=R2B_20 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2970 0 0 {name=l238 sig_type=std_logic lab=rb19}
C {lab_pin.sym} 260 3030 0 0 {name=l239 sig_type=std_logic lab=rb20}
C {lab_pin.sym} 240 3000 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 3000 0 0 {name=R2B_21 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2970 0 0 {name=l241 sig_type=std_logic lab=rb20}
C {lab_pin.sym} 520 3030 0 0 {name=l242 sig_type=std_logic lab=rb21}
C {lab_pin.sym} 500 3000 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 3000 0 0 {name=R2B_22 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2970 0 0 {name=l244 sig_type=std_logic lab=rb21}
C {lab_pin.sym} 780 3030 0 0 {name=l245 sig_type=std_logic lab=rb22}
C {lab_pin.sym} 760 3000 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 3000 0 0 {name=R2B_23 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2970 0 0 {name=l247 sig_type=std_logic lab=rb22}
C {lab_pin.sym} 1040 3030 0 0 {name=l248 sig_type=std_logic lab=rb23}
C {lab_pin.sym} 1020 3000 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 3000 0 0 {name=R2B_24 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2970 0 0 {name=l250 sig_type=std_logic lab=rb23}
C {lab_pin.sym} 1300 3030 0 0 {name=l251 sig_type=std_logic lab=rb24}
C {lab_pin.sym} 1280 3000 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3200 0 0 {name=R2B_25 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3170 0 0 {name=l253 sig_type=std_logic lab=rb24}
C {lab_pin.sym} 0 3230 0 0 {name=l254 sig_type=std_logic lab=rb25}
C {lab_pin.sym} -20 3200 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 3200 0 0 {name=R2B_26 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 3170 0 0 {name=l256 sig_type=std_logic lab=rb25}
C {lab_pin.sym} 260 3230 0 0 {name=l257 sig_type=std_logic lab=rb26}
C {lab_pin.sym} 240 3200 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 3200 0 0 {name=R2B_27 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3170 0 0 {name=l259 sig_type=std_logic lab=rb26}
C {lab_pin.sym} 520 3230 0 0 {name=l260 sig_type=std_logic lab=rb27}
C {lab_pin.sym} 500 3200 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 3200 0 0 {name=R2B_28 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 3170 0 0 {name=l262 sig_type=std_logic lab=rb27}
C {lab_pin.sym} 780 3230 0 0 {name=l263 sig_type=std_logic lab=rb28}
C {lab_pin.sym} 760 3200 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 3200 0 0 {name=R2B_29 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3170 0 0 {name=l265 sig_type=std_logic lab=rb28}
C {lab_pin.sym} 1040 3230 0 0 {name=l266 sig_type=std_logic lab=rb29}
C {lab_pin.sym} 1020 3200 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 3200 0 0 {name=R2B_30 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 3170 0 0 {name=l268 sig_type=std_logic lab=rb29}
C {lab_pin.sym} 1300 3230 0 0 {name=l269 sig_type=std_logic lab=rb30}
C {lab_pin.sym} 1280 3200 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3400 0 0 {name=R2B_31 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3370 0 0 {name=l271 sig_type=std_logic lab=rb30}
C {lab_pin.sym} 0 3430 0 0 {name=l272 sig_type=std_logic lab=rb31}
C {lab_pin.sym} -20 3400 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 260 3400 0 0 {name=R2B_32 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 3370 0 0 {name=l274 sig_type=std_logic lab=rb31}
C {lab_pin.sym} 260 3430 0 0 {name=l275 sig_type=std_logic lab=rb32}
C {lab_pin.sym} 240 3400 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 3400 0 0 {name=R2B_33 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3370 0 0 {name=l277 sig_type=std_logic lab=rb32}
C {lab_pin.sym} 520 3430 0 0 {name=l278 sig_type=std_logic lab=rb33}
C {lab_pin.sym} 500 3400 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 3400 0 0 {name=R2B_34 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 3370 0 0 {name=l280 sig_type=std_logic lab=rb33}
C {lab_pin.sym} 780 3430 0 0 {name=l281 sig_type=std_logic lab=rb34}
C {lab_pin.sym} 760 3400 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 3400 0 0 {name=R2B_35 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3370 0 0 {name=l283 sig_type=std_logic lab=rb34}
C {lab_pin.sym} 1040 3430 0 0 {name=l284 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1020 3400 0 0 {name=l285 sig_type=std_logic lab=VSS}
T {R1, VB to Q2} -40 3510 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3600 0 0 {name=R1_1 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3570 0 0 {name=l286 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 3630 0 0 {name=l287 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} -20 3600 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {10.9 kOhm, VT ln 8 / 5 uA} -40 3645 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 260 3600 0 0 {name=R1_2 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 3570 0 0 {name=l289 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 260 3630 0 0 {name=l290 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 240 3600 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 3600 0 0 {name=R1_3 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3570 0 0 {name=l292 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 520 3630 0 0 {name=l293 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 500 3600 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 780 3600 0 0 {name=R1_4 W=5.73 L=7.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 3570 0 0 {name=l295 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 780 3630 0 0 {name=l296 sig_type=std_logic lab=E2}
C {lab_pin.sym} 760 3600 0 0 {name=l297 sig_type=std_logic lab=VSS}
