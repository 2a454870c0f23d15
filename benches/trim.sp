hurvane trim search and trimmed Io over temperature and supply
* ------------------------------------------------------------------------------
* trim.sp: trim code search, then trimmed Io error
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Supply, enable, trim bits
* en_start = 1 holds EN high for an operating point; 0 gives a wake at 1 us.
.param bit0=1 bit1=1 bit2=1 bit3=0
.param en_start = 1
vdd    vdd    0  {vdd}
ven    en_drv 0  pwl(0 {en_start*vdd} 1u {en_start*vdd} 1.01u {vdd})
ren    en_drv en 1k
vtrim0 drive0 0  {bit0*vdd}
vtrim1 drive1 0  {bit1*vdd}
vtrim2 drive2 0  {bit2*vdd}
vtrim3 drive3 0  {bit3*vdd}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include load.inc
.include nodeset.inc
.include vi_nodeset.inc

* Newton needs the iterations to reach the woken state. The nominal step
* leaves 0.03% to its limit, and at the default tolerance the steps scatter
* by about that much, so the points are solved to the tolerance of mc.
.options itl1=1000 reltol=1e-5

* R2a is 35 units of 2.729 kOhm in the core
.csparam r2a  = 95.5e3
.csparam rs25 = {xhigh_rs25}

.control
* A point counts only with the core alive and every tap between VSS and TOP,
* which rules out a false DC solution.
setplot const
let io_code  = vector(16)*0
let io_sweep = vector(9)*0
let search_ok = 1
let sweep_ok  = 1

* Search at 27 C, 3.3 V
let dt = 27 - 25
let rs = rs25*(1 + (-1.47e-3 - 5e-7*rs25)*dt + 2.7e-6*dt*dt)
alterparam xhigh_rs_t = $&rs
alterparam vdd = 3.3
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
        let k = 8*$b3 + 4*$b2 + 2*$b1 + $b0
        let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
        if i_core < 1u
          let const.search_ok = 0
        end
        foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          if abs(v(xdut.t$n)) > v(xdut.top)
            let const.search_ok = 0
          end
        end
        let const.io_code[k] = i(vio)
      end
    end
  end
end
setplot const

* Nearest code, step table, fractional code
let err = abs(io_code - 16u)
let best = 0
let k = 1
while k < 16
  if err[k] < err[best]
    let best = k
  end
  let k = k + 1
end
let steps = (io_code[1,15]/io_code[0,14] - 1)*100
let step_max_pct = vecmax(abs(steps))
let err27_pct = err[best]/16u*100
if best < 15
  let ratio = io_code[best+1]/io_code[best]
else
  let ratio = io_code[15]/io_code[14]
end
let code_needed = best + ln(16u/io_code[best])/ln(ratio)

* Trimmed code over temperature and supply
let bit0 = best - 2*floor(best/2)
let bit1 = floor(best/2) - 2*floor(best/4)
let bit2 = floor(best/4) - 2*floor(best/8)
let bit3 = floor(best/8)
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
echo "Points 0 to 8: -40, 27, 125 C, each at 2.7, 3.3, 3.6 V"
let point = 0
foreach t -40 27 125
  let dt = $t - 25
  let rs = rs25*(1 + (-1.47e-3 - 5e-7*rs25)*dt + 2.7e-6*dt*dt)
  alterparam xhigh_rs_t = $&rs
  foreach supply 2.7 3.3 3.6
    alterparam vdd = $supply

    * Operating point; a point that misses the woken state is taken from
    * the end of a wake transient instead.
    alterparam en_start = 1
    reset
    option temp=$t
    op
    let point_ok = 1
    let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
    if i_core < 1u
      let point_ok = 0
    end
    foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if abs(v(xdut.t$n)) > v(xdut.top)
        let point_ok = 0
      end
    end
    if point_ok > 0
      let const.io_sweep[const.point] = i(vio)
    else
      alterparam en_start = 0
      reset
      option temp=$t
      tran 10n 40u
      let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
      meas tran io_end avg i(vio) from=35u to=40u
      meas tran i_core_end avg i_core from=35u to=40u
      if i_core_end < 1u
        let const.sweep_ok = 0
      end
      let const.io_sweep[const.point] = io_end
    end
    let io_ua = const.io_sweep[const.point]*1e6
    echo "io_point$&const.point = $&io_ua"
    let const.point = const.point + 1
  end
end
setplot const
let err_pct = vecmax(abs(io_sweep - 16u))/16u*100

* Figures, only from a live core
if search_ok > 0
  echo "code = $&best"
  let k = 0
  while k < 16
    let io_ua = io_code[k]*1e6
    echo "io_code$&k = $&io_ua"
    let k = k + 1
  end
  print step_max_pct err27_pct code_needed
  if sweep_ok > 0
    print err_pct
  end
end
.endc
.end
