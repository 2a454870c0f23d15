* ------------------------------------------------------------------------------
* hurvane.spice: fast-wake bandgap current reference, top level
* ------------------------------------------------------------------------------
.include bgloop.spice

.subckt hurvane VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IOUT

* Enable
xen    VDD VSS EN en_i enb_i                      enbuf

* Bandgap loop
xloop  VDD VSS vg vg vbg va vb d1 d2 drive trip ib_amp ib_ota en_i enb_i bgloop
xsu    VDD VSS vg drive trip d1 d2 en_i enb_i     startup

* Voltage to current
xota   VDD VSS vbg top gf ib_ota en_i enb_i       ota
xvi    VDD VSS gf top IOUT en_i enb_i             vi
xstr   top t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VSS rstring
xtrim  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS en_i       trim

.ends hurvane
