hurvane core delta-VBE with equal branch currents
* ------------------------------------------------------------------------------
* core_dvbe.sp: core delta-VBE across R1, branches forced equal
* ------------------------------------------------------------------------------

* VBG is swept and the point where VA equals VB is taken, which is where the
* error amplifier holds the core. A forcing amplifier is not used because the
* core alone also solves at zero current.
vbg   vbg 0 1.2
xdut  vbg va vb 0 core

* Circuit temperature for VT
btemp temp_c 0 v = temper

.options reltol=1e-5

.control
dc vbg 0.9 1.5 0.5m
let vdiff = v(va) - v(vb)
let vr1   = v(vb) - v(xdut.e2)
let vr2a  = v(vbg) - v(va)
meas dc vbg_v  find v(vbg)     when vdiff=0
meas dc dvbe_v find vr1        when vdiff=0
meas dc vr2a_v find vr2a       when vdiff=0
meas dc temp   find v(temp_c)  when vdiff=0

let vt       = 1.380649e-23*(temp + 273.15)/1.602177e-19
let dvbe_mv  = 1000*dvbe_v
let ideal_mv = 1000*vt*ln(8)
let r2_r1    = vr2a_v/dvbe_v
print vbg_v dvbe_mv ideal_mv r2_r1
let dvbe_err_pct = 100*(dvbe_mv/ideal_mv - 1)
print dvbe_err_pct
.endc
.end
