.. ------------------------------------------------------------------------------
.. datasheet.rst: Hurvane fast-wake bandgap current reference
.. ------------------------------------------------------------------------------

=======================
Hurvane datasheet
=======================

1 Description
=============

Hurvane is a bandgap current reference for a power-management chip on the
SKY130 process (kit sky130A). It sources 16 uA from IOUT and settles within
2% of its final value in less than 10 us after EN rises. With EN low every
block is off and no path from VDD to VSS conducts, so the chip can power the
reference down between duty cycles. A 4-bit code trims Io in steps of 1.97%.
All devices are g5v0d10v5 transistors, pnp_05v5 bipolars and the kit's
resistors and capacitors.

1.1 Block diagram
-----------------

A bandgap loop sets Vbg, and a voltage-to-current stage copies Vbg onto a
trimmed resistor string and returns the string current as Io. The blocks are
connected as shown below.

.. code-block:: text

    EN --> enbuf --> en_i, enb_i --------------------> power-down switches of every block
                        |
                        v
                    startup -- charge onto DRIVE, one pulse on vg, until
                        |      the core current copy passes its threshold
                        v
       +--------------- bgloop ------------------+
       |  amp --> DRIVE --> MN3 --> vg <-- MPD   |<-- va, vb
       |  bias (MP0 and PTAT copies on vg)       |
       |        | 10 uA                          |
       |        v                                |
       |  core (Q1, 8 x Q2, R1, R2a, R2b) --> vbg|
       +----------------+------------------------+
                        | vbg, ib_ota
                        v
                       ota --> gf --> vi (follower MN_F, cascode mirror 1:1) --> IOUT
                                       | top
                                       v
                                    rstring --> trim (4-to-16 decoder, foot switches) --> VSS

The error amplifier drives the gate of MN3, whose drain is the gate line vg.
vg is held by a PMOS diode to VDD with 3 pF across it, so Io does not follow
the supply above the core loop's bandwidth. The OTA copies Vbg onto the top of
the resistor string through the follower MN_F, and a wide-swing cascode mirror
returns the follower's current as Io.

1.2 Pins
--------

The pins are listed in the following table. Logic inputs swing between VSS
and VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 10 40

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high turns the reference on, low turns every block off
   * - TRIM0 to TRIM3
     - input
     - static trim code, TRIM3 the most significant bit
   * - IOUT
     - output
     - 16 uA sourced into a load held at 0.7 to 1.5 V

2 Electrical characteristics
============================

2.1 Conditions
--------------

Every row is judged at the corners in the following table, unless the row
names fewer. Resistors and capacitors move with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 12 24

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3
     - 27
     - typical
   * - ss_cold
     - slow
     - 2.7
     - -40
     - high
   * - ff_hot
     - fast
     - 3.6
     - 125
     - low

The load on IOUT is a diode-connected 14/2 um NMOS, which holds IOUT near
1.0 V at 16 uA. Io is read at code 0111 unless a row trims it. In every
bench the bandgap core and the amplifier's input pair are simulated from
their extracted layouts (capacitance only) and every other cell from its
schematic with estimated wire loads. signoff labels such a figure
"schematic" because not every cell is drawn, and the Netlist column repeats
that label. Rows with samples are run with fixed-seed mismatch, and every
sample must hold unless the row names a statistic.

2.2 Rows and figures
--------------------

The first cut of the table below comes from ``signoff sim`` of each bench on
2026-12-25, on the netlists of this landing, and not from a full
``signoff run``. The drift, line and psrr benches ran at all three corners
without mismatch samples (the runs of ``make plots``), and every other bench
ran at its rows' own corners with their mismatch samples. A row that no run
covered would be marked "not in this run". Where a row has several values at
a corner, the worst is given first and the spread follows in parentheses.
The table is regenerated from the release run by ``make datasheet-table``.

.. include:: characteristics.rst

Two stretch rows are missed at every corner, and the model's row is pending
because the model is not built. Section 6 gives every open item.

3 Typical curves
================

The curves of sections 3.1 to 3.6 are from the benches named in each title,
run by ``make plots`` (``signoff sim`` at tt, ss_cold and ff_hot on
2026-12-25, without mismatch samples). They are transistor-level simulations
with the core and the input pair extracted. Section 3.7 gives the
real-number model's records, which come from the model and not from the
transistors.

3.1 Wake from enable
--------------------

