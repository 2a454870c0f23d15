v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi: follower and output mirror} -560 -640 0 0 0.5 0.5 {}
T {MNF copies the OTA output onto TOP, and the wide-swing cascode mirror returns the follower current 1:1 as IOUT. The cascode gate} -560 -580 0 0 0.25 0.25 {}
T {follows Io itself, through a 1:16 sample, so the main devices keep their drain margin when the PTAT current is low (slow, cold).} -560 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -270 0 1 {name=MP1 W=320 L=4 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 1 {name=MP3 W=160 L=4 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -40 60 0 0 {name=MNF W=40 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -20 -300 -20 -420 {}
N -20 -270 -40 -270 {}
N -40 -270 -40 -300 {}
N -40 -300 -20 -300 {}
N -20 -240 -20 -210 {}
N -20 -210 -20 -180 {}
C {lab_pin.sym} -20 -210 0 1 {name=l1 sig_type=std_logic lab=S1}
N -20 -150 -40 -150 {}
N -40 -150 -40 -190 {}
C {lab_pin.sym} -40 -190 0 0 {name=l2 sig_type=std_logic lab=VDD}
N -20 -120 -20 -60 {}
N -20 -60 -20 30 {}
N -20 60 0 60 {}
N 0 60 0 90 {}
N 0 90 -20 90 {}
N -480 60 -60 60 {}
C {ipin.sym} -480 60 0 0 {name=p_G lab=G}
T {body at source, low Vgs} 0 100 0 0 0.18 0.18 {}
T {for the swing of the OTA} 0 115 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -270 0 0 {name=MP2 W=320 L=4 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -150 0 0 {name=MP4 W=160 L=4 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 260 -300 260 -420 {}
N 260 -270 280 -270 {}
N 280 -270 280 -300 {}
N 280 -300 260 -300 {}
N 260 -240 260 -210 {}
N 260 -210 260 -180 {}
C {lab_pin.sym} 260 -210 0 0 {name=l3 sig_type=std_logic lab=S2}
N 260 -150 280 -150 {}
N 280 -150 280 -190 {}
C {lab_pin.sym} 280 -190 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 260 -120 260 -80 {}
N 260 -80 560 -80 {}
C {opin.sym} 560 -80 0 0 {name=p_IOUT lab=IOUT}
T {MP1, MP2: L 4 um for 1/f noise,} 280 -230 0 0 0.18 0.18 {}
T {about 0.1 V overdrive} 280 -215 0 0 0.18 0.18 {}
T {MP3, MP4: L 4 um, as the 2 um bin} 280 -120 0 0 0.18 0.18 {}
T {adds impact ionization current} 280 -105 0 0 0.18 0.18 {}
N 20 -270 80 -270 {}
N 80 -270 220 -270 {}
N 80 -270 80 -60 {}
N 80 -60 -20 -60 {}
N 20 -150 140 -150 {}
N 140 -150 220 -150 {}
N 140 -150 140 -110 {}
C {lab_pin.sym} 140 -110 0 1 {name=l5 sig_type=std_logic lab=GC}
C {lab_pin.sym} 80 -100 0 1 {name=l6 sig_type=std_logic lab=GM}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -150 0 0 {name=MPS1 W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N -280 -180 -280 -420 {}
N -280 -150 -260 -150 {}
N -260 -150 -260 -180 {}
N -260 -180 -280 -180 {}
C {lab_pin.sym} -320 -150 0 0 {name=l7 sig_type=std_logic lab=EN_I}
N -280 -120 -280 -60 {}
N -280 -60 -20 -60 {}
T {mirror off with enable low, L 4 um so} -260 -110 0 0 0.18 0.18 {}
T {GM rises slowly and does not lift S2} -260 -95 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 260 0 0 {name=MNS3 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -20 90 -20 160 {}
N -20 160 220 160 {}
N 220 160 560 160 {}
N 220 160 220 230 {}
N 220 290 220 420 {}
N 220 260 240 260 {}
N 240 260 240 290 {}
N 240 290 220 290 {}
C {lab_pin.sym} 180 260 0 0 {name=l8 sig_type=std_logic lab=ENB_I}
C {opin.sym} 560 160 0 0 {name=p_TOP lab=TOP}
T {string held at VSS, not floating} 240 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 260 0 0 {name=MNS4 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 420 230 420 190 {}
C {lab_pin.sym} 420 190 0 1 {name=l21 sig_type=std_logic lab=S2}
N 420 290 420 420 {}
N 420 260 440 260 {}
N 440 260 440 290 {}
N 440 290 420 290 {}
C {lab_pin.sym} 380 260 0 0 {name=l22 sig_type=std_logic lab=ENB_I}
T {S2 to VSS with EN low, so its charge does not leave by IOUT} 440 300 0 0 0.18 0.18 {}
T {L 4 um: at 5 um S2 lags GC at ff_hot,} 440 315 0 0 0.18 0.18 {}
T {at 0.5 um MP4 is cut fast enough to pulse} 440 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -270 0 0 {name=MP5 W=20 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 200 0 1 {name=MN6 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 200 0 0 {name=MN7 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -270 0 0 {name=MPS6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -120 0 0 {name=MP6 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 200 0 0 {name=MNS2 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 740 -300 740 -420 {}
N 740 -270 760 -270 {}
N 760 -270 760 -300 {}
N 760 -300 740 -300 {}
C {lab_pin.sym} 700 -270 0 0 {name=l9 sig_type=std_logic lab=GM}
N 740 -240 740 120 {}
N 740 120 740 170 {}
N 740 120 840 120 {}
N 840 120 840 200 {}
N 780 200 840 200 {}
N 840 200 900 200 {}
C {lab_pin.sym} 740 0 0 0 {name=l10 sig_type=std_logic lab=NB}
N 740 230 740 420 {}
N 740 200 720 200 {}
N 720 200 720 230 {}
N 720 230 740 230 {}
N 940 230 940 420 {}
N 940 200 960 200 {}
N 960 200 960 230 {}
N 960 230 940 230 {}
N 940 -300 940 -420 {}
N 940 -270 960 -270 {}
N 960 -270 960 -300 {}
N 960 -300 940 -300 {}
C {lab_pin.sym} 900 -270 0 0 {name=l11 sig_type=std_logic lab=ENB_I}
N 940 -240 940 -200 {}
N 940 -200 940 -150 {}
C {lab_pin.sym} 940 -200 0 1 {name=l12 sig_type=std_logic lab=GCS}
N 940 -120 980 -120 {}
N 980 -120 980 -160 {}
C {lab_pin.sym} 980 -160 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 940 -90 940 0 {}
N 940 0 940 60 {}
N 940 60 940 170 {}
N 900 -120 860 -120 {}
N 860 -120 860 0 {}
N 860 0 940 0 {}
N 940 60 1120 60 {}
N 1120 60 1120 170 {}
C {lab_pin.sym} 1040 60 0 1 {name=l14 sig_type=std_logic lab=GC}
N 1120 230 1120 420 {}
N 1120 200 1140 200 {}
N 1140 200 1140 230 {}
N 1140 230 1120 230 {}
C {lab_pin.sym} 1080 200 0 0 {name=l15 sig_type=std_logic lab=ENB_I}
T {one finger of MP1, 1 uA} 760 -230 0 0 0.18 0.18 {}
T {main devices 0.13 to 0.2 V above Vdsat} 960 -80 0 0 0.18 0.18 {}
T {opens the path from MP6 to the clamp} 960 -230 0 0 0.18 0.18 {}
T {cascodes on at wake} 1140 240 0 0 0.18 0.18 {}
T {The cascode gate rests at VSS, so the cascodes conduct from the first moment of a wake} 1360 -250 0 0 0.18 0.18 {}
T {and the mirror starts as a plain 1:1 mirror. Resting at VDD, it held them off while the} 1360 -235 0 0 0.18 0.18 {}
T {follower pulled GM down, and their release put 6 times Io on IOUT.} 1360 -220 0 0 0.18 0.18 {}
C {capa.sym} 1400 120 0 0 {name=CW1 m=1 value=50f}
N 1400 90 1400 40 {}
C {lab_pin.sym} 1400 40 0 0 {name=l16 sig_type=std_logic lab=GM}
N 1400 150 1400 420 {}
C {capa.sym} 1520 120 0 0 {name=CW2 m=1 value=20f}
N 1520 90 1520 40 {}
C {lab_pin.sym} 1520 40 0 0 {name=l17 sig_type=std_logic lab=GC}
N 1520 150 1520 420 {}
C {capa.sym} 1640 120 0 0 {name=CW3 m=1 value=50f}
N 1640 90 1640 40 {}
C {lab_pin.sym} 1640 40 0 0 {name=l18 sig_type=std_logic lab=TOP}
N 1640 150 1640 420 {}
C {capa.sym} 1760 120 0 0 {name=CW4 m=1 value=50f}
N 1760 90 1760 40 {}
C {lab_pin.sym} 1760 40 0 0 {name=l19 sig_type=std_logic lab=IOUT}
N 1760 150 1760 420 {}
C {capa.sym} 1880 120 2 0 {name=CW5 m=1 value=130f}
N 1880 150 1880 200 {}
C {lab_pin.sym} 1880 200 0 0 {name=l20 sig_type=std_logic lab=TOP}
N 1880 90 1880 -420 {}
T {Estimated wire loads} 1360 -20 0 0 0.25 0.25 {}
T {CW5 is the isolated p-well of MNF to its deep n-well at VDD, about 320 um2 and 100 um} 1360 -330 0 0 0.18 0.18 {}
T {of edge at 0.39 fF/um2 and 0.37 fF/um (pw2dn diode), derated for 1.5 to 2.4 V reverse.} 1360 -315 0 0 0.18 0.18 {}
T {Tied to VDD, it carries supply ripple into TOP as a drawn well would.} 1360 -300 0 0 0.18 0.18 {}
C {ipin.sym} -480 160 0 0 {name=p_EN_I lab=EN_I}
C {ipin.sym} -480 200 0 0 {name=p_ENB_I lab=ENB_I}
N -560 -420 -280 -420 {}
N -280 -420 -20 -420 {}
N -20 -420 260 -420 {}
N 260 -420 740 -420 {}
N 740 -420 940 -420 {}
N 940 -420 1880 -420 {}
N 1880 -420 2100 -420 {}
C {iopin.sym} -560 -420 0 1 {name=p_VDD lab=VDD}
N -560 420 220 420 {}
N 220 420 740 420 {}
N 740 420 940 420 {}
N 940 420 1120 420 {}
N 1120 420 1400 420 {}
N 1400 420 1520 420 {}
N 1520 420 1640 420 {}
N 1640 420 1760 420 {}
N 1760 420 2100 420 {}
C {iopin.sym} -560 420 0 1 {name=p_VSS lab=VSS}
