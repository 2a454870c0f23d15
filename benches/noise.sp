hurvane Io noise at 300 Hz
* ------------------------------------------------------------------------------
* noise.sp: Io noise density at 300 Hz, an estimate
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Top level with noise corrections
* The top level is repeated here (keep it in step with hurvane.spice) so that
* two kit gaps can be patched inside it:
* - xhigh bodies are behavioural and silent. Each body carrying current gets a
*   Norton source of its thermal noise, a resistor of the body's value whose
*   open-circuit noise drives a VCCS of gain 1/R across the piece.
* - the closed foot switch (code 0111 closes T7) has negative kit thermal
*   noise. With sw_real = 0 its drain is left on its own node and a resistor
*   of its measured Ron takes its place; with sw_real = 1 the switch conducts,
*   for the Ron measurement.
.subckt hurvane_noise VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IOUT
xen    VDD VSS EN en_i enb_i                      enbuf
xloop  VDD VSS vg vg vbg va vb d1 d2 drive trip ib_amp ib_ota en_i enb_i bgloop
xsu    VDD VSS vg drive trip d1 d2 en_i enb_i     startup
xota   VDD VSS vbg top gf ib_ota en_i enb_i       ota
xvi    VDD VSS gf top IOUT en_i enb_i             vi
xstr   top t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VSS rstring
xtrim  t0 t1 t2 t3 t4 t5 t6 t7_switch t8 t9 t10 t11 t12 t13 t14 t15
+      TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS en_i       trim

* Foot switch T7
vswitch  t7_switch t7_meter 0
rlink    t7_meter  t7   {sw_real ? 1e-3 : 1e12}
rswitch  t7        VSS  {sw_real ? 1e12 : ron}

* String xhigh bodies, TOP to T7 (rstring.cell sizes)
rnx_top nx_top VSS {rx(1.41, 172.35)}
gnx_top top t15 nx_top VSS {1/rx(1.41, 172.35)}
rnx15  nx15  VSS {rx(2.85, 6.94)}
gnx15  t15  t14 nx15  VSS {1/rx(2.85, 6.94)}
rnx14  nx14  VSS {rx(2.85, 7.08)}
gnx14  t14  t13 nx14  VSS {1/rx(2.85, 7.08)}
rnx13  nx13  VSS {rx(2.85, 7.22)}
gnx13  t13  t12 nx13  VSS {1/rx(2.85, 7.22)}
rnx12  nx12  VSS {rx(2.85, 7.36)}
gnx12  t12  t11 nx12  VSS {1/rx(2.85, 7.36)}
rnx11  nx11  VSS {rx(2.85, 7.51)}
gnx11  t11  t10 nx11  VSS {1/rx(2.85, 7.51)}
rnx10  nx10  VSS {rx(2.85, 7.66)}
gnx10  t10  t9  nx10  VSS {1/rx(2.85, 7.66)}
rnx9   nx9   VSS {rx(2.85, 7.81)}
gnx9   t9   t8  nx9   VSS {1/rx(2.85, 7.81)}
rnx8   nx8   VSS {rx(2.85, 7.97)}
gnx8   t8   t7  nx8   VSS {1/rx(2.85, 7.97)}

* Core xhigh bodies (core.cell units: 5.73 x 7.6 um, R2a and R2b 35, R1 4)
* R1 sits in series with Q2, so its Norton current at VB is divided by the
* branch, R1 plus Q2's emitter resistance.
rnr2a nr2a VSS {35*rx(5.73, 7.6)}
gnr2a vbg  va  nr2a VSS {1/(35*rx(5.73, 7.6))}
rnr2b nr2b VSS {35*rx(5.73, 7.6)}
gnr2b vbg  vb  nr2b VSS {1/(35*rx(5.73, 7.6))}
rnr1  nr1  VSS {4*rx(5.73, 7.6)}
gnr1  vb   VSS nr1  VSS {1/(4*rx(5.73, 7.6) + q2_re)}
.ends hurvane_noise

* Body resistance of an xhigh piece at the analysis temperature
.func rx(w, l) {xhigh_rs_t*(l - 0.0592)/(w - 0.056)}
.param sw_real = 1
.param ron     = 60
.param q2_re   = 5.2e3

