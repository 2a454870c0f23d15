.. ------------------------------------------------------------------------------
.. startup.rst: start-up cell design notes and wake results
.. ------------------------------------------------------------------------------

===========================
Start-up cell: design notes
===========================

1 Design
========

The start-up cell pulls the PTAT gate line vg down with a sized NMOS current
when enable rises, and releases it once the core current is up and the error
amplifier conducts. A latch then holds the injector and the sense leg off, so
the cell draws no current in any state after the trip or with enable low.

The cell has the following ports.

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
VDD       supply     2.7 to 3.6 V
VSS       supply     ground
VG        output     PTAT gate line, pulled down by the injector
D1        input      amplifier first-stage output, gate of its stage 2
D2        input      diode side of the amplifier's mirror load
EN_I      input      enable, high when on
ENB_I     input      enable complement, re-arms the latch when high
========  =========  ==================================================

The injector MNI (W/L 1.2/8) sinks 27 to 35 uA from vg. Its gate is a NOR of
the latch output, ENB_I and the sense node, so it runs only while the latch is
armed, enable is high and the core current is below the sense threshold.
While it runs, MNE shorts D1 to D2. Without that switch the falling vg drags
D1 below VSS through the Miller capacitor, and the amplifier cannot catch vg
at release.

The sense leg is a copy of one MP0 unit (MPS, a 1:5 copy of MP0) into a
0.5 MOhm xhigh resistor, behind a PMOS switch that the latch opens at the
trip. The sense node drives the injector gate and MNS, the top device of the
trip stack. Below MNS, MND1 and MND2 in parallel conduct when D1 or D2 is near
one NMOS threshold above VSS, which is when the amplifier's stage 2 conducts
(below target) or its mirror carries the pair current (above target). The
stack pulls the armed node down against a weak keeper and flips the latch.

The latch is a cross-coupled pair with a long, stacked pull-down on the armed
node. Enable low resets it through MNR and MPR. A 0.4 pF MIM capacitor from
the armed node to VDD makes it come up armed when the supply rises from 0
with EN tied to VDD.

2 Operation
===========

2.1 Wake from enable
--------------------

At enable the injector carries vg from VDD to about one PMOS threshold below
it in 40 to 60 ns (1.1 to 1.4 pC). The sense then stops it, and from there it
switches on and off around the sense threshold, which holds the core near its
target while the amplifier's nodes recover. The trip follows when D1 or D2
reaches one threshold. The table below gives the wake bench at each corner
(``signoff sim`` of the wake bench, code 0111, schematic).

==========================  ======  =======  ======
Figure                      tt      ss_cold  ff_hot
==========================  ======  =======  ======
injector peak (uA)          35.4    26.7     31.6
first pulse (us)            0.042   0.059    0.042
charge in first pulse (pC)  1.28    1.36     1.12
charge to the trip (pC)     8.15    10.17    8.09
trip after enable (us)      1.51    2.57     1.26
vg at the trip (V)          1.97    1.37     2.40
D1 at the trip (V)          0.97    0.99     0.92
OTA output at the trip (V)  2.08    2.34     1.73
core current at trip (uA)   5.35    4.62     4.01
wake time (us)              2.11    5.01     2.73
Io (uA)                     15.84   13.72    18.33
==========================  ======  =======  ======

The core current is computed with the tt value of R2a (95.5 kOhm), so it reads
high at ss_cold and low at ff_hot.

2.2 Supply ramp with EN tied high
---------------------------------

The injector runs as soon as the supply exceeds an NMOS threshold and holds
the core near the sense threshold while the supply rises. The latch trips once
the amplifier conducts, at the supply given below (ramp bench).

==============================  ======  =======  ======
Figure                          tt      ss_cold  ff_hot
==============================  ======  =======  ======
VDD at trip, 100 us (V)         1.85    2.16     1.45
VDD at trip, 1 ms (V)           1.69    2.02     1.31
tripped node before rerise (V)  0.21    0.36     0.00
VDD at trip, rerise (V)         1.68    1.99     1.31
Io after each ramp (uA)         15.84   13.72    18.33
==============================  ======  =======  ======

