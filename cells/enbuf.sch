v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enbuf: enable buffer} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/enbuf.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p_EN lab=EN}
C {iopin.sym} -200 -170 0 0 {name=p_EN_I lab=EN_I}
C {iopin.sym} -200 -140 0 0 {name=p_ENB_I lab=ENB_I}
T {First inverter} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2:1 P/N, trip near VDD/2} -40 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Second inverter, drives every power-down switch} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MP2 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {about 1 pF of switch gates, edge under 10 ns} -40 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l13 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 240 200 0 0 {name=l14 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 280 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Wire loads} -40 310 0 0 0.4 0.4 {}
C {capa.sym} 0 400 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {capa.sym} 260 400 0 0 {name=CW2 m=1 value=50f}
C {lab_pin.sym} 260 370 0 0 {name=l19 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 260 430 0 0 {name=l20 sig_type=std_logic lab=VSS}
