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

5.6 A landing start-up, built on a development branch and not landed
----------------------------------------------------------------------

The start-up of the second cut stops its injector about 50 ns after the
sense passes its threshold, while vg falls at about 10 V/us, so the core
runs at 3.61, 4.30 and 1.90 times its woken current at the trip (this landing's signoff run at tt,
ss_cold and ff_hot, 2026-12-25), and the wake is the amplifier's recovery
from that overdrive. A start-up that lands the core at its operating point
was built on a development branch in four rounds, after the review of
section 8 of the design review. Each round was judged by ``signoff sim`` of
the wake, ramp, startup, supply and pd benches on its own netlists
(schematic, 2026-12-25). It did not land, because its last form breaks rows
that the present start-up meets. Its parts and what each round found are
given here, for the next attempt.

The landing start-up shares a capacitor (31x31 um MIM, about 2 pF, held at
VSS with EN low) onto vg at EN, which drops vg by about 0.34 of VDD, still
above the landing at 3.6 V. A boost of four units of a reference current (an
NMOS threshold over an xhigh resistor, 25 to 57 uA over the corners, the
bounded source that the review asked for) pulls vg until a second sense copy
reads about half the woken current. A transconductor on VA and VB (a 24/2 um
PMOS pair whose output pulls and pushes vg equally at balance) then holds vg
at the core's balance, so the landing no longer depends on a decision's
delay. A replica of MPD and MN3 (16 and 8 units) holds DRIVE at MN3's woken
current until the trip, and the latch trips on a current comparator at 0.9
of the pair's VB-side current, with a core-alive sense and an
amplifier-ready term.

The failures met, with their causes:

* After the share at ss_cold, vg sat 0.84 V below VDD, where MP0 conducts
  almost nothing, VA and VB both read near VSS and the pair read balance,
  so the finish moved vg at 0.35 V/us and the trip came 1.9 us after EN.
  The boost until the core is alive fixed it.
* VA - VB lags the core current by 50 to 100 ns while the Q2 side charges,
  so with four times the pair's current at the output, vg parked up to
  50 mV past its landing (1.3 times the woken current at the trip). The
  output gain of two and the trip at 0.9 of the VB side fixed it.
* With the amplifier-ready term on vg, the latch tripped at 0.5 V of supply
  on the 100 ms ramp with a dead core (vg follows a low supply, and leakage
  set the alive and balance terms), TRIP rose twice on the 1 ms ramp, and
  the power-cycle window ended in a false solution of the core's xhigh
  resistors with VA at -1.6 MV and Io at 28.3 uA. With the term on D2, every
  ramp tripped once at the three corners, but the trip then waits for D2,
  which waits for the amplifier's common source S (the pair's n-well and
  3000 um2 of pair gate) to rise from VSS on the tail current. The injection
  took 1.80, 4.04 and 0.85 us against the 0.5 us that the inject_time row
  holds. At tt D2 stayed near VSS for 1.3 us after EN, while the
  transconductor held the core at about 0.7 of its woken current.
* The core-alive inverter and its clamp conducted together whenever the
  injector was off: 209 uA of supply current at tt and 174.7 uA in
  power-down at ff_hot. A series PMOS cut by the clamp's gate fixed it
  (53.0 uA and 23.5 nA), but after that change the latch did not trip on the
  1 ms ramp at ff_hot (ramp, 2026-12-25), which was not read further.
* A charge shared onto S at EN (46x46 um) and onto D2 (19x19 um) brought the
  wake at tt to 1.35 us with the trip at 0.97 of the woken current, but Io
  overshot by 21.4%, the injection at ss_cold still took 2.4 us (D2 landed
  at 0.88 V, below the ready device's threshold at -40 C, and S at 1.1 to
  1.5 V against 2.11 V woken, because the share scales with VDD), and at
  ff_hot the trip fell to 0.61 of the woken current with Io's onset at
  1.59 us (development copies of the wake bench).
* The last round found two more waits. With EN low, VBP (the tail's gate
  bias) is held at VDD, and until the trip the bypass hangs the load
  filter's capacitor on it, so VBP falls at about 3 V/us and the tail
  carries little current for the first 0.4 us. At ss_cold the core-alive
  sense also comes true only 0.7 to 1.0 us after EN, while the transconductor
  brings the core from 0.65 to 0.90 of its woken current. A pull-down on VBP
  until the tail conducts, a tail boost and a clamp on D1 were tried in
  development copies: the nearest case gave 0.52, 2.43 and 0.70 us of
  injection, the boost traded the trip ratio (0.71 at tt, 0.54 at ff_hot),
  and the D1 clamp gave 34 to 144% overshoot.

With the D2 term and the series PMOS, the landing start-up met
trip_core_ratio at every corner and at ff, 2.7 V (0.99, 0.91, 0.86 and
0.80), woke in 5.69, 7.18 and 4.88 us, with Io overshoot of 2.4 to 3.4%, one
injection, and idd and ipd met. An OTA tail boost until the trip (three
copies of MPO on vg, switched off by TRIP) brought Io above half its final
value within 0.51 to 0.70 us with that start-up, against 1.19 us at ss_cold
without it. Supply rejection at 1 MHz on that branch, before the series
PMOS, read -20.2, -19.4 and -21.3 dB (-19.6 dB at ff, 2.7 V), missing
-20 dB at ss_cold and at the crossing, and was not run after it. The smaller replica,
the 1 s and 30 ms ramps, the mismatch samples and the model were not run on
the landing start-up.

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
50 uA budget at every corner and reads 35.0, 26.2 and 31.3 uA. In the
second cut that script is gone: the start-up bench measures the injector in
the sign-off run, and the tenth-size injector fails its startup_inject row
(3.5 uA against 12 uA at tt).

