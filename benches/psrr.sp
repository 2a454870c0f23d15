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

.control
set wr_singlescale
set wr_vecnames
op
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
if i_core > 1e-6
  ac dec 20 10 10meg
  let io_db = db(i(vio)/16e-6)
  meas ac psrr_100hz_db find io_db at=100
  meas ac psrr_10khz_db find io_db at=10e3
  meas ac psrr_1mhz_db find io_db at=1e6
  meas ac psrr_peak_db max io_db
  let io_ua_per_v = abs(i(vio))*1e6
  wrdata psrr.dat io_ua_per_v io_db
else
  echo "core dead: no supply rejection figure"
end
.endc
.end
