hurvane start-up injector current and trip margin
* ------------------------------------------------------------------------------
* startup.sp: injector current and trip margin at the corner
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Woken circuit, code 0111, for the operating gate line
vdd    vdd    0      {vdd}
vlogic logic  0      {vdd}
ren    logic  en     1k
rtrim0 logic  trim0  1k
rtrim1 logic  trim1  1k
rtrim2 logic  trim2  1k
rtrim3 0      trim3  1k
xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include load.inc
.include nodeset.inc
.include vi_nodeset.inc

* Injector: an armed start-up with vg held half a volt below the supply,
* where the sense copy is still off
vhold  hold_vg  0 {vdd-0.5}
vzero  zero     0 0
vpon   pon      0 {vdd}
xinj   vdd 0 hold_vg inj_drive inj_trip zero zero pon zero startup
cdrive inj_drive 0 1p

* Trip margin: a start-up held in reset, so its sense leg is on, with its
* sense copy on the woken gate line
xtrip  vdd 0 xdut.vg trip_drive trip_trip zero zero zero pon startup

.nodeset v(xinj.arm)={vdd} v(xinj.tripped)=0
.options itl1=1000
.csparam r2a = 95.5e3

.control
op
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
if i_core > 1e-6
  let inject_ua = -i(vhold)*1e6
  let trip_vgs = v(xtrip.sense)
  let trip_vth = @m.xtrip.xmns.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let trip_margin_v = trip_vgs - trip_vth
  let arm_ok = v(xinj.arm)
  print inject_ua trip_margin_v trip_vgs trip_vth arm_ok
else
  echo "core dead: no start-up figures"
end
.endc
.end
