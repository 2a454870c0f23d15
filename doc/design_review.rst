.. ------------------------------------------------------------------------------
.. design_review.rst: faults found in the plan, fixes and covering runs
.. ------------------------------------------------------------------------------

=======================
Hurvane design review
=======================

1 Review of the plan
====================

The plan was read against the specification by reviewers who had no part in
it, working each failing case by hand from the kit's model files. Nothing was
simulated in the review itself. Each fault below is kept with its severity,
the fix now in the design, the bench or run that covers it and that run's
result. Figures are from the schematic at tt, ss_cold and ff_hot, in that
order, from ``signoff run signoff/hurvane.toml`` of this landing where the
bench is a row's, and from ``signoff sim signoff/hurvane.toml BENCH --corner C``
or a development deck where that is named.

The faults and their status are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 14 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - The start-up trips on the core current alone, before the amplifier can hold vg, so with EN tied high and a slow supply, or after a power-down with charge left on the Miller capacitor, the loop decays to zero current.
     - fatal
     - The trip needs the sense current and the amplifier conducting (D1 or D2 above one threshold). The injector is also stopped by the sense, so the core waits near its target. D1 is shorted to D2 while the injector runs. The latch powers up armed.
     - wake and ramp at every corner; the injector fault
     - Wake 2.07, 5.00 and 2.73 us. On the 1 ms ramp the latch trips at VDD 1.69, 2.02 and 1.31 V, and Io after each of the three rises is 15.84, 13.72 and 18.33 uA, the wake's Io. A tenth-size injector still wakes the core (3.6 us at tt, signoff sim of a patched copy) and is caught by the start-up's own test of its 20 to 50 uA budget.
   * - R2
     - With EN low, D1 floats and the vg pull-up kicks it through the Miller capacitor, so stage 2 fights the pull-up with about 100 uA at ff_hot.
     - serious
     - D1 and D2 are clamped to VSS with EN low.
     - pd, from a woken state
     - 8.1, 5.5 and 18.3 nA, the larger of the readings 5 us and 50 us after EN falls (signoff sim at tt and ss_cold, the row at ff_hot).
   * - R3
     - Operating-point benches can converge to the zero-current state and read a figure from a dead core.
     - serious
     - Every DC and AC bench starts from nodesets of the woken circuit, resistor-chain nodes included, and prints only with more than 1 uA in the core.
     - drift and mc without nodesets, at tt and ss_cold
     - Without nodesets (development copies of the two benches), drift found the dead core at 5 of 12 temperatures at tt and at ss_cold and printed no figure, and mc gave no figure in 16 of 30 samples at tt and 26 of 30 at ss_cold. With the nodesets every point is alive.
   * - R4
     - Four 2% bits cannot span the string's spread with one spare step.
     - serious
     - Typical between codes 0111 and 1000, generic poly 4 um wide, step 1.97%. The spare step is out of reach and stays listed.
     - trim at every corner
     - Codes 8, 15 and 0. err27 0.96, 0.01 and 0.02%. Code needed 7.51, 14.99 and 0.01, so there is no spare step, as analysed. Listed as pending.
   * - R5
     - A PTAT cascode bias starves the mirror at ss_cold and line regulation collapses.
     - serious
     - The cascodes are biased from a 1:16 sample of the mirror's own current.
     - line at every corner, with the mirror's Vds - Vdsat
     - Line 0.038, 0.053 and 0.092%. The main mirror devices keep at least 0.158, 0.128 and 0.197 V above Vdsat.
   * - R6
     - The Io temperature budget left out the string's tc2 and the corner shift of xhigh's tc1.
     - minor
     - The string's TC is tilted to centre its bow (see the note below the table).
     - trim over -40 to 125 C and 2.7 to 3.6 V at every corner
     - Trimmed error 1.46, 1.14 and 0.54%.
   * - R7
     - R2/R1 of 9.8 is not the zero-drift ratio for this kit.
     - minor
     - The ratio is set by a drift sweep with xhigh's TC restored.
     - drift at every corner
     - 35 units against 4 (8.75): 6.6, 6.4 and 6.8 ppm/C.
   * - R8
     - The offset budget used a device's mismatch figure for the pair and left out the load and R2a : R2b.
     - minor
     - Pair 1200 um2 a side, loads 400 um2 each.
     - mc, 30 samples at tt
     - sigma/mean 0.70% (2.1% at 3 sigma). Each device's share was not run.
   * - R9
     - The OTA output slews too slowly at ss_cold for a 3 us wake.
     - minor
     - OTA output load under 0.5 pF (a 0.3 pF MIM). The tail boost during injection is not built.
     - wake at ss_cold
     - Wake 5.00 us at ss_cold. The 10 us limit is met and the 3 us stretch is not.
   * - R10
     - The noise budget left out the mirror and the OTA, and the kit gives the closed foot switch negative thermal noise.
     - minor
     - Mirror L = 4 um. The noise bench adds the xhigh bodies' thermal noise and replaces the switch's noise by 4kT/Ron.
     - noise at every corner
     - 25.0, 23.1 and 26.7 pA/rtHz against the 10 pA/rtHz stretch. Core pnp flicker (20.6 pA/rtHz) and the error amplifier (12.9) dominate at tt; the mirror adds 4.8 and the OTA 3.0.

