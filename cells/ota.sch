v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: five-transistor OTA} -320 -560 0 0 0.5 0.5 {}
T {The tail current comes from bias straight into IB, the common source of the pair. The pair's n-well sits at VDD, so |Vgs|} -320 -500 0 0 0.25 0.25 {}
T {carries body effect, and the pair runs in weak inversion to keep IB low enough for the tail's drain at 2.7 V and -40 C.} -320 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MPA W=40 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -80 0 1 {name=MPB W=40 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -110 20 -180 {}
N 20 -180 120 -180 {}
N 120 -180 220 -180 {}
N 220 -180 220 -110 {}
N -240 -180 20 -180 {}
C {ipin.sym} -240 -180 0 0 {name=p_IB lab=IB}
C {lab_pin.sym} 120 -180 0 1 {name=l1 sig_type=std_logic lab=IB}
N -240 -80 -20 -80 {}
C {ipin.sym} -240 -80 0 0 {name=p_INP lab=INP}
N -240 -260 300 -260 {}
N 300 -260 300 -80 {}
N 300 -80 260 -80 {}
C {ipin.sym} -240 -260 0 0 {name=p_INM lab=INM}
N 20 -80 60 -80 {}
N 60 -80 60 -110 {}
C {lab_pin.sym} 60 -110 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 220 -80 200 -80 {}
N 200 -80 200 -110 {}
C {lab_pin.sym} 200 -110 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {160 um2, weak inversion at 1 uA} 40 -40 0 0 0.18 0.18 {}
T {INM side feeds OUT,} 320 -70 0 0 0.18 0.18 {}
T {so INM up pulls OUT down} 320 -55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 160 0 1 {name=MNA W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MNB W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -50 20 60 {}
N 20 60 20 130 {}
N 20 60 120 60 {}
N 120 60 120 160 {}
N 60 160 120 160 {}
N 120 160 180 160 {}
C {lab_pin.sym} 20 20 0 0 {name=l4 sig_type=std_logic lab=LOAD}
N 20 190 20 340 {}
N 220 190 220 340 {}
N 20 160 0 160 {}
N 0 160 0 190 {}
N 0 190 20 190 {}
N 220 160 240 160 {}
N 240 160 240 190 {}
N 240 190 220 190 {}
T {low gm, since its 1/f noise} -180 210 0 0 0.18 0.18 {}
T {reaches Io as gm squared} -180 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 120 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 120 0 0 {name=MNC W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 -50 220 20 {}
N 220 20 380 20 {}
N 380 20 620 20 {}
N 620 20 740 20 {}
N 380 20 380 90 {}
N 220 20 220 130 {}
N 620 20 620 90 {}
N 380 150 380 340 {}
N 620 150 620 340 {}
N 620 120 640 120 {}
N 640 120 640 150 {}
N 640 150 620 150 {}
C {lab_pin.sym} 580 120 0 0 {name=l5 sig_type=std_logic lab=ENB_I}
C {opin.sym} 740 20 0 0 {name=p_OUT lab=OUT}
C {lab_pin.sym} 300 20 0 1 {name=l6 sig_type=std_logic lab=OUT}
T {0.3 pF for phase margin,} 400 165 0 0 0.18 0.18 {}
T {OUT load stays under 0.5 pF} 400 180 0 0 0.18 0.18 {}
T {holds the follower gate low} 640 160 0 0 0.18 0.18 {}
C {capa.sym} 920 120 0 0 {name=CW1 m=1 value=30f}
N 920 90 920 40 {}
C {lab_pin.sym} 920 40 0 0 {name=l7 sig_type=std_logic lab=OUT}
N 920 150 920 340 {}
C {capa.sym} 1040 120 0 0 {name=CW2 m=1 value=30f}
N 1040 90 1040 40 {}
C {lab_pin.sym} 1040 40 0 0 {name=l8 sig_type=std_logic lab=INM}
N 1040 150 1040 340 {}
C {capa.sym} 1160 120 0 0 {name=CW3 m=1 value=20f}
N 1160 90 1160 40 {}
C {lab_pin.sym} 1160 40 0 0 {name=l9 sig_type=std_logic lab=IB}
N 1160 150 1160 340 {}
C {capa.sym} 1280 120 0 0 {name=CW4 m=1 value=10f}
N 1280 90 1280 40 {}
C {lab_pin.sym} 1280 40 0 0 {name=l10 sig_type=std_logic lab=LOAD}
N 1280 150 1280 340 {}
T {Estimated wire loads} 880 -20 0 0 0.25 0.25 {}
N -240 40 -200 40 {}
C {lab_pin.sym} -200 40 0 1 {name=l11 sig_type=std_logic lab=ENB_I}
C {ipin.sym} -240 0 0 0 {name=p_EN_I lab=EN_I}
C {ipin.sym} -240 40 0 0 {name=p_ENB_I lab=ENB_I}
T {EN_I is not connected in this cell.} -300 70 0 0 0.18 0.18 {}
N -320 -360 -200 -360 {}
C {lab_pin.sym} -200 -360 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {iopin.sym} -320 -360 0 1 {name=p_VDD lab=VDD}
N -320 340 20 340 {}
N 20 340 220 340 {}
N 220 340 380 340 {}
N 380 340 620 340 {}
N 620 340 920 340 {}
N 920 340 1040 340 {}
N 1040 340 1160 340 {}
N 1160 340 1280 340 {}
N 1280 340 1340 340 {}
C {iopin.sym} -320 340 0 1 {name=p_VSS lab=VSS}
