rewake: Io after a 1 us EN-low pulse, code 0111
* ------------------------------------------------------------------------------
* rewake.sp: second wake after a short power-down
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Supply, enable, trim
vsup  vdd   0 {vdd}
ven   en_s  0 pwl 0 {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd}
ren   en_s  en 1k
vhigh high  0 {vdd}
vlow  low   0 0
rt0   high  trim0 1k
rt1   high  trim1 1k
rt2   high  trim2 1k
rt3   low   trim3 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include load.inc

* The run starts from the woken operating point, so the EN-low pulse at 2 us
* meets every node at its settled value
.include nodeset.inc
.include vi_nodeset.inc

.options method=gear itl1=1000

.csparam vdd_cs = {vdd}

.save v(en) i(vio) v(xdut.trip) v(xdut.xsu.inject)

.control
set wr_singlescale
set wr_vecnames

* Woken state, power-down pulse and second wake
tran 5n 22u
let half = vdd_cs / 2
meas tran io_before avg i(vio)           from=1u to=2u
meas tran io_after  avg i(vio)           from=20u to=22u
meas tran trip_low  min v(xdut.trip)     from=2u to=3u
meas tran io_off_peak max i(vio)         from=2u to=3u

* Injections after the second rise
let gate = v(xdut.xsu.inject)
let time_axis = time
let points = length(gate)
let pulses = 0
let above = 0
let index = 0
while index < points
  if time_axis[index] > 3u
    if gate[index] > half
      if above = 0
        let pulses = pulses + 1
      end
      let above = 1
    else
      let above = 0
    end
  end
  let index = index + 1
end
echo "inject_pulses = $&pulses"

let io_before_ua = io_before * 1e6
let io_after_ua = io_after * 1e6
echo "io_before_ua = $&io_before_ua"
echo "io_after_ua = $&io_after_ua"
echo "trip_low_v = $&trip_low"

* Io after EN falls, against the larger of Io before the fall and after the wake
let io_reference = io_before
if io_after > io_before
  let io_reference = io_after
end
let io_disable_pct = (io_off_peak / io_reference - 1) * 100
echo "io_disable_pct = $&io_disable_pct"

* The waveform goes out now and is renamed only if every check passes
wrdata rewake_tran.dat v(en) i(vio)
let ok = 1
if trip_low > half
  echo "rewake check failed: the start-up latch did not re-arm while EN was low"
  let ok = 0
end
if abs(io_after - io_before) > 0.01 * abs(io_before)
  echo "rewake check failed: Io after the second wake differs from Io before the pulse by more than 1%"
  let ok = 0
end
if ok > 0
  shell mv rewake_tran.dat rewake.dat
end
.endc
.end
