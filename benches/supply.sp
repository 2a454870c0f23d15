supply: idle supply current of the woken circuit
* ------------------------------------------------------------------------------
* supply.sp: supply current less the delivered Io
* ------------------------------------------------------------------------------
.include ../spice/hurvane.spice

vsup  vdd   0 {vdd}
ven   en_s  0 pwl 0 0 1u 0 1.01u {vdd}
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
tran 5n 40u
let idd = -i(vsup)
meas tran i_supply avg idd    from=38u to=40u
meas tran io       avg i(vio) from=38u to=40u
let supply_total_ua = i_supply * 1e6
let io_delivered_ua = io * 1e6
let idd_ua = supply_total_ua - io_delivered_ua
let i_core = (v(xdut.vbg) - v(xdut.va))/r2a
meas tran core_end avg i_core from=38u to=40u
echo "supply_total_ua = $&supply_total_ua"
echo "io_delivered_ua = $&io_delivered_ua"

* A dead core draws little, so the figure counts only with the core up
if core_end > 1e-6
  echo "idd_ua = $&idd_ua"
else
  echo "core dead after the wake: no supply figure"
end
.endc
.end
