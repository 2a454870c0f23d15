hurvane model load: second-stage load current over a forced VBL
* ------------------------------------------------------------------------------
* load_sweep.sp: second-stage load current against its filtered gate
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

* DRIVE, D1 and VBL forced once the woken operating point is known
rdrv_force  xdut.drive                drive_force  1e12
vdrv_force  drive_force               0            0
rd1_force   xdut.d1                   d1_force     1e12
vd1_force   d1_force                  0            0
rvbl_force  xdut.xloop.xamp.xamp.vbl  vbl_force    1e12
vvbl_force  vbl_force                 0            2

.options itl1=1000 reltol=1e-5
.csparam r2a  = 95.5e3
.csparam rs25 = {xhigh_rs25}
.csparam rs_corner = {xhigh_rs_t}
.csparam vdd_corner = {vdd}

.control

* Woken operating point
op
let drive_woken = v(xdut.drive)

* Load current into DRIVE held at its woken level, with the pull-down off
alter vdrv_force dc = drive_woken
alter rdrv_force 1m
alter rd1_force 1m
alter rvbl_force 1m
dc vvbl_force 1.0 $&vdd_corner 0.01
let vbl_v = v(xdut.xloop.xamp.xamp.vbl)
let load_a = i(vdrv_force)
set wr_singlescale
set wr_vecnames
wrdata load.dat vbl_v load_a
echo "model load sweep done"
.endc
.end
