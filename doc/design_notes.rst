.. ------------------------------------------------------------------------------
.. design_notes.rst: design failures met while building, with causes and fixes
.. ------------------------------------------------------------------------------

=====================
Hurvane design notes
=====================

Each note gives a failure seen in simulation while the first cut was built,
its cause and the fix now in the design. Runs are ``signoff sim`` of the bench
named, at the corner named, on the schematic.

1 Bandgap loop
==============

1.1 The loop decays after the start-up releases vg
---------------------------------------------------

With a 30 uA, 0.3 us pulse standing in for the start-up (a development deck of
the loop alone), the core reached 24 uA and then decayed to a few nA at tt and
ss_cold once the pulse ended. The falling vg dragged D1 to about -0.6 V through
the Miller capacitor, and from there the first stage needed several
microseconds to bring the second stage back into conduction. Meanwhile the
stage-2 load pulled vg back to VDD and the self-biased amplifier lost its own
tail current. The start-up now shorts D1 to D2 while it injects, so at release
D1 sits where the second stage conducts and the amplifier holds vg at once.

1.2 R2/R1 of 9.0 left a PTAT slope
-----------------------------------

With 36 units in R2a and R2b against 4 in R1, Vbg rose 0.045 mV/C at tt (the
drift sweep of the loop alone). One unit less (35 against 4, ratio 8.75) gives
6.6 ppm/C by the box method at tt, 6.4 at ss_cold and 6.8 at ff_hot (drift).

1.3 Vbg mismatch at the edge of its limit
-----------------------------------------

With a 600 um2 input pair and 200 um2 loads, 30 samples at tt gave a
sigma/mean of 0.95% against 1% (amplifier offset sigma 0.98 mV). Doubling the
loads alone changed nothing (0.97 mV), so the pair dominated. A 1200 um2 pair
with 400 um2 loads gives 0.70% (offset sigma 0.76 mV) in mc at tt.

1.4 Core loop bandwidth
-----------------------

A 2 pF Miller capacitor gave a 0.28 MHz unity-gain frequency against the 1 MHz
budget. The capacitor is now 0.5 pF and the tail 4 uA, which gives 0.75 MHz at
tt (0.62 MHz ss_cold, 0.85 MHz ff_hot) with 81 to 95 degrees of phase margin
(stab_core). The budget's 1 MHz is not reached; the wake figures carry the cost.

1.5 No model bin for long 5 V NMOS
----------------------------------

A 28 um long nfet_g5v0d10v5 load stopped ngspice with "could not find a valid
modelname". The kit's bins end at 20 um, so long devices are at most 20 um.

2 Operating-point benches
=========================

2.1 Operating points in the zero-current state
----------------------------------------------

The first drift runs found the dead core at some temperatures and at ss_cold
even with .nodeset on the loop nodes. Newton did not converge from the
nodeset in the default 100 iterations, ngspice fell back to gmin and source
stepping and then to a transient operating point, and each of those starts
from zero current. Two changes fix it: every resistor-chain node of the core
is nodeset to its share of the drop (benches/nodeset.inc, typed out by
scripts/mknodeset.tcl from the core's unit counts, with the temperature taken
from xhigh_rs_t), and operating-point benches allow 1000 iterations.

2.2 An operating point sees EN at its PWL value at t = 0
--------------------------------------------------------

The first drift deck drove EN with a PWL rising at 10 ns, so its operating
points were of the disabled circuit (EN at 0 V). Operating-point benches now
drive EN and TRIM with DC levels through the same 1 kOhm.

2.3 Vbg steps of 0.4 mV in the drift sweep
------------------------------------------

With the default reltol of 1e-3, Vbg wobbled by about 0.4 mV between
neighbouring temperatures, a third of the whole drift. Operating-point
benches that report Vbg use reltol = 1e-5.

3 Measurement scripts
=====================

3.1 A slow tail read as settled
-------------------------------