6.4 xhigh substrate terminals on the string
-------------------------------------------

The first string had no VSS pin and tied each xhigh piece's substrate terminal
to its own lower end. The string now has a VSS port for those terminals, so
the pieces see the substrate they sit on; line and trim at tt read the same
figures to the third digit after the change.

7 Drawn core
============


The core is drawn by layout/core.tcl and judged alone by
``signoff run signoff/core.toml`` (DRC, LVS, extraction and the core_dvbe row).
The figures below are from ``signoff sim`` runs on the extracted core unless
the schematic is named.

7.1 The delta-VBE bench found the zero-current state
----------------------------------------------------

The first core_dvbe bench held VA at VB with a VCVS of gain 1e5 driving VBG,
with nodesets on VBG, VA and VB only. At ss_cold the operating point settled
with VBG at 0.546 V and every core node within 7 uV of it, so no current
flowed, and the bench printed no figure. The 34 inner nodes of each R2 chain
started at 0 V, as in note 2.1. The bench now drives VBG from a source, sweeps
it from 0.9 to 1.5 V in 0.5 mV steps and takes the point where VA equals VB,
which has no zero-current solution. It reads 1.51%, 1.23% and 2.41% (tt,
ss_cold, ff_hot) above VT ln 8.

7.2 Delta-VBE above VT ln 8 at ff_hot
-------------------------------------

The first limit of the core_dvbe row, written before any run, was 2%, and
ff_hot read 2.41%. The excess is the kit's pnp model itself. In a development
deck of the bare devices with equal forced emitter currents (one unit against
eight), delta-VBE is 1.2% above VT ln 8 at 0.5 uA and rises with the current,
to 1.5% at 5 uA and 2.0% at 10 uA at 27 C (1.8% and 2.5% at 125 C), because
the single Q1 runs at eight times the current density of a Q2 unit. The
schematic reads the same figures as the extracted core to the fourth digit.
The row's limit is 3%, and a Q2 unit left off its bus moves the row to -5.02%
at tt.

7.3 The noise bench named the core's devices
--------------------------------------------

With the core simulated from its extracted layout, the noise bench stopped
with an ngspice error at tt, because it summed the pnp noise by the schematic's
instance names (xq1, xq2_1 and so on) and the extraction renumbers devices.
The pnp share is now left in the remainder, and the total reads 24.98 pA/rtHz
at tt against 25.0 on the schematic.
=============================

8 Drawn input pair
==================

The error amplifier's input pair is drawn by ``layout/amp_pair.tcl`` as one
row of ten 20/15 um fingers from the kit's Magic generator: a dummy at each
end and the two halves placed A B B A A B B A, so both halves have their
centroid at the middle of the row. Sources sit on the left strip and drains
on the right strip of every finger, so both halves see the same orientation.
Five metal2 rails (G1, D1, S, D2, G2) run over the fingers, the dummies are
tied to the n-well through its tap ring, and the cell measures 165.6 by
23.0 um (3,815 um2). Its configuration ``signoff/amp_pair.toml`` passes
DRC and LVS, and the extracted pair's offset sigma over 30 samples is
0.513, 0.511 and 0.516 mV at tt, ss_cold and ff_hot against the pair's
0.69 mV share of the offset budget (``signoff run signoff/amp_pair.toml``).
The picture ``doc/amp_pair_layout.png`` is made by ``make layout-png``.

8.1 Via and tap rules in the first drawing
------------------------------------------

The first script left 176 errors in Magic's DRC. A via1 drawn exactly on a
metal1 strip or a gate stub lacks the 0.085 um end enclosure (Magic's via
area already holds 0.055 um), so every via now has metal1 0.03 um beyond
it on each side. The tap ring's contacts met at the corners in L shapes with
too little diffusion and local interconnect around them, so the side
contacts now stop 0.12 um short of the ring's ends, the top and bottom
contacts stop short of the sides, and local interconnect and metal1 cover
the whole ring.

8.2 N-well capacitance on S
---------------------------

With the gate rails above and below the fingers the n-well was 171 by
30 um and the extraction gave 641 fF from NW to substrate, above the 0.3 to
0.5 pF estimate. The gate rails now run over the fingers beside the drain
and source rails, and the ring sits 0.4 um from the diffusion, which brings
the well to 3,815 um2 and 474 fF. The kit's ps2nw junction figures
(0.092 fF/um2 and 0.58 fF/um at zero bias) give about 320 fF for this well
at 1.8 V of reverse bias, so Magic's 120 aF/um2 with no bias dependence
errs on the high side. The extracted pair carries this capacitance on NW,
which bgamp ties to S, so the amplifier's estimated load on S keeps only
the wire between the pair and the tail.

8.3 The noise bench named the pair's devices
--------------------------------------------

With the pair simulated from its extraction, the noise bench stopped with an
ngspice error at every corner, because it summed the pair's noise by the
schematic's instance names, which the extraction renumbers (``make test``
printed no io_noise figure). The pair's share now stays in the rest, as the
core's pnp share does (7.3), and the bench reads 24.8, 22.8 and 26.6 pA/rtHz
(noise at tt, ss_cold and ff_hot).

9 Estimated loads
=================

9.1 Generic poly of the string
------------------------------

