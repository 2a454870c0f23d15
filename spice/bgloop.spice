* ------------------------------------------------------------------------------
* bgloop.spice: bandgap core, error amplifier and bias
* ------------------------------------------------------------------------------
.include bgamp.spice

* VGA is the amplifier's output and VG the bias gate line. The top level joins
* them; the core loop-gain bench opens the loop between them.
.subckt bgloop VDD VSS VGA VG VBG VA VB D1 D2 DRIVE TRIP IB_AMP IB_OTA EN_I ENB_I
xcore  VBG VA VB VSS                              core
xamp   VDD VSS VA VB VGA DRIVE TRIP D1 D2 IB_AMP EN_I ENB_I bgamp
xbias  VDD VG VBG IB_AMP IB_OTA ENB_I             bias
.ends bgloop