A test waveform rising with a 20 us time constant and ending at 30 us gave a
wake time of 26.8 us: the final value is the mean of the last 2 us, and the
signal stays within 2% of that mean near the end. scripts/settle.tcl now fails
when Io moves by more than the band inside its averaging window.

4 Voltage-to-current side
=========================

4.1 Resistor string
-------------------

4.1.1 False operating point with xhigh pieces in series
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the top segment drawn as two xhigh units in series with the generic
units, the power-down operating point at ss_cold put TOP at 5.4 V and the node
between the xhigh units at -243 V, with 9 mA drawn from the supply. A single
xhigh piece in series with the generic units did the same (TOP at 5.36 V, the
xhigh-generic node at -460 V). The xhigh body resistance goes negative at tens
of volts across a piece, and a floating string lets the solver settle there,
fed by the open switches' drain junctions. A pull-down on TOP with enable low
did not help on its own. Every segment, the top one included, is now one
xhigh piece in parallel with a generic piece, and the power-down operating
point then converged at all three corners.

4.1.2 Bow of the parallel string
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Putting the pieces in parallel turned the string's tc2 negative (about
-0.8e-6 /C2, against +1.4e-6 /C2 for the series form), so R(T) peaks near
room temperature. With xhigh at 27.7% of the conductance (net tc1 -44 ppm/C)
R fell 1.3% from 27 to 125 C at tt and only 0.1% at -40 C, and the trimmed Io
error read 2.2% at tt. The xhigh share is now 25.5% (net tc1 about +29 ppm/C),
which levels R at -0.57% and -0.53% at the two ends (string alone, tt), and the
trimmed error is 1.46% at tt, 1.15% at ss_cold and 0.55% at ff_hot.

4.1.3 Hanging taps in the trim search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a 16-code search by operating points, codes 10 and 12 returned 7.4 uA and
3.6 pA. The taps below the closed switch hang from the string, and the solver
found a state with T9 at 9.8 V, where the open switch's drain junction breaks
down. The benches now start every tap near VSS, and a point counts only when
the core is alive and every tap lies between VSS and TOP.

4.2 Mirror
----------

4.2.1 Impact ionization in the output cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Line regulation read 4.8% at ss_cold (13.80, 14.21 and 14.48 uA at 2.7, 3.3
and 3.6 V). The output cascode's drain current was flat, but its substrate
current (0.59 uA at 3.3 V, 0.86 uA at 3.6 V, -40 C) came out of the drain
into IOUT. The kit's 2 to 4 um pfet bin has beta0 near 6 V at L = 2 um, so
impact ionization is strong at a 2 V drain drop. Both cascodes are now
L = 4 um, where the substrate current is below 1e-11 A.

4.3 OTA and loop
----------------

4.3.1 Phase margin of the V-I loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first OTA gave a loop UGB of 23 MHz with 36 deg of phase margin at tt.
The OTA has excess phase from poles near 20 to 30 MHz (mirror and tail
nodes), so the UGB must sit well below them. A 0.3 pF MIM capacitor on the
OTA output brings the UGB to 4 to 9 MHz, which keeps the output's load under
0.5 pF for the wake slew.

4.3.2 OTA load noise
~~~~~~~~~~~~~~~~~~~~

A 4/2 um NMOS mirror load put 6 pA/rtHz per device into Io at 300 Hz, because
its flicker noise reaches the output as its gm squared. A 2/8 um load (lower
gm, same area order) gives about 2 pA/rtHz per device, and its mirror pole
still leaves 57 to 67 deg of phase margin.

4.4 Benches
-----------

4.4.1 Operating points at 2.7 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Operating points at 2.7 V missed the woken state while 3.3 V found it. The
OTA tail node was set relative to VDD in the nodeset, but it sits a |Vgs|
above Vbg whatever the supply, about 2.45 V, so the start was 0.6 V off at
2.7 V. The nodeset now uses the fixed value. A point whose operating point
still misses the woken state is taken from the end of a 40 us wake transient
instead, and a point whose core is dead there too leaves its figure
unprinted.

