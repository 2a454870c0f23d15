v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: sized-charge start-up} -360 -620 0 0 0.5 0.5 {}
T {EN rising shares CP with DRIVE and MNI pulls vg down in one pulse. The latch trips when the 1:5 copy of the core current} -360 -560 0 0 0.25 0.25 {}
T {in MPS lifts sense past the threshold of MNS, which ends the injection, cuts the sense leg and drives TRIP high.} -360 -530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MPC W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -160 0 0 {name=MPS W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 20 -40 0 0 {name=RS1 W=0.35 L=50 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 20 80 0 0 {name=RS2 W=0.35 L=50 model=res_xhigh_po spiceprefix=X mult=1}
N 20 -330 20 -420 {}
N 20 -300 40 -300 {}
N 40 -300 40 -330 {}
N 40 -330 20 -330 {}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=tripped}
N 20 -270 20 -230 {}
N 20 -230 20 -190 {}
C {lab_pin.sym} 20 -230 0 0 {name=l2 sig_type=std_logic lab=sense_source}
N 20 -160 60 -160 {}
N 60 -160 60 -420 {}
N 20 -130 20 -100 {}
N 20 -100 20 -70 {}
N 20 -10 20 20 {}
N 20 20 20 50 {}
C {lab_pin.sym} 20 20 0 0 {name=l3 sig_type=std_logic lab=sense_mid}
N 20 110 20 420 {}
N 0 -40 -40 -40 {}
N -40 -40 -40 80 {}
N -40 80 0 80 {}
N -40 80 -40 420 {}
N -240 -160 -20 -160 {}
C {iopin.sym} -240 -160 0 1 {name=p_VG lab=VG}
T {one MP0 unit, 1:5 copy} 60 -120 0 0 0.18 0.18 {}
T {0.73 MOhm with RS2, MNS 0.22 V} 150 -50 0 0 0.18 0.18 {}
T {over threshold at the final current,} 150 -35 0 0 0.18 0.18 {}
T {slow and cold} 150 -20 0 0 0.18 0.18 {}
C {capa.sym} 300 240 0 0 {name=CW4 m=1 value=10f}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 300 0 0 {name=MNS W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -100 360 -100 {}
N 360 -100 360 180 {}
N 360 180 360 300 {}
N 360 300 420 300 {}
N 360 180 300 180 {}
N 300 180 300 210 {}
C {lab_pin.sym} 200 -100 0 1 {name=l4 sig_type=std_logic lab=sense}
N 300 270 300 420 {}
N 460 330 460 420 {}
N 460 300 480 300 {}
N 480 300 480 330 {}
N 480 330 460 330 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -160 0 0 {name=MPR W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 460 -190 460 -420 {}
N 460 -160 480 -160 {}
N 480 -160 480 -190 {}
N 480 -190 460 -190 {}
C {lab_pin.sym} 420 -160 0 0 {name=l5 sig_type=std_logic lab=EN_I}
N 460 -130 460 0 {}
N 460 0 460 270 {}
T {arms the latch with EN low} 480 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -280 2 0 {name=CA model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {capa.sym} 560 160 0 0 {name=CW2 m=1 value=10f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -160 0 0 {name=MPK W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 160 0 0 {name=MNA1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=MNA2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 560 -310 560 -420 {}
N 560 -250 560 0 {}
N 560 130 560 0 {}
N 560 190 560 420 {}
N 460 0 560 0 {}
N 560 0 720 0 {}
N 720 -130 720 0 {}
N 720 0 720 130 {}
C {lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=arm}
N 720 -190 720 -420 {}
N 720 -160 740 -160 {}
N 740 -160 740 -190 {}
N 740 -190 720 -190 {}
N 720 190 720 240 {}
N 720 240 720 270 {}
C {lab_pin.sym} 720 240 0 0 {name=l7 sig_type=std_logic lab=hold}
N 720 330 720 420 {}
N 720 300 740 300 {}
N 740 300 740 330 {}
N 740 330 720 330 {}
N 720 160 760 160 {}
N 760 160 760 230 {}
C {lab_pin.sym} 760 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -160 0 0 {name=l9 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 680 160 0 0 {name=l10 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 680 300 0 0 {name=l11 sig_type=std_logic lab=tripped}
T {0.4 pF, arm follows a fast supply from 0} 580 -330 0 0 0.18 0.18 {}
T {12x W/L of MPB, arm wins as the} 740 -120 0 0 0.18 0.18 {}
T {supply rises, MNS still outruns it} 740 -105 0 0 0.18 0.18 {}
T {stacked and long, low leakage on arm} 740 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -160 0 0 {name=MPB W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 160 0 0 {name=MNB W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 300 0 0 {name=MNR W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {capa.sym} 1180 160 0 0 {name=CW3 m=1 value=10f}
N 720 0 880 0 {}
N 920 -160 880 -160 {}
N 880 -160 880 0 {}
N 880 0 880 160 {}
N 880 160 920 160 {}
N 960 -190 960 -420 {}
N 960 -160 980 -160 {}
N 980 -160 980 -190 {}
N 980 -190 960 -190 {}
N 960 190 960 420 {}
N 960 160 980 160 {}
N 980 160 980 190 {}
N 980 190 960 190 {}
N 960 -130 960 0 {}
N 960 0 960 130 {}
N 960 0 1100 0 {}
N 1100 0 1180 0 {}
N 1180 0 1240 0 {}
N 1100 0 1100 270 {}
N 1180 0 1180 130 {}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=tripped}
N 1180 190 1180 420 {}
N 1100 330 1100 420 {}
N 1100 300 1120 300 {}
N 1120 300 1120 330 {}
N 1120 330 1100 330 {}
C {lab_pin.sym} 1060 300 0 0 {name=l13 sig_type=std_logic lab=ENB_I}
T {weak, loses to MPK at low supply} 980 -120 0 0 0.18 0.18 {}
T {overrides MPB} 1120 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -160 0 0 {name=MPT1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 160 0 0 {name=MNT1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -160 0 0 {name=MPT2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 160 0 0 {name=MNT2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {capa.sym} 1620 160 0 0 {name=CW7 m=1 value=10f}
N 1280 -160 1240 -160 {}
N 1240 -160 1240 0 {}
N 1240 0 1240 160 {}
N 1240 160 1280 160 {}
N 1320 -130 1320 0 {}
N 1320 0 1320 60 {}
N 1320 60 1320 130 {}
N 1320 0 1440 0 {}
C {lab_pin.sym} 1320 60 0 1 {name=l14 sig_type=std_logic lab=tripped_b}
N 1480 -160 1440 -160 {}
N 1440 -160 1440 0 {}
N 1440 0 1440 160 {}
N 1440 160 1480 160 {}
N 1520 -130 1520 0 {}
N 1520 0 1520 130 {}
N 1520 0 1620 0 {}
N 1620 0 1720 0 {}
N 1620 0 1620 130 {}
C {opin.sym} 1720 0 0 0 {name=p_TRIP lab=TRIP}
N 1320 -190 1320 -420 {}
N 1320 -160 1340 -160 {}
N 1340 -160 1340 -190 {}
N 1340 -190 1320 -190 {}
N 1520 -190 1520 -420 {}
N 1520 -160 1540 -160 {}
N 1540 -160 1540 -190 {}
N 1540 -190 1520 -190 {}
N 1320 190 1320 420 {}
N 1320 160 1340 160 {}
N 1340 160 1340 190 {}
N 1340 190 1320 190 {}
N 1520 190 1520 420 {}
N 1520 160 1540 160 {}
N 1540 160 1540 190 {}
N 1540 190 1520 190 {}
N 1620 190 1620 420 {}
T {drives the bypass gates of the load filter} 1540 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -300 0 0 {name=MPG1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -160 0 0 {name=MPG2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 160 0 0 {name=MNG1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 160 0 0 {name=MNG2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1980 -330 1980 -420 {}
N 1980 -300 2000 -300 {}
N 2000 -300 2000 -330 {}
N 2000 -330 1980 -330 {}
N 1980 -270 1980 -230 {}
N 1980 -230 1980 -190 {}
C {lab_pin.sym} 1980 -230 0 1 {name=l15 sig_type=std_logic lab=gate_upper}
N 1980 -160 2020 -160 {}
N 2020 -160 2020 -210 {}
C {lab_pin.sym} 2020 -210 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 1980 -130 1980 0 {}
N 1980 0 1980 60 {}
N 1980 60 1980 130 {}
N 1980 60 2180 60 {}
N 2180 60 2180 130 {}
N 1980 190 1980 420 {}
N 1980 160 2000 160 {}
N 2000 160 2000 190 {}
N 2000 190 1980 190 {}
N 2180 190 2180 420 {}
N 2180 160 2200 160 {}
N 2200 160 2200 190 {}
N 2200 190 2180 190 {}
C {lab_pin.sym} 1940 -300 0 0 {name=l17 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 1940 160 0 0 {name=l18 sig_type=std_logic lab=tripped}
C {lab_pin.sym} 1940 -160 0 0 {name=l19 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 2140 160 0 0 {name=l20 sig_type=std_logic lab=ENB_I}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -160 0 0 {name=MPN W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 160 0 0 {name=MNN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {capa.sym} 2260 240 0 0 {name=CW5 m=1 value=10f}
N 1980 0 2260 0 {}
N 2260 0 2320 0 {}
C {lab_pin.sym} 2060 0 0 1 {name=l21 sig_type=std_logic lab=inject}
N 2360 -160 2320 -160 {}
N 2320 -160 2320 0 {}
N 2320 0 2320 160 {}
N 2320 160 2360 160 {}
N 2260 0 2260 210 {}
N 2260 270 2260 420 {}
N 2400 -190 2400 -420 {}
N 2400 -160 2420 -160 {}
N 2420 -160 2420 -190 {}
N 2420 -190 2400 -190 {}
N 2400 190 2400 420 {}
N 2400 160 2420 160 {}
N 2420 160 2420 190 {}
N 2420 190 2400 190 {}
C {capa.sym} 2480 240 0 0 {name=CW6 m=1 value=10f}
N 2400 -130 2400 0 {}
N 2400 0 2400 130 {}
N 2400 0 2480 0 {}
N 2480 0 2560 0 {}
N 2560 0 2560 -80 {}
N 2480 0 2480 210 {}
N 2480 270 2480 420 {}
C {lab_pin.sym} 2560 -80 0 1 {name=l22 sig_type=std_logic lab=inject_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 -300 0 0 {name=MPP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 -160 0 0 {name=MPX W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -100 0 0 {name=CP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2960 -160 0 0 {name=MPI W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 2640 -330 2640 -420 {}
N 2640 -300 2660 -300 {}
N 2660 -300 2660 -330 {}
N 2660 -330 2640 -330 {}
C {lab_pin.sym} 2600 -300 0 0 {name=l23 sig_type=std_logic lab=EN_I}
N 2640 -270 2640 -230 {}
N 2640 -230 2640 -190 {}
N 2640 -230 2800 -230 {}
N 2800 -230 2800 -130 {}
C {lab_pin.sym} 2700 -230 0 1 {name=l24 sig_type=std_logic lab=PRE}
N 2800 -70 2800 420 {}
N 2640 -160 2680 -160 {}
N 2680 -160 2680 -210 {}
C {lab_pin.sym} 2680 -210 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 2560 -80 2560 -160 {}
N 2560 -160 2600 -160 {}
N 2640 -130 2640 -20 {}
N 2640 -20 2980 -20 {}
N 2980 -20 3160 -20 {}
N 2980 -130 2980 -20 {}
N 2980 -190 2980 -420 {}
N 2980 -160 3000 -160 {}
N 3000 -160 3000 -190 {}
N 3000 -190 2980 -190 {}
C {lab_pin.sym} 2940 -160 0 0 {name=l26 sig_type=std_logic lab=inject_b}
C {opin.sym} 3160 -20 0 0 {name=p_DRIVE lab=DRIVE}
T {charges CP to VDD while EN is low} 2660 -260 0 0 0.18 0.18 {}
T {shares CP with DRIVE} 2660 -120 0 0 0.18 0.18 {}
T {until the trip} 2660 -105 0 0 0.18 0.18 {}
T {0.8 pF, lands DRIVE near VDD/2,} 2820 -65 0 0 0.18 0.18 {}
T {just above its operating point} 2820 -50 0 0 0.18 0.18 {}
T {weak, carries DRIVE up on a slow} 3000 -120 0 0 0.18 0.18 {}
T {supply ramp, when CP is not charged} 3000 -105 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 240 0 0 {name=MNI W=1.2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {capa.sym} 3040 240 0 0 {name=CW1 m=1 value=30f}
N 2900 270 2900 420 {}
N 2900 240 2920 240 {}
N 2920 240 2920 270 {}
N 2920 270 2900 270 {}
C {lab_pin.sym} 2860 240 0 0 {name=l27 sig_type=std_logic lab=inject}
N 2900 210 2900 160 {}
N 2900 160 3040 160 {}
N 3040 160 3040 210 {}
N 3040 160 3160 160 {}
C {lab_pin.sym} 3160 160 0 1 {name=l28 sig_type=std_logic lab=VG}
N 3040 270 3040 420 {}
T {charges CF and the gates} 2920 280 0 0 0.18 0.18 {}
T {on vg in about 0.2 us} 2920 295 0 0 0.18 0.18 {}
N -240 -60 -200 -60 {}
N -240 -20 -200 -20 {}
C {lab_pin.sym} -200 -60 0 1 {name=l29 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} -200 -20 0 1 {name=l30 sig_type=std_logic lab=ENB_I}
C {ipin.sym} -240 -60 0 0 {name=p_EN_I lab=EN_I}
C {ipin.sym} -240 -20 0 0 {name=p_ENB_I lab=ENB_I}
C {iopin.sym} -240 80 0 1 {name=p_D1 lab=D1}
C {iopin.sym} -240 120 0 1 {name=p_D2 lab=D2}
T {D1 and D2 are not used, as the} -320 150 0 0 0.18 0.18 {}
T {latch trips on the sense alone.} -320 165 0 0 0.18 0.18 {}
T {The ports keep the top-level wiring.} -320 180 0 0 0.18 0.18 {}
N -360 -420 20 -420 {}
N 20 -420 60 -420 {}
N 60 -420 460 -420 {}
N 460 -420 560 -420 {}
N 560 -420 720 -420 {}
N 720 -420 960 -420 {}
N 960 -420 1320 -420 {}
N 1320 -420 1520 -420 {}
N 1520 -420 1980 -420 {}
N 1980 -420 2400 -420 {}
N 2400 -420 2640 -420 {}
N 2640 -420 2980 -420 {}
N 2980 -420 3180 -420 {}
C {iopin.sym} -360 -420 0 1 {name=p_VDD lab=VDD}
N -360 420 -40 420 {}
N -40 420 20 420 {}
N 20 420 300 420 {}
N 300 420 460 420 {}
N 460 420 560 420 {}
N 560 420 720 420 {}
N 720 420 960 420 {}
N 960 420 1100 420 {}
N 1100 420 1180 420 {}
N 1180 420 1320 420 {}
N 1320 420 1520 420 {}
N 1520 420 1620 420 {}
N 1620 420 1980 420 {}
N 1980 420 2180 420 {}
N 2180 420 2260 420 {}
N 2260 420 2400 420 {}
N 2400 420 2480 420 {}
N 2480 420 2800 420 {}
N 2800 420 2900 420 {}
N 2900 420 3040 420 {}
N 3040 420 3180 420 {}
C {iopin.sym} -360 420 0 1 {name=p_VSS lab=VSS}
