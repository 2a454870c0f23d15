v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp: error amplifier tail, load and second stage} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/amp.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p_S lab=S}
C {iopin.sym} -200 -170 0 0 {name=p_D1 lab=D1}
C {iopin.sym} -200 -140 0 0 {name=p_D2 lab=D2}
C {iopin.sym} -200 -110 0 0 {name=p_VG lab=VG}
C {iopin.sym} -200 -80 0 0 {name=p_EN_I lab=EN_I}
C {iopin.sym} -200 -50 0 0 {name=p_ENB_I lab=ENB_I}
C {iopin.sym} -200 -20 0 0 {name=p_IB lab=IB}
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
T {Tail and second-stage load} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPT1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2 units, 4 uA tail, for gm1 and the UGB} -40 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=MPT2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l17 sig_type=std_logic lab=S}
C {lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=MPL1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l21 sig_type=std_logic lab=VG}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {2 units, 4 uA, matches MN2 at balance} 480 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 200 0 0 {name=MPL2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l25 sig_type=std_logic lab=VG}
C {lab_pin.sym} 760 200 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {Mirror load} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=ML1 W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {400 um2 each, for the offset budget} -40 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=ML2 W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 240 400 0 0 {name=l34 sig_type=std_logic lab=D2}
C {lab_pin.sym} 280 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Second stage} -40 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MN2 W=40 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=VG}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {2x ML1 at 2x current, no systematic offset} -40 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 260 630 0 0 {name=l42 sig_type=std_logic lab=VG}
T {0.5 pF Miller, sets the core loop UGB} 220 645 0 0 0.18 0.18 {}
T {Power-down} -40 710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPU W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l43 sig_type=std_logic lab=VG}
C {lab_pin.sym} -20 800 0 0 {name=l44 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 20 770 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {holds vg at VDD, the core's zero-current state} -40 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 800 0 0 {name=MPUB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 800 0 0 {name=l48 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 280 770 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 800 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=MND1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l51 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 800 0 0 {name=l52 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 540 830 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {D1 clamp, else Cc kicks stage 2 on at power-down} 480 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 800 0 0 {name=MND2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l55 sig_type=std_logic lab=D2}
C {lab_pin.sym} 760 800 0 0 {name=l56 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 800 830 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 800 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 800 0 0 {name=MNDB W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l59 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 800 0 0 {name=l60 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 1060 830 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {Wire loads} -40 910 0 0 0.4 0.4 {}
C {capa.sym} 0 1000 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 0 970 0 0 {name=l63 sig_type=std_logic lab=D1}
C {lab_pin.sym} 0 1030 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 260 1000 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 260 970 0 0 {name=l65 sig_type=std_logic lab=D2}
C {lab_pin.sym} 260 1030 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 520 1000 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 520 970 0 0 {name=l67 sig_type=std_logic lab=S}
C {lab_pin.sym} 520 1030 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {capa.sym} 780 1000 0 0 {name=CW4 m=1 value=50f}
C {lab_pin.sym} 780 970 0 0 {name=l69 sig_type=std_logic lab=VG}
C {lab_pin.sym} 780 1030 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 1000 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 1040 970 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 1030 0 0 {name=l72 sig_type=std_logic lab=VSS}
