hurvane Vbg mismatch sample
* ------------------------------------------------------------------------------
* mc.sp: Vbg of one mismatch sample at the corner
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
.csparam r2a = 95.5e3

.control
op
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
let offset_mv = (v(xdut.vb) - v(xdut.va))*1e3
print i_core offset_mv

* Printed only with the core alive
if i_core > 1e-6
  let vbg_v = v(xdut.vbg)
  print vbg_v
else
  echo "core dead: no Vbg figure"
end
.endc
.end
