v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rstring: output resistor string} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/rstring.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_TOP lab=TOP}
C {iopin.sym} -200 -230 0 0 {name=p_T0 lab=T0}
C {iopin.sym} -200 -200 0 0 {name=p_T1 lab=T1}
C {iopin.sym} -200 -170 0 0 {name=p_T2 lab=T2}
C {iopin.sym} -200 -140 0 0 {name=p_T3 lab=T3}
C {iopin.sym} -200 -110 0 0 {name=p_T4 lab=T4}
C {iopin.sym} -200 -80 0 0 {name=p_T5 lab=T5}
C {iopin.sym} -200 -50 0 0 {name=p_T6 lab=T6}
C {iopin.sym} -200 -20 0 0 {name=p_T7 lab=T7}
C {iopin.sym} -200 10 0 0 {name=p_T8 lab=T8}
C {iopin.sym} -200 40 0 0 {name=p_T9 lab=T9}
C {iopin.sym} -200 70 0 0 {name=p_T10 lab=T10}
C {iopin.sym} -200 100 0 0 {name=p_T11 lab=T11}
C {iopin.sym} -200 130 0 0 {name=p_T12 lab=T12}
C {iopin.sym} -200 160 0 0 {name=p_T13 lab=T13}
C {iopin.sym} -200 190 0 0 {name=p_T14 lab=T14}
C {iopin.sym} -200 220 0 0 {name=p_T15 lab=T15}
C {iopin.sym} -200 250 0 0 {name=p_VSS lab=VSS}
T {Top segment, TOP to T15} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=RX1 W=1.41 L=172.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=T15}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {one piece, 253 kOhm} -40 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_generic_po.sym} 260 0 0 0 {name=RG1 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=g1}
T {64 units, 86.7 kOhm; 4 um wide for CD spread} 220 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_generic_po.sym} 520 0 0 0 {name=RG2 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=g2}
C {sky130_fd_pr/res_generic_po.sym} 780 0 0 0 {name=RG3 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l8 sig_type=std_logic lab=g2}
C {lab_pin.sym} 780 30 0 0 {name=l9 sig_type=std_logic lab=g3}
C {sky130_fd_pr/res_generic_po.sym} 1040 0 0 0 {name=RG4 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l10 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1040 30 0 0 {name=l11 sig_type=std_logic lab=g4}
C {sky130_fd_pr/res_generic_po.sym} 1300 0 0 0 {name=RG5 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l12 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1300 30 0 0 {name=l13 sig_type=std_logic lab=g5}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=RG6 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l14 sig_type=std_logic lab=g5}
C {lab_pin.sym} 0 230 0 0 {name=l15 sig_type=std_logic lab=g6}
C {sky130_fd_pr/res_generic_po.sym} 260 200 0 0 {name=RG7 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 170 0 0 {name=l16 sig_type=std_logic lab=g6}
C {lab_pin.sym} 260 230 0 0 {name=l17 sig_type=std_logic lab=g7}
C {sky130_fd_pr/res_generic_po.sym} 520 200 0 0 {name=RG8 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l18 sig_type=std_logic lab=g7}
C {lab_pin.sym} 520 230 0 0 {name=l19 sig_type=std_logic lab=g8}
C {sky130_fd_pr/res_generic_po.sym} 780 200 0 0 {name=RG9 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 170 0 0 {name=l20 sig_type=std_logic lab=g8}
C {lab_pin.sym} 780 230 0 0 {name=l21 sig_type=std_logic lab=g9}
C {sky130_fd_pr/res_generic_po.sym} 1040 200 0 0 {name=RG10 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l22 sig_type=std_logic lab=g9}
C {lab_pin.sym} 1040 230 0 0 {name=l23 sig_type=std_logic lab=g10}
C {sky130_fd_pr/res_generic_po.sym} 1300 200 0 0 {name=RG11 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l24 sig_type=std_logic lab=g10}
C {lab_pin.sym} 1300 230 0 0 {name=l25 sig_type=std_logic lab=g11}
C {sky130_fd_pr/res_generic_po.sym} 0 400 0 0 {name=RG12 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l26 sig_type=std_logic lab=g11}
C {lab_pin.sym} 0 430 0 0 {name=l27 sig_type=std_logic lab=g12}
C {sky130_fd_pr/res_generic_po.sym} 260 400 0 0 {name=RG13 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 370 0 0 {name=l28 sig_type=std_logic lab=g12}
C {lab_pin.sym} 260 430 0 0 {name=l29 sig_type=std_logic lab=g13}
C {sky130_fd_pr/res_generic_po.sym} 520 400 0 0 {name=RG14 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 370 0 0 {name=l30 sig_type=std_logic lab=g13}
C {lab_pin.sym} 520 430 0 0 {name=l31 sig_type=std_logic lab=g14}
C {sky130_fd_pr/res_generic_po.sym} 780 400 0 0 {name=RG15 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 370 0 0 {name=l32 sig_type=std_logic lab=g14}
C {lab_pin.sym} 780 430 0 0 {name=l33 sig_type=std_logic lab=g15}
C {sky130_fd_pr/res_generic_po.sym} 1040 400 0 0 {name=RG16 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 0 {name=l34 sig_type=std_logic lab=g15}
C {lab_pin.sym} 1040 430 0 0 {name=l35 sig_type=std_logic lab=g16}
C {sky130_fd_pr/res_generic_po.sym} 1300 400 0 0 {name=RG17 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 0 {name=l36 sig_type=std_logic lab=g16}
C {lab_pin.sym} 1300 430 0 0 {name=l37 sig_type=std_logic lab=g17}
C {sky130_fd_pr/res_generic_po.sym} 0 600 0 0 {name=RG18 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l38 sig_type=std_logic lab=g17}
C {lab_pin.sym} 0 630 0 0 {name=l39 sig_type=std_logic lab=g18}
C {sky130_fd_pr/res_generic_po.sym} 260 600 0 0 {name=RG19 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 570 0 0 {name=l40 sig_type=std_logic lab=g18}
C {lab_pin.sym} 260 630 0 0 {name=l41 sig_type=std_logic lab=g19}
C {sky130_fd_pr/res_generic_po.sym} 520 600 0 0 {name=RG20 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l42 sig_type=std_logic lab=g19}
C {lab_pin.sym} 520 630 0 0 {name=l43 sig_type=std_logic lab=g20}
C {sky130_fd_pr/res_generic_po.sym} 780 600 0 0 {name=RG21 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 570 0 0 {name=l44 sig_type=std_logic lab=g20}
C {lab_pin.sym} 780 630 0 0 {name=l45 sig_type=std_logic lab=g21}
C {sky130_fd_pr/res_generic_po.sym} 1040 600 0 0 {name=RG22 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 570 0 0 {name=l46 sig_type=std_logic lab=g21}
C {lab_pin.sym} 1040 630 0 0 {name=l47 sig_type=std_logic lab=g22}
C {sky130_fd_pr/res_generic_po.sym} 1300 600 0 0 {name=RG23 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 570 0 0 {name=l48 sig_type=std_logic lab=g22}
C {lab_pin.sym} 1300 630 0 0 {name=l49 sig_type=std_logic lab=g23}
C {sky130_fd_pr/res_generic_po.sym} 0 800 0 0 {name=RG24 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l50 sig_type=std_logic lab=g23}
C {lab_pin.sym} 0 830 0 0 {name=l51 sig_type=std_logic lab=g24}
C {sky130_fd_pr/res_generic_po.sym} 260 800 0 0 {name=RG25 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 0 {name=l52 sig_type=std_logic lab=g24}
C {lab_pin.sym} 260 830 0 0 {name=l53 sig_type=std_logic lab=g25}
C {sky130_fd_pr/res_generic_po.sym} 520 800 0 0 {name=RG26 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 770 0 0 {name=l54 sig_type=std_logic lab=g25}
C {lab_pin.sym} 520 830 0 0 {name=l55 sig_type=std_logic lab=g26}
C {sky130_fd_pr/res_generic_po.sym} 780 800 0 0 {name=RG27 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 770 0 0 {name=l56 sig_type=std_logic lab=g26}
C {lab_pin.sym} 780 830 0 0 {name=l57 sig_type=std_logic lab=g27}
C {sky130_fd_pr/res_generic_po.sym} 1040 800 0 0 {name=RG28 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 770 0 0 {name=l58 sig_type=std_logic lab=g27}
C {lab_pin.sym} 1040 830 0 0 {name=l59 sig_type=std_logic lab=g28}
C {sky130_fd_pr/res_generic_po.sym} 1300 800 0 0 {name=RG29 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 770 0 0 {name=l60 sig_type=std_logic lab=g28}
C {lab_pin.sym} 1300 830 0 0 {name=l61 sig_type=std_logic lab=g29}
C {sky130_fd_pr/res_generic_po.sym} 0 1000 0 0 {name=RG30 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l62 sig_type=std_logic lab=g29}
C {lab_pin.sym} 0 1030 0 0 {name=l63 sig_type=std_logic lab=g30}
C {sky130_fd_pr/res_generic_po.sym} 260 1000 0 0 {name=RG31 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 970 0 0 {name=l64 sig_type=std_logic lab=g30}
C {lab_pin.sym} 260 1030 0 0 {name=l65 sig_type=std_logic lab=g31}
C {sky130_fd_pr/res_generic_po.sym} 520 1000 0 0 {name=RG32 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 970 0 0 {name=l66 sig_type=std_logic lab=g31}
C {lab_pin.sym} 520 1030 0 0 {name=l67 sig_type=std_logic lab=g32}
C {sky130_fd_pr/res_generic_po.sym} 780 1000 0 0 {name=RG33 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 970 0 0 {name=l68 sig_type=std_logic lab=g32}
C {lab_pin.sym} 780 1030 0 0 {name=l69 sig_type=std_logic lab=g33}
C {sky130_fd_pr/res_generic_po.sym} 1040 1000 0 0 {name=RG34 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 970 0 0 {name=l70 sig_type=std_logic lab=g33}
C {lab_pin.sym} 1040 1030 0 0 {name=l71 sig_type=std_logic lab=g34}
C {sky130_fd_pr/res_generic_po.sym} 1300 1000 0 0 {name=RG35 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 970 0 0 {name=l72 sig_type=std_logic lab=g34}
C {lab_pin.sym} 1300 1030 0 0 {name=l73 sig_type=std_logic lab=g35}
C {sky130_fd_pr/res_generic_po.sym} 0 1200 0 0 {name=RG36 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l74 sig_type=std_logic lab=g35}
C {lab_pin.sym} 0 1230 0 0 {name=l75 sig_type=std_logic lab=g36}
C {sky130_fd_pr/res_generic_po.sym} 260 1200 0 0 {name=RG37 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1170 0 0 {name=l76 sig_type=std_logic lab=g36}
C {lab_pin.sym} 260 1230 0 0 {name=l77 sig_type=std_logic lab=g37}
C {sky130_fd_pr/res_generic_po.sym} 520 1200 0 0 {name=RG38 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1170 0 0 {name=l78 sig_type=std_logic lab=g37}
C {lab_pin.sym} 520 1230 0 0 {name=l79 sig_type=std_logic lab=g38}
C {sky130_fd_pr/res_generic_po.sym} 780 1200 0 0 {name=RG39 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1170 0 0 {name=l80 sig_type=std_logic lab=g38}
C {lab_pin.sym} 780 1230 0 0 {name=l81 sig_type=std_logic lab=g39}
C {sky130_fd_pr/res_generic_po.sym} 1040 1200 0 0 {name=RG40 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l82 sig_type=std_logic lab=g39}
C {lab_pin.sym} 1040 1230 0 0 {name=l83 sig_type=std_logic lab=g40}
C {sky130_fd_pr/res_generic_po.sym} 1300 1200 0 0 {name=RG41 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l84 sig_type=std_logic lab=g40}
C {lab_pin.sym} 1300 1230 0 0 {name=l85 sig_type=std_logic lab=g41}
C {sky130_fd_pr/res_generic_po.sym} 0 1400 0 0 {name=RG42 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l86 sig_type=std_logic lab=g41}
C {lab_pin.sym} 0 1430 0 0 {name=l87 sig_type=std_logic lab=g42}
C {sky130_fd_pr/res_generic_po.sym} 260 1400 0 0 {name=RG43 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1370 0 0 {name=l88 sig_type=std_logic lab=g42}
C {lab_pin.sym} 260 1430 0 0 {name=l89 sig_type=std_logic lab=g43}
C {sky130_fd_pr/res_generic_po.sym} 520 1400 0 0 {name=RG44 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1370 0 0 {name=l90 sig_type=std_logic lab=g43}
C {lab_pin.sym} 520 1430 0 0 {name=l91 sig_type=std_logic lab=g44}
C {sky130_fd_pr/res_generic_po.sym} 780 1400 0 0 {name=RG45 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1370 0 0 {name=l92 sig_type=std_logic lab=g44}
C {lab_pin.sym} 780 1430 0 0 {name=l93 sig_type=std_logic lab=g45}
C {sky130_fd_pr/res_generic_po.sym} 1040 1400 0 0 {name=RG46 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l94 sig_type=std_logic lab=g45}
C {lab_pin.sym} 1040 1430 0 0 {name=l95 sig_type=std_logic lab=g46}
C {sky130_fd_pr/res_generic_po.sym} 1300 1400 0 0 {name=RG47 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l96 sig_type=std_logic lab=g46}
C {lab_pin.sym} 1300 1430 0 0 {name=l97 sig_type=std_logic lab=g47}
C {sky130_fd_pr/res_generic_po.sym} 0 1600 0 0 {name=RG48 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l98 sig_type=std_logic lab=g47}
C {lab_pin.sym} 0 1630 0 0 {name=l99 sig_type=std_logic lab=g48}
C {sky130_fd_pr/res_generic_po.sym} 260 1600 0 0 {name=RG49 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1570 0 0 {name=l100 sig_type=std_logic lab=g48}
C {lab_pin.sym} 260 1630 0 0 {name=l101 sig_type=std_logic lab=g49}
C {sky130_fd_pr/res_generic_po.sym} 520 1600 0 0 {name=RG50 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1570 0 0 {name=l102 sig_type=std_logic lab=g49}
C {lab_pin.sym} 520 1630 0 0 {name=l103 sig_type=std_logic lab=g50}
C {sky130_fd_pr/res_generic_po.sym} 780 1600 0 0 {name=RG51 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1570 0 0 {name=l104 sig_type=std_logic lab=g50}
C {lab_pin.sym} 780 1630 0 0 {name=l105 sig_type=std_logic lab=g51}
C {sky130_fd_pr/res_generic_po.sym} 1040 1600 0 0 {name=RG52 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l106 sig_type=std_logic lab=g51}
C {lab_pin.sym} 1040 1630 0 0 {name=l107 sig_type=std_logic lab=g52}
C {sky130_fd_pr/res_generic_po.sym} 1300 1600 0 0 {name=RG53 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l108 sig_type=std_logic lab=g52}
C {lab_pin.sym} 1300 1630 0 0 {name=l109 sig_type=std_logic lab=g53}
C {sky130_fd_pr/res_generic_po.sym} 0 1800 0 0 {name=RG54 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l110 sig_type=std_logic lab=g53}
C {lab_pin.sym} 0 1830 0 0 {name=l111 sig_type=std_logic lab=g54}
C {sky130_fd_pr/res_generic_po.sym} 260 1800 0 0 {name=RG55 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1770 0 0 {name=l112 sig_type=std_logic lab=g54}
C {lab_pin.sym} 260 1830 0 0 {name=l113 sig_type=std_logic lab=g55}
C {sky130_fd_pr/res_generic_po.sym} 520 1800 0 0 {name=RG56 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1770 0 0 {name=l114 sig_type=std_logic lab=g55}
C {lab_pin.sym} 520 1830 0 0 {name=l115 sig_type=std_logic lab=g56}
C {sky130_fd_pr/res_generic_po.sym} 780 1800 0 0 {name=RG57 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1770 0 0 {name=l116 sig_type=std_logic lab=g56}
C {lab_pin.sym} 780 1830 0 0 {name=l117 sig_type=std_logic lab=g57}
C {sky130_fd_pr/res_generic_po.sym} 1040 1800 0 0 {name=RG58 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l118 sig_type=std_logic lab=g57}
C {lab_pin.sym} 1040 1830 0 0 {name=l119 sig_type=std_logic lab=g58}
C {sky130_fd_pr/res_generic_po.sym} 1300 1800 0 0 {name=RG59 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l120 sig_type=std_logic lab=g58}
C {lab_pin.sym} 1300 1830 0 0 {name=l121 sig_type=std_logic lab=g59}
C {sky130_fd_pr/res_generic_po.sym} 0 2000 0 0 {name=RG60 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l122 sig_type=std_logic lab=g59}
C {lab_pin.sym} 0 2030 0 0 {name=l123 sig_type=std_logic lab=g60}
C {sky130_fd_pr/res_generic_po.sym} 260 2000 0 0 {name=RG61 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1970 0 0 {name=l124 sig_type=std_logic lab=g60}
C {lab_pin.sym} 260 2030 0 0 {name=l125 sig_type=std_logic lab=g61}
C {sky130_fd_pr/res_generic_po.sym} 520 2000 0 0 {name=RG62 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1970 0 0 {name=l126 sig_type=std_logic lab=g61}
C {lab_pin.sym} 520 2030 0 0 {name=l127 sig_type=std_logic lab=g62}
C {sky130_fd_pr/res_generic_po.sym} 780 2000 0 0 {name=RG63 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1970 0 0 {name=l128 sig_type=std_logic lab=g62}
C {lab_pin.sym} 780 2030 0 0 {name=l129 sig_type=std_logic lab=g63}
C {sky130_fd_pr/res_generic_po.sym} 1040 2000 0 0 {name=RG64 W=4 L=110.88 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l130 sig_type=std_logic lab=g63}
C {lab_pin.sym} 1040 2030 0 0 {name=l131 sig_type=std_logic lab=T15}
T {Trim segments, Tk to Tk-1} -40 2110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2200 0 0 {name=RXT15 W=2.85 L=6.94 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=l132 sig_type=std_logic lab=T15}
C {lab_pin.sym} 0 2230 0 0 {name=l133 sig_type=std_logic lab=T14}
C {lab_pin.sym} -20 2200 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 260 2200 0 0 {name=RGT15 W=4 L=139.80 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2170 0 0 {name=l135 sig_type=std_logic lab=T15}
C {lab_pin.sym} 260 2230 0 0 {name=l136 sig_type=std_logic lab=T14}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2200 0 0 {name=RXT14 W=2.85 L=7.08 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2170 0 0 {name=l137 sig_type=std_logic lab=T14}
C {lab_pin.sym} 520 2230 0 0 {name=l138 sig_type=std_logic lab=T13}
C {lab_pin.sym} 500 2200 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 780 2200 0 0 {name=RGT14 W=4 L=142.55 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2170 0 0 {name=l140 sig_type=std_logic lab=T14}
C {lab_pin.sym} 780 2230 0 0 {name=l141 sig_type=std_logic lab=T13}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2200 0 0 {name=RXT13 W=2.85 L=7.22 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l142 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1040 2230 0 0 {name=l143 sig_type=std_logic lab=T12}
C {lab_pin.sym} 1020 2200 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1300 2200 0 0 {name=RGT13 W=4 L=145.36 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2170 0 0 {name=l145 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1300 2230 0 0 {name=l146 sig_type=std_logic lab=T12}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2400 0 0 {name=RXT12 W=2.85 L=7.36 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l147 sig_type=std_logic lab=T12}
C {lab_pin.sym} 0 2430 0 0 {name=l148 sig_type=std_logic lab=T11}
C {lab_pin.sym} -20 2400 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 260 2400 0 0 {name=RGT12 W=4 L=148.22 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2370 0 0 {name=l150 sig_type=std_logic lab=T12}
C {lab_pin.sym} 260 2430 0 0 {name=l151 sig_type=std_logic lab=T11}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2400 0 0 {name=RXT11 W=2.85 L=7.51 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2370 0 0 {name=l152 sig_type=std_logic lab=T11}
C {lab_pin.sym} 520 2430 0 0 {name=l153 sig_type=std_logic lab=T10}
C {lab_pin.sym} 500 2400 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 780 2400 0 0 {name=RGT11 W=4 L=151.14 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2370 0 0 {name=l155 sig_type=std_logic lab=T11}
C {lab_pin.sym} 780 2430 0 0 {name=l156 sig_type=std_logic lab=T10}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2400 0 0 {name=RXT10 W=2.85 L=7.66 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2370 0 0 {name=l157 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1040 2430 0 0 {name=l158 sig_type=std_logic lab=T9}
C {lab_pin.sym} 1020 2400 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1300 2400 0 0 {name=RGT10 W=4 L=154.12 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2370 0 0 {name=l160 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1300 2430 0 0 {name=l161 sig_type=std_logic lab=T9}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2600 0 0 {name=RXT9 W=2.85 L=7.81 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 0 {name=l162 sig_type=std_logic lab=T9}
C {lab_pin.sym} 0 2630 0 0 {name=l163 sig_type=std_logic lab=T8}
C {lab_pin.sym} -20 2600 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 260 2600 0 0 {name=RGT9 W=4 L=157.16 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2570 0 0 {name=l165 sig_type=std_logic lab=T9}
C {lab_pin.sym} 260 2630 0 0 {name=l166 sig_type=std_logic lab=T8}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2600 0 0 {name=RXT8 W=2.85 L=7.97 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2570 0 0 {name=l167 sig_type=std_logic lab=T8}
C {lab_pin.sym} 520 2630 0 0 {name=l168 sig_type=std_logic lab=T7}
C {lab_pin.sym} 500 2600 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 780 2600 0 0 {name=RGT8 W=4 L=160.25 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2570 0 0 {name=l170 sig_type=std_logic lab=T8}
C {lab_pin.sym} 780 2630 0 0 {name=l171 sig_type=std_logic lab=T7}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2600 0 0 {name=RXT7 W=2.85 L=8.12 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2570 0 0 {name=l172 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1040 2630 0 0 {name=l173 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1020 2600 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1300 2600 0 0 {name=RGT7 W=4 L=163.41 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2570 0 0 {name=l175 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1300 2630 0 0 {name=l176 sig_type=std_logic lab=T6}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2800 0 0 {name=RXT6 W=2.85 L=8.29 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 0 {name=l177 sig_type=std_logic lab=T6}
C {lab_pin.sym} 0 2830 0 0 {name=l178 sig_type=std_logic lab=T5}
C {lab_pin.sym} -20 2800 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 260 2800 0 0 {name=RGT6 W=4 L=166.63 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2770 0 0 {name=l180 sig_type=std_logic lab=T6}
C {lab_pin.sym} 260 2830 0 0 {name=l181 sig_type=std_logic lab=T5}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2800 0 0 {name=RXT5 W=2.85 L=8.45 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2770 0 0 {name=l182 sig_type=std_logic lab=T5}
C {lab_pin.sym} 520 2830 0 0 {name=l183 sig_type=std_logic lab=T4}
C {lab_pin.sym} 500 2800 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 780 2800 0 0 {name=RGT5 W=4 L=169.91 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2770 0 0 {name=l185 sig_type=std_logic lab=T5}
C {lab_pin.sym} 780 2830 0 0 {name=l186 sig_type=std_logic lab=T4}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 2800 0 0 {name=RXT4 W=2.85 L=8.62 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2770 0 0 {name=l187 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1040 2830 0 0 {name=l188 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1020 2800 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1300 2800 0 0 {name=RGT4 W=4 L=173.26 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2770 0 0 {name=l190 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1300 2830 0 0 {name=l191 sig_type=std_logic lab=T3}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3000 0 0 {name=RXT3 W=2.85 L=8.79 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l192 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 3030 0 0 {name=l193 sig_type=std_logic lab=T2}
C {lab_pin.sym} -20 3000 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 260 3000 0 0 {name=RGT3 W=4 L=176.67 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2970 0 0 {name=l195 sig_type=std_logic lab=T3}
C {lab_pin.sym} 260 3030 0 0 {name=l196 sig_type=std_logic lab=T2}
C {sky130_fd_pr/res_xhigh_po.sym} 520 3000 0 0 {name=RXT2 W=2.85 L=8.96 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2970 0 0 {name=l197 sig_type=std_logic lab=T2}
C {lab_pin.sym} 520 3030 0 0 {name=l198 sig_type=std_logic lab=T1}
C {lab_pin.sym} 500 3000 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 780 3000 0 0 {name=RGT2 W=4 L=180.15 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2970 0 0 {name=l200 sig_type=std_logic lab=T2}
C {lab_pin.sym} 780 3030 0 0 {name=l201 sig_type=std_logic lab=T1}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 3000 0 0 {name=RXT1 W=2.85 L=9.14 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2970 0 0 {name=l202 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1040 3030 0 0 {name=l203 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1020 3000 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1300 3000 0 0 {name=RGT1 W=4 L=183.70 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2970 0 0 {name=l205 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1300 3030 0 0 {name=l206 sig_type=std_logic lab=T0}
T {Wire loads} -40 3110 0 0 0.4 0.4 {}
C {capa.sym} 0 3200 0 0 {name=CP1 m=1 value=29.9f}
C {lab_pin.sym} 0 3170 0 0 {name=l207 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 3230 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {capa.sym} 260 3200 0 0 {name=CP2 m=1 value=59.8f}
C {lab_pin.sym} 260 3170 0 0 {name=l209 sig_type=std_logic lab=g1}
C {lab_pin.sym} 260 3230 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {capa.sym} 520 3200 0 0 {name=CP3 m=1 value=59.8f}
C {lab_pin.sym} 520 3170 0 0 {name=l211 sig_type=std_logic lab=g2}
C {lab_pin.sym} 520 3230 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {capa.sym} 780 3200 0 0 {name=CP4 m=1 value=59.8f}
C {lab_pin.sym} 780 3170 0 0 {name=l213 sig_type=std_logic lab=g3}
C {lab_pin.sym} 780 3230 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 3200 0 0 {name=CP5 m=1 value=59.8f}
C {lab_pin.sym} 1040 3170 0 0 {name=l215 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1040 3230 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 3200 0 0 {name=CP6 m=1 value=59.8f}
C {lab_pin.sym} 1300 3170 0 0 {name=l217 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1300 3230 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {capa.sym} 0 3400 0 0 {name=CP7 m=1 value=59.8f}
C {lab_pin.sym} 0 3370 0 0 {name=l219 sig_type=std_logic lab=g6}
C {lab_pin.sym} 0 3430 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {capa.sym} 260 3400 0 0 {name=CP8 m=1 value=59.8f}
C {lab_pin.sym} 260 3370 0 0 {name=l221 sig_type=std_logic lab=g7}
C {lab_pin.sym} 260 3430 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {capa.sym} 520 3400 0 0 {name=CP9 m=1 value=59.8f}
C {lab_pin.sym} 520 3370 0 0 {name=l223 sig_type=std_logic lab=g8}
C {lab_pin.sym} 520 3430 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {capa.sym} 780 3400 0 0 {name=CP10 m=1 value=59.8f}
C {lab_pin.sym} 780 3370 0 0 {name=l225 sig_type=std_logic lab=g9}
C {lab_pin.sym} 780 3430 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 3400 0 0 {name=CP11 m=1 value=59.8f}
C {lab_pin.sym} 1040 3370 0 0 {name=l227 sig_type=std_logic lab=g10}
C {lab_pin.sym} 1040 3430 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 3400 0 0 {name=CP12 m=1 value=59.8f}
C {lab_pin.sym} 1300 3370 0 0 {name=l229 sig_type=std_logic lab=g11}
C {lab_pin.sym} 1300 3430 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 0 3600 0 0 {name=CP13 m=1 value=59.8f}
C {lab_pin.sym} 0 3570 0 0 {name=l231 sig_type=std_logic lab=g12}
C {lab_pin.sym} 0 3630 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {capa.sym} 260 3600 0 0 {name=CP14 m=1 value=59.8f}
C {lab_pin.sym} 260 3570 0 0 {name=l233 sig_type=std_logic lab=g13}
C {lab_pin.sym} 260 3630 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {capa.sym} 520 3600 0 0 {name=CP15 m=1 value=59.8f}
C {lab_pin.sym} 520 3570 0 0 {name=l235 sig_type=std_logic lab=g14}
C {lab_pin.sym} 520 3630 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {capa.sym} 780 3600 0 0 {name=CP16 m=1 value=59.8f}
C {lab_pin.sym} 780 3570 0 0 {name=l237 sig_type=std_logic lab=g15}
C {lab_pin.sym} 780 3630 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 3600 0 0 {name=CP17 m=1 value=59.8f}
C {lab_pin.sym} 1040 3570 0 0 {name=l239 sig_type=std_logic lab=g16}
C {lab_pin.sym} 1040 3630 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 3600 0 0 {name=CP18 m=1 value=59.8f}
C {lab_pin.sym} 1300 3570 0 0 {name=l241 sig_type=std_logic lab=g17}
C {lab_pin.sym} 1300 3630 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {capa.sym} 0 3800 0 0 {name=CP19 m=1 value=59.8f}
C {lab_pin.sym} 0 3770 0 0 {name=l243 sig_type=std_logic lab=g18}
C {lab_pin.sym} 0 3830 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {capa.sym} 260 3800 0 0 {name=CP20 m=1 value=59.8f}
C {lab_pin.sym} 260 3770 0 0 {name=l245 sig_type=std_logic lab=g19}
C {lab_pin.sym} 260 3830 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {capa.sym} 520 3800 0 0 {name=CP21 m=1 value=59.8f}
C {lab_pin.sym} 520 3770 0 0 {name=l247 sig_type=std_logic lab=g20}
C {lab_pin.sym} 520 3830 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {capa.sym} 780 3800 0 0 {name=CP22 m=1 value=59.8f}
C {lab_pin.sym} 780 3770 0 0 {name=l249 sig_type=std_logic lab=g21}
C {lab_pin.sym} 780 3830 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 3800 0 0 {name=CP23 m=1 value=59.8f}
C {lab_pin.sym} 1040 3770 0 0 {name=l251 sig_type=std_logic lab=g22}
C {lab_pin.sym} 1040 3830 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 3800 0 0 {name=CP24 m=1 value=59.8f}
C {lab_pin.sym} 1300 3770 0 0 {name=l253 sig_type=std_logic lab=g23}
C {lab_pin.sym} 1300 3830 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {capa.sym} 0 4000 0 0 {name=CP25 m=1 value=59.8f}
C {lab_pin.sym} 0 3970 0 0 {name=l255 sig_type=std_logic lab=g24}
C {lab_pin.sym} 0 4030 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {capa.sym} 260 4000 0 0 {name=CP26 m=1 value=59.8f}
C {lab_pin.sym} 260 3970 0 0 {name=l257 sig_type=std_logic lab=g25}
C {lab_pin.sym} 260 4030 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {capa.sym} 520 4000 0 0 {name=CP27 m=1 value=59.8f}
C {lab_pin.sym} 520 3970 0 0 {name=l259 sig_type=std_logic lab=g26}
C {lab_pin.sym} 520 4030 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {capa.sym} 780 4000 0 0 {name=CP28 m=1 value=59.8f}
C {lab_pin.sym} 780 3970 0 0 {name=l261 sig_type=std_logic lab=g27}
C {lab_pin.sym} 780 4030 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 4000 0 0 {name=CP29 m=1 value=59.8f}
C {lab_pin.sym} 1040 3970 0 0 {name=l263 sig_type=std_logic lab=g28}
C {lab_pin.sym} 1040 4030 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 4000 0 0 {name=CP30 m=1 value=59.8f}
C {lab_pin.sym} 1300 3970 0 0 {name=l265 sig_type=std_logic lab=g29}
C {lab_pin.sym} 1300 4030 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {capa.sym} 0 4200 0 0 {name=CP31 m=1 value=59.8f}
C {lab_pin.sym} 0 4170 0 0 {name=l267 sig_type=std_logic lab=g30}
C {lab_pin.sym} 0 4230 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {capa.sym} 260 4200 0 0 {name=CP32 m=1 value=59.8f}
C {lab_pin.sym} 260 4170 0 0 {name=l269 sig_type=std_logic lab=g31}
C {lab_pin.sym} 260 4230 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {capa.sym} 520 4200 0 0 {name=CP33 m=1 value=59.8f}
C {lab_pin.sym} 520 4170 0 0 {name=l271 sig_type=std_logic lab=g32}
C {lab_pin.sym} 520 4230 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 780 4200 0 0 {name=CP34 m=1 value=59.8f}
C {lab_pin.sym} 780 4170 0 0 {name=l273 sig_type=std_logic lab=g33}
C {lab_pin.sym} 780 4230 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 4200 0 0 {name=CP35 m=1 value=59.8f}
C {lab_pin.sym} 1040 4170 0 0 {name=l275 sig_type=std_logic lab=g34}
C {lab_pin.sym} 1040 4230 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 4200 0 0 {name=CP36 m=1 value=59.8f}
C {lab_pin.sym} 1300 4170 0 0 {name=l277 sig_type=std_logic lab=g35}
C {lab_pin.sym} 1300 4230 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 0 4400 0 0 {name=CP37 m=1 value=59.8f}
C {lab_pin.sym} 0 4370 0 0 {name=l279 sig_type=std_logic lab=g36}
C {lab_pin.sym} 0 4430 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {capa.sym} 260 4400 0 0 {name=CP38 m=1 value=59.8f}
C {lab_pin.sym} 260 4370 0 0 {name=l281 sig_type=std_logic lab=g37}
C {lab_pin.sym} 260 4430 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {capa.sym} 520 4400 0 0 {name=CP39 m=1 value=59.8f}
C {lab_pin.sym} 520 4370 0 0 {name=l283 sig_type=std_logic lab=g38}
C {lab_pin.sym} 520 4430 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 780 4400 0 0 {name=CP40 m=1 value=59.8f}
C {lab_pin.sym} 780 4370 0 0 {name=l285 sig_type=std_logic lab=g39}
C {lab_pin.sym} 780 4430 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 4400 0 0 {name=CP41 m=1 value=59.8f}
C {lab_pin.sym} 1040 4370 0 0 {name=l287 sig_type=std_logic lab=g40}
C {lab_pin.sym} 1040 4430 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 4400 0 0 {name=CP42 m=1 value=59.8f}
C {lab_pin.sym} 1300 4370 0 0 {name=l289 sig_type=std_logic lab=g41}
C {lab_pin.sym} 1300 4430 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {capa.sym} 0 4600 0 0 {name=CP43 m=1 value=59.8f}
C {lab_pin.sym} 0 4570 0 0 {name=l291 sig_type=std_logic lab=g42}
C {lab_pin.sym} 0 4630 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {capa.sym} 260 4600 0 0 {name=CP44 m=1 value=59.8f}
C {lab_pin.sym} 260 4570 0 0 {name=l293 sig_type=std_logic lab=g43}
C {lab_pin.sym} 260 4630 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {capa.sym} 520 4600 0 0 {name=CP45 m=1 value=59.8f}
C {lab_pin.sym} 520 4570 0 0 {name=l295 sig_type=std_logic lab=g44}
C {lab_pin.sym} 520 4630 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {capa.sym} 780 4600 0 0 {name=CP46 m=1 value=59.8f}
C {lab_pin.sym} 780 4570 0 0 {name=l297 sig_type=std_logic lab=g45}
C {lab_pin.sym} 780 4630 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 4600 0 0 {name=CP47 m=1 value=59.8f}
C {lab_pin.sym} 1040 4570 0 0 {name=l299 sig_type=std_logic lab=g46}
C {lab_pin.sym} 1040 4630 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 4600 0 0 {name=CP48 m=1 value=59.8f}
C {lab_pin.sym} 1300 4570 0 0 {name=l301 sig_type=std_logic lab=g47}
C {lab_pin.sym} 1300 4630 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {capa.sym} 0 4800 0 0 {name=CP49 m=1 value=59.8f}
C {lab_pin.sym} 0 4770 0 0 {name=l303 sig_type=std_logic lab=g48}
C {lab_pin.sym} 0 4830 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {capa.sym} 260 4800 0 0 {name=CP50 m=1 value=59.8f}
C {lab_pin.sym} 260 4770 0 0 {name=l305 sig_type=std_logic lab=g49}
C {lab_pin.sym} 260 4830 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {capa.sym} 520 4800 0 0 {name=CP51 m=1 value=59.8f}
C {lab_pin.sym} 520 4770 0 0 {name=l307 sig_type=std_logic lab=g50}
C {lab_pin.sym} 520 4830 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {capa.sym} 780 4800 0 0 {name=CP52 m=1 value=59.8f}
C {lab_pin.sym} 780 4770 0 0 {name=l309 sig_type=std_logic lab=g51}
C {lab_pin.sym} 780 4830 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 4800 0 0 {name=CP53 m=1 value=59.8f}
C {lab_pin.sym} 1040 4770 0 0 {name=l311 sig_type=std_logic lab=g52}
C {lab_pin.sym} 1040 4830 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 4800 0 0 {name=CP54 m=1 value=59.8f}
C {lab_pin.sym} 1300 4770 0 0 {name=l313 sig_type=std_logic lab=g53}
C {lab_pin.sym} 1300 4830 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {capa.sym} 0 5000 0 0 {name=CP55 m=1 value=59.8f}
C {lab_pin.sym} 0 4970 0 0 {name=l315 sig_type=std_logic lab=g54}
C {lab_pin.sym} 0 5030 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {capa.sym} 260 5000 0 0 {name=CP56 m=1 value=59.8f}
C {lab_pin.sym} 260 4970 0 0 {name=l317 sig_type=std_logic lab=g55}
C {lab_pin.sym} 260 5030 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {capa.sym} 520 5000 0 0 {name=CP57 m=1 value=59.8f}
C {lab_pin.sym} 520 4970 0 0 {name=l319 sig_type=std_logic lab=g56}
C {lab_pin.sym} 520 5030 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {capa.sym} 780 5000 0 0 {name=CP58 m=1 value=59.8f}
C {lab_pin.sym} 780 4970 0 0 {name=l321 sig_type=std_logic lab=g57}
C {lab_pin.sym} 780 5030 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 5000 0 0 {name=CP59 m=1 value=59.8f}
C {lab_pin.sym} 1040 4970 0 0 {name=l323 sig_type=std_logic lab=g58}
C {lab_pin.sym} 1040 5030 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 5000 0 0 {name=CP60 m=1 value=59.8f}
C {lab_pin.sym} 1300 4970 0 0 {name=l325 sig_type=std_logic lab=g59}
C {lab_pin.sym} 1300 5030 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {capa.sym} 0 5200 0 0 {name=CP61 m=1 value=59.8f}
C {lab_pin.sym} 0 5170 0 0 {name=l327 sig_type=std_logic lab=g60}
C {lab_pin.sym} 0 5230 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {capa.sym} 260 5200 0 0 {name=CP62 m=1 value=59.8f}
C {lab_pin.sym} 260 5170 0 0 {name=l329 sig_type=std_logic lab=g61}
C {lab_pin.sym} 260 5230 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {capa.sym} 520 5200 0 0 {name=CP63 m=1 value=59.8f}
C {lab_pin.sym} 520 5170 0 0 {name=l331 sig_type=std_logic lab=g62}
C {lab_pin.sym} 520 5230 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {capa.sym} 780 5200 0 0 {name=CP64 m=1 value=59.8f}
C {lab_pin.sym} 780 5170 0 0 {name=l333 sig_type=std_logic lab=g63}
C {lab_pin.sym} 780 5230 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 5200 0 0 {name=CP65 m=1 value=67.5f}
C {lab_pin.sym} 1040 5170 0 0 {name=l335 sig_type=std_logic lab=T15}
C {lab_pin.sym} 1040 5230 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 5200 0 0 {name=CP66 m=1 value=76.0f}
C {lab_pin.sym} 1300 5170 0 0 {name=l337 sig_type=std_logic lab=T14}
C {lab_pin.sym} 1300 5230 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {capa.sym} 0 5400 0 0 {name=CP67 m=1 value=77.5f}
C {lab_pin.sym} 0 5370 0 0 {name=l339 sig_type=std_logic lab=T13}
C {lab_pin.sym} 0 5430 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {capa.sym} 260 5400 0 0 {name=CP68 m=1 value=79.0f}
C {lab_pin.sym} 260 5370 0 0 {name=l341 sig_type=std_logic lab=T12}
C {lab_pin.sym} 260 5430 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {capa.sym} 520 5400 0 0 {name=CP69 m=1 value=80.5f}
C {lab_pin.sym} 520 5370 0 0 {name=l343 sig_type=std_logic lab=T11}
C {lab_pin.sym} 520 5430 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {capa.sym} 780 5400 0 0 {name=CP70 m=1 value=82.1f}
C {lab_pin.sym} 780 5370 0 0 {name=l345 sig_type=std_logic lab=T10}
C {lab_pin.sym} 780 5430 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 5400 0 0 {name=CP71 m=1 value=83.7f}
C {lab_pin.sym} 1040 5370 0 0 {name=l347 sig_type=std_logic lab=T9}
C {lab_pin.sym} 1040 5430 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 5400 0 0 {name=CP72 m=1 value=85.4f}
C {lab_pin.sym} 1300 5370 0 0 {name=l349 sig_type=std_logic lab=T8}
C {lab_pin.sym} 1300 5430 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {capa.sym} 0 5600 0 0 {name=CP73 m=1 value=87.0f}
C {lab_pin.sym} 0 5570 0 0 {name=l351 sig_type=std_logic lab=T7}
C {lab_pin.sym} 0 5630 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {capa.sym} 260 5600 0 0 {name=CP74 m=1 value=88.7f}
C {lab_pin.sym} 260 5570 0 0 {name=l353 sig_type=std_logic lab=T6}
C {lab_pin.sym} 260 5630 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {capa.sym} 520 5600 0 0 {name=CP75 m=1 value=90.5f}
C {lab_pin.sym} 520 5570 0 0 {name=l355 sig_type=std_logic lab=T5}
C {lab_pin.sym} 520 5630 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {capa.sym} 780 5600 0 0 {name=CP76 m=1 value=92.3f}
C {lab_pin.sym} 780 5570 0 0 {name=l357 sig_type=std_logic lab=T4}
C {lab_pin.sym} 780 5630 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 5600 0 0 {name=CP77 m=1 value=94.1f}
C {lab_pin.sym} 1040 5570 0 0 {name=l359 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1040 5630 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 5600 0 0 {name=CP78 m=1 value=95.9f}
C {lab_pin.sym} 1300 5570 0 0 {name=l361 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1300 5630 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {capa.sym} 0 5800 0 0 {name=CP79 m=1 value=97.8f}
C {lab_pin.sym} 0 5770 0 0 {name=l363 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 5830 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {capa.sym} 260 5800 0 0 {name=CP80 m=1 value=49.4f}
C {lab_pin.sym} 260 5770 0 0 {name=l365 sig_type=std_logic lab=T0}
C {lab_pin.sym} 260 5830 0 0 {name=l366 sig_type=std_logic lab=VSS}