The kit's res_generic_po model has no capacitance to substrate. The string
cell now adds it as estimated loads, half of each generic piece at either
end, with 106.13 aF/um2 of area and 55.27 aF/um of fringe (the poly over
field figures of the kit's Magic extraction rules). The 38,035 um2 of
generic poly and 19,650 um of edge give 5.12 pF in all, 59.8 fF on each
inner node of the top segment and 49 to 98 fF on the taps.

9.2 MNF's isolated p-well
-------------------------

MNF (40/1 um) in its isolated p-well was estimated at about 320 um2 of well
and 100 um of edge. With the kit's pw2dn figures (0.39 fF/um2 and
0.37 fF/um at zero bias) derated for 1.5 to 2.4 V of reverse bias, that is
130 fF from TOP. It was first tied to VSS, which hides the supply ripple
that a deep n-well at VDD couples into TOP, so it now goes to VDD.

9.3 V-I loop phase margin with the string's capacitance
-------------------------------------------------------

With both loads the V-I loop's phase margin fell from 61.8, 67.5 and
56.7 deg to 55.6, 62.7 and 48.9 deg (stab_vi at tt, ss_cold and ff_hot, on
the schematic). The string's poly accounts for most of it: TOP's 130 fF
alone gave 60.6 deg at tt and 54.6 deg at ff_hot.

10 OTA tail saturation
======================

10.1 The well move alone leaves MPO short at the crossing
---------------------------------------------------------

With the OTA pair's n-well moved from VDD to its common source IB and the
pair left at 40/4 um, MPO's margin at 2.7 V rose from 0.050 to 0.128 V at
ss_cold but only from -0.038 to 0.096 V at ff, 2.7 V, 125 C, because at
2.7 V the well sits only about 0.5 V above IB and the body effect removed is
small. The same drop in IB comes off MPB's drain margin, since OUT must
still reach Vbg + Vgs(MNF), and MPB went from 0.202 to 0.072 V at ff_hot.
Their sum is fixed by VDD, Vbg, Vgs(MNF) and the two Vdsat, so the pair's
width only moves margin from one to the other. At 44, 48 and 50 um MPO
read 0.104, 0.111 and 0.114 V at the crossing and MPB 0.069, 0.066 and
0.065 V (line at ff_hot, development netlists). The pair was built at
48/4 um.
Wider pairs (120 to 240 um) left MPB under 0.05 V and the V-I loop with
under 26 deg of phase margin.

The loss of MPB's margin lowers the V-I loop gain at 10 Hz at ff_hot from
47.1 to 31.6 dB (stab_vi). Io at ff_hot moved from 18.33 to 18.30 uA and
the trimmed error read 0.53% at ff_hot and 1.00% at ss_cold (trim)
against 0.54% and 1.14% before, so the accuracy rows barely move. In a development
copy, MNF widened from 40 to 80 um (with its p-well estimate doubled)
raised MPB's margin by 52 mV and the loop gain at ff_hot to 38.6 dB.

10.2 Phase margin with the well at IB
-------------------------------------

With the well at IB, the 100 fF well estimate and the string's poly, the
0.3 pF output capacitor left the V-I loop 45.6 deg at ff_hot. A 14 by
14 um MIM (about 0.4 pF, 0.43 pF on OUT with the wire) gave 49.4 deg at
ff_hot and 49.8 deg at the crossing. A 16 um capacitor gave 54.9 deg but
would put OUT above its 0.5 pF load budget.

10.3 The well at IB fails at the other process corners
------------------------------------------------------

The review of the change found that the output-side device leaves
saturation at fs and that MPO's 100 mV is not met at sf and ss when hot.
Line at 2.7 V and 125 C from a development configuration with those corners
confirmed it: with the well at IB, MPB read -0.069 V at fs (resistors low)
and MPO -0.023 V at sf and 0.013 V at ss (resistors low), and the trimmed
error at fs with resistors low rose from 0.52% to 1.90% (trim). With the
well at VDD the same corners gave MPO -0.142 V (sf) and -0.115 V (ss). The
stack VDD - OUT - Vdsat(MPB) - Vdsat(MPO) is too short for any well
connection while MPO is a 4/4 um unit with about 0.5 V of Vdsat at 125 C.
With every bias unit on vg at 32/4 um and the well at VDD (development
copy of the bias cell), MPO kept at least 0.127 V and MPB 0.062 V over
tt, ss_cold, ff_hot and fs, sf and ss at 125 C with resistors low, and line
read 0.040, 0.051 and 0.191% at tt, ss_cold and ff_hot. The OTA is back at
its first-cut form, and the wider unit, which also adds gate area on vg for
the start-up to charge, is left to the bias cell.
10.4 Wider bias units trade the OTA tail's margin for supply rejection
----------------------------------------------------------------------

With the second cut's gate line in place, every unit on vg (MP0, the two
gate-line diodes, MPA, MPO and the start-up's sense copy) was widened from
4/4 to 32/4 um in a development copy, as the review of the OTA change asked.
MPO's margin at 2.7 V rose to 0.221, 0.166 and 0.264 V (tt, ss_cold, ff_hot,
line), with MPB at 0.229, 0.248 and 0.202 V, and the wake rows held (wake
5.33, 7.41 and 4.45 us; overshoot 3.8, 14.9 and 2.7%). Io per volt of supply
at 1 MHz fell from -21.2 to -15.1 dB at tt and to -14.4 dB at ss_cold
(psrr), with vg's capacitor at 3 pF, and to -12.5 dB at ss_cold with it at
1 pF. A unit at an eighth of the overdrive has about 2.8 times the
transconductance, so the same residual ripple on vg moves 2.8 times the
current. The change is not built. This is the third recorded attempt at
MPO's margin, after the two well connections of 10.1 and 10.3. A tail for the
OTA from a local low-overdrive mirror would leave vg's units as they are, and
is a change to the plan that has not been reviewed.

11 Gate line and start-up, second cut
=====================================

Runs in this section are ``signoff sim`` of the bench named on the schematic,
with 400 fF on the amplifier's common source S, unless a development deck is
named.