The string of R6 is built as parallel xhigh and generic pieces, because
xhigh pieces in series gave false operating points. In parallel the bow turns
over (tc2 near -0.8e-6 /C2), so the net tc1 is tilted to about +29 ppm/C
instead of the planned -40 ppm/C.

2 Second review of the plan
===========================

A second reading of the plan found three cases, each entered here and run on
the built circuit. Each holds for the plan as written and is fixed in the
design. The development runs named in this section and the next were made
on the start-up cell as it stands, before the string gained its VSS port
(design notes, section 6.4), and were not repeated after that change.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 30

   * - Case
     - Failing case
     - Fix
     - Result
   * - 1
     - A latch that trips only on D1 cannot trip while the core is above its target (the amplifier then holds D1 low), so with a slow supply the injector stays on.
     - The trip stack has D1 and D2 in parallel under the sense device, so it trips whichever side of the target the core is on.
     - On the 1 ms ramp at tt the latch trips at 1.69 V. With the sense threshold raised about fivefold in a development copy, the core reached twice its target and the latch still tripped, at 2.20 V, and Io settled at 15.89 uA.
   * - 2
     - With the injector stuck on and Vbg lost, Io still passes the Io rows at ss_cold.
     - wake and ramp print their figures only when the latch has tripped and the injector gate is low, and wake only when the final Io is within 1% of an operating point from the woken-circuit nodesets at the same code and corner.
     - With the trip stack cut in a development netlist, the wake at ss_cold ended at 15.76 uA (13.72 uA when woken correctly), inside the io_corners range. The bench reported the latch not tripped, the injector gate high and Io 12% away from the operating point, and printed no figure.
   * - 3
     - A latch left tripped through a power cycle with EN tied high stays tripped, because its node keeps about 0.6 V.
     - A 0.4 pF MIM from the armed node to VDD and long, stacked pull-downs make it come up armed. The ramp bench runs on, off for 10 ms, and on, and judges Io after each rise.
     - With 0.6 V forced on the tripped node, the latch came up armed at all three corners. In the ramp bench's own cycle 0.21, 0.36 and 0 V remain on that node, and Io after the second rise is 15.84, 13.72 and 18.33 uA.

3 Recorded cases
================

Two cases are recorded but not locked: a supply dip from 3.3 V to 1.5 V for
20 us with EN high, and EN low for 1 us. They were run once in development
decks at the three corners. In the dip the latch stays tripped (a supply dip
is not detected, because that would need a standing current), the core stops
at tt and ss_cold, and the loop restarts by itself: Io is back within 2% in
3.2, 3.7 and 1.8 us after the supply returns. After the 1 us enable pulse the
latch re-arms and the wake repeats, with Io within 2% in 1.77, 4.22 and
2.39 us.


