amp_pair offset and transconductance at its operating current
* ------------------------------------------------------------------------------
* pair.sp: input pair offset and gm at 2 uA a side
* ------------------------------------------------------------------------------
* The tail is 4 uA from VDD, as the amplifier's, and the well is tied to the
* common source, as in bgamp. Gates sit at the core's VA level and the drains
* at the NMOS load's Vgs, both drains alike, so only the pair sets the offset.

.param vcm = 0.65
vsup  vdd 0  {vdd}
itail vdd s  4u
vg2   g2  0  {vcm}
vdiff g1  g2 0
vd1   d1  0  0.85
vd2   d2  0  0.85

xpair g1 g2 d1 d2 s s amp_pair

.control
dc vdiff -10m 10m 0.1m
let i1 = i(vd1)
let i2 = i(vd2)
let idiff = i1 - i2
let gm_diff = -deriv(idiff)
meas dc vos when idiff=0
meas dc gm find gm_diff at=vos
meas dc id1 find i1 at=vos
let vos_mv = vos*1e3
let gm_us  = gm*1e6
let id1_ua = id1*1e6
print vos_mv gm_us id1_ua
.endc
.end
