v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp: error amplifier tail, load, second stage and gate-line driver} -400 -680 0 0 0.5 0.5 {}
T {The input pair is a cell of its own (amp_pair) on S, D1 and D2. MN3 drives vg, the drain of MN3 and the gate of the diode MPD in bias,} -400 -620 0 0 0.25 0.25 {}
T {so vg is held to VDD by 1/gm and carries no supply ripple above the bandwidth of the loop.} -400 -590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -360 0 0 {name=MPF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 80 -390 80 -460 {}
N 80 -360 100 -360 {}
N 100 -360 100 -390 {}
N 100 -390 80 -390 {}
C {lab_pin.sym} 40 -360 0 0 {name=l1 sig_type=std_logic lab=ENB_I}
C {sky130_fd_pr/res_xhigh_po.sym} 80 -270 0 0 {name=RF1 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 80 -170 0 0 {name=RF2 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 80 -70 0 0 {name=RF3 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 80 30 0 0 {name=RF4 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
N 60 -270 20 -270 {}
N 80 -240 80 -200 {}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=ibf_1}
N 60 -170 20 -170 {}
N 20 -270 20 -170 {}
N 80 -140 80 -100 {}
C {lab_pin.sym} 80 -100 0 0 {name=l3 sig_type=std_logic lab=ibf_2}
N 60 -70 20 -70 {}
N 20 -170 20 -70 {}
N 80 -40 80 0 {}
C {lab_pin.sym} 80 0 0 0 {name=l4 sig_type=std_logic lab=ibf_3}
N 60 30 20 30 {}
N 20 -70 20 30 {}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 80 -330 80 -315 {}
N 80 -315 80 -300 {}
C {lab_pin.sym} 80 -315 0 1 {name=l6 sig_type=std_logic lab=IBF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 1 {name=MNB W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MNB2 W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 80 60 80 240 {}
N 80 240 80 270 {}
N -280 240 80 240 {}
C {ipin.sym} -280 240 0 0 {name=p_IB lab=IB}
N 120 300 200 300 {}
N 200 300 280 300 {}
N 200 300 200 240 {}
N 200 240 80 240 {}
C {lab_pin.sym} -200 240 0 0 {name=l7 sig_type=std_logic lab=IB}
N 80 330 80 460 {}
N 80 300 60 300 {}
N 60 300 60 330 {}
N 60 330 80 330 {}
N 320 330 320 460 {}
N 320 300 340 300 {}
N 340 300 340 330 {}
N 340 330 320 330 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -360 0 0 {name=MPB W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 320 -390 320 -460 {}
N 320 -360 340 -360 {}
N 340 -360 340 -390 {}
N 340 -390 320 -390 {}
N 280 -360 260 -360 {}
N 260 -360 260 -280 {}
N 260 -280 320 -280 {}
N 320 -330 320 -280 {}
N 320 -280 320 100 {}
N 320 100 320 270 {}
N 320 100 440 100 {}
N 440 100 440 170 {}
C {capa.sym} 440 200 0 0 {name=CW5 m=1 value=20f}
N 440 230 440 460 {}
N 320 -280 480 -280 {}
C {lab_pin.sym} 480 -280 0 1 {name=l8 sig_type=std_logic lab=VBP}
T {2 uA PTAT from bias} -150 340 0 0 0.18 0.18 {}
T {about 2.3 MOhm, 1 uA at tt, a floor under} -260 -230 0 0 0.18 0.18 {}
T {the PTAT bias, so a dip of the core current} -260 -215 0 0 0.18 0.18 {}
T {after the start-up cannot starve the amplifier} -260 -200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -360 0 1 {name=MPT1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -360 0 0 {name=MPT2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 680 -390 680 -460 {}
N 680 -360 660 -360 {}
N 660 -360 660 -390 {}
N 660 -390 680 -390 {}
N 920 -390 920 -460 {}
N 920 -360 940 -360 {}
N 940 -360 940 -390 {}
N 940 -390 920 -390 {}
N 720 -360 800 -360 {}
N 800 -360 880 -360 {}
N 800 -360 800 -300 {}
C {lab_pin.sym} 800 -300 0 1 {name=l9 sig_type=std_logic lab=VBP}
N 680 -330 680 -220 {}
N 680 -220 800 -220 {}
N 800 -220 920 -220 {}
N 920 -220 920 -330 {}
N 800 -220 800 -100 {}
N 800 -100 880 -100 {}
C {iopin.sym} 880 -100 0 0 {name=p_S lab=S}
C {capa.sym} 800 0 0 0 {name=CW3 m=1 value=20f}
N 800 -100 800 -30 {}
N 800 30 800 460 {}
T {2 units, 4 uA tail,} 940 -320 0 0 0.18 0.18 {}
T {for gm1 and the UGB} 940 -305 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 -270 0 0 {name=RL1 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 -170 0 0 {name=RL2 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 -70 0 0 {name=RL3 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 30 0 0 {name=RL4 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
N 1180 -270 1140 -270 {}
N 1200 -240 1200 -200 {}
C {lab_pin.sym} 1200 -200 0 0 {name=l10 sig_type=std_logic lab=vbl_1}
N 1180 -170 1140 -170 {}
N 1140 -270 1140 -170 {}
N 1200 -140 1200 -100 {}
C {lab_pin.sym} 1200 -100 0 0 {name=l11 sig_type=std_logic lab=vbl_2}
N 1180 -70 1140 -70 {}
N 1140 -170 1140 -70 {}
N 1200 -40 1200 0 {}
C {lab_pin.sym} 1200 0 0 0 {name=l12 sig_type=std_logic lab=vbl_3}
N 1180 30 1140 30 {}
N 1140 -70 1140 30 {}
C {lab_pin.sym} 1140 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 1200 -300 1200 -320 {}
C {lab_pin.sym} 1200 -320 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 160 2 0 {name=CL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1200 60 1200 240 {}
N 1200 240 1340 240 {}
N 1340 240 1440 240 {}
N 1340 190 1340 240 {}
N 1340 130 1340 -460 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 100 0 0 {name=MPW W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 100 2 0 {name=MNW W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1440 130 1440 240 {}
N 1700 130 1700 170 {}
N 1700 170 1700 240 {}
N 1700 240 1440 240 {}
N 1440 70 1440 20 {}
N 1440 20 1570 20 {}
N 1570 20 1700 20 {}
N 1700 20 1700 70 {}
N 1570 20 1570 -20 {}
C {lab_pin.sym} 1570 -20 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 240 0 1 {name=l16 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1400 100 0 0 {name=l17 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1740 100 0 1 {name=l18 sig_type=std_logic lab=TRIPB}
N 1440 100 1460 100 {}
N 1460 100 1460 50 {}
C {lab_pin.sym} 1460 50 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1700 100 1680 100 {}
N 1680 100 1680 150 {}
C {lab_pin.sym} 1680 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {about 4 MOhm in four pieces} 1230 240 0 0 0.18 0.18 {}
T {0.5 pF, filter pole near 80 kHz} 1360 205 0 0 0.18 0.18 {}
T {bypasses the filter until the start-up trips. A PMOS alone} 1440 260 0 0 0.18 0.18 {}
T {passes too little at VBP near 1.2 V (slow, cold, 2.7 V),} 1440 275 0 0 0.18 0.18 {}
T {so the bypass is a transmission gate.} 1440 290 0 0 0.18 0.18 {}
T {vg down raises the bias and so the load current, which pushes DRIVE up and vg further down.} 1360 -420 0 0 0.18 0.18 {}
T {Unfiltered, that inner loop has a gain near 1 above the crossover of the core loop,} 1360 -405 0 0 0.18 0.18 {}
T {so the gate of the load is filtered to VDD.} 1360 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -160 0 0 {name=MPWI W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 160 0 0 {name=MNWI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2020 -190 2020 -460 {}
N 2020 -160 2040 -160 {}
N 2040 -160 2040 -190 {}
N 2040 -190 2020 -190 {}
N 2020 190 2020 460 {}
N 2020 160 2040 160 {}
N 2040 160 2040 190 {}
N 2040 190 2020 190 {}
N 1980 -160 1940 -160 {}
N 1940 -160 1940 0 {}
N 1940 0 1940 160 {}
N 1940 160 1980 160 {}
N 1880 0 1940 0 {}
C {ipin.sym} 1880 0 0 0 {name=p_TRIP lab=TRIP}
N 2020 -130 2020 0 {}
N 2020 0 2020 130 {}
N 2020 0 2080 0 {}
C {lab_pin.sym} 2080 0 0 1 {name=l21 sig_type=std_logic lab=TRIPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 300 0 1 {name=ML2 W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 300 0 0 {name=ML1 W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2240 330 2240 460 {}
N 2240 300 2220 300 {}
N 2220 300 2220 330 {}
N 2220 330 2240 330 {}
N 2440 330 2440 460 {}
N 2440 300 2460 300 {}
N 2460 300 2460 330 {}
N 2460 330 2440 330 {}
N 2280 300 2340 300 {}
N 2340 300 2400 300 {}
N 2340 300 2340 220 {}
N 2340 220 2240 220 {}
N 2240 270 2240 220 {}
N 2240 220 2240 -60 {}
C {iopin.sym} 2240 -60 0 1 {name=p_D2 lab=D2}
N 2440 270 2440 160 {}
N 2440 160 2440 80 {}
N 2440 80 2440 -60 {}
C {iopin.sym} 2440 -60 0 1 {name=p_D1 lab=D1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 80 3 0 {name=CC model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
N 2440 80 2510 80 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 300 0 0 {name=MN2 W=40 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2660 330 2660 460 {}
N 2660 300 2680 300 {}
N 2680 300 2680 330 {}
N 2680 330 2660 330 {}
N 2440 160 2600 160 {}
N 2600 160 2600 300 {}
N 2600 300 2620 300 {}
T {400 um2 each,} 2440 340 0 0 0.18 0.18 {}
T {for the offset budget} 2440 355 0 0 0.18 0.18 {}
T {2x ML1 at 2x current,} 2680 340 0 0 0.18 0.18 {}
T {no systematic offset} 2680 355 0 0 0.18 0.18 {}
T {3 pF Miller, core loop} 2480 10 0 0 0.18 0.18 {}
T {UGB near 0.3 MHz} 2480 25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -360 0 1 {name=MPL1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2840 -360 0 0 {name=MPL2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 2660 -390 2660 -460 {}
N 2660 -360 2640 -360 {}
N 2640 -360 2640 -390 {}
N 2640 -390 2660 -390 {}
N 2860 -390 2860 -460 {}
N 2860 -360 2880 -360 {}
N 2880 -360 2880 -390 {}
N 2880 -390 2860 -390 {}
N 2700 -360 2760 -360 {}
N 2760 -360 2820 -360 {}
N 2760 -360 2760 -300 {}
C {lab_pin.sym} 2760 -300 0 1 {name=l22 sig_type=std_logic lab=VBL}
N 2660 -330 2660 -260 {}
N 2660 -260 2860 -260 {}
N 2860 -260 2860 -330 {}
T {2 units, 4 uA,} 2880 -320 0 0 0.18 0.18 {}
T {matches MN2 at balance} 2880 -305 0 0 0.18 0.18 {}
N 2660 -260 2660 -120 {}
N 2660 -120 2660 0 {}
N 2660 0 2660 80 {}
N 2660 80 2660 270 {}
N 2570 80 2660 80 {}
N 2660 -120 3120 -120 {}
C {iopin.sym} 3120 -120 0 0 {name=p_DRIVE lab=DRIVE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2960 300 0 0 {name=MN3 W=4 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2980 330 2980 460 {}
N 2980 300 3000 300 {}
N 3000 300 3000 330 {}
N 3000 330 2980 330 {}
N 2660 0 2920 0 {}
N 2920 0 2920 300 {}
N 2920 300 2940 300 {}
N 2980 270 2980 100 {}
N 2980 100 3120 100 {}
C {opin.sym} 3120 100 0 0 {name=p_VG lab=VG}
T {long, low gm, sets the loop} 3000 340 0 0 0.18 0.18 {}
T {gain, DRIVE 1.3 to 1.9 V} 3000 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 300 0 0 {name=MNU W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3320 330 3320 460 {}
N 3320 300 3340 300 {}
N 3340 300 3340 330 {}
N 3340 330 3320 330 {}
C {lab_pin.sym} 3280 300 0 0 {name=l23 sig_type=std_logic lab=ENB_I}
N 3320 270 3320 200 {}
C {lab_pin.sym} 3320 200 0 0 {name=l24 sig_type=std_logic lab=DRIVE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 300 0 0 {name=MND1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3520 330 3520 460 {}
N 3520 300 3540 300 {}
N 3540 300 3540 330 {}
N 3540 330 3520 330 {}
C {lab_pin.sym} 3480 300 0 0 {name=l25 sig_type=std_logic lab=ENB_I}
N 3520 270 3520 200 {}
C {lab_pin.sym} 3520 200 0 0 {name=l26 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 300 0 0 {name=MND2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3720 330 3720 460 {}
N 3720 300 3740 300 {}
N 3740 300 3740 330 {}
N 3740 330 3720 330 {}
C {lab_pin.sym} 3680 300 0 0 {name=l27 sig_type=std_logic lab=ENB_I}
N 3720 270 3720 200 {}
C {lab_pin.sym} 3720 200 0 0 {name=l28 sig_type=std_logic lab=D2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 300 0 0 {name=MNDB W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3920 330 3920 460 {}
N 3920 300 3940 300 {}
N 3940 300 3940 330 {}
N 3940 330 3920 330 {}
C {lab_pin.sym} 3880 300 0 0 {name=l29 sig_type=std_logic lab=ENB_I}
N 3920 270 3920 200 {}
C {lab_pin.sym} 3920 200 0 0 {name=l30 sig_type=std_logic lab=IB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 300 0 0 {name=MNDS W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4120 330 4120 460 {}
N 4120 300 4140 300 {}
N 4140 300 4140 330 {}
N 4140 330 4120 330 {}
C {lab_pin.sym} 4080 300 0 0 {name=l31 sig_type=std_logic lab=ENB_I}
N 4120 270 4120 200 {}
C {lab_pin.sym} 4120 200 0 0 {name=l32 sig_type=std_logic lab=S}
T {MNU: MN3 off, known charge on CC at wake.} 3300 100 0 0 0.18 0.18 {}
T {MNDS: S and the n-well of the pair start from VSS at every wake.} 3300 115 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -360 0 0 {name=MPU W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 3320 -390 3320 -460 {}
N 3320 -360 3340 -360 {}
N 3340 -360 3340 -390 {}
N 3340 -390 3320 -390 {}
C {lab_pin.sym} 3280 -360 0 0 {name=l33 sig_type=std_logic lab=EN_I}
N 3320 -330 3320 -260 {}
C {lab_pin.sym} 3320 -260 0 0 {name=l34 sig_type=std_logic lab=VG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -360 0 0 {name=MPUB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 3520 -390 3520 -460 {}
N 3520 -360 3540 -360 {}
N 3540 -360 3540 -390 {}
N 3540 -390 3520 -390 {}
C {lab_pin.sym} 3480 -360 0 0 {name=l35 sig_type=std_logic lab=EN_I}
N 3520 -330 3520 -260 {}
C {lab_pin.sym} 3520 -260 0 0 {name=l36 sig_type=std_logic lab=VBP}
T {holds vg at VDD, the} 3340 -320 0 0 0.18 0.18 {}
T {zero-current state of the core} 3340 -305 0 0 0.18 0.18 {}
C {capa.sym} 4400 -120 0 0 {name=CW1 m=1 value=20f}
N 4400 -150 4400 -200 {}
C {lab_pin.sym} 4400 -200 0 0 {name=l37 sig_type=std_logic lab=D1}
N 4400 -90 4400 460 {}
C {capa.sym} 4520 -120 0 0 {name=CW2 m=1 value=20f}
N 4520 -150 4520 -200 {}
C {lab_pin.sym} 4520 -200 0 0 {name=l38 sig_type=std_logic lab=D2}
N 4520 -90 4520 460 {}
C {capa.sym} 4640 -120 0 0 {name=CW4 m=1 value=50f}
N 4640 -150 4640 -200 {}
C {lab_pin.sym} 4640 -200 0 0 {name=l39 sig_type=std_logic lab=DRIVE}
N 4640 -90 4640 460 {}
T {Estimated wire loads} 4360 -260 0 0 0.25 0.25 {}
C {ipin.sym} -280 -100 0 0 {name=p_EN_I lab=EN_I}
C {ipin.sym} -280 -60 0 0 {name=p_ENB_I lab=ENB_I}
N -400 -460 80 -460 {}
N 80 -460 320 -460 {}
N 320 -460 680 -460 {}
N 680 -460 920 -460 {}
N 920 -460 1340 -460 {}
N 1340 -460 2020 -460 {}
N 2020 -460 2660 -460 {}
N 2660 -460 2860 -460 {}
N 2860 -460 3320 -460 {}
N 3320 -460 3520 -460 {}
N 3520 -460 4800 -460 {}
C {iopin.sym} -400 -460 0 1 {name=p_VDD lab=VDD}
N -400 460 80 460 {}
N 80 460 320 460 {}
N 320 460 440 460 {}
N 440 460 800 460 {}
N 800 460 2020 460 {}
N 2020 460 2240 460 {}
N 2240 460 2440 460 {}
N 2440 460 2660 460 {}
N 2660 460 2980 460 {}
N 2980 460 3320 460 {}
N 3320 460 3520 460 {}
N 3520 460 3720 460 {}
N 3720 460 3920 460 {}
N 3920 460 4120 460 {}
N 4120 460 4400 460 {}
N 4400 460 4520 460 {}
N 4520 460 4640 460 {}
N 4640 460 4800 460 {}
C {iopin.sym} -400 460 0 1 {name=p_VSS lab=VSS}
