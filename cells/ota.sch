v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: five-transistor OTA} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/ota.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p_INP lab=INP}
C {iopin.sym} -200 -170 0 0 {name=p_INM lab=INM}
C {iopin.sym} -200 -140 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -200 -110 0 0 {name=p_IB lab=IB}
C {iopin.sym} -200 -80 0 0 {name=p_EN_I lab=EN_I}
C {iopin.sym} -200 -50 0 0 {name=p_ENB_I lab=ENB_I}
T {Input pair} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPA W=40 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {160 um2, weak inversion at 1 uA} -40 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MPB W=40 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=INM}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {INM side feeds OUT, so INM up pulls OUT down} 220 45 0 0 0.18 0.18 {}
T {Mirror load} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNA W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {low gm, since its 1/f reaches Io as gm squared} -40 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=MNB W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 200 0 0 {name=l14 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 280 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Compensation} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {0.3 pF for phase margin; OUT load stays under 0.5 pF} -40 445 0 0 0.18 0.18 {}
T {Power-down} -40 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNC W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l20 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 20 630 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {holds the follower gate low} -40 645 0 0 0.18 0.18 {}
T {Wire loads} -40 710 0 0 0.4 0.4 {}
C {capa.sym} 0 800 0 0 {name=CW1 m=1 value=30f}
C {lab_pin.sym} 0 770 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 830 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {capa.sym} 260 800 0 0 {name=CW2 m=1 value=30f}
C {lab_pin.sym} 260 770 0 0 {name=l25 sig_type=std_logic lab=INM}
C {lab_pin.sym} 260 830 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {capa.sym} 520 800 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 520 770 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 520 830 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {capa.sym} 780 800 0 0 {name=CW4 m=1 value=10f}
C {lab_pin.sym} 780 770 0 0 {name=l29 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 780 830 0 0 {name=l30 sig_type=std_logic lab=VSS}