5 Start-up
==========

5.1 Core lost after a release at 4x target
------------------------------------------

With the injector stopped only by the latch, the core reached 23 uA (tt) and
17.6 uA (ss_cold) before the amplifier conducted, and after the release the
loop decayed to a few nA at both corners. The injector now also stops when the
sense node crosses its threshold, so the core waits near its target for the
amplifier instead of far above it.

5.2 Slow wake with a low sense threshold
----------------------------------------

With a 1.47 MOhm sense resistor (two 0.35 x 100 um xhigh pieces) the
injector held the core at about half its target, the amplifier woke on half
its tail current, and the wake took 4.4 us (tt) and 5.5 us (ss_cold). Two
45 um pieces (0.66 MOhm at tt by the kit's narrow-width model, not the
0.5 MOhm of the drawn squares) put the threshold near the target at tt and
brought the wake to 2.1 us (tt) and 4.2 us (ss_cold), before the change in 5.3
moved ss_cold to 5.0 us.

5.3 Latch came up tripped after a power cycle
---------------------------------------------

With 0.6 V left on the tripped node and a 1 ms ramp, the armed node stayed at
0.09 V at tt, because the W/L 1/1 pull-downs on it leaked more than a 0.2 pF
coupling capacitor could supply. The pull-downs are now W/L 0.42/4, stacked,
and the capacitor is 0.4 pF, which arms the latch at all three corners. A
0.8 pF capacitor also armed it but slowed the trip, and the wake at ss_cold
read 5.4 us. With 0.2 pF the tripped node still read 0.13 V at ss_cold, which
leaves too little margin.

5.4 Ringing on the output current
---------------------------------

The wake bench read a 34 us wake at tt because i(vio) alternated by 4% from
one time step to the next, long after the circuit had settled. This is the
trapezoidal integrator ringing on the load's gate capacitance, so the
transient benches run with Gear integration.

5.5 False string state after a slow ramp
----------------------------------------

At ss_cold the ramp bench read Io = 23.6 uA with the core at 1.200 V and the
trim decoder correct. The first operating point, at 0 V of supply, had put
the string taps at 7.3 V and 31.9 V, a false solution of the xhigh model that
the floating taps kept. The ramp bench now steers the taps and TOP to VSS for
that operating point, and Io reads 13.72 uA after each ramp.

6 Sign-off runs
===============

6.1 Dead operating points at ss_cold, -40 C
-------------------------------------------

The first whole ``signoff run`` gave no drift, core_pm or vi_pm figure at
ss_cold: the operating point at -40 C fell back to ngspice's transient
operating point and found the dead core. The nodesets of the V-I side were
fixed values from tt, and the OTA output, the mirror gates and the core nodes
move by 0.1 to 0.2 V at -40 C. Every nodeset is now a straight line in
temperature fitted to the woken circuit at tt, ss_cold and ff_hot, and the
three benches print their figures at ss_cold.

6.2 The loop-gain bench did not see a swapped amplifier
-------------------------------------------------------

The core loop-gain bench repeated the whole top level to open the loop at vg,
so a change to the top level's amplifier wiring (the planted swapped-input
fault) did not reach it, and the wake bench only withheld its figures. The
core, the amplifier and the bias now form bgloop, with the amplifier's output
and the bias gate line as separate ports, and both the top level and the
loop-gain bench use it. With the inputs swapped the bench reads a phase margin
of about -300 degrees at every corner. The phase is referenced so that a loop
with positive feedback at DC reads a negative margin.

6.3 A tenth-size injector still wakes the core
----------------------------------------------

With the injector cut to a tenth (four 20 um devices in series, 2.6 to 3.5 uA)
the wake took 3.6 us at tt and 4.4 us at ff_hot, inside the 10 us row, because
the sense-gated injector holds the core near its target whatever its
strength. No locked row moves with that fault, so the start-up has its own
test (tests/startup_injector.tcl), which holds the injector to its 20 to
50 uA budget at every corner and reads 35.0, 26.2 and 31.3 uA.