.. image:: wake.png
   :alt: Io against time from EN rising at three corners

The figure shows Io after EN rises at code 0111. At tt Io stays below 0.4 uA
until 0.57 us, steps to 11.8 uA at 0.61 us, dips to 9.7 uA at 2.2 us, peaks
at 16.7 uA at 4.5 us and is within 2% of 15.84 uA from 5.85 us. At ss_cold Io
spikes to 16.4 uA at 0.67 us, which sets the 19.2% overshoot, stays near
11 uA until 3 us, dips to 9.6 uA at 4.6 us and peaks at 14.3 uA at 7.4 us. It
is within 2% of 13.72 uA from 8.69 us. At ff_hot Io reaches 13.5 uA at
0.71 us, dips to 9.3 uA at 1.2 us, peaks at 19.1 uA at 3.7 us and is within
2% of 18.32 uA from 4.71 us.

3.2 Bandgap voltage over temperature
------------------------------------

.. image:: drift.png
   :alt: Vbg against temperature at three corners

Vbg is bow-shaped with its peak near 20 C at every corner. It spans
1.19846 to 1.19988 V at tt, 1.19886 to 1.20021 V at ss_cold and 1.19827 to
1.19960 V at ff_hot over -40 to 125 C, which the box method gives as 7.17,
6.81 and 6.68 ppm/C.

3.3 Trimmed output current over temperature
-------------------------------------------

.. image:: trim_temp.png
   :alt: Io after trim against temperature at three supplies and three corners

Each corner is trimmed once at 27 C and 3.3 V, and Io is then read at -40, 27
and 125 C and at 2.7, 3.3 and 3.6 V. The trim picks code 8 at tt, 15 at
ss_cold and 0 at ff_hot. The three supplies lie within 0.02 uA of each other
at every point. The trimmed Io spans 16.15 to 16.23 uA at tt, 16.00 to
16.18 uA at ss_cold and 15.98 to 16.09 uA at ff_hot. The tt part ends 0.96%
high at 27 C, because 16 uA falls between codes 7 and 8.

3.4 Trim steps
--------------

.. image:: trim_steps.png
   :alt: Io against trim code at 27 C, 3.3 V for three process corners

Io rises geometrically with the code, by 1.967 to 1.968% a step at every
corner (27 C, 3.3 V). The 16 uA line crosses the tt curve between codes 7
and 8, and it meets the ss_cold curve at code 15 and the ff_hot curve at
code 0, so the two outer corners use the last code at each end.

3.5 Output current over supply
------------------------------

.. image:: line.png
   :alt: Io change against VDD at three corners

The line bench reads Io at 2.7, 3.3 and 3.6 V, and the figure gives each
point against Io at 3.3 V. Every point lies within 0.062% of Io at 3.3 V.
Io falls by 0.062% from 3.3 to 2.7 V at ff_hot and by 0.041% at tt, and rises
by 0.056% from 3.3 to 3.6 V at ss_cold.

3.6 Supply rejection
--------------------

.. image:: psrr.png
   :alt: Io per volt of supply ripple against frequency at three corners

The figure gives the AC change of Io per volt on VDD. Below 1 kHz it is 8 to
12 nA/V. It has doubled by 7 to 10 kHz, reaches 1.16, 1.32 and 1.02 uA/V at
1 MHz (-22.8, -21.7 and -23.9 dB against 16 uA/V at tt, ss_cold and ff_hot),
and peaks at 3.3, 4.2 and 3.4 uA/V between 4.5 and 6.3 MHz.

3.7 Real-number model
---------------------

The real-number SystemVerilog model takes its parameters from block runs of
the transistors at the same corner (the model bench). It gives Io from the
bandgap voltage's quadratic fit over temperature, the string's resistance
over temperature, the trim step ratio and the line regulation, and the wake
from the injection into the gate line's capacitance, a hold while the
second-stage load's filter relaxes, and the core and V-I loops as second-order
loops of their crossover and phase margin. The model's wake agrees with the
transistors' within 16.3, 16.1 and 11.2% at tt, ss_cold and ff_hot (model
bench, 2026-12-25), against the 20% of the model_wake row.

.. image:: model_wake.png
   :alt: Wake of the model against the transistors at three corners

