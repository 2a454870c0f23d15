hurvane supply rejection of Io
* ------------------------------------------------------------------------------
* psrr.sp: Io per volt of supply ripple
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* AC on the supply alone; enable and trim from a separate DC source
vdd    vdd    0      dc {vdd} ac 1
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
.options itl1=1000
.csparam r2a = 95.5e3
.csparam vdd_cs = {vdd}

.control
set wr_singlescale
set wr_vecnames
op
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
let io_op = i(vio)
let top_op = v(xdut.top)
let io_op_ua = io_op * 1e6
echo "io_op_ua = $&io_op_ua"

* A live core with a dead output side (TOP above the supply, Io near zero) is
* a false state of the string's xhigh model, and gives no figure either
let alive = 1
if i_core < 1e-6
  let alive = 0
end
if io_op < 1e-6
  let alive = 0
end
if top_op > vdd_cs
  let alive = 0
end
if alive > 0
  ac dec 20 10 10meg
  let io_db = db(i(vio)/16e-6)
  meas ac psrr_100hz_db find io_db at=100
  meas ac psrr_10khz_db find io_db at=10e3
  meas ac psrr_1mhz_db find io_db at=1e6
  meas ac psrr_peak_db max io_db
  let io_ua_per_v = abs(i(vio))*1e6
  wrdata psrr.dat io_ua_per_v io_db
else
  echo "dead operating point: no supply rejection figure"
end
.endc
.end
