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
result. Figures are from the first cut's schematic at tt, ss_cold and
ff_hot, in that order, from its landing's ``signoff run
signoff/hurvane.toml`` where the bench is a row's, and from ``signoff sim
signoff/hurvane.toml BENCH --corner C`` or a development deck where that is
named. The second cut changed the start-up, the core loop and the output
mirror (sections 4 and 5), and the figures of the second cut are in section 4
and in the README's results.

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
design. The development runs named in this section were made on the first
cut's start-up, before the string gained its VSS port (design notes, section
6.4), and were not repeated after those changes. The second cut's start-up
trips on the sense alone, so case 1's D1 and D2 trip devices are gone.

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
20 us with EN high, and EN low for 1 us after a wake. Both were run once in
development decks at the three corners on the first cut. On the first cut, in
the dip the latch stayed tripped (a supply dip is not detected, because that
would need a standing current), the core stopped at tt and ss_cold, and the
loop restarted by itself: Io was back within 2% in 3.2, 3.7 and 1.8 us after
the supply returned. After the 1 us enable pulse the latch re-armed and the
wake repeated, with Io within 2% in 1.77, 4.22 and 2.39 us.

On the second cut the enable pulse was run again (a development deck with EN
high at 1 us, low from 21 to 22 us and high again, on the extracted core and
pair). The latch re-armed at every corner (its trip node at 0 V during the
pulse), and Io was within 2% of its final value 6.46, 10.66 and 4.63 us
after the second rise at tt, ss_cold and ff_hot, against 5.76, 7.99 and
4.72 us for the first wake. The amplifier's common source S, with the
drawn pair's n-well on it, had no power-down switch and was still at 1.61 V
after the microsecond low (0.54 V in the power-down operating point that
the wake bench starts from), so the pair conducted from the first moment of
the second wake and the core fell further after its overshoot (design notes,
section 12.2). S is now pulled to VSS with EN low, and the case is the
rewake bench, which starts from the woken operating point, holds EN low from
2 to 3 us, and holds the second wake to the wake row's 10 us (a project row)
with exactly one injection. It reads 5.54, 8.23 and 4.43 us (``signoff sim``
of rewake, 2026-12-25), and 10.64 us at ss_cold with the switch removed from
the netlist. The first wake at ss_cold became 0.7 us slower with S starting
from VSS (8.69 us, section 5). The supply dip was not run on the second cut.

4 Review of the first cut
=========================

