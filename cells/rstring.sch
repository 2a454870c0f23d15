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
