v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_pair: error amplifier input pair} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/amp_pair.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_G1 lab=G1}
C {iopin.sym} -200 -230 0 0 {name=p_G2 lab=G2}
C {iopin.sym} -200 -200 0 0 {name=p_D1 lab=D1}
C {iopin.sym} -200 -170 0 0 {name=p_D2 lab=D2}
C {iopin.sym} -200 -140 0 0 {name=p_S lab=S}
C {iopin.sym} -200 -110 0 0 {name=p_NW lab=NW}
T {Half 1, G1 to D1} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1a W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=NW}
T {4 x 300 um2 = 1200 um2} -40 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=M1b W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=D1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=G1}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=M1c W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=G1}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=M1d W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=D1}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=G1}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=NW}
T {Half 2, G2 to D2} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M2a W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=G2}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=M2b W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l21 sig_type=std_logic lab=D2}
C {lab_pin.sym} 240 200 0 0 {name=l22 sig_type=std_logic lab=G2}
C {lab_pin.sym} 280 170 0 1 {name=l23 sig_type=std_logic lab=S}
C {lab_pin.sym} 280 200 0 1 {name=l24 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=M2c W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l25 sig_type=std_logic lab=D2}
C {lab_pin.sym} 500 200 0 0 {name=l26 sig_type=std_logic lab=G2}
C {lab_pin.sym} 540 170 0 1 {name=l27 sig_type=std_logic lab=S}
C {lab_pin.sym} 540 200 0 1 {name=l28 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 200 0 0 {name=M2d W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l29 sig_type=std_logic lab=D2}
C {lab_pin.sym} 760 200 0 0 {name=l30 sig_type=std_logic lab=G2}
C {lab_pin.sym} 800 170 0 1 {name=l31 sig_type=std_logic lab=S}
C {lab_pin.sym} 800 200 0 1 {name=l32 sig_type=std_logic lab=NW}
T {Dummies, off} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MDl W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=NW}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=NW}
C {lab_pin.sym} 20 370 0 1 {name=l35 sig_type=std_logic lab=NW}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=MDr W=20 L=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l37 sig_type=std_logic lab=NW}
C {lab_pin.sym} 240 400 0 0 {name=l38 sig_type=std_logic lab=NW}
C {lab_pin.sym} 280 370 0 1 {name=l39 sig_type=std_logic lab=NW}
C {lab_pin.sym} 280 400 0 1 {name=l40 sig_type=std_logic lab=NW}