The figure compares the model's wake (dashed, ``make records``) with the wake
bench's transient (solid, ``make plots``). The model meets the row on timing
only. Its Io stays at zero until the load's filter has released the loop,
while the transistors' Io is already between 9 and 16 uA from about 0.6 us,
and it rises without the transistors' dip. It settles at 4.90, 10.09 and 4.18 us against
5.85, 8.69 and 4.71 us. The model's wake after a supply ramp of 100 us, 1 ms
or 100 ms with EN tied high is its wake from EN within 0.02 us at every
corner, because the model starts the same injection at any ramp rate, so it
says nothing of the ramp bench's trip voltages.

.. image:: model_io.png
   :alt: Model Io against temperature for every trim code at three corners

The figure gives the model's Io at 3.3 V for every code over -40 to 125 C,
from the records of ``make records`` (12 temperatures, 16 codes and three
supplies at each corner). At code 0111 Io spans 15.83 to 15.92 uA at tt,
13.69 to 13.84 uA at ss_cold and 18.30 to 18.44 uA at ff_hot. The 16 uA line
lies between codes 7 and 8 at tt, at code 15 (16.00 to 16.17 uA) at ss_cold
and at code 0 (15.97 to 16.09 uA) at ff_hot.

4 Operation
===========

4.1 Power-up
------------

The start-up latch powers up armed, because its arm-side pull-up is far
stronger than its trip-side pull-up. With EN tied to VDD the start-up
therefore runs as the supply comes up, however slowly it rises. The ramp
bench ties EN and the trim code to the supply and applies a 100 us ramp, a
1 ms ramp followed by 10 ms off and a second 1 ms ramp, and a 100 ms ramp.
At each corner Io after every one of the four rises equals the wake bench's
Io (15.84, 13.72 and 18.32 uA at tt, ss_cold and ff_hot), which is the
startup_ramp row of the table in section 2.