The table gives two of the repairs that followed the review of the first
cut. Figures are from ``signoff sim signoff/hurvane.toml BENCH`` at tt,
ss_cold and ff_hot, in that order, with the input pair extracted from its
layout and every other cell a schematic. The crossing is ff, 2.7 V, 125 C
(``--corner ff_hot --at vdd=2.7``). The other process corners at 125 C
were run from a development configuration with extra corners.
=======
4 Review of the first cut
=========================

The first cut's waveforms and cases run beside it showed the faults below.
The start-up and the core loop's compensation were changed for them, and the
change was reviewed before it was built by a reviewer who had only the
specification and the plan with the change. Figures are from
``signoff sim signoff/hurvane.toml BENCH`` at tt, ss_cold and ff_hot, in that
order, on the schematic, with 400 fF on the amplifier's common source.

4 Repairs after the first cut: OTA tail and estimated loads
=====================================================
.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 14 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - C1
     - The injection ran as a relaxation oscillation of 23 to 33 pulses, D1 and D2 were dragged to -0.3 V through the Miller capacitor, and a tenth-size injector moved no row.
     - fatal
     - vg is held by a PMOS diode and driven through MN3, so the Miller capacitor is off the injected line. DRIVE gets a charge shared from a precharged 0.8 pF capacitor, vg gets MNI's pulse, and the latch alone stops the injection.
     - wake (inject_pulses, d1_min, inject_time, trip_delay), startup (startup_inject), the injector fault
     - One pulse at every corner and at ff, 2.7 V, 125 C. D1 and D2 at least -0.054, -0.008 and -0.078 V (-0.066 V at the crossing). Injection 0.19, 0.28 and 0.18 us (0.32 us at the crossing), the trip within 10 ns of its end. Wake 5.88, 8.16 and 3.23 us (5.71 us at the crossing). A tenth-size MNI reads 3.5 uA against the 12 uA row at tt.
   * - C2
     - With EN tied high and a ramp of 20 ms or more at 125 C the latch came up tripped and the core stayed dead.
     - fatal
     - The latch's arm-side pull-up is 12 times the trip side's, so a quasi-static supply settles armed. The amplifier's bias floor also restarts a dead core.
     - ramp with a 100 ms ramp
     - At tt the latch trips at VDD 1.43, 1.40, 1.39 (after the power cycle) and 1.39 V on the 100 us, 1 ms and 100 ms ramps, and Io is 15.84 uA after each of the four rises; at ff_hot 1.43, 1.34 and 1.33 V, Io 18.33 uA after each. ss_cold was not run. The bench takes 12.1 minutes of CPU at tt and 11.6 at ff_hot.
   * - C3
     - Io followed the supply at +2.4 dB against 16 uA/V at 1 MHz.
     - serious
     - vg is a diode node referenced to VDD with 3 pF to VDD. The plan's RC filter was tried first and could not hold the loop (design notes, 7.1).
     - psrr (psrr_1mhz)
     - -21.2, -21.1 and -21.3 dB at 1 MHz; -54.7, -53.9 and -53.0 dB at 10 kHz. Core loop 58.6, 56.3 and 60.9 degrees at 0.28, 0.25 and 0.27 MHz.
   * - C4
     - Io peaked at 6 times its final value at every wake.
     - serious
     - Not built.
     - wake (io_overshoot)
     - 504, 649 and 370% (345% at the crossing). Listed as pending.
   * - C6
     - Injector at 16 uA at ff, 2.7 V, 125 C and trip devices 73 mV over threshold at ss_cold, checked by a script outside the sign-off.
     - serious
     - The startup bench measures the new injector and the trip device's margin at the final core current. The trip devices on D1 and D2 are gone, and the sense resistor is 0.73 MOhm.
     - startup (startup_inject, startup_trip_margin, startup_inject_low_supply)
     - MNI 35.0, 26.2 and 31.3 uA (15.8 uA at the crossing). MNS 0.66, 0.22 and 1.29 V over threshold.