11.1 An RC from the amplifier to vg could not hold the loop
-----------------------------------------------------------

With 1 MOhm from the amplifier's output to vg and 2 pF from vg to VDD (a
development copy of stab_core and of the supply-rejection deck), Io per volt
of supply at 1 MHz fell from +1.9 to -18.9 dB against 16 uA/V at tt, but the
core loop kept 1 degree of phase margin at 0.32 MHz. A lag zero (4 MOhm,
5 pF, 160 kOhm) gave 24 degrees and -14.9 dB. A pole low enough for -20 dB
needs a crossover of 20 to 40 kHz, too slow for the wake. vg is now the
drain of MN3 and the gate of a PMOS diode (MPD1, MPD2), so it is referenced
to VDD by the diode itself, and the amplifier drives MN3's gate (DRIVE).

11.2 A positive inner loop through the amplifier's own bias
-----------------------------------------------------------

With MN3 in place, vg down raises the amplifier's PTAT bias and so its
second-stage load current, which pushes DRIVE up and vg further down.
stab_core at tt read 0 degrees of phase margin with the load's gate on VBP
(Cc 2.2 pF), and 12 degrees with 100 kOhm of source degeneration in its
place. The load's gate is now fed through 4 MOhm with 0.5 pF to VDD, which
gives 58.6, 56.3 and 60.9 degrees at 0.28, 0.25 and 0.27 MHz (stab_core at
tt, ss_cold, ff_hot).

11.3 The filter left the second stage without a pull-up at wake
---------------------------------------------------------------

The filtered gate starts at VDD, so for about 2 us after enable the second
stage could only pull DRIVE down. At tt the loop fell to a fraction of its
current and took 15 to 30 us to recover (wake bench). A transmission gate now
shorts the filter until the start-up trips. A PMOS alone passed too little
with VBP near 1.2 V at ss, -40 C, 2.7 V, as the review of the change showed.

11.4 The amplifier starved after a dip of the core current
----------------------------------------------------------

Any undershoot of the core current after the trip also cut the amplifier's
PTAT bias, and the loop crept back over 10 to 25 us at tt. A 2.3 MOhm string
from VDD (switched by ENB_I) adds a floor of 0.45 to 1.8 uA to the
amplifier's bias, and the wake at tt came down from 10 to 5.7 us.

11.5 Injection stopped by the sense input relaxed again
-------------------------------------------------------

With the sense both stopping the injector (through the NOR) and tripping the
latch through the D1/D2 devices, the injector gate rose four times at tt: the
sense dropped as soon as the injector stopped, before the latch could trip.
The injector is now stopped by the latch alone, and the latch trips on the
sense alone. One injection per enable is read at every corner and at ff,
2.7 V, 125 C (wake bench).

11.6 DRIVE carried past its operating point
-------------------------------------------

A current injector on DRIVE alone ran DRIVE to VDD before vg, slowed by its
capacitance, brought the sense up; the core reached 23 uA and the loop then
collapsed. DRIVE now gets a shared charge from CP, precharged to VDD with EN
low, and vg gets its own sized pulse from MNI. The review of the change
showed that the shared charge tracks VDD while MN3's gate voltage does not,
so at the crossings DRIVE can land 0.6 V off; that case is not yet run.

11.7 Trip margin at ss_cold
---------------------------

With 0.66 MOhm of sense resistance MNS sat 0.106 V over its threshold at the
final current at ss_cold (startup bench). 0.73 MOhm gives 0.219 V.

11.8 Io spike from the output cascodes' release
-----------------------------------------------

With the cascode gate GC held at VDD while EN was low, the cascodes stayed
off for the first 0.4 us of the wake while the follower pulled the mirror
gate GM down to 1.75 V, and when the 1:16 sample brought GC down, IOUT took
102.6 uA for about 50 ns (development copy of the wake bench at tt, plotted).
GC now rests at VSS, with MP6's path to it opened by a PMOS switch, so the
cascodes conduct from the first moment and the mirror starts as a plain
mirror. The peak fell to 16.9, 16.3 and 19.1 uA at tt, ss_cold and ff_hot
(6, 19 and 4% over the final Io). The ss_cold peak at 1.65 us is TOP
following the core's own overshoot after the trip (Vbg 2.46 V), not the
mirror.

11.9 Three attempts at the 3 us wake
------------------------------------

The wake_fast stretch row was tried three times on the second cut's loop
(wake bench, schematic). With the second-stage filter bypassed until the trip
and no delay, tt read about 5.7 us. With the bypass held about 1.5 us past
the trip by a 4 MOhm, 1 pF delay, tt read 5.43 us and ss_cold 7.68 us. With
the transmission-gate bypass that the review asked for, tt read 5.88 us and
ss_cold 8.16 us. The limit is the core loop's crossover of 0.25 to 0.28 MHz
and the core's overshoot after the trip (review of the change, S4 and S7).

11.10 The loop-gain bench ran MN3 at twice its current
-----------------------------------------------------

stab_core breaks the loop at vg with an inductor and drives the bias side
(vgl) through a capacitor. Both sides carry a gate-line diode, and the bias
side's diode returned its current through the inductor into MN3, so MN3 ran
at 8 uA with DRIVE at 1.74 V against 4 uA and 1.455 V in the closed loop
(operating points of a development copy, tt). Its gm was 16.4 uS against
11.7 uS, and the bench read a crossover of 0.28 MHz where the closed loop
has 0.20 MHz. A current sink (ihold) on vgl now takes the break's current
back in two operating-point passes, and the bench reads 0.20, 0.18 and
0.20 MHz with 64.5, 63.5 and 65.0 degrees on the second cut's loop
(stab_core at tt, ss_cold, ff_hot, 2026-12-25, development copies; tt
repeated with ``signoff sim``). The wake's ringing near 0.22 MHz agrees.

