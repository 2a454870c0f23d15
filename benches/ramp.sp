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

* Gear integration, as in the wake bench
.options method=gear

.save v(vdd) i(vio) v(xdut.trip) v(xdut.xsu.inject)

.control

* 100 us ramp
tran 20n 150u
let half = vdd_cs / 2
let io = 0
let trip = 0
let gate = vdd_cs
meas tran io     avg i(vio)             from=140u to=150u
meas tran trip   avg v(xdut.trip)   from=140u to=150u
meas tran gate   avg v(xdut.xsu.inject) from=140u to=150u
let t_trip = -1
meas tran t_trip when v(xdut.trip)=1 rise=1
if t_trip > 0
  meas tran vdd_trip find v(vdd) at=$&t_trip
  echo "ramp100_trip_vdd_v = $&vdd_trip"
end
if trip < half
  echo "ramp 100 us check failed: the start-up latch has not tripped"
else
  if gate > 0.3
    echo "ramp 100 us check failed: the injector gate is still high"
  else
    let io_ua = io * 1e6
    echo "io_ua = $&io_ua"
  end
end

* 1 ms ramp, 10 ms off, 1 ms ramp again
alterparam t_rise1 = 1m
alterparam t_hold1 = 1.1m
alterparam t_fall = 1.11m
alterparam t_off = 11.11m
alterparam t_rise2 = 12.11m
alterparam t_hold2 = 12.21m
reset
tran 100n 12.21m 0 1u
let half = vdd_cs / 2
let io1 = 0
let trip1 = 0
let gate1 = vdd_cs
let io2 = 0
let trip2 = 0
let gate2 = vdd_cs
meas tran io1    avg i(vio)             from=1.09m to=1.1m
meas tran trip1  avg v(xdut.trip)   from=1.09m to=1.1m
meas tran gate1  avg v(xdut.xsu.inject) from=1.09m to=1.1m
meas tran io2    avg i(vio)             from=12.2m to=12.21m
meas tran trip2  avg v(xdut.trip)   from=12.2m to=12.21m
meas tran gate2  avg v(xdut.xsu.inject) from=12.2m to=12.21m
meas tran trip_off find v(xdut.trip) at=11.11m
echo "cycle_trip_node_before_rise_v = $&trip_off"
let t_trip1 = -1
let t_trip2 = -1
meas tran t_trip1 when v(xdut.trip)=1 rise=1
meas tran t_trip2 when v(xdut.trip)=1 rise=1 td=11.11m
if t_trip1 > 0
  meas tran vdd_trip1 find v(vdd) at=$&t_trip1
  echo "ramp1m_trip_vdd_v = $&vdd_trip1"
end
if t_trip2 > 0
  meas tran vdd_trip2 find v(vdd) at=$&t_trip2
  echo "cycle_trip_vdd_v = $&vdd_trip2"
end
if trip1 < half
  echo "ramp 1 ms check failed: the start-up latch has not tripped"
else
  if gate1 > 0.3
    echo "ramp 1 ms check failed: the injector gate is still high"
  else
    let io_ua = io1 * 1e6
    echo "io_ua = $&io_ua"
  end
end
if trip2 < half
  echo "ramp after power cycle check failed: the start-up latch has not tripped"
else
  if gate2 > 0.3
    echo "ramp after power cycle check failed: the injector gate is still high"
  else
    let io_ua = io2 * 1e6
    echo "io_ua = $&io_ua"
  end
end

* 100 ms ramp. The step is capped at 2 us so the run stays near 50,000
* points; the edges where the circuit wakes are refined by the integrator.
alterparam t_rise1 = 100m
alterparam t_hold1 = 100.2m
alterparam t_fall = 100.21m
alterparam t_off = 110m
alterparam t_rise2 = 111m
alterparam t_hold2 = 112m
reset
tran 1u 100.2m 0 2u
let half = vdd_cs / 2
let io3 = 0
let trip3 = 0
let gate3 = vdd_cs
meas tran io3    avg i(vio)             from=100.1m to=100.2m
meas tran trip3  avg v(xdut.trip)   from=100.1m to=100.2m
meas tran gate3  avg v(xdut.xsu.inject) from=100.1m to=100.2m
let t_trip3 = -1
meas tran t_trip3 when v(xdut.trip)=1 rise=1
if t_trip3 > 0
  meas tran vdd_trip3 find v(vdd) at=$&t_trip3
  echo "ramp100m_trip_vdd_v = $&vdd_trip3"
end
if trip3 < half
  echo "ramp 100 ms check failed: the start-up latch has not tripped"
else
  if gate3 > 0.3
    echo "ramp 100 ms check failed: the injector gate is still high"
  else
    let io_ua = io3 * 1e6
    echo "io_ua = $&io_ua"
  end
end
.endc
.end