* Supply, enable, code 0111
vdd    vdd    0  dc {vdd} ac 1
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

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane_noise
.include load.inc
.include nodeset.inc
.include vi_nodeset.inc

* Newton needs the iterations to reach the woken state
.options itl1=1000

* Io as a voltage for .noise, 1 V per A
hsense io_sense 0 vio 1

* R2a is 35 units of 2.729 kOhm in the core
.csparam r2a       = 95.5e3
.csparam temp_c    = {ns_temp}

.control
* Switch Ron and Q2's emitter resistance from the real switch
setplot const
let alive = 1
let ron_ohm = 0
op
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
if i_core < 1u
  let const.alive = 0
end
if abs(v(xdut.top) - v(xdut.vbg)) > 0.05
  let const.alive = 0
end
let i_switch = abs(i(v.xdut.vswitch))
let ron_switch = v(xdut.t7)/i_switch
let const.ron_ohm = ron_switch
let vt = boltz*(temp_c + 273.15)/echarge
let re_q2 = vt/i_core
alterparam ron = $&ron_switch
alterparam q2_re = $&re_q2
alterparam sw_real = 0
reset

* Spot noise, 299 to 301 Hz integrated
noise v(io_sense) vdd lin 3 299 301 1
setplot noise2
let band = 2
let s_total = onoise_total^2/band
let s_mirror = 0
foreach device xmp1 xmp2 xmp3 xmp4
  let s_mirror = s_mirror + onoise_total.m.xdut.xvi.{$device}.msky130_fd_pr__pfet_g5v0d10v5^2/band
end
let s_follower = onoise_total.m.xdut.xvi.xmnf.msky130_fd_pr__nfet_g5v0d10v5^2/band
let s_ota = 0
foreach device xmpa xmpb
  let s_ota = s_ota + onoise_total.m.xdut.xota.{$device}.msky130_fd_pr__pfet_g5v0d10v5^2/band
end
foreach device xmna xmnb
  let s_ota = s_ota + onoise_total.m.xdut.xota.{$device}.msky130_fd_pr__nfet_g5v0d10v5^2/band
end
* The amplifier's share is its NMOS load. The core and the input pair are
* simulated from their extracted layouts, where devices are renumbered, so
* the pnp and pair noise cannot be named and stays in the rest.
let s_amp = 0
foreach device xamp.xml1 xamp.xml2
  let s_amp = s_amp + onoise_total.m.xdut.xloop.xamp.{$device}.msky130_fd_pr__nfet_g5v0d10v5^2/band
end
let s_string_xhigh = 0
foreach device rnx_top rnx15 rnx14 rnx13 rnx12 rnx11 rnx10 rnx9 rnx8
  let s_string_xhigh = s_string_xhigh + onoise_total_r.xdut.{$device}^2/band
end
let s_core_xhigh = 0
foreach device rnr2a rnr2b rnr1
  let s_core_xhigh = s_core_xhigh + onoise_total_r.xdut.{$device}^2/band
end
let s_switch = onoise_total_r.xdut.rswitch^2/band
let s_rest = s_total - s_amp - s_mirror - s_follower - s_ota - s_string_xhigh - s_core_xhigh - s_switch

* Figures in pA/rtHz
let in300_pa = sqrt(s_total)*1e12
let in_amp_pa = sqrt(s_amp)*1e12
let in_mirror_pa = sqrt(s_mirror)*1e12
let in_follower_pa = sqrt(s_follower)*1e12
let in_ota_pa = sqrt(s_ota)*1e12
let in_string_xhigh_pa = sqrt(s_string_xhigh)*1e12
let in_core_xhigh_pa = sqrt(s_core_xhigh)*1e12
let in_switch_pa = sqrt(s_switch)*1e12
let in_rest_pa = sqrt(s_rest)*1e12
if const.alive > 0
  print in300_pa in_amp_pa in_mirror_pa in_follower_pa in_ota_pa in_string_xhigh_pa
  let switch_ron_ohm = const.ron_ohm
  print in_core_xhigh_pa in_switch_pa in_rest_pa switch_ron_ohm
end
.endc
.end