At tt on the 1 ms ramp the core is below its target at the trip (3.2 uA,
D1 0.94 V, D2 0.76 V). The trip from above the target was checked with the
sense threshold raised about fivefold in a development copy. The core then
reached twice its target during the ramp, and the latch tripped at 2.20 V with
D1 at 0.99 V and D2 at 1.05 V (MNE holds them together while the injector
runs), and Io settled at 15.89 uA.

3 Special cases
===============

3.1 Power cycle with residual charge
------------------------------------

With 0.6 V set on the tripped node at the start of a 1 ms ramp, the armed
node follows the supply (0.96 to 1.00 V at 1 V of supply), so the latch
resets at all three corners. It then trips at 1.69 V (tt), 2.02 V (ss_cold)
and 1.31 V (ff_hot), and Io is 15.84, 13.72 and 18.33 uA. In the ramp bench
itself, 10 ms at 0 V leaves 0.21 V (tt), 0.36 V (ss_cold) and 0 V (ff_hot)
on the tripped node.

3.2 Supply dip and enable pulse
-------------------------------

Two cases are recorded outside the benches: a supply dip from 3.3 V to
1.5 V for 20 us with enable high, and enable low for 1 us. The latch holds no
standing current, so it stays tripped through the dip and cannot detect a
core that stopped. In every run below the loop came back on its own when the
supply returned. The enable pulse re-arms the latch (the tripped node falls to
0 V and vg returns to VDD), and the second wake runs like the first. Times are
from the supply's return or from enable rising again, to Io within 2%.

=================================  ======  =======  ======
Figure                             tt      ss_cold  ff_hot
=================================  ======  =======  ======
Io during the dip (uA)             4.18    3.55     9.41
core current during the dip (uA)   0.004   0.002    6.31
Io back within 2% (us)             3.2     3.7      1.8
trip after enable returns (us)     1.18    1.81     0.92
Io within 2% after the pulse (us)  1.77    4.22     2.39
=================================  ======  =======  ======

The dip deck holds 3.3 V outside the dip at every corner.

4 Failures met
==============

Each note gives a failure seen in simulation, its cause and the fix now in
the cell. Runs are ``signoff sim`` at the corner named, on the schematic.

4.1 Core lost after a release at 4x target
------------------------------------------

With the injector stopped only by the latch, the core reached 23 uA (tt) and
17.6 uA (ss_cold) before the amplifier conducted, and after the release the
loop decayed to a few nA at both corners. The injector now also stops when the
sense node crosses its threshold, so the core waits near its target for the
amplifier instead of far above it.

4.2 Slow wake with a low sense threshold
----------------------------------------

With a 1.14 MOhm sense resistor the injector held the core at about half its
target, the amplifier woke on half its tail current, and the wake took 4.4 us
(tt) and 5.5 us (ss_cold). A 0.5 MOhm resistor puts the threshold near the
target at tt and brought the wake to 2.1 us (tt) and 4.2 us (ss_cold), before
the change in 4.3 moved ss_cold to 5.0 us.

4.3 Latch came up tripped after a power cycle
---------------------------------------------

With 0.6 V left on the tripped node and a 1 ms ramp, the armed node stayed at
0.09 V at tt, because the W/L 1/1 pull-downs on it leaked more than a 0.2 pF
coupling capacitor could supply. The pull-downs are now W/L 0.42/4, stacked,
and the capacitor is 0.4 pF, which arms the latch at all three corners. A
0.8 pF capacitor also armed it but slowed the trip, and the wake at ss_cold
read 5.4 us. With 0.2 pF the tripped node still read 0.13 V at ss_cold, which
leaves too little margin.

4.4 Ringing on the output current
---------------------------------

The wake bench read a 34 us wake at tt because i(vio) alternated by 4% from
one time step to the next, long after the circuit had settled. This is the
trapezoidal integrator ringing on the load's gate capacitance, so the
transient benches run with Gear integration.

4.5 False string state after a slow ramp
----------------------------------------

At ss_cold the ramp bench read Io = 23.6 uA with the core at 1.200 V and the
trim decoder correct. The first operating point, at 0 V of supply, had put
the string taps at 7.3 V and 31.9 V, a false solution of the xhigh model that
the floating taps kept. The ramp bench now steers the taps and TOP to VSS for
that operating point, and Io reads 13.72 uA after each ramp.
