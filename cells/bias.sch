v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: core source, gate-line diode and PTAT bias copies} -400 -560 0 0 0.5 0.5 {}
T {Every copy is a count of one unit device (W/L 4/4), so the ratios hold over the corners. Each power-down switch is sized} -400 -500 0 0 0.25 0.25 {}
T {with its load, for an equal drop per unit. Every body is at VDD.} -400 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -220 0 0 {name=MSD W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -220 0 0 {name=MS0 W=25 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -220 0 0 {name=MSA W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -220 0 0 {name=MSO W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 100 -250 100 -360 {}
N 100 -220 120 -220 {}
N 120 -220 120 -250 {}
N 120 -250 100 -250 {}
C {lab_pin.sym} 60 -220 0 0 {name=l1 sig_type=std_logic lab=ENB_I}
N 740 -250 740 -360 {}
N 740 -220 760 -220 {}
N 760 -220 760 -250 {}
N 760 -250 740 -250 {}
C {lab_pin.sym} 700 -220 0 0 {name=l2 sig_type=std_logic lab=ENB_I}
N 1320 -250 1320 -360 {}
N 1320 -220 1340 -220 {}
N 1340 -220 1340 -250 {}
N 1340 -250 1320 -250 {}
C {lab_pin.sym} 1280 -220 0 0 {name=l3 sig_type=std_logic lab=ENB_I}
N 1560 -250 1560 -360 {}
N 1560 -220 1580 -220 {}
N 1580 -220 1580 -250 {}
N 1580 -250 1560 -250 {}
C {lab_pin.sym} 1520 -220 0 0 {name=l4 sig_type=std_logic lab=ENB_I}
T {5 units, equal drop per unit} 760 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -40 0 0 {name=MPD1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -40 40 -40 {}
N 40 -40 40 -90 {}
C {lab_pin.sym} 40 -90 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -20 -40 -40 -40 {}
N -40 -40 -40 40 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -40 0 0 {name=MPD2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 180 -40 200 -40 {}
N 200 -40 200 -90 {}
C {lab_pin.sym} 200 -90 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 140 -40 120 -40 {}
N 120 -40 120 40 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -40 0 0 {name=MP0_1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 -40 440 -40 {}
N 440 -40 440 -90 {}
C {lab_pin.sym} 440 -90 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 380 -40 360 -40 {}
N 360 -40 360 40 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -40 0 0 {name=MP0_2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 580 -40 600 -40 {}
N 600 -40 600 -90 {}
C {lab_pin.sym} 600 -90 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 540 -40 520 -40 {}
N 520 -40 520 40 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -40 0 0 {name=MP0_3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 740 -40 760 -40 {}
N 760 -40 760 -90 {}
C {lab_pin.sym} 760 -90 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 700 -40 680 -40 {}
N 680 -40 680 40 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -40 0 0 {name=MP0_4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 900 -40 920 -40 {}
N 920 -40 920 -90 {}
C {lab_pin.sym} 920 -90 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 860 -40 840 -40 {}
N 840 -40 840 40 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -40 0 0 {name=MP0_5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1060 -40 1080 -40 {}
N 1080 -40 1080 -90 {}
C {lab_pin.sym} 1080 -90 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 1020 -40 1000 -40 {}
N 1000 -40 1000 40 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -40 0 0 {name=MPA W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1320 -40 1340 -40 {}
N 1340 -40 1340 -90 {}
C {lab_pin.sym} 1340 -90 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 1280 -40 1260 -40 {}
N 1260 -40 1260 40 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -40 0 0 {name=MPO W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1560 -40 1580 -40 {}
N 1580 -40 1580 -90 {}
C {lab_pin.sym} 1580 -90 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 1520 -40 1500 -40 {}
N 1500 -40 1500 40 {}
N 20 -70 20 -120 {}
N 20 -120 100 -120 {}
N 100 -120 180 -120 {}
N 180 -120 180 -70 {}
N 100 -190 100 -120 {}
C {lab_pin.sym} 140 -120 0 1 {name=l14 sig_type=std_logic lab=SD}
N 420 -70 420 -120 {}
N 420 -120 580 -120 {}
N 580 -120 740 -120 {}
N 740 -120 900 -120 {}
N 900 -120 1060 -120 {}
N 1060 -120 1060 -70 {}
N 580 -70 580 -120 {}
N 740 -70 740 -120 {}
N 900 -70 900 -120 {}
N 740 -190 740 -120 {}
C {lab_pin.sym} 820 -120 0 1 {name=l15 sig_type=std_logic lab=S0}
N 1320 -190 1320 -70 {}
C {lab_pin.sym} 1320 -120 0 1 {name=l16 sig_type=std_logic lab=SA}
N 1560 -190 1560 -70 {}
C {lab_pin.sym} 1560 -120 0 1 {name=l17 sig_type=std_logic lab=SO}
N -340 40 -260 40 {}
N -260 40 -120 40 {}
N -120 40 -40 40 {}
N -40 40 20 40 {}
N 20 40 120 40 {}
N 120 40 180 40 {}
N 180 40 360 40 {}
N 360 40 520 40 {}
N 520 40 680 40 {}
N 680 40 840 40 {}
N 840 40 1000 40 {}
N 1000 40 1260 40 {}
N 1260 40 1500 40 {}
N 20 -10 20 40 {}
N 180 -10 180 40 {}
C {iopin.sym} -340 40 0 1 {name=p_VG lab=VG}
C {lab_pin.sym} 260 40 0 1 {name=l18 sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -200 2 0 {name=CF model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {capa.sym} -120 -200 2 0 {name=CW1 m=1 value=50f}
N -260 -230 -260 -360 {}
N -120 -230 -120 -360 {}
N -260 -170 -260 40 {}
N -120 -170 -120 40 {}
T {3 pF to VDD, keeps vg on VDD} -500 -140 0 0 0.18 0.18 {}
T {against its load to VSS} -500 -125 0 0 0.18 0.18 {}
N 420 -10 420 120 {}
N 420 120 580 120 {}
N 580 120 740 120 {}
N 740 120 900 120 {}
N 900 120 1060 120 {}
N 1060 120 1060 -10 {}
N 580 -10 580 120 {}
N 740 -10 740 120 {}
N 900 -10 900 120 {}
N 1060 120 1160 120 {}
N 1160 120 1160 200 {}
N 1160 200 1720 200 {}
C {opin.sym} 1720 200 0 0 {name=p_VBG lab=VBG}
N 1320 -10 1320 240 {}
N 1320 240 1720 240 {}
C {opin.sym} 1720 240 0 0 {name=p_IB_AMP lab=IB_AMP}
N 1560 -10 1560 280 {}
N 1560 280 1720 280 {}
C {opin.sym} 1720 280 0 0 {name=p_IB_OTA lab=IB_OTA}
T {2 units, carry the current of MN3,} 40 60 0 0 0.18 0.18 {}
T {MP0 mirrors it 5:2} 40 75 0 0 0.18 0.18 {}
T {5 units, 10 uA into the core} 440 140 0 0 0.18 0.18 {}
T {1 unit, 2 uA} 1340 60 0 0 0.18 0.18 {}
T {1 unit, 2 uA OTA tail} 1580 60 0 0 0.18 0.18 {}
C {ipin.sym} -340 -60 0 0 {name=p_ENB_I lab=ENB_I}
N -400 -360 -260 -360 {}
N -260 -360 -120 -360 {}
N -120 -360 100 -360 {}
N 100 -360 740 -360 {}
N 740 -360 1320 -360 {}
N 1320 -360 1560 -360 {}
N 1560 -360 1740 -360 {}
C {iopin.sym} -400 -360 0 1 {name=p_VDD lab=VDD}
