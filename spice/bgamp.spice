* ------------------------------------------------------------------------------
* bgamp.spice: bandgap error amplifier, pair and second stage
* ------------------------------------------------------------------------------
* INP raises VG, INM lowers it.
.subckt bgamp VDD VSS INP INM VG D1 D2 IB EN_I ENB_I
xpair  INP INM D1 D2 s s                          amp_pair
xamp   VDD VSS s D1 D2 VG EN_I ENB_I IB           amp
.ends bgamp
