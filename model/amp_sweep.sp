hurvane model amplifier: first-stage current and bias over a forced gate line
* ------------------------------------------------------------------------------
* amp_sweep.sp: amplifier current and bias mirror against the gate line
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Woken circuit, EN high, trim bits as parameters
.param bit0=1 bit1=1 bit2=1 bit3=0
vdd    vdd    0      {vdd}
ven    en_drv 0      {vdd}
ren    en_drv en     1k
vtrim0 drive0 0      {bit0*vdd}
vtrim1 drive1 0      {bit1*vdd}
vtrim2 drive2 0      {bit2*vdd}
vtrim3 drive3 0      {bit3*vdd}
rtrim0 drive0 trim0  1k
rtrim1 drive1 trim1  1k
rtrim2 drive2 trim2  1k
rtrim3 drive3 trim3  1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include ../benches/load.inc
.include ../benches/nodeset.inc
.include ../benches/vi_nodeset.inc

* Gate line and D1 forced once the woken operating point is known
rvg_force  xdut.vg     vg_force  1e12
vvg_force  vg_force    0         0
rd1_force  xdut.d1     d1_force  1e12
vd1_force  d1_force    0         0

.options itl1=1000 reltol=1e-5
.csparam r2a  = 95.5e3
.csparam rs25 = {xhigh_rs25}
.csparam rs_corner = {xhigh_rs_t}
.csparam vdd_corner = {vdd}

.control

* Woken operating point
op
let d1_woken = v(xdut.d1)
let vg_woken = v(xdut.vg)
let low = vg_woken - 0.6
let high = vg_woken + 0.5

* Current pushed into D1, VBP and the bias mirror's current
alter vd1_force dc = d1_woken
alter rd1_force 1m
alter rvg_force 1m
save all @m.xdut.xloop.xamp.xamp.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[id]
dc vvg_force $&low $&high 0.01
let vg_v = v(xdut.vg)
let core_a = (v(xdut.vbg) - v(xdut.va))/r2a
let amp_a = i(vd1_force)
let vbp_v = v(xdut.xloop.xamp.xamp.vbp)
let bias_a = @m.xdut.xloop.xamp.xamp.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[id]
set wr_singlescale
set wr_vecnames
wrdata amp.dat vg_v core_a amp_a vbp_v bias_a
echo "model amplifier sweep done"
.endc
.end