11.11 Faster core loops tried
----------------------------

With the loop-gain bench of 11.10, several faster core loops were built on
development branches (stab_core, psrr and wake, ``signoff sim``,
2026-12-25). Four MPD units and two MN3 units (the gate line's pole at
2.0 MHz at tt and 1.65 MHz at ss_cold), MN2 at 8/4 um, a 1 pF Miller
capacitor with a 0.35/15 um xhigh zero resistor and a 0.13 pF load filter
gave 1.05, 1.05 and 0.91 MHz with 74.5, 72.9 and 76.0 degrees, but supply
rejection at 1 MHz fell to -14.9, -14.1 and -14.5 dB (-13.7 dB at ff,
2.7 V). Rippling one group of cells at a time (ss_cold, a 0.51 MHz loop)
put the OTA, V-I stage and string at a fixed -25.8 dB, the bias cell at
-29.0 dB and the amplifier at -30.5 dB, of which the amplifier's bias floor
is about -26 dB, so supply rejection loses about 1 dB per 0.1 MHz of
crossover above 0.35 MHz at ss_cold. The fastest loop that keeps -20 dB
everywhere is near 0.47 to 0.53 MHz (CC 26 to 27 um with the zero resistor
and the original 60 um floor pieces, at least 86 degrees, -20.6 dB at
ss_cold). With the overdriven start-up every such loop failed a wake row
(15.5 us at ss_cold, or Io's onset at 2.57 us at ff_hot, or 22.1% overshoot),
because D1 (32 um2 of MN2 gate) jumps while D2 (800 um2 of mirror gate)
charges from half the tail current, MN2 pulls DRIVE to 0.2 to 0.6 V and the
core nearly dies. Joining D1 to D2 until the trip fixed that (2.0, 3.2 and
1.6 us), but Io then overshot by 84% at tt. On the landing start-up of 5.6
the 0.5 MHz loop with D1 and D2 joined woke in 2.20, 3.50 and 1.68 us, with
77.6% overshoot at tt and 25.2% at ss_cold and the trip at 0.69 of the woken
current at ff_hot: at the trip S was at 0.45 V against 1.92 V woken, so the
pair carried no current and the loop ran open until S came up. Raising S
before the trip moved VA - VB by 30 to 70 mV through the pair's gates and
misled the start-up. The core loop therefore stays at the second cut's
sizes (0.20, 0.18 and 0.20 MHz, 64.5, 63.5 and 65.0 degrees), and these are
the recorded attempts at the 3 us wake beside those of 11.9.

12 Crossings
============

12.1 False string state in the power-down operating point at sf
----------------------------------------------------------------

At sf, 3.3 V, 27 C the supply and power-down benches read -825 uA of supply
current and no Io (``make crossings``). Their transient starts from the
operating point with EN low, and there the string sat in the xhigh model's
false solution of note 4.1.1, with T15 at 60 V and TOP at 5 V (a development
deck of that operating point). The wake bench, which nodesets the taps, was
not affected. Both benches now steer the taps and TOP to VSS for that
operating point, as the ramp bench does, and read 53.1 uA and 5.1 nA at sf.

12.2 A wake after a 1 us EN-low pulse missed 10 us at ss_cold
--------------------------------------------------------------

With EN high at 1 us, low from 21 to 22 us and high again (a development
deck, extracted core and pair), the latch re-armed at every corner, but Io
took 10.66 us at ss_cold to come within 2% after the second rise, against
7.99 us for the first wake (6.46 and 4.63 us at tt and ff_hot). Read side by
side, the two wakes matched through the injection and the core's overshoot
to Vbg 2.46 V at 0.3 us, and parted at about 0.5 us, when D2 rose 1 us
earlier in the second wake and the second stage pulled DRIVE to 0.47 V. The
core current then fell to 0.03 uA and took until 8 us to recover. The
amplifier's common source S, which carries the drawn pair's n-well, had no
power-down path and discharged only through the pair's leakage: it stood at
1.61 V after 1 us of EN low and 1.37 V after 5 us (a second deck, 10.6 us
wake), against 0.54 V in the power-down operating point that the wake bench
starts from. The pair therefore conducted from the first moment of the second
wake. S is now pulled to VSS by a 1/0.5 um NMOS with EN low, so every wake
starts from the same state. The first wake at ss_cold went from 7.99 to
8.69 us, and the mismatch samples there from 8.39 to at most 9.15 us (wake,
``signoff sim``), while the second wake reads 8.23 us (rewake). S at VSS is
not the fastest start: with S at 0.54 V the first wake was 0.7 us faster,
but that value is reached only after a long power-down, so it cannot be
relied on.

12.3 Io pulse when EN falls
---------------------------

When EN falls, Io rises to 36.4, 26.7 and 42.0 uA at tt, ss_cold and ff_hot
for 8 to 32 ns before it decays to zero (rewake, its waveform read at the
pulse at 2 us). No row held Io at disable then.

A development copy of the rewake bench that saves the output mirror's nodes
(ff_hot, 2026-12-25) shows the cause. ENB_I rises within 8 ns of EN's fall, and MNS2
pulls the cascode gate GC from 2.16 V to 0.1 V in about 40 ns. The cascode
MP4 then turns fully on, and the charge held on S2, the node between MP2 and
MP4, runs out through IOUT as S2 falls from 3.25 V to about 1.5 V. GM, the
mirror gate, moves by less than 70 mV in that time, so MP2 itself does not
carry the pulse. Io is more than 5% above its value before the fall from 10.7 to
47 ns after EN falls, and the extra charge delivered is 0.52 pC.

The clamp on GC is there so that the cascodes conduct from the first moment
of the next wake (design review of the first cut, repair 4), so it was kept.
The fix, which holds S2 at VSS ahead of the clamp, is described in 12.5.

12.4 The wake bench's reference point at ss, 3.6 V, -40 C
----------------------------------------------------------

At ss, 3.6 V, -40 C the wake bench printed no figure: its transient settled
at 13.73 uA, but the operating point that the final Io is checked against
gave 3.6 pA (the pending list had it as 3.6 uA). In that point TOP sat at
6.07 V, above the supply, with the OTA output at VSS, which is the string's
false xhigh state of note 4.1.1 again (a development deck of that operating
point, run with signoff's own ngspice settings). Newton from the nodesets
does not converge there, and the gmin stepping that ngspice tries next ends
in the false state, while source stepping finds the woken one. Moving the
taps above the closed switch to their share of TOP in the nodesets fixed it
with the values typed as numbers, but not with the same values written as
an expression, so that fix depended on the third digit of a start value and
was dropped. The bench now sets ``gminsteps=0`` for its reference point
alone, and at that crossing reads 6.67 us and 13.73 uA, the transient's Io
(``signoff sim`` of the crossings configuration, 2026-12-25). A development
deck run without signoff's ngspice settings (``ngbehavior=hsa`` among them)
converged to the woken state where signoff's runs did not, so the decks of
these notes are run with the same settings. A supply-rejection deck of the
review found the same false state there. The psrr bench itself reads
13.73 uA and -23.3 dB at 1 MHz at that crossing (``signoff sim``,
2026-12-25), and it now prints the operating point's Io and gives no figure
when the output side is dead.

12.5 S2 held at VSS in power-down
---------------------------------

The rewake bench now prints ``io_disable_pct``, the largest Io between EN's
fall and its second rise over the larger of Io before the fall and Io after
the second wake, less one. Before the fix it read 130, 94.8 and 129.4% at tt,
ss_cold and ff_hot (rewake, ``signoff sim``, 2026-12-25).

A development copy of the tt run with a 0 V source in each drain of MP2 and
MP4 showed that the pulse is S2's charge. With GM steady at 2.20 V, the
current out of MP2's drain terminal rose from 15.8 to 37.9 uA while S2 fell,
so MP2's drain junction and channel take part in that charge. Three other
results of these decks set the fix. A faster GM pull-up (MPS1 at 4/0.5 um, MNS2 at
1/4 um) lifts S2 through MP2's gate-drain capacitance and still gave 128.5%. A fast
pull-down on S2 (1/0.5 um, MPS1 at 1/1 um) cuts MP4 within a nanosecond and
gave 175%. A
PMOS that ties GC to S2 with EN low gave 192%. MP4 must therefore be turned
off by its source, over some nanoseconds, and no later than GC falls.

S2 is now pulled to VSS by MNS4 (1/4 um NMOS, gate ENB_I). It takes its
current from S2 as soon as ENB_I rises, and S2 falls with GC towards IOUT's
voltage, so MP4 runs out of drain-source voltage while GC is clamped and
S2's charge goes to VSS. At tt, with EN falling from 2.00 to 2.01 us, Io is
4.98 uA at 2.017 us and 0.90 uA at 2.022 us (development deck). MPS1 went from
1/1 to 1/4 um, so GM rises slowly and its coupling does not lift S2. The
length of MNS4 sets the race with the clamp. The table below gives the
development decks at ff_hot, with MPS1 at 1/4 um and MNS2 at 1/1 um.

.. list-table::
   :header-rows: 1

   * - MNS4 (W/L, um)
     - 1/3
     - 1/4
     - 1/5
     - 1/6
     - 1/8
   * - io_disable_pct at ff_hot (%)
     - 3.27
     - 0.001
     - 50.4
     - 87.7
     - 133.8

The margin is narrow on the long side, because at 5 um GC falls before S2 at
ff_hot. The signed-off figures with the fix are listed in the following table
(``signoff sim``, 2026-12-25, ``--samples 0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - io_disable_pct (%)
     - 0.0
     - 0.34
     - 0.0
   * - rewake (us)
     - 5.55
     - 8.23
     - 4.43
   * - wake (us)
     - 5.84
     - 8.70
     - 4.71
   * - io_overshoot (%)
     - 5.36
     - 18.18
     - 4.13
   * - io_half (us)
     - 0.59
     - 0.65
     - 0.65
   * - ipd (nA)
     - 1.09
     - 1.00
     - 18.3
   * - idd (uA)
     - 53.0
     - 35.2
     - 86.8
   * - vi_pm (deg)
     - 55.8
     - 62.8
     - 49.2
   * - psrr_1mhz (dB)
     - -22.8
     - -21.7
     - -23.9
   * - line_reg (%)
     - 0.030
     - 0.046
     - 0.109

At ff, 2.7 V io_half reads 0.71 us and psrr_1mhz -21.6 dB.

GM now rises more slowly with EN low, so MP2 still conducts into MNS4 for a
while. One microsecond after EN falls the supply carries 0.43, 0.56 and
0.44 uA at tt, ss_cold and ff_hot (development decks), against 0.02 uA before,
and GM is 3.23, 2.59 and 3.53 V. This current ends when GM reaches VDD and
does not appear in the power-down operating point. With three mismatch
samples io_disable_pct reads 0.36 to 0.63% at ss_cold and 0.0007% at ff_hot
(rewake, ``--samples 3``, 2026-12-25). At the crossings it reads 5.71% at
ss, 3.6 V, -40 C, above the 5% of the row, and at most 0.48% at the other five
(rewake, ``signoff sim`` of the crossings configuration, 2026-12-25). A shorter MNS4
makes that crossing worse (24.9% at 1/3 um and 71.0% at 1/2 um, development
decks of that crossing), while a longer one fails at ff_hot, so the length
alone cannot cover both. That crossing is not mended.

13 Real-number model
====================

The model (``model/hurvane.sv``) takes its parameters from block runs at one
corner, fitted by ``model/fit.tcl``, and the model bench compares its wake
with the transistors' wake bench at the same corner.

13.1 A loop of its crossover and margin alone wakes twice as fast
-----------------------------------------------------------------

The first form of the model followed the injection with a second-order core
loop whose natural frequency and damping came from the crossover and phase
margin of the core loop gain, taken as a two-pole loop. It woke in 2.6, 3.1
and 2.7 us at tt, ss_cold and ff_hot against the transistors' 5.85, 8.69 and
4.71 us (a development script on the stab_core figures of each corner). The
closed loop found from the measured loop gain is faster still, with a
bandwidth of 0.53 to 0.67 MHz, so the wake is not set by the small-signal
loop. A development copy of the wake bench at tt and ff_hot that saves the
amplifier's load nodes shows the cause. When the start-up trips, the
second-stage load's filtered gate VBL is still near 2.5 V, because the
bypass has had only 0.2 us to pull it down from VDD. The load then passes
little current, and DRIVE cannot rise until VBL has relaxed through the
4 MOhm filter. The model now lets the core loop's target return with the
filter's time constant, which the block deck measures as the RC of VBL's
admittance (1.01, 1.61 and 0.52 us). The model bench reads 4.53, 6.95 and
2.16 us against 5.85, 8.69 and 4.71 us (model, tt, ss_cold and ff_hot).
Io agrees within 0.1% at every corner.

13.2 The wake at ff_hot
-----------------------

At ff_hot the filter has relaxed within about 1.5 us, but DRIVE falls to
about 1.1 V after the trip and climbs to its 1.83 V operating point at about
0.3 V/us over 2.5 us, against 1.0 to 1.48 V at tt (development copy of the
wake bench). No block run of the model bench gives that rate, so the model
is 54% fast at ff_hot, 22.6% at tt and 20.1% at ss_cold, and the model_wake
row is missed at every corner. Two other forms were tried in the
development script and dropped, because each moved the error from one
corner to another: a natural frequency equal to the crossover (35% fast at
tt, 12% at ff_hot), and a loop speed that follows the amplifier's bias above
its floor, whose share of the bias the operating point gives as 0.30 to
0.36 (at best 22, 20 and 27% fast).

13.3 The injector sweep did not end
-----------------------------------

In the first block deck the injector sweep kept its counter in a vector
made by ``let``. The ``reset`` after each ``alterparam`` starts a new plot,
so the counter was gone, the loop's test failed with an ngspice error on
every pass and the run did not end (model bench at tt, stopped after 85 s).
The sweep is now a ``foreach`` over the drops below VDD and reads each gate
voltage back from its operating point. The bench also fails on any ngspice
error line in a block run's log.

13.4 The tenth-size injector in the model
-----------------------------------------

With the tenth-size injector planted in a copy of the project
(``tests/faults/injector_tenth.patch``), the block deck reads 3.53, 2.64 and
3.15 uA of injector current, and the model's injection takes 1.30, 1.97 and
1.33 us against 0.13, 0.20 and 0.13 us without the fault (model, tt,
ss_cold and ff_hot). The transistors still wake in 6.02, 9.26 and 5.01 us
and the model in 5.70, 8.72 and 3.35 us, so no wake row on either sees the
fault. The project row model_inject_time holds the model's injection to the
start-up's 0.5 us budget, and the fault injector_tenth_model fails it at
every corner. With the release delay and the large-signal ratio of 13.5, the
fault in a copy of the project reads 1.295 us of injection at tt, so
model_inject_time still fails, and the model wakes in 4.84 us against the
transistors' 6.02 us (model, tt). Without the fault the injection takes
0.131 us.

13.5 Saturation until the second-stage load's release
-----------------------------------------------------

A development copy of the wake bench that saves the amplifier's inner nodes
shows four phases at every corner. The injection overshoots, and the sense
trips at a core current of 17.9, 16.7 and 12.7 uA against 5.00, 3.88 and
6.69 uA woken (tt, ss_cold, ff_hot). The amplifier's pair then stays steered
to one side (D2 near 0 V) while VBL relaxes from about 2.5 V, and D2 rises at
about 1.0, 2.8 and 0.5 us after EN. The loop then rings at about 0.22 MHz,
against the 0.33 to 0.38 MHz of a two-pole loop with stab_core's crossover
and margin, and settles within 2% at 5.85, 8.69 and 4.71 us.

Two block decks were added to the model bench. The amplifier deck forces the
gate line over 1.1 V around its woken level with D1 held at its woken
voltage, and records the core current, the current the first stage pushes
into D1, VBP and the bias mirror's current. The load deck forces VBL with
DRIVE held at its woken voltage and the pull-down off, and records the load's
current. The fit takes two new parameters from them.

* The release delay. During the injection VBL is pulled from VDD by the bias
  mirror's current at the falling gate line, so at the trip it sits at
  VDD less that charge over VBL's capacitance. It then relaxes to VBP's woken
  level through the filter, and the amplifier is taken to leave saturation
  when the load passes half the bias at the gate line's top (the floor).
  The model holds the core loop's target at zero for this delay after the
  trip, then lets it return with the filter's time constant.
* The large-signal ratio. When the core current is low, the amplifier's
  bias falls with it, and its current towards the operating point peaks at
  0.69, 0.39 and 1.15 uA (amplifier deck). The ratio is the square root of
  that current over its gate-line swing, divided by the small-signal slope
  at the woken gate line. It scales the core loop's natural frequency, and it
  reads 0.68, 0.67 and 0.70.

The fit reads the following from the block runs (model, tt, ss_cold and
ff_hot, 2026-12-25).

======================  ========  ========  ========
Figure                  tt        ss_cold   ff_hot
======================  ========  ========  ========
VBL at the trip (V)     2.91      2.44      2.61
VBL release level (V)   2.18      1.48      2.61
VBL woken (V)           1.88      1.27      2.14
Release delay (us)      1.23      2.78      0
Large-signal ratio      0.681     0.668     0.698
======================  ========  ========  ========

The model bench reads the wake below, within the 20% of the model_wake row
at every corner (model, 2026-12-25).

======================  ========  ========  ========
Figure                  tt        ss_cold   ff_hot
======================  ========  ========  ========
Model wake (us)         4.90      10.09     4.18
Transistor wake (us)    5.85      8.69      4.71
Error (%)               16.3      16.1      11.2
======================  ========  ========  ========

The model meets the row on its timing, not on the waveform's shape (plot of
both waveforms at the three corners from the same runs). Its Io stays at zero
until the release, where the transistors hold a plateau of 11 to 12 uA, and it
rises without the dip and with no overshoot at tt and ss_cold. At ss_cold it
is slow because of that, and at tt fast by about 1 us over the whole rise.

The margin to the row is small at tt and ss_cold, and the 2% settling time
jumps when the model's overshoot crosses the band, so a change in either new
parameter of about 10% moves the error by a few percent. The release level at
the whole floor instead of half of it gave 5.12, 10.46 and 4.28 us (20.3% slow
at ss_cold, development script on the same block runs), and half the floor
was kept. The model's injection still ends at the woken gate line, so it
takes 0.13, 0.20 and 0.13 us against the transistors' 0.19, 0.29 and 0.19 us.

13.6 Forms tried for the wake
-----------------------------

Every form below was run in a development script on the block runs of the
model bench at each corner, with the same equations at every corner, unless
the bench is named. The transistors read 5.85, 8.69 and 4.71 us. The table
gives the model's wake for each form.

====================================================  ========  ========  ========
Form                                                  tt (us)   ss_cold   ff_hot
====================================================  ========  ========  ========
Two-pole loop from crossover and margin (13.1)        2.6       3.1       2.7
Target returning with the filter (13.1, model bench)  4.53      6.95      2.16
Large-signal loop, trip at the woken gate line        0.23      0.34      0.20
Held until the release, then a step                   3.83      5.80      2.64
Held, step, large-signal ratio                        4.97      7.19      3.72
Held, filter return, large-signal ratio (13.5)        4.90      10.09     4.18
====================================================  ========  ========  ========

The large-signal loop integrated DRIVE with the amplifier's current from the
amplifier deck over a Miller capacitance set by the crossover, with the gate
line lagging DRIVE by a pole set by the margin. Started from the woken DRIVE
at the trip, it has nothing to recover, so it settles at once. With the trip
moved to 15 uA of core current, an assumed figure, it read 2.40, 4.32 and
2.25 us. With the trip placed at the core currents that the transistors'
wake reads, as a check of the form only, and VBL's release added, the core
at ss_cold fell to a point where the amplifier, with no error across an
almost dead core, returned under 20 nA, and the wake did not settle within
20 us. A fixed factor on the
natural frequency of the filter-return form was also scanned (0.5 to 0.8), and
it moved the error between corners, for example 0.6 gave 37% fast at tt and
2% slow at ff_hot. These forms were dropped.

13.7 A dead core at one code in the block deck at ss_cold
---------------------------------------------------------

In the model bench at ss_cold that gave the figures of 13.5, the block
deck's code sweep read 2.7 pA of Io at code 0011, so the fit's trim step
ratio came out as 1.25 and its largest step as 5.4e8%. The operating point
at that code found the dead core. The wake does not use these parameters,
and the same sweep read 1.020 at ss_cold in the records' run. The code sweep
checks no core current, unlike the temperature and supply sweeps, so the
fit took the dead point without an error. The code sweep now runs at 27 C
and 3.3 V, where the trim is set, and fails the run on a dead core at any
code. The next model bench read a step ratio of 1.0197 and a largest step of
1.968% at tt, ss_cold and ff_hot, with the wake figures of 13.5 unchanged
(model, 2026-12-25).

13.8 A model of named states, tried and not landed
--------------------------------------------------

The model's Io stays at zero until 1.5 to 3 us while the transistors' Io is
at about 11 uA from 0.6 us, because it scales Io with the core current,
while Io follows TOP and TOP follows Vbg, which is far from proportional to
the core current (at tt the core is at 0.31 of its woken current 1 us after
EN while Vbg is already 0.86 V). A rewrite with named states (vg, DRIVE,
VBL, the OTA output and the mirror gate), each driven by a table from a
block run, with the load's release level removed, was built on a
development branch with a shape figure (the largest difference of the
model's and the transistors' Io at 1, 2 and 4 us, in % of the final Io). On
the second cut it read 23.0, 11.1 and 37.1% for the shape and 39.7, 32.5 and
53.9% for model_wake (model bench, tt, ss_cold, ff_hot, 2026-12-25), against
16.3, 16.1 and 11.2% for the landed model in the previous landing's release
run, so it was not landed.
Its open causes were a start-up block run without the gate line's diode and
MN3, which trips at a different gate line from the whole circuit (1.41 V
against 1.57 V at tt), and no state for D2, which collapses after the
overdriven trip and takes about 1 us at tt to recover.
