ramp: Io after slow supply ramps, EN tied to VDD
* ------------------------------------------------------------------------------
* ramp.sp: supply ramps and a power cycle, EN tied high
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Supply profile: rise, hold, fall, off, second rise, hold
.param t_rise1 = 100u  t_hold1 = 150u  t_fall = 160u
.param t_off = 10.16m  t_rise2 = 11.16m  t_hold2 = 11.26m
vsup vdd 0 pwl 0 0 {t_rise1} {vdd} {t_hold1} {vdd} {t_fall} 0 {t_off} 0 {t_rise2} {vdd} {t_hold2} {vdd}

* Enable and trim tied to the supply or ground
ren  vdd  en    1k
rt0  vdd  trim0 1k
rt1  vdd  trim1 1k
rt2  vdd  trim2 1k
rt3  0    trim3 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include load.inc

* The supply starts at 0 V, so every node starts there. The string taps hang
* from xhigh pieces, whose model has a false solution tens of volts away, so
* the first operating point is steered to VSS.
.nodeset v(xdut.t0)=0  v(xdut.t1)=0  v(xdut.t2)=0  v(xdut.t3)=0
+        v(xdut.t4)=0  v(xdut.t5)=0  v(xdut.t6)=0  v(xdut.t7)=0
+        v(xdut.t8)=0  v(xdut.t9)=0  v(xdut.t10)=0 v(xdut.t11)=0
+        v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0
+        v(xdut.top)=0

.csparam vdd_cs = {vdd}

* Core branch current through R2a; the ratios taken from it do not depend on R2a
.csparam r2a = 95.5e3

* Gear integration, as in the wake bench
.options method=gear

.save v(vdd) i(vio) v(xdut.trip) v(xdut.xsu.inject) v(xdut.vbg) v(xdut.va)

.control

* Ramp cases: 100 us, 1 ms with a 10 ms power cycle and a second 1 ms rise,
* 100 ms. The 100 ms run caps its step at 2 us, about 50,000 points; the
* edges where the circuit wakes are refined by the integrator.
foreach case 100u 1m 100m
  if $case eq 100u
    set r1 = 100e-6
    set h1 = 150e-6
    set fa = 160e-6
    set of = 10.16e-3
    set r2 = 11.16e-3
    set h2 = 11.26e-3
    set step_max = 20e-9
    set windows = 1
  end
  if $case eq 1m
    set r1 = 1e-3
    set h1 = 1.1e-3
    set fa = 1.11e-3
    set of = 11.11e-3
    set r2 = 12.11e-3
    set h2 = 12.21e-3
    set step_max = 1e-6
    set windows = 2
  end
  if $case eq 100m
    set r1 = 100e-3
    set h1 = 100.2e-3
    set fa = 100.21e-3
    set of = 110e-3
    set r2 = 111e-3
    set h2 = 112e-3
    set step_max = 2e-6
    set windows = 1
  end
  alterparam t_rise1 = $r1
  alterparam t_hold1 = $h1
  alterparam t_fall = $fa
  alterparam t_off = $of
  alterparam t_rise2 = $r2
  alterparam t_hold2 = $h2
  reset
  if $windows = 1
    tran $step_max $h1 0 $step_max
  else
    tran $step_max $h2 0 $step_max
  end
  let half = vdd_cs / 2
  let i_core = (v(xdut.vbg) - v(xdut.va)) / r2a

  * Windows: the first rise up to its hold, and the rise after the power cycle
  let window = 0
  while window < $windows
    if window = 0
      let w_start = 0
      let w_end = $h1
      let rise_end = $r1
    else
      let w_start = $of
      let w_end = $h2
      let rise_end = $r2
    end
    let f_start = w_end - 0.1 * (w_end - rise_end)
    meas tran io_final   avg i(vio)              from=$&f_start to=$&w_end
    meas tran trip_final avg v(xdut.trip)        from=$&f_start to=$&w_end
    meas tran gate_final avg v(xdut.xsu.inject)  from=$&f_start to=$&w_end
    meas tran core_final avg i_core              from=$&f_start to=$&w_end

    * Rises of TRIP, with hysteresis at 30 and 70% of the supply while the
    * supply is above 1 V, the time TRIP spends between those levels, and
    * Io's peak after the first rise
    let supply = v(vdd)
    let trip_wave = v(xdut.trip)
    let io_wave = i(vio)
    let time_axis = time
    let points = length(time_axis)
    let rises = 0
    let high = 0
    let mid_time = 0
    let trip_core = 0
    let trip_supply = 0
    let io_peak = 0
    let index = 1
    while index < points
      let t_now = time_axis[index]
      if t_now > w_start
        if t_now <= w_end
          let s = supply[index]
          let v_trip = trip_wave[index]
          if s > 1
            if high = 0
              if v_trip > 0.7 * s
                let rises = rises + 1
                let high = 1
                if rises = 1
                  let trip_core = i_core[index]
                  let trip_supply = s
                end
              end
            else
              if v_trip < 0.3 * s
                let high = 0
              end
            end
            if v_trip > 0.3 * s
              if v_trip < 0.7 * s
                let mid_time = mid_time + t_now - time_axis[index - 1]
              end
            end
          end
          if rises > 0
            if io_wave[index] > io_peak
              let io_peak = io_wave[index]
            end
          end
        end
      end
      let index = index + 1
    end
    let mid_us = mid_time * 1e6
    echo "trip_rises = $&rises"
    echo "trip_mid_us = $&mid_us"
    if rises > 0
      let ratio = trip_core / core_final
      let overshoot_pct = (io_peak / io_final - 1) * 100
      echo "ramp_trip_vdd_v = $&trip_supply"
      echo "ramp_trip_core_ratio = $&ratio"
      echo "ramp_io_overshoot_pct = $&overshoot_pct"
    end

    * Io is judged only with the latch tripped and the injector off
    if trip_final < half
      echo "ramp check failed: the start-up latch has not tripped ($case ramp, window $&window)"
    else
      if gate_final > 0.3
        echo "ramp check failed: the injector gate is still high ($case ramp, window $&window)"
      else
        let io_ua = io_final * 1e6
        echo "io_ua = $&io_ua"
      end
    end
    let window = window + 1
  end
end
.endc
.end