6.4 xhigh substrate terminals on the string
-------------------------------------------

The first string had no VSS pin and tied each xhigh piece's substrate terminal
to its own lower end. The string now has a VSS port for those terminals, so
the pieces see the substrate they sit on; line and trim at tt read the same
figures to the third digit after the change.
7 Gate line and start-up, second cut
====================================

Runs in this section are ``signoff sim`` of the bench named on the schematic,
with 400 fF on the amplifier's common source S, unless a development deck is
named.

7.1 An RC from the amplifier to vg could not hold the loop
-----------------------------------------------------------

With 1 MOhm from the amplifier's output to vg and 2 pF from vg to VDD (a
development copy of stab_core and of the supply-rejection deck), Io per volt
of supply at 1 MHz fell from +1.9 to -18.9 dB against 16 uA/V at tt, but the
core loop kept 1 degree of phase margin at 0.32 MHz. A lag zero (4 MOhm,
5 pF, 160 kOhm) gave 24 degrees and -14.9 dB. A pole low enough for -20 dB
needs a crossover of 20 to 40 kHz, too slow for the wake. vg is now the
drain of MN3 and the gate of a PMOS diode (MPD1, MPD2), so it is referenced
to VDD by the diode itself, and the amplifier drives MN3's gate (DRIVE).

7.2 A positive inner loop through the amplifier's own bias
-----------------------------------------------------------

With MN3 in place, vg down raises the amplifier's PTAT bias and so its
second-stage load current, which pushes DRIVE up and vg further down.
stab_core at tt read 0 degrees of phase margin with the load's gate on VBP
(Cc 2.2 pF), and 12 degrees with 100 kOhm of source degeneration in its
place. The load's gate is now fed through 4 MOhm with 0.5 pF to VDD, which
gives 58.6, 56.3 and 60.9 degrees at 0.28, 0.25 and 0.27 MHz (stab_core at
tt, ss_cold, ff_hot).

7.3 The filter left the second stage without a pull-up at wake
---------------------------------------------------------------

The filtered gate starts at VDD, so for about 2 us after enable the second
stage could only pull DRIVE down. At tt the loop fell to a fraction of its
current and took 15 to 30 us to recover (wake bench). A transmission gate now
shorts the filter until the start-up trips. A PMOS alone passed too little
with VBP near 1.2 V at ss, -40 C, 2.7 V, as the review of the change showed.

7.4 The amplifier starved after a dip of the core current
----------------------------------------------------------

Any undershoot of the core current after the trip also cut the amplifier's
PTAT bias, and the loop crept back over 10 to 25 us at tt. A 2.3 MOhm string
from VDD (switched by ENB_I) adds a floor of 0.45 to 1.8 uA to the
amplifier's bias, and the wake at tt came down from 10 to 5.7 us.

7.5 Injection stopped by the sense input relaxed again
-------------------------------------------------------

With the sense both stopping the injector (through the NOR) and tripping the
latch through the D1/D2 devices, the injector gate rose four times at tt: the
sense dropped as soon as the injector stopped, before the latch could trip.
The injector is now stopped by the latch alone, and the latch trips on the
sense alone. One injection per enable is read at every corner and at ff,
2.7 V, 125 C (wake bench).

7.6 DRIVE carried past its operating point
------------------------------------------

A current injector on DRIVE alone ran DRIVE to VDD before vg, slowed by its
capacitance, brought the sense up; the core reached 23 uA and the loop then
collapsed. DRIVE now gets a shared charge from CP, precharged to VDD with EN
low, and vg gets its own sized pulse from MNI. The review of the change
showed that the shared charge tracks VDD while MN3's gate voltage does not,
so at the crossings DRIVE can land 0.6 V off; that case is not yet run.

7.7 Trip margin at ss_cold
--------------------------

With 0.66 MOhm of sense resistance MNS sat 0.106 V over its threshold at the
final current at ss_cold (startup bench). 0.73 MOhm gives 0.219 V.
