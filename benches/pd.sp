pd: supply current after EN falls
* ------------------------------------------------------------------------------
* pd.sp: power-down current entered from the woken state
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

* Enable high from 1 us to 21 us
vsup  vdd   0 {vdd}
ven   en_s  0 pwl 0 0 1u 0 1.01u {vdd} 21u {vdd} 21.01u 0
ren   en_s  en 1k
vhigh high  0 {vdd}
vlow  low   0 0
rt0   high  trim0 1k
rt1   high  trim1 1k
rt2   high  trim2 1k
rt3   low   trim3 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 iout hurvane
.include load.inc

* The transient starts from a power-down operating point, where the string
* hangs from the open foot switches. The xhigh model has a false solution
* tens of volts away there (design notes, 4.1.1), found at sf, so the taps
* and TOP are steered to VSS.
.nodeset v(xdut.t0)=0  v(xdut.t1)=0  v(xdut.t2)=0  v(xdut.t3)=0
+        v(xdut.t4)=0  v(xdut.t5)=0  v(xdut.t6)=0  v(xdut.t7)=0
+        v(xdut.t8)=0  v(xdut.t9)=0  v(xdut.t10)=0 v(xdut.t11)=0
+        v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0
+        v(xdut.top)=0

.save i(vsup) i(vio) v(xdut.trip) v(xdut.vbg) v(xdut.va)
.csparam r2a = 95.5e3

.control
tran 5n 72u
let idd = -i(vsup)
meas tran io_woken avg i(vio) from=19u to=21u
meas tran i_5us    avg idd    from=26u to=27u
meas tran i_50us   avg idd    from=71u to=72u
let io_woken_ua = io_woken * 1e6
let ipd_5us_na = i_5us * 1e9
let ipd_50us_na = i_50us * 1e9
echo "io_woken_ua = $&io_woken_ua"
echo "ipd_5us_na = $&ipd_5us_na"
echo "ipd_50us_na = $&ipd_50us_na"
let ipd_na = ipd_5us_na
if ipd_50us_na > ipd_5us_na
  let ipd_na = ipd_50us_na
end

* Power-down is entered from a woken state, so the core must be up first
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
meas tran core_woken avg i_core from=19u to=21u
if core_woken > 1e-6
  echo "ipd_na = $&ipd_na"
else
  echo "core dead before EN fell: no power-down figure"
end
.endc
.end
