hurvane V-I loop gain and phase margin
* ------------------------------------------------------------------------------
* stab_vi.sp: V-I loop gain, broken at the OTA's INM
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Top level with the loop broken
* The top level is repeated here with the OTA's INM on its own net, so the
* loop can be opened by a large L and driven through a large C. Keep it in
* step with hurvane.spice.
.subckt hurvane_vi_break VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IOUT
xen    VDD VSS EN en_i enb_i                      enbuf
xloop  VDD VSS vg vg vbg va vb d1 d2 drive trip ib_amp ib_ota en_i enb_i bgloop
xsu    VDD VSS vg drive trip d1 d2 en_i enb_i     startup
xota   VDD VSS vbg inm gf ib_ota en_i enb_i       ota
xvi    VDD VSS gf top IOUT en_i enb_i             vi
xstr   top t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VSS rstring
xtrim  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS en_i       trim

* Break: closed at DC, open above a few mHz
lbreak top inm    1e6
cbreak inm inject 1
vinject inject VSS dc 0 ac 1
.ends hurvane_vi_break

* Supply, enable, code 0111
vdd    vdd    0  {vdd}
ven    en_drv 0  {vdd}
ren    en_drv en 1k
vtrim0 drive0 0  {vdd}
vtrim1 drive1 0  {vdd}
vtrim2 drive2 0  {vdd}
vtrim3 drive3 0  0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane_vi_break
.include load.inc
.include nodeset.inc
.include vi_nodeset.inc

* Newton needs the iterations to reach the woken state
.options itl1=1000

* R2a is 35 units of 2.729 kOhm in the core
.csparam r2a = 95.5e3

.control
setplot const
let alive = 1
op
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
if i_core < 1u
  let const.alive = 0
end
if abs(v(xdut.top) - v(xdut.vbg)) > 0.05
  let const.alive = 0
end

ac dec 20 10 1g
let loop_gain = -v(xdut.top)/v(xdut.inm)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac ugb when loop_mag=1 fall=1
meas ac phase_ugb find loop_phase at=ugb
meas ac gain_10hz find loop_mag at=10
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
let dc_gain_db = 20*log10(gain_10hz)
if const.alive > 0
  print pm_deg ugb_mhz dc_gain_db
end
.endc
.end
