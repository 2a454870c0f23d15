hurvane core loop gain
* ------------------------------------------------------------------------------
* stab_core.sp: core loop gain, broken at vg
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* The top level with the loop opened at vg: the amplifier drives vg, which
* also carries the start-up and a replica of the bias gates, and the bias
* and the core hang on vgl, driven through the break. Only the loop's own
* wiring comes from bgloop; the rest repeats the top level.
.subckt hurvane_open VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IOUT
xen    VDD VSS EN en_i enb_i                      enbuf
xloop  VDD VSS vg vgl vbg va vb d1 d2 drive trip ib_amp ib_ota en_i enb_i bgloop
xsu    VDD VSS vg drive trip d1 d2 en_i enb_i     startup
xota   VDD VSS vbg top gf ib_ota en_i enb_i       ota
xvi    VDD VSS gf top IOUT en_i enb_i             vi
xstr   top t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VSS rstring
xtrim  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS en_i       trim
xrep   VDD vg rep_vbg rep_ib_amp rep_ib_ota enb_i bias
vrep1  rep_vbg    VSS 1.2
vrep2  rep_ib_amp VSS 1.2
vrep3  rep_ib_ota VSS 2.5

* Break: DC closed through the inductor, AC driven on the bias side
lbreak vg vgl 1e9
cdrive vgl vac 1
vac    vac VSS dc 0 ac 1

* The bias side's own gate-line diode sources its current through the break,
* which would leave MN3 at twice its closed-loop current and gm. ihold takes
* that current back, so MN3 carries only the replica's diode current.
ihold  vgl VSS dc 0
.ends hurvane_open

* Supply, enable, code 0111 (DC: an operating point sees t = 0)
vdd    vdd    0      {vdd}
ven    en_drv 0      {vdd}
ren    en_drv en     1k
vtrim0 drive0 0      {vdd}
vtrim1 drive1 0      {vdd}
vtrim2 drive2 0      {vdd}
vtrim3 drive3 0      0
rtrim0 drive0 trim0  1k
rtrim1 drive1 trim1  1k
rtrim2 drive2 trim2  1k
rtrim3 drive3 trim3  1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane_open
.include load.inc

.include nodeset.inc
.include vi_nodeset.inc

.nodeset v(xdut.vgl)={vdd-1.35}
.options itl1=1000
.csparam r2a = 95.5e3

.control
op

* MN3 at its closed-loop current: ihold takes the break's current, twice
set hold = 0
foreach pass 1 2
  let i_next = $hold - @l.xdut.lbreak[i]
  set hold = "$&i_next"
  alter @i.xdut.ihold[dc] = $hold
  op
end
let i_break = @l.xdut.lbreak[i]
echo "i_hold = $hold"
print i_break

let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
print i_core
if i_core > 1e-6
  ac dec 40 10 100meg
  let loop_gain = -v(xdut.vg)/v(xdut.vgl)
  let gain_db  = db(loop_gain)
  let phase    = 180/pi*cph(loop_gain)

  * Negative feedback starts at 0 degrees. A loop that starts at 180 has
  * positive feedback at DC, and is moved to -180 so that its margin reads
  * negative.
  if phase[0] > 90
    let phase = phase - 360
  end
  meas ac ugb_hz    when gain_db=0 fall=1
  meas ac phase_ugb find phase when gain_db=0 fall=1
  meas ac dc_gain_db find gain_db at=10
  let pm_deg  = 180 + phase_ugb
  let ugb_mhz = ugb_hz/1e6
  print pm_deg ugb_mhz dc_gain_db
else
  echo "core dead: no loop gain"
end
.endc
.end