The supply voltage at which the latch trips on each rise is given in the
following table (ramp bench, ``signoff sim`` at tt, ss_cold and ff_hot,
2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10

   * - Rise
     - tt (V)
     - ss_cold (V)
     - ff_hot (V)
   * - 100 us ramp
     - 1.43
     - 1.48
     - 1.43
   * - 1 ms ramp
     - 1.40
     - 1.45
     - 1.34
   * - 1 ms ramp after 10 ms at 0 V
     - 1.39
     - 1.45
     - 1.34
   * - 100 ms ramp
     - 1.39
     - 2.16
     - 1.33

4.2 Enable timing
-----------------

When EN rises, the start-up shares a capacitor precharged to VDD with DRIVE,
and one current pulse pulls vg down, sized for the capacitance on vg. The
pulse ends when a 1:5 copy of the core current trips the start-up latch,
after which the start-up draws no current. Io is within 2% of its final value
within the wake row's time. After a 1 us power-down the next wake is the
rewake row, and exactly one injection occurs after each rise of EN.

With EN low, vg and the mirror gate are held at VDD. DRIVE, the amplifier's
first-stage outputs, its common source, the cascode gate and the OTA output
are held at VSS. The trim switches are open and the start-up latch is armed.
The supply current is then the ipd row. When EN falls, Io rises for 8 to
32 ns before it decays (section 6).

4.3 Trim
--------

Code k (TRIM3 to TRIM0 read as a binary number) closes the foot switch at
tap k of the resistor string, and Io rises by 1.97% from one code to the
next. The trim is set once at 27 C and 3.3 V. The code whose Io is nearest to
16 uA is chosen, either by reading Io at all 16 codes or by reading it at
code 0111 and stepping by ln(16 uA / Io) / ln(1.0197) codes. A typical part
lies between codes 0111 and 1000.

The code table below gives Io at 27 C and 3.3 V for each code at the three
process and resistor corners (trim bench, ``signoff sim`` at tt, ss_cold and
ff_hot, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 8 16 12 12 12

   * - Code
     - TRIM3 to TRIM0
     - tt (uA)
     - ss (uA)
     - ff (uA)
   * - 0
     - 0000
     - 13.82
     - 11.95
     - 16.00
   * - 1
     - 0001
     - 14.09
     - 12.18
     - 16.31
   * - 2
     - 0010
     - 14.37
     - 12.42
     - 16.63
   * - 3
     - 0011
     - 14.65
     - 12.67
     - 16.96
   * - 4
     - 0100
     - 14.94
     - 12.92
     - 17.29
   * - 5
     - 0101
     - 15.24
     - 13.17
     - 17.63
   * - 6
     - 0110
     - 15.54
     - 13.43
     - 17.98
   * - 7
     - 0111
     - 15.84
     - 13.69
     - 18.33
   * - 8
     - 1000
     - 16.15
     - 13.96
     - 18.69
   * - 9
     - 1001
     - 16.47
     - 14.24
     - 19.06
   * - 10
     - 1010
     - 16.80
     - 14.52
     - 19.44
   * - 11
     - 1011
     - 17.13
     - 14.80
     - 19.82
   * - 12
     - 1100
     - 17.46
     - 15.09
     - 20.21
   * - 13
     - 1101
     - 17.81
     - 15.39
     - 20.61
   * - 14
     - 1110
     - 18.16
     - 15.69
     - 21.01
   * - 15
     - 1111
     - 18.51
     - 16.00
     - 21.43

5 Layout
========

Two cells are drawn with Magic. The others are simulated from their
schematics with estimated wire loads.

5.1 Bandgap core
----------------

.. image:: core_layout.png
   :alt: Layout of the bandgap core

The 25 pnp units form a 5 by 5 common centroid inside a tap ring on the left,
with Q1 at the centre, the eight Q2 units around it and 16 dummies outside.
The 74 resistor units lie in two rows of 37 between end dummies tied to VSS.
R1 takes slots 12 and 24 of both rows and R2a and R2b alternate in the other
slots, so all three share the array's centre line. The cell measures
300.9 by 49.4 um, passes DRC and LVS, and carries 573.7 fF of extracted
wiring capacitance (Hurvane README, section 8, from ``signoff run`` of the
core's own configuration).

5.2 Amplifier input pair
------------------------

.. image:: amp_pair_layout.png
   :alt: Layout of the amplifier input pair

The error amplifier's input pair is one row of ten 20/15 um fingers in the
order dummy, A B B A A B B A, dummy, in one n-well with a tap ring. The cell
measures 165.6 by 23.0 um, passes DRC and LVS, and its offset sigma over 30
samples is 0.513, 0.511 and 0.516 mV at tt, ss_cold and ff_hot against a
0.69 mV limit (Hurvane README, section 9, from ``signoff run`` of the pair's
own configuration).

6 Limitations
=============

The following items are open, and each stands in the project's pending list.

* The real-number model meets the model_wake row on its wake time, not on
  the waveform's shape (section 3.7). The model's release level was set at
  half the amplifier's floor bias with the transistors' wake times in view,
  because the whole floor gave 20.3% at ss_cold.
* Four 1.97% bits span 15 steps, and the corners need codes 14.99 (ss_cold)
  and 0.01 (ff_hot) at 27 C, so the trim has no spare step. A spare needs a
  fifth bit or steps above 2%.
* The wake is set by the core loop's crossover near 0.27 MHz and by the
  core's overshoot after the trip. The OTA tail boost during injection, which
  could shorten it, is not built, and the 3 us stretch row is missed.
* The OTA tail transistor is 0.038 V short of saturation at ff, 2.7 V, 125 C.
  Three attempts to fix it are recorded in the design notes, section 10.
* Io rises to 36.4, 26.7 and 42.0 uA (tt, ss_cold, ff_hot) for 8 to 32 ns
  when EN falls. The cascode gate's power-down clamp turns the output
  cascode fully on, and the charge on its source node (0.52 pC at ff_hot)
  runs out through IOUT. No row holds Io at disable, and no fix has been
  tried.
* At the crossing of the slow corner with resistors and capacitors low
  (2.7 V, -40 C) Io overshoots by 20.1% at wake, against the 20% held at
  the corners. At the slow corner at 3.6 V and -40 C the wake bench's own
  check lands on a false operating point, although the transient settles at
  13.73 uA in 6.67 us.
* Three faults from the review of the second cut's start-up are open. The
  charge shared onto DRIVE tracks VDD while MN3's gate voltage does not, the
  trip threshold moves with temperature, and the core loop's phase margin
  has not been run with the load filter bypassed.
* The mismatch run gives only the total offset, not each device's share.
* The plan's block table gives the start-up without its D2 port and the
  string without its VSS port. The cells have both ports.
* Three benches repeat the top level's wiring outside the loop cell, so a
  change to the top level must be copied into them by hand.
* The Io noise estimate at 300 Hz misses the 10 pA/rtHz stretch row at
  every corner, mostly from the core's pnp flicker noise and the error
  amplifier.
