v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: core source, gate-line diode and PTAT bias copies} -40 -400 0 0 0.6 0.6 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MSD W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=SD}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MSA W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=SA}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MSO W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=SO}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Gate-line diode} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPD1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=VG}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=SD}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {2 units, carry MN3's current, MP0 mirrors it 5:2} -40 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=MPD2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l21 sig_type=std_logic lab=VG}
C {lab_pin.sym} 240 200 0 0 {name=l22 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 170 0 1 {name=l23 sig_type=std_logic lab=SD}
C {lab_pin.sym} 280 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CF model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l25 sig_type=std_logic lab=VG}
C {lab_pin.sym} 520 230 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {3 pF to VDD, keeps vg on VDD against its load to VSS} 480 245 0 0 0.18 0.18 {}
T {MP0, core source} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MP0_1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=VBG}
C {lab_pin.sym} -20 400 0 0 {name=l28 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 400 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {5 units, 10 uA into the core} -40 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=MP0_2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l31 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 240 400 0 0 {name=l32 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 370 0 1 {name=l33 sig_type=std_logic lab=S0}
C {lab_pin.sym} 280 400 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=MP0_3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l35 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 500 400 0 0 {name=l36 sig_type=std_logic lab=VG}
C {lab_pin.sym} 540 370 0 1 {name=l37 sig_type=std_logic lab=S0}
C {lab_pin.sym} 540 400 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 400 0 0 {name=MP0_4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l39 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 760 400 0 0 {name=l40 sig_type=std_logic lab=VG}
C {lab_pin.sym} 800 370 0 1 {name=l41 sig_type=std_logic lab=S0}
C {lab_pin.sym} 800 400 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 400 0 0 {name=MP0_5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1020 400 0 0 {name=l44 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1060 370 0 1 {name=l45 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1060 400 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {Amplifier and OTA bias copies} -40 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPA W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l47 sig_type=std_logic lab=IB_AMP}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {1 unit, 2 uA} -40 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 600 0 0 {name=MPO W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l51 sig_type=std_logic lab=IB_OTA}
C {lab_pin.sym} 240 600 0 0 {name=l52 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 570 0 1 {name=l53 sig_type=std_logic lab=SO}
C {lab_pin.sym} 280 600 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {1 unit, 2 uA OTA tail} 220 645 0 0 0.18 0.18 {}
T {Wire loads} -40 710 0 0 0.4 0.4 {}
C {capa.sym} 0 800 0 0 {name=CW1 m=1 value=50f}
C {lab_pin.sym} 0 770 0 0 {name=l55 sig_type=std_logic lab=VG}
C {lab_pin.sym} 0 830 0 0 {name=l56 sig_type=std_logic lab=VDD}
