.. ------------------------------------------------------------------------------
.. vi.rst: V-I side design notes, failures met and their fixes
.. ------------------------------------------------------------------------------

==========================
V-I side: design notes
==========================

Each note gives a failure seen in simulation while the first cut of the OTA,
the follower and mirror, the resistor string and the trim was built, with its
cause and the fix now in the design. Runs are ``signoff sim`` on the schematic
at the corner named.

1 Resistor string
=================

1.1 False operating point with xhigh pieces in series
------------------------------------------------------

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

1.2 Bow of the parallel string
------------------------------

Putting the pieces in parallel turned the string's tc2 negative (about
-0.8e-6 /C2, against +1.4e-6 /C2 for the series form), so R(T) peaks near
room temperature. With xhigh at 27.7% of the conductance (net tc1 -44 ppm/C)
R fell 1.3% from 27 to 125 C at tt and only 0.1% at -40 C, and the trimmed Io
error read 2.2% at tt. The xhigh share is now 25.5% (net tc1 about +29 ppm/C),
which levels R at -0.57% and -0.53% at the two ends (string alone, tt), and the
trimmed error is 1.46% at tt, 1.15% at ss_cold and 0.55% at ff_hot.

1.3 Hanging taps in the trim search
-----------------------------------

In a 16-code search by operating points, codes 10 and 12 returned 7.4 uA and
3.6 pA. The taps below the closed switch hang from the string, and the solver
found a state with T9 at 9.8 V, where the open switch's drain junction breaks
down. The benches now start every tap near VSS, and a point counts only when
the core is alive and every tap lies between VSS and TOP.

2 Mirror
========

2.1 Impact ionization in the output cascode
-------------------------------------------

Line regulation read 4.8% at ss_cold (13.80, 14.21 and 14.48 uA at 2.7, 3.3
and 3.6 V). The output cascode's drain current was flat, but its substrate
current (0.59 uA at 3.3 V, 0.86 uA at 3.6 V, -40 C) came out of the drain
into IOUT. The kit's 2 to 4 um pfet bin has beta0 near 6 V at L = 2 um, so
impact ionization is strong at a 2 V drain drop. Both cascodes are now
L = 4 um, where the substrate current is below 1e-11 A.

3 OTA and loop
==============

3.1 Phase margin of the V-I loop
--------------------------------

The first OTA gave a loop UGB of 23 MHz with 36 deg of phase margin at tt.
The OTA has excess phase from poles near 20 to 30 MHz (mirror and tail
nodes), so the UGB must sit well below them. A 0.3 pF MIM capacitor on the
OTA output brings the UGB to 4 to 9 MHz, which keeps the output's load under
0.5 pF for the wake slew.

3.2 OTA load noise
------------------

A 4/2 um NMOS mirror load put 6 pA/rtHz per device into Io at 300 Hz, because
its flicker noise reaches the output as its gm squared. A 2/8 um load (lower
gm, same area order) gives about 2 pA/rtHz per device, and its mirror pole
still leaves 57 to 67 deg of phase margin.

4 Benches
=========

4.1 Operating points at 2.7 V
-----------------------------

Operating points at 2.7 V missed the woken state while 3.3 V found it. The
OTA tail node was set relative to VDD in the nodeset, but it sits a |Vgs|
above Vbg whatever the supply, about 2.45 V, so the start was 0.6 V off at
2.7 V. The nodeset now uses the fixed value. A point whose operating point
still misses the woken state is taken from the end of a 40 us wake transient
instead, and a point whose core is dead there too leaves its figure
unprinted.
