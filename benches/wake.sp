wake: Io from EN rising, code 0111
* ------------------------------------------------------------------------------
* wake.sp: wake transient from enable, start-up diagnostics
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Supply, enable, trim
.param en_dc = 0
vsup  vdd   0 {vdd}
ven   en_s  0 pwl 0 {en_dc} 1u {en_dc} 1.01u {vdd}
ren   en_s  en 1k
vhigh high  0 {vdd}
vlow  low   0 0
rt0   high  trim0 1k
rt1   high  trim1 1k
rt2   high  trim2 1k
rt3   low   trim3 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include load.inc

* Woken-circuit nodesets, for the operating point that the final Io is held to
.include nodeset.inc
.include vi_nodeset.inc

* Gear integration, because trapezoidal steps ring on i(vio) by 4% peak to peak
.options method=gear itl1=1000

.csparam r2a = 95.5e3
.csparam vdd_cs = {vdd}

.save v(en) i(vio) v(xdut.vbg) v(xdut.va) v(xdut.vb) v(xdut.vg) v(xdut.d1) v(xdut.d2)
+ v(xdut.ib_amp) v(xdut.ib_ota) v(xdut.top) v(xdut.gf) v(xdut.xsu.arm) v(xdut.trip)
+ v(xdut.xsu.inject) v(xdut.xsu.sense) v(xdut.drive) @m.xdut.xsu.xmni.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set wr_singlescale
set wr_vecnames

* Wake transient
tran 5n 40u
let i_core = (v(xdut.vbg) - v(xdut.va)) / r2a
let i_inject = @m.xdut.xsu.xmni.msky130_fd_pr__nfet_g5v0d10v5[id]
let half = vdd_cs / 2
meas tran io_tran   avg i(vio)              from=38u to=40u
meas tran trip_end  avg v(xdut.trip)    from=38u to=40u
meas tran gate_end  avg v(xdut.xsu.inject)  from=38u to=40u
meas tran core_end  avg i_core              from=38u to=40u
meas tran vg_end    avg v(xdut.vg)          from=38u to=40u

* Injector gate pulses after EN
let t_en = -1
meas tran t_en when v(en)=half rise=1
let gate = v(xdut.xsu.inject)
let time_axis = time
let points = length(gate)
let pulses = 0
let t_start = -1
let t_end = -1
let above = 0
let index = 0
while index < points
  if time_axis[index] > t_en
    if gate[index] > half
      if above = 0
        let pulses = pulses + 1
        if pulses = 1
          let t_start = time_axis[index]
        end
      end
      let above = 1
    else
      if above = 1
        if pulses = 1
          let t_end = time_axis[index]
        end
      end
      let above = 0
    end
  end
  let index = index + 1
end
echo "inject_pulses = $&pulses"

* Lowest first-stage output after EN
meas tran d1_min min v(xdut.d1) from=$&t_en to=40u
meas tran d2_min min v(xdut.d2) from=$&t_en to=40u
let d_min = d1_min
if d2_min < d_min
  let d_min = d2_min
end
echo "d1_min_v = $&d_min"

* Io overshoot against the final Io
meas tran io_peak max i(vio) from=$&t_en to=40u
let io_peak_pct = (io_peak/io_tran - 1)*100
echo "io_peak_pct = $&io_peak_pct"

* Start-up at the trip
let t_trip = -1
meas tran t_trip when v(xdut.trip)=half rise=1
if t_trip > 0
  meas tran trip_vg   find v(xdut.vg) at=$&t_trip
  meas tran trip_d1   find v(xdut.d1) at=$&t_trip
  meas tran trip_gf   find v(xdut.gf) at=$&t_trip
  meas tran trip_core find i_core     at=$&t_trip
  let trip_t_us = (t_trip - t_en) * 1e6
  let trip_core_ua = trip_core * 1e6
  echo "trip_t_us = $&trip_t_us"
  echo "trip_vg_v = $&trip_vg"
  echo "trip_d1_v = $&trip_d1"
  echo "trip_ota_out_v = $&trip_gf"
  echo "trip_core_ua = $&trip_core_ua"
  let trip_core_ratio = trip_core / core_end
  let trip_vg_err_v = trip_vg - vg_end
  echo "trip_core_ratio = $&trip_core_ratio"
  echo "trip_vg_err_v = $&trip_vg_err_v"
end

* Io onset: first time above half its final value
let t_half = -1
let io_half = io_tran / 2
meas tran t_half when i(vio)=$&io_half rise=1 td=$&t_en
if t_half > 0
  let io_half_us = (t_half - t_en) * 1e6
  echo "io_half_us = $&io_half_us"
end

* First injection: duration, charge, delay to the trip. A trip before the
* injector gate falls counts as no delay, since the trip is what ends it.
if t_end > t_start
  if t_start > 0
    meas tran i_inj_peak max   i_inject from=$&t_start to=$&t_end
    meas tran q_inject   integ i_inject from=$&t_start to=$&t_end
    let inject_us = (t_end - t_start) * 1e6
    let i_inj_peak_ua = i_inj_peak * 1e6
    let q_inject_pc = q_inject * 1e12
    echo "inject_us = $&inject_us"
    echo "inject_peak_ua = $&i_inj_peak_ua"
    echo "inject_charge_pc = $&q_inject_pc"
    if t_trip > 0
      let trip_delay_us = (t_trip - t_end) * 1e6
      if trip_delay_us < 0
        let trip_delay_us = 0
      end
      echo "trip_delay_us = $&trip_delay_us"
    end
  end
end
let core_end_ua = core_end * 1e6
echo "core_final_ua = $&core_end_ua"

* The waveform goes out now and is renamed only if every check passes
wrdata wake_tran.dat v(en) i(vio)

* Operating point at the same code, from the woken-circuit nodesets
alterparam en_dc = $&vdd_cs
set io_tran_v = $&io_tran
set trip_end_v = $&trip_end
set gate_end_v = $&gate_end
set half_v = $&half
reset

* Source stepping, not gmin stepping, where Newton from the nodesets fails:
* at ss, 3.6 V, -40 C gmin stepping ends on a false state of the string with
* TOP at 6.1 V and no output current
option gminsteps=0
op
let io_tran_s = $io_tran_v
let trip_end_s = $trip_end_v
let gate_end_s = $gate_end_v
let half = $half_v
let io_op = i(vio)
let core_op = (v(xdut.vbg) - v(xdut.va)) / r2a
let io_op_ua = io_op * 1e6
echo "io_op_ua = $&io_op_ua"

* Checks
let ok = 1
if trip_end_s < half
  echo "wake check failed: the start-up latch has not tripped"
  let ok = 0
end
if gate_end_s > 0.3
  echo "wake check failed: the injector gate is still high"
  let ok = 0
end
if core_op < 1e-6
  echo "wake check failed: the operating point has a dead core"
  let ok = 0
end
let io_diff = abs(io_tran_s - io_op) / (abs(io_op) + 1e-12)
if io_diff > 0.01
  echo "wake check failed: final Io differs from the operating point by more than 1%"
  let ok = 0
end
if ok > 0
  let io_ua = io_tran_s * 1e6
  echo "io_ua = $&io_ua"
  shell mv wake_tran.dat wake.dat
end
.endc
.end