The review of the change found seven cases. Their status in this cut:

.. list-table::
   :header-rows: 1
   :widths: 5 40 40

   * - #
     - Case
     - Status
   * - 1
     - The PMOS bypass of the load filter passes too little at ss, -40 C, 2.7 V.
     - Fixed: a transmission gate, driven by the trip directly. Wake at ss_cold 8.16 us.
   * - 2
     - After a 1 us EN-low pulse the bypass stays open and the load is off at re-enable.
     - Fixed by the same change: the bypass closes as soon as EN falls (the trip is reset). The 1 us pulse was not rerun.
   * - 3
     - The charge shared onto DRIVE tracks VDD, while MN3's gate voltage does not (up to 0.6 V off at ss, 125 C, 2.7 V and ff, -40 C, 3.6 V).
     - Open. Those crossings were not run.
   * - 4
     - The trip is a threshold on the sense resistor, so it stops the injection at 33% of the final current when hot and near 90% when cold.
     - Open. The margin row holds at every corner, but the stop point still moves with temperature.
   * - 5
     - The inner loop is unfiltered while the bypass is closed, and the filter pole spreads over 54 to 139 kHz.
     - Partly: the bypass now opens at the trip. stab_core was not run with the bypass closed or at the R and C crossings.
   * - 6
     - Repairs 2 and 4 were not in the change.
     - Repair 2 as above. Repair 4 open.
   * - 7
     - The core loop's 1 MHz and the wake's 3 us budgets are missed.
     - Recorded: the loop crosses at 0.25 to 0.28 MHz and the wake is 3.2 to 8.2 us (wake_fast missed at tt, ss_cold and the crossing).

   * - C5
     - MPO in bias, the OTA's tail, is 50 mV in saturation at ss_cold and -38 mV at the crossing, because the OTA pair's n-well at VDD holds its common source high. The V-I loop gain at 10 Hz fell from 227 to 143.
     - serious
     - Not fixed. The pair's n-well at its source (48/4 um pair, 0.4 pF output capacitor) met 100 mV at the three corners and the crossing, but its review found, and simulation confirmed, that MPB then leaves saturation at fs, 125 C (-69 mV) and MPO still fails at sf and ss, 125 C with resistors low (-23 and +13 mV). The OTA is back at its first-cut form. The fix that the review asks is a wider bias unit on vg (MP0, MPO and every copy 32/4 um instead of 4/4 um) with the n-well at VDD.
     - line at every corner (2.7, 3.3 and 3.6 V each), printing MPO's and MPB's margins beside the mirror's
     - MPO's Vds - Vdsat at 2.7 V is 0.039, 0.050 and -0.038 V (the last is the crossing). With the 32/4 um bias unit in a development copy, MPO keeps at least 0.127 V and MPB 0.062 V at tt, ss_cold, ff_hot (2.7 V) and at fs, sf and ss at 125 C with resistors low, and line reads 0.040, 0.051 and 0.191%. Listed as open.
   * - C7
     - No load for the amplifier pair's n-well on S, MNF's isolated p-well on TOP, or the string's generic poly, whose model has no capacitance.
     - minor
     - The pair is drawn, and its extraction carries 474 fF from NW (tied to S) to substrate. TOP carries 130 fF for MNF's well. The string carries 5.12 pF of poly capacitance, distributed half to each end of every generic piece. MNF's estimate goes from TOP to VDD, where its deep n-well sits.
     - stab_vi and wake at every corner, with the loads
     - With the loads on the schematic pair: vi_pm 55.6, 62.7 and 48.9 deg (61.8, 67.5 and 56.7 without them), wake 2.53, 4.93 and 2.67 us. With the extracted pair as well: vi_pm 55.7, 62.7 and 49.1 deg (50.7 at the crossing), wake 2.16, 5.38 and 2.88 us with MNF's estimate on VDD (2.64, 5.36 and 2.88 us, and 3.40 us at the crossing, with it on VSS). The estimates are ideal capacitors, so they do not follow the capacitor corners.
