hurvane model blocks: gate line, injector, supply, temperature and code sweeps
* ------------------------------------------------------------------------------
* blocks.sp: block figures at one corner for the model's fit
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

* AC probes on the gate line and on the second-stage load's filtered gate
ivg    0 xdut.vg dc 0 ac 1
ivbl   0 xdut.xloop.xamp.xamp.vbl dc 0 ac 0

* Armed start-up whose injector pulls on a swept gate line
.param hold_v = {vdd-0.5}
vhold  hold_vg 0 {hold_v}
vpon   pon     0 {vdd}
xinj   vdd 0 hold_vg inj_drive inj_trip 0 0 pon 0 startup
cinj   inj_drive 0 1p
.nodeset v(xinj.arm)={vdd} v(xinj.tripped)=0

.options itl1=1000 reltol=1e-5
.csparam r2a  = 95.5e3
.csparam rs25 = {xhigh_rs25}
.csparam rs_corner = {xhigh_rs_t}
.csparam vdd_corner = {vdd}

.control

* Woken operating point and the gate line's capacitance
op
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
if i_core < 1u
  echo "model blocks: dead core at the corner"
  quit 1
end
let io = i(vio)
echo "temp_c vdd_v vg_v vbg_v top_v drive_v io_a core_a" > op.dat
echo "$&temp_corner $&vdd_corner $&v(xdut.vg) $&v(xdut.vbg) $&v(xdut.top) $&v(xdut.drive) $&io $&i_core" >> op.dat
let vg_woken = v(xdut.vg)

* Gate line: capacitance well above the core loop's crossover
ac lin 3 5meg 20meg
let cap_vg = imag(1/v(xdut.vg))/(2*pi*frequency)
echo "node freq_hz cap_f res_ohm" > cap.dat
let k = 0
while k < 3
  let f = real(frequency[k])
  let c = cap_vg[k]
  echo "vg $&f $&c 0" >> cap.dat
  let k = k + 1
end

* Load filter: admittance to VBL, whose RC is the filter's time constant
alter ivg acmag=0
alter ivbl acmag=1
ac lin 3 2k 20k
let y_vbl = 1/v(xdut.xloop.xamp.xamp.vbl)
let cap_vbl = imag(y_vbl)/(2*pi*frequency)
let res_vbl = 1/real(y_vbl)
let k = 0
while k < 3
  let f = real(frequency[k])
  let c = cap_vbl[k]
  let r = res_vbl[k]
  echo "vbl $&f $&c $&r" >> cap.dat
  let k = k + 1
end

* Injector current from VDD down. The sense copy stays off down to 0.6 V
* below VDD, so the latch stays armed.
echo "vg_v inject_a" > inject.dat
foreach drop 0.2 0.4 0.6
  let level = vdd_corner - $drop
  alterparam hold_v = $&level
  reset
  op
  let current = -i(vhold)
  echo "$&v(hold_vg) $&current" >> inject.dat
end
alterparam hold_v = $&vdd_corner

* Vbg, TOP and Io over temperature, xhigh TC restored at each one
echo "temp_c vbg_v top_v io_a" > temp.dat
foreach t -40 -7 27 60 93 125
  let dt = $t - 25
  let rs = rs25*(1 + (-1.47e-3 - 5e-7*rs25)*dt + 2.7e-6*dt*dt)
  alterparam xhigh_rs_t = $&rs
  reset
  option temp=$t
  op
  let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
  if i_core < 1u
    echo "model blocks: dead core at $t C"
    quit 1
  end
  let io = i(vio)
  echo "$t $&v(xdut.vbg) $&v(xdut.top) $&io" >> temp.dat
end
alterparam xhigh_rs_t = $&rs_corner
option temp=$&temp_corner

* Io at each code, at 27 C and 3.3 V as the trim is set. A dead core at any
* code fails the run, so the fit never takes a false point.
echo "code io_a" > code.dat
let dt = 27 - 25
let rs = rs25*(1 + (-1.47e-3 - 5e-7*rs25)*dt + 2.7e-6*dt*dt)
alterparam xhigh_rs_t = $&rs
alterparam vdd = 3.3
option temp=27
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alterparam bit0 = $b0
        alterparam bit1 = $b1
        alterparam bit2 = $b2
        alterparam bit3 = $b3
        reset
        option temp=27
        op
        let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
        let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
        if i_core < 1u
          echo "model blocks: dead core at code $&code"
          quit 1
        end
        let io = i(vio)
        echo "$&code $&io" >> code.dat
      end
    end
  end
end
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 0
alterparam xhigh_rs_t = $&rs_corner
alterparam vdd = $&vdd_corner
option temp=$&temp_corner

* Io over supply
echo "vdd_v io_a" > line.dat
foreach supply 2.7 3.3 3.6
  alterparam vdd = $supply
  reset
  op
  let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
  if i_core < 1u
    echo "model blocks: dead core at $supply V"
    quit 1
  end
  let io = i(vio)
  echo "$supply $&io" >> line.dat
end
echo "model blocks done"
.endc
.end
