hurvane Vbg drift over temperature, box method
* ------------------------------------------------------------------------------
* drift.sp: Vbg box drift from -40 to 125 C
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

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

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include load.inc
.include nodeset.inc
.include vi_nodeset.inc

.options itl1=1000 reltol=1e-5
.csparam rs25 = {xhigh_rs25}
.csparam r2a  = 95.5e3

.control
let vbg_t = vector(12)
let alive = 1
let k = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125

  * xhigh TC restored at each temperature
  let dt = $t - 25
  let rs = rs25*(1 + (-1.47e-3 - 5e-7*rs25)*dt + 2.7e-6*dt*dt)
  alterparam xhigh_rs_t = $&rs
  reset
  option temp=$t
  op

  let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
  if i_core < 1e-6
    let alive = 0
  end
  let vbg_t[k] = v(xdut.vbg)
  echo "temp_c = $t"
  echo "vbg_v = $&v(xdut.vbg)"
  echo "core_ua = $&i_core"
  let k = k + 1
end

* Printed only with the core alive at every temperature
if alive = 1
  let vbg_mean = mean(vbg_t)
  let ppm_per_c = (maximum(vbg_t) - minimum(vbg_t))/vbg_mean/165*1e6
  print ppm_per_c
else
  echo "core dead at one temperature or more: no drift figure"
end
.endc
.end
