v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: core source and PTAT bias copies} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/bias.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p_VG lab=VG}
C {iopin.sym} -200 -200 0 0 {name=p_VBG lab=VBG}
C {iopin.sym} -200 -170 0 0 {name=p_IB_AMP lab=IB_AMP}
C {iopin.sym} -200 -140 0 0 {name=p_IB_OTA lab=IB_OTA}
C {iopin.sym} -200 -110 0 0 {name=p_ENB_I lab=ENB_I}
T {Power-down switches, sized with their loads} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MS0 W=25 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=S0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {5 units, equal drop per unit} -40 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MSA W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=SA}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MSO W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=SO}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MP0, core source} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MP0_1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=VBG}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {5 units, 10 uA into the core} -40 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=MP0_2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l17 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 170 0 1 {name=l19 sig_type=std_logic lab=S0}
C {lab_pin.sym} 280 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=MP0_3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l21 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=S0}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 200 0 0 {name=MP0_4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l25 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 760 200 0 0 {name=l26 sig_type=std_logic lab=VG}
C {lab_pin.sym} 800 170 0 1 {name=l27 sig_type=std_logic lab=S0}
C {lab_pin.sym} 800 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 200 0 0 {name=MP0_5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l29 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1020 200 0 0 {name=l30 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1060 170 0 1 {name=l31 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1060 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {Amplifier and OTA bias copies} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPA W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=IB_AMP}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 370 0 1 {name=l35 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {1 unit, 2 uA} -40 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=MPO W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l37 sig_type=std_logic lab=IB_OTA}
C {lab_pin.sym} 240 400 0 0 {name=l38 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 370 0 1 {name=l39 sig_type=std_logic lab=SO}
C {lab_pin.sym} 280 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {1 unit, 2 uA OTA tail} 220 445 0 0 0.18 0.18 {}
T {Wire loads} -40 510 0 0 0.4 0.4 {}
C {capa.sym} 0 600 0 0 {name=CW1 m=1 value=50f}
C {lab_pin.sym} 0 570 0 0 {name=l41 sig_type=std_logic lab=VG}
C {lab_pin.sym} 0 630 0 0 {name=l42 sig_type=std_logic lab=VDD}
