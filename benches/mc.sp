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
.nodeset v(xdut.xsu.trip)={vdd} v(xdut.xsu.arm)=0 v(xdut.gf)=2.04 v(xdut.top)=1.2
.nodeset v(xdut.xvi.gm)={vdd-1.10} v(xdut.xvi.gc)={vdd-1.50} v(xdut.xvi.nb)=0.92
.nodeset v(xdut.t0)=0.01  v(xdut.t1)=0.01  v(xdut.t2)=0.01  v(xdut.t3)=0.01
.nodeset v(xdut.t4)=0.01  v(xdut.t5)=0.01  v(xdut.t6)=0.01  v(xdut.t7)=0.01
.nodeset v(xdut.t8)=0.01  v(xdut.t9)=0.01  v(xdut.t10)=0.01 v(xdut.t11)=0.01
.nodeset v(xdut.t12)=0.01 v(xdut.t13)=0.01 v(xdut.t14)=0.01 v(xdut.t15)=0.01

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
