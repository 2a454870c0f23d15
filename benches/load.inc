* ------------------------------------------------------------------------------
* load.inc: IOUT load, diode-connected NMOS at 200 mV overdrive
* ------------------------------------------------------------------------------
* Io is read as i(vio). W/L 14/2 gives Vgs 0.996 V and Vgs - Vth 0.198 V at
* 16 uA, tt, 27 C (operating point, sizing sweep).
vio   iout iol 0
xload iol iol 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=14 L=2
+     ad=4.06 as=4.06 pd=28.58 ps=28.58