The first cut's waveforms, and cases that no bench ran, were read at the
three corners and showed the faults below. The start-up and the core loop's
compensation were changed for them (section 5), and the change was reviewed
before it was built. Unless a row names another run, results are from
``signoff run signoff/hurvane.toml`` of 2026-12-25 (``make test``, the run that the README's results table gives) at tt, ss_cold and ff_hot,
in that order, with the bandgap core and the amplifier's input pair
extracted from their layouts and every other cell a schematic. The crossing
is ff, 2.7 V, 125 C.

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
     - wake (inject_pulses, d1_min, inject_time, trip_delay, and the 2.7 V rows at ff_hot), startup (startup_inject), the injector fault
     - One injection at every corner, in each of 10 mismatch samples at ss_cold and ff_hot, and at the crossing. D1 and D2 no lower than -0.004, -0.003 and -0.039 V (-0.031 V at the crossing). Injection 0.19, 0.29 and 0.18 us, the trip 5, 1 and 8 ns after its end. Wake 5.85, 8.69 and 4.71 us, and 8.46 to 9.15 us and 4.66 to 4.78 us over the 10 samples at ss_cold and ff_hot (``signoff sim`` of wake, 2026-12-25, with S pulled to VSS in power-down). The tenth-size MNI gives 3.5 uA at tt against the 12 uA of startup_inject, and the run catches the planted fault there.
   * - C2
     - With EN tied high and a ramp of 20 ms or more at 125 C the latch came up tripped and the core stayed dead.
     - fatal
     - The latch's arm-side pull-up is 12 times the trip side's, so a quasi-static supply settles armed. The amplifier's bias floor also restarts a dead core.
     - ramp, with a 100 ms ramp added to the 100 us, 1 ms and on-off-on runs
     - The latch trips at VDD 1.43, 1.40, 1.39 and 1.39 V on the 100 us ramp, the 1 ms ramp, the rise after 10 ms off and the 100 ms ramp at tt (1.48, 1.45, 1.44 and 2.16 V at ss_cold, 1.43, 1.34, 1.34 and 1.33 V at ff_hot), and Io after every rise is the wake's Io, 15.84, 13.72 and 18.33 uA (startup_ramp). The bench takes about 12 minutes of CPU at a corner. Ramps of 1 us and 20 ms were not run.
   * - C3
     - Io followed the supply at +2.4 dB against 16 uA/V at 1 MHz.
     - serious
     - vg is a diode node referenced to VDD with 3 pF to VDD. The plan's RC filter was tried first and could not hold the loop (design notes, section 11.1).
     - psrr (psrr_1mhz), stab_core
     - Io per volt of supply at 1 MHz -22.8, -21.7 and -23.9 dB against 16 uA/V (-66.0, -62.7 and -63.3 dB at 100 Hz, -57.3, -56.2 and -55.1 dB at 10 kHz). The worst point of the sweep is -13.8, -11.6 and -13.5 dB near 5, 4.5 and 6.3 MHz, above the row's frequency. Core loop 58.0, 55.5 and 60.4 deg at 0.28, 0.25 and 0.27 MHz, as read before the loop-gain bench's break was corrected (design notes, section 11.10); the corrected bench reads 64.5, 63.5 and 65.0 deg at 0.20, 0.18 and 0.20 MHz.
   * - C4
     - Io peaked at 6 times its final value at every wake, from the output cascodes' release.
     - serious
     - The cascode gate rests at VSS with EN low (MP6's path opened by a switch), so the cascodes conduct from the first moment and the mirror wakes as a plain mirror.
     - wake (io_overshoot)
     - Io overshoot 5.4, 19.2 and 4.1% (``signoff sim`` of wake, 2026-12-25), and at most 9.5% at the crossings of section 7, which ran before S got its power-down switch. The ss_cold peak is TOP following the core's own overshoot after the trip (S4), not the mirror (design notes, section 11.8).
   * - C5
     - MPO in bias, the OTA's tail, is 50 mV in saturation at ss_cold and -38 mV at the crossing, because the OTA pair's n-well at VDD holds its common source high.
     - serious
     - Not fixed. The pair's n-well at its source met 100 mV at the three corners and the crossing, but its review (section 6) found, and simulation confirmed, that MPB then leaves saturation at fs, 125 C (-69 mV) and MPO still fails at sf and ss, 125 C with resistors low (-23 and +13 mV). The OTA is back at its first-cut form. A wider bias unit on vg (MP0, MPO and every copy 32/4 um instead of 4/4 um) meets the margin but takes Io per volt of supply at 1 MHz to -14.4 dB at ss_cold, past the psrr row (design notes, section 10.4), so it is not built either. These are three recorded attempts.
     - line at every corner, printing MPO's and MPB's margins beside the mirror's
     - MPO's Vds - Vdsat at 2.7 V is 0.039, 0.050 and -0.038 V (the last is the crossing), and it misses 100 mV at four of the six crossings of section 7. Three attempts are recorded in the design notes (sections 10.1, 10.3 and 10.4). Listed as open.
   * - C6
     - Injector at 16 uA at ff, 2.7 V, 125 C and trip devices 73 mV over threshold at ss_cold, checked by a script outside the sign-off.
     - serious
     - The startup bench measures the injector and the trip device's margin at the final core current, with rows. The trip devices on D1 and D2 are gone, and the sense resistor is 0.73 MOhm.
     - startup (startup_inject, startup_trip_margin, startup_inject_low_supply)
     - MNI gives 35.0, 26.1 and 31.3 uA, and 15.8 uA at the crossing, inside the second cut's range of 12 to 80 uA, which keeps the injection within its 0.5 us. The crossing is under the plan's 20 to 50 uA, which was the first cut's injector budget. MNS sits 0.66, 0.22 and 1.29 V over its threshold at the final current (startup_trip_margin, at least 0.15 V).
   * - C7
     - No load for the amplifier pair's n-well on S, MNF's isolated p-well on TOP, or the string's generic poly, whose model has no capacitance.
     - minor
     - The pair is drawn, and its extraction carries 474 fF from NW (tied to S) to substrate, so S keeps only its 20 fF wire estimate. TOP carries 130 fF to VDD for MNF's well. The string carries 5.12 pF of poly capacitance, half at each end of every generic piece. The estimates are ideal capacitors, so they do not follow the capacitor corners.
     - stab_vi and wake at every corner, with the loads
     - vi_pm 55.8, 62.8 and 49.2 deg (50.7 deg at the crossing). The wake figures of C1 include the loads.
   * - C8
     - trim_step read 2.030% at sf at the default tolerance and 1.968% at reltol 1e-5.
     - minor
     - The trim bench runs at reltol 1e-5, as mc does.
     - trim at every corner and at the crossings
     - trim_step 1.968% at every corner and at every crossing of section 7.
   * - C9
     - With mismatch, 4 of 30 samples at ss_cold and at ff_hot ended 1.2 to 2.4% from 16 uA at 27 C.
     - recorded
     - None possible with four 2% bits (R4). A 30-sample trim run at ss_cold and ff_hot is the target ``make trim-mc`` (outside CI), and a 10-sample row io_trim_err_mc holds the trimmed error at every corner.
     - ``make trim-mc``, io_trim_err_mc
     - ``make trim-mc`` on 2026-12-25, second cut: 5 of 30 samples at ss_cold end 1.14 to 2.54% from 16 uA at 27 C and 3 of 30 at ff_hot 1.08 to 1.44%, against half a step (1%) for a part that the trim spans; every one of the 60 samples holds its trimmed error over temperature and supply within 2.59% (4% row). In the README's run io_trim_err_mc read 0.49 to 1.48% over 10 samples at tt, where it then ran alone; it now names all three corners.
   * - C10
     - The README said that shorting D1 to D2 kept D1 above VSS, which the waveform did not show.
     - minor
     - The equalizer is gone. The README's operation section was written from the second cut's wake waveform at tt, plotted from a development copy of the wake bench.
     - the wake waveform at tt
     - The README's operation section describes the second cut as the tt waveform shows it, with D1's dip to -0.024 V and the core's overshoot after the trip.
   * - C11
     - EN's drive was unnamed: a slow ramp can leave Io low long after, and a faster edge enlarges the disable pulse.
     - minor
     - Documents ask for a logic edge, naming the benches' 10 ns edge.
     - none
     - Not run; words only.

5 Review of the change to the gate line and start-up
====================================================

The second cut's gate line and start-up were reviewed before they were
built, by a reader who had only the specification and the plan with the
change, working by hand and from single kit devices in ngspice. It found
seven faults. Each is kept below with the answer to it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 30 26

   * - #
     - Failing case
     - Severity
     - Answer
     - Covered by and result
   * - S1
     - A PMOS switch across the second-stage load's filter passes 66 nA at ss, -40 C, 2.7 V, so MPL is starved for about 2.3 us after the wake.
     - serious
     - The bypass is a transmission gate.
     - wake at ss_cold: one injection and an 8.69 us wake at ss_cold.
   * - S2
     - After EN low for 1 us the bypass stays open and the load is off at re-enable, for up to 9 us at ss, -40 C with resistors high.
     - serious
     - The bypass closes as soon as EN falls, because the trip that opens it is reset by EN low.
     - rewake (section 3): the latch re-arms and the second wake takes 5.54, 8.23 and 4.43 us. The slow second wake at ss_cold came from the amplifier's common source, not from the bypass.
   * - S3
     - The charge shared onto DRIVE lands near VDD/2, while MN3's operating gate voltage does not follow VDD: 0.6 V low at ss, 125 C, 2.7 V and 0.56 V high at ff, -40 C, 3.6 V.
     - serious
     - Open. Neither case is a corner of the sign-off; the crossings of section 7 include ss at 3.6 V, -40 C and ff at 2.7 V, 125 C.
     - Crossings, section 7.
   * - S4
     - The trip is a threshold on the sense resistor, so it stops the injection at about 33% of the final current when hot and near 90% when cold, and the injected charge does not alone set the wake.
     - serious
     - Open. The trip margin row holds at every corner, but the stop point still moves with temperature, and the core overshoots after the trip (Vbg 2.5 V at tt), which sets the remaining Io overshoot.
     - startup, wake: the core current at the trip is 17.6, 16.6 and 12.7 uA against 5.0, 2.9 and 9.8 uA final, and Vbg reaches 2.5 V at tt.
   * - S5
     - The inner positive loop through the amplifier's bias is unfiltered while the bypass is closed, and the filter pole spreads over 54 to 139 kHz with the passives.
     - serious
     - Partly answered: the bypass opens at the trip. stab_core was not run with the bypass closed, nor at crossings of resistors and capacitors at both temperatures other than those of section 7.
     - stab_core: 58.0, 55.5 and 60.4 deg with the filter in, and 51.8 deg at ss, 3.6 V, -40 C (section 7). With the bypass closed (a development copy of stab_core with TRIP held at VSS, on the corrected break of design notes 11.10, 2026-12-25) the loop reads 44.2, 40.9 and 50.0 deg at 0.26, 0.22 and 0.26 MHz, against 64.5, 63.5 and 65.0 deg with the filter in, so before the trip the loop has less than the 45 deg of core_pm at tt and ss_cold. It stays listed.
   * - S6
     - Repairs 2 and 4 of the first cut's review were not in the change.
     - serious
     - Both are built (C2 and C4 in section 4).
     - ramp and wake, section 4.
   * - S7
     - The plan's budgets are missed: core loop UGB 0.25 to 0.28 MHz against 1 MHz (0.18 to 0.20 MHz with the corrected loop-gain bench of design notes, section 11.10), wake against 3 us.
     - minor
     - Recorded. Three attempts at the wake are in the design notes (section 11). The 3 us stretch row is missed.
     - wake: 5.85, 8.69 and 4.71 us; wake_fast missed at every corner.

6 Review of the change to the OTA's n-well
==========================================

Moving the OTA pair's n-well from VDD to its common source was reviewed
before it was built, by a reader who had only the specification and the plan
with the change, working by hand and from single kit devices in ngspice.
Each fault below is kept with the answer to it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Answer
     - Covered by and result
   * - O1
     - With the well at the common source, gf must still reach Vbg + Vgs(MN_F), but IB falls by the body effect removed, so the output-side pair device MPB leaves saturation at fs: about -110 mV at 125 C, -54 mV at 27 C and -10 mV at -40 C by hand.
     - fatal
     - The change was built, found to fail, and taken back: the OTA keeps its n-well at VDD.
     - Line in a development configuration with extra corners at 125 C: MPB -69 mV at fs with the well at IB.
   * - O2
     - At 2.7 V and 125 C the stack VDD - gf - Vdsat(MPB) - Vdsat(MPO) leaves 32 to 52 mV, so no well connection gives MPO 100 mV. MPO's Vdsat as a 4/4 unit is about 0.5 V at 3.9 uA.
     - serious
     - Not built. Every bias unit on vg at 32/4 um (MP0, MPO and the copies) lowers Vdsat to about 0.19 V. It adds gate area on vg, which the start-up's charge and the core loop must be sized for, so it is left for the next change to the bias.
     - Development copy with 32/4 um units and the well at VDD: MPO at least 0.127 V and MPB at least 0.062 V at tt, ss_cold, ff_hot (2.7 V) and at fs, sf and ss at 125 C with resistors low. Listed as open (ota_tail_saturation).
   * - O3
     - The string's 3.7 to 6.6 pF of poly is charged through MN_F at wake, and the mirror copies that current into Io: +37% at typical capacitance and +53% at high, estimated from TOP's slope.
     - serious
     - The wake bench prints io_peak_pct with the string's load in place, held to 20% by a row.
     - Wake with the string's 5.12 pF of estimated poly in 80 places: io_overshoot 5.4, 19.2 and 4.1%. The estimates are ideal capacitors and do not follow the capacitor corners.
   * - O4
     - MN_F's p-well estimate tied to VSS hides its coupling to the deep n-well at VDD, 0.63 to 0.94 uA per volt at 1 MHz.
     - minor
     - The 130 fF estimate goes from TOP to VDD.
     - psrr at 1 MHz -22.8, -21.7 and -23.9 dB with the estimate in place.
   * - O5
     - The well's charge on IB slows the OTA at wake (1.22 us at ss_cold against 1 us).
     - minor
     - Moot, because the well stays at VDD.
     - None needed.


7 Crossings
===========

Each block's shortest bench was run once, outside CI, at six crossings of
the specification's ranges by ``make crossings`` on 2026-12-25, on the second
cut with the core and the input pair extracted. The corners are defined in
``signoff/crossings/hurvane_crossings.toml``. The trim bench sets its own
supply and temperature, so at a crossing only its process and passives
differ. The supply and power-down figures at sf are from a rerun of those two
benches after the fix in the design notes (section 12.1); the first run read
a false operating point there. The wake bench was run again at the six
crossings after the amplifier's common source got its power-down switch
(section 3), with ``signoff sim`` on the same date, and its rows below are
from that run. The other benches were not run again, because the switch is
off while EN is high.

The figures at each crossing are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - ff, 2.7 V, 125 C
     - ss, 3.6 V, -40 C
     - sf, 3.3 V, 27 C
     - fs, 3.3 V, 27 C
     - ss, R and C low, 2.7 V, -40 C
     - ff, R and C high, 3.6 V, 125 C
   * - wake (us)
     - 5.63
     - 6.67 (see below)
     - 6.04
     - 5.68
     - 6.82
     - 6.25
   * - Io after wake (uA)
     - 18.31
     - 13.73
     - 15.81
     - 15.85
     - 18.29
     - 13.94
   * - injection (us), trip after it (ns)
     - 0.32, 8
     - 0.14, 4
     - 0.19, 6
     - 0.19, 4
     - 0.25, 1
     - 0.20, 8
   * - D1 and D2 lowest (V)
     - -0.031
     - -0.004
     - -0.004
     - -0.003
     - -0.003
     - -0.034
   * - Io overshoot (%)
     - 3.7
     - 9.3
     - 5.7
     - 4.8
     - 20.1
     - 6.1
   * - line (%)
     - 0.083
     - 0.045
     - 0.047
     - 0.102
     - 0.049
     - 0.058
   * - MPO and MPB margin at 2.7 V (V)
     - -0.038, 0.202
     - 0.050, 0.248
     - -0.025, 0.366
     - 0.106, 0.092
     - 0.007, 0.238
     - 0.038, 0.220
   * - supply current (uA)
     - 81.8
     - 37.6
     - 53.1
     - 52.9
     - 47.5
     - 67.0
   * - power-down current (nA)
     - 16.7
     - 2.9
     - 5.1
     - 4.2
     - 3.8
     - 22.4
   * - core and V-I phase margin (deg)
     - 73.6, 50.7
     - 51.8, 61.7
     - 57.7, 55.6
     - 58.0, 55.7
     - 57.7, 58.2
     - 60.6, 54.3
   * - trimmed error, largest step, error at 27 C (%)
     - 0.57, 1.968, 0.03
     - 1.13, 1.968, 0.02
     - 1.26, 1.968, 0.77
     - 1.01, 1.968, 0.94
     - 0.85, 1.968, 0.79
     - 1.83, 1.968, 0.79

Every row of the specification held at every crossing. Two project
figures miss there and stay open. The OTA tail's margin of 100 mV (C5) is
missed at four of the six crossings. The Io overshoot at ss with resistors
and capacitors low, 2.7 V, -40 C is 20.1%, against 20% for the io_overshoot
row at the corners; it was 7.6% before the common source's switch. At
ss_cold, where the row reads 19.2% (18.5% before the switch), the peak is TOP
following the core's own overshoot after the trip (S4). The crossing's
waveform was not plotted. At ss, 3.6 V, -40 C the wake bench's own check failed, because its
operating point after the transient converged to a false state with Io at
3.6 pA (first written here as 3.6 uA), while the transient settled at
13.73 uA. The bench's reference point now steps the source instead of gmin
there (design notes, section 12.4). The wake time there (6.67 us)
was read by the settling script from the transient that the bench wrote
before its check. The core loop's phase margin is lowest at ss, 3.6 V, -40 C (51.8 deg),
and the V-I loop's at ff, 2.7 V, 125 C (50.7 deg).

8 Review of the change to the wake's landing
============================================

The change that makes the wake a landing (a charge shared onto vg at EN, a
slow finish, a trip on the core's own balance, the amplifier's slow states
handed over near their woken values, and a faster core loop) was reviewed
before it was built, by a reader who had only the specification and the plan
with the change. The reader ran single-device decks of the kit and a core
with a stand-in comparator at tt, ss, -40 C and ff, 125 C at 2.7 and 3.6 V,
and worked the rest by hand. Each finding is kept below with the answer to
it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 30 26

   * - #
     - Failing case
     - Severity
     - Answer
     - Covered by and result
   * - V1
     - The ±25% current window at the landing is about ±40 mV of vg at tt but only -31/+27 mV at ss_cold and -77/+70 mV at ff_hot. A stand-in comparator (12/6 um pair, one vg unit as tail) decided in 64 ns at tt and 115 ns at ss, 2.7 V, -40 C with vg moving at 1 V/us, while VA - VB crossed zero 22 to 36 mV of vg early, so the stop landed at 1.16 times the woken current at tt and 1.80 at ss_cold; 3 sigma of offset adds 18 mV of vg at -40 C.
     - fatal
     - The finish became a transconductor on VA and VB that holds vg at the balance (the review's own alternative), so the landing does not depend on a decision's delay; the latch records the balance at 0.9 of the pair's VB-side current.
     - wake, trip_core_ratio (a project row, 0.75 to 1.25): the second cut, which is what landed, reads 3.61, 4.30 and 1.90 and misses. The landing start-up, built on a development branch (design notes, section 5.6), read 0.99, 0.91, 0.86 and 0.80 at ff, 2.7 V, but did not land.
   * - V2
     - An NMOS finisher gated from EN gives 4.5 to 18.8 uA over the corners, about 2 V/us at ss, 3.6 V, -40 C, where the stop landed 2.75 times past.
     - serious
     - The boost is four units of a reference current, an NMOS threshold over an xhigh resistor.
     - startup bench on the development branch: 38.2, 25.3 and 56.5 uA (44.4 uA at ff, 2.7 V). The second cut's injector, which landed, reads 35.0, 26.1 and 31.3 uA.
   * - V3
     - A smaller CF with CS fixed at 1.5 pF would drop vg 1.62 V at 3.6 V, past every landing.
     - serious
     - CF is unchanged. CS (31x31 um) carries its sizing rule, about 0.47 of the rest of vg's capacitance, beside it.
     - Development branch: the share leaves vg above the landing at 3.6 V (trip_core_ratio at ff_hot 0.86).
   * - V4
     - A comparator that drives the injector directly parks at the injector's threshold on a 1 s ramp, and TRIP may never rise.
     - serious
     - Only the latch's output stops the finisher and opens the share switch.
     - ramp (trip_rises, a project row of exactly 1): the second cut reads 1 on every ramp at the three corners. The 1 s ramp was not run.
   * - V5
     - A comparator resolves from VDD 1.50 to 1.57 V with vg held low, where the amplifier cannot hold the loop.
     - serious
     - The trip needs an amplifier-ready term, first on vg, then on D2.
     - ramp on the development branch: with the term on vg the latch tripped at 0.5 V of supply on a dead core; with the term on D2 every ramp tripped once at 1.73 to 2.21 V, but the injection then waited for the amplifier (1.80, 4.04 and 0.85 us against 0.5 us), which is why the branch did not land.
   * - V6
     - A single-stage comparator's "continue" level (1.42 V at ff, 3.6 V, 125 C) sits below an inverter's threshold.
     - serious
     - The decision is a current comparison on the transconductor's mirror, followed by inverters referenced to VDD.
     - Development branch: one injection at every corner and at ff, 2.7 V.
   * - V7
     - The net finishing current is the finisher's plus MN3's less MPD's, and DRIVE's shared charge follows VDD, so at ff, 2.7 V, 125 C vg can stall short of the landing.
     - serious
     - A replica of MPD and MN3 holds DRIVE at MN3's woken current until the trip.
     - Development branch: MN3 within 4% of MPD at tt and ss_cold, trip_core_ratio 0.80 at ff, 2.7 V.
   * - V8
     - The finish at ss_cold, 2.7 V is 0.53 V, over the 0.5 us budget at 1 V/us.
     - minor
     - The boost carries vg until the core is alive, and the transconductor finishes.
     - inject_time on the development branch: 0.255, 0.470 and 0.197 us with the term on vg; 1.80, 4.04 and 0.85 us with the term on D2.
   * - V9
     - For 60 degrees at 1 MHz the gate line's pole must be at least 1.73 MHz at ss_cold (about four MPD units); the plan did not state it.
     - minor
     - Four MPD and two MN3 units were built with a faster loop on a development branch. Supply rejection at 1 MHz limits the crossover to about 0.5 MHz, and the faster loops failed the wake rows, so the loop stays at the second cut's sizes.
     - stab_core and psrr (design notes, section 11.11): 1.05, 1.05 and 0.91 MHz with -14.9, -14.1 and -14.5 dB; the landed loop reads 0.20, 0.18 and 0.20 MHz with 64.5, 63.5 and 65.0 degrees (stab_core with the corrected break of section 11.10).

The review also found sound the share's arithmetic at a fixed CF, MP0's
source-gate voltages at the landing (1.329, 1.373 and 1.342 V), the share's
ratio over the capacitor corners and during a ramp, a few mV of switch
charge injection, the static tracking of the balance over temperature, and
the supply-current headroom. It did not run a whole-IP transient.
