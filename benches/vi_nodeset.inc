* ------------------------------------------------------------------------------
* vi_nodeset.inc: woken-state nodesets for the V-I side and start-up latch
* ------------------------------------------------------------------------------
* Included after nodeset.inc, which covers the bandgap loop and gives ns_temp.
* Values from the woken circuit at the end of a wake at tt, ss_cold and
* ff_hot, as straight lines in temperature. The OTA tail node sits a |Vgs|
* above Vbg whatever the supply, and the start-up latch is set tripped, so
* that the injector is off as it is after a wake.
.nodeset v(xdut.ib_amp)=1.2        v(xdut.ib_ota)={min(2.5, vdd-0.2)}
.nodeset v(xdut.gf)={2.044 - 1.45e-3*(ns_temp - 27)}   v(xdut.top)={ns_vbg}
.nodeset v(xdut.xvi.gm)={vdd - 1.102 + 1.8e-3*(ns_temp - 27)}
.nodeset v(xdut.xvi.gc)={vdd - 1.505 + 0.75e-3*(ns_temp - 27)}
.nodeset v(xdut.xvi.nb)={0.923 - 1.15e-3*(ns_temp - 27)}
.nodeset v(xdut.trip)={vdd}    v(xdut.xsu.tripped)={vdd}  v(xdut.xsu.arm)=0
.nodeset v(xdut.xsu.sense)=0       v(xdut.xsu.sense_mid)=0

* Taps below the closed switch hang from the string, and a Newton start far
* from their real voltage can end in a false solution with a tap in junction
* breakdown. Start every tap near VSS.
.nodeset v(xdut.t0)=0.01  v(xdut.t1)=0.01  v(xdut.t2)=0.01  v(xdut.t3)=0.01
.nodeset v(xdut.t4)=0.01  v(xdut.t5)=0.01  v(xdut.t6)=0.01  v(xdut.t7)=0.01
.nodeset v(xdut.t8)=0.01  v(xdut.t9)=0.01  v(xdut.t10)=0.01 v(xdut.t11)=0.01
.nodeset v(xdut.t12)=0.01 v(xdut.t13)=0.01 v(xdut.t14)=0.01 v(xdut.t15)=0.01
