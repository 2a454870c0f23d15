* ------------------------------------------------------------------------------
* bgamp.spice: bandgap error amplifier, pair and second stage
* ------------------------------------------------------------------------------
* INP lowers VG: INP up, D1 down, DRIVE up, MN3 pulls VG down.
.subckt bgamp VDD VSS INP INM VG DRIVE TRIP D1 D2 IB EN_I ENB_I
xpair  INP INM D1 D2 s s                          amp_pair
xamp   VDD VSS s D1 D2 VG DRIVE TRIP EN_I ENB_I IB amp
.ends bgamp
