v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enbuf: enable buffer} -160 -340 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -60 0 0 {name=MP2 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 60 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {capa.sym} 180 70 0 0 {name=CW1 m=1 value=20f}
C {capa.sym} 420 70 0 0 {name=CW2 m=1 value=50f}
N 20 -60 40 -60 {}
N 40 -60 40 -90 {}
N 40 -90 20 -90 {}
N 20 60 40 60 {}
N 40 60 40 90 {}
N 40 90 20 90 {}
N 300 -60 320 -60 {}
N 320 -60 320 -90 {}
N 320 -90 300 -90 {}
N 300 60 320 60 {}
N 320 60 320 90 {}
N 320 90 300 90 {}
N 20 -90 20 -200 {}
N 300 -90 300 -200 {}
N 20 90 20 220 {}
N 300 90 300 220 {}
N 180 100 180 220 {}
N 420 100 420 220 {}
N -160 -200 20 -200 {}
N 20 -200 300 -200 {}
N -160 220 20 220 {}
N 20 220 180 220 {}
N 180 220 300 220 {}
N 300 220 420 220 {}
C {iopin.sym} -160 -200 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -160 220 0 1 {name=p_VSS lab=VSS}
N -20 -60 -60 -60 {}
N -60 -60 -60 0 {}
N -60 0 -60 60 {}
N -60 60 -20 60 {}
N -140 0 -60 0 {}
C {ipin.sym} -140 0 0 0 {name=p_EN lab=EN}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 100 0 {}
N 100 0 140 0 {}
N 140 0 180 0 {}
N 180 0 240 0 {}
N 260 -60 240 -60 {}
N 240 -60 240 0 {}
N 240 0 240 60 {}
N 240 60 260 60 {}
N 180 0 180 40 {}
C {lab_wire.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=ENB_I}
N 140 0 140 140 {}
C {opin.sym} 140 140 0 0 {name=p_ENB_I lab=ENB_I}
N 300 -30 300 0 {}
N 300 0 300 30 {}
N 300 0 420 0 {}
N 420 0 500 0 {}
N 420 0 420 40 {}
C {opin.sym} 500 0 0 0 {name=p_EN_I lab=EN_I}
T {2:1 P/N, trip near VDD/2} 50 -120 0 0 0.18 0.18 {}
T {drives about 1 pF of switch gates,} 330 -135 0 0 0.18 0.18 {}
T {edge under 10 ns} 330 -120 0 0 0.18 0.18 {}
T {CW1 and CW2 are estimated wire loads.} -120 280 0 0 0.2 0.2 {}
