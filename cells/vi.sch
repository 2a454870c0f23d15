v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi: follower and output mirror} -40 -400 0 0 0.6 0.6 {}
T {Typed out by scripts/mkcell.tcl from cells/vi.cell; edit that list} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p_G lab=G}
C {iopin.sym} -200 -170 0 0 {name=p_TOP lab=TOP}
C {iopin.sym} -200 -140 0 0 {name=p_IOUT lab=IOUT}
C {iopin.sym} -200 -110 0 0 {name=p_EN_I lab=EN_I}
C {iopin.sym} -200 -80 0 0 {name=p_ENB_I lab=ENB_I}
T {Follower} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNF W=40 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=GM}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=TOP}
T {body at source, low Vgs for the OTA's swing} -40 45 0 0 0.18 0.18 {}
T {Wide-swing cascode mirror, 1:1} -40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MP1 W=320 L=4 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=GM}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {L 4 um for 1/f; about 0.1 V overdrive} -40 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=MP2 W=320 L=4 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l9 sig_type=std_logic lab=S2}
C {lab_pin.sym} 240 200 0 0 {name=l10 sig_type=std_logic lab=GM}
C {lab_pin.sym} 280 170 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=MP3 W=160 L=4 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l13 sig_type=std_logic lab=GM}
C {lab_pin.sym} 500 200 0 0 {name=l14 sig_type=std_logic lab=GC}
C {lab_pin.sym} 540 170 0 1 {name=l15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 540 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {L 4 um, as the 2 um bin adds impact ionization current} 480 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 200 0 0 {name=MP4 W=160 L=4 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l17 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 760 200 0 0 {name=l18 sig_type=std_logic lab=GC}
C {lab_pin.sym} 800 170 0 1 {name=l19 sig_type=std_logic lab=S2}
C {lab_pin.sym} 800 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Cascode bias from a 1:16 sample} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MP5 W=20 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=GM}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {one finger of MP1, 1 uA} -40 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=MN6 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 240 400 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 400 0 0 {name=MN7 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l29 sig_type=std_logic lab=GC}
C {lab_pin.sym} 500 400 0 0 {name=l30 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 400 0 0 {name=MP6 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l33 sig_type=std_logic lab=GC}
C {lab_pin.sym} 760 400 0 0 {name=l34 sig_type=std_logic lab=GC}
C {lab_pin.sym} 800 370 0 1 {name=l35 sig_type=std_logic lab=GCS}
C {lab_pin.sym} 800 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {main devices 0.13 to 0.2 V above Vdsat} 740 445 0 0 0.18 0.18 {}
T {Power-down} -40 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPS1 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l37 sig_type=std_logic lab=GM}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {mirror off with enable low} -40 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 600 0 0 {name=MNS2 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l41 sig_type=std_logic lab=GC}
C {lab_pin.sym} 240 600 0 0 {name=l42 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 280 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {cascodes on at wake} 220 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=MPS6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l45 sig_type=std_logic lab=GCS}
C {lab_pin.sym} 500 600 0 0 {name=l46 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 540 570 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {opens MP6's path to the clamp} 480 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 600 0 0 {name=MNS3 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l49 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 760 600 0 0 {name=l50 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 800 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {string held at VSS, not floating} 740 645 0 0 0.18 0.18 {}
T {Wire loads} -40 710 0 0 0.4 0.4 {}
C {capa.sym} 0 800 0 0 {name=CW1 m=1 value=50f}
C {lab_pin.sym} 0 770 0 0 {name=l53 sig_type=std_logic lab=GM}
C {lab_pin.sym} 0 830 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 260 800 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 260 770 0 0 {name=l55 sig_type=std_logic lab=GC}
C {lab_pin.sym} 260 830 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 520 800 0 0 {name=CW3 m=1 value=50f}
C {lab_pin.sym} 520 770 0 0 {name=l57 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 520 830 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 780 800 0 0 {name=CW4 m=1 value=50f}
C {lab_pin.sym} 780 770 0 0 {name=l59 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 780 830 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 800 0 0 {name=CW5 m=1 value=130f}
C {lab_pin.sym} 1040 770 0 0 {name=l61 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1040 830 0 0 {name=l62 sig_type=std_logic lab=VDD}
