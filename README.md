# Hurvane

Hurvane is a fast-wake bandgap current reference for a SKY130 power-management
chip. It sources 16 uA from IOUT, settles within 2% of its final value in
under 10 us after EN rises, and draws nothing with EN low, so the chip can
power it down between duty cycles. When enable rises, its start-up cell
shares a precharged charge onto the error amplifier's drive node and pulls
the PTAT gate line down with one current pulse sized for that line's
capacitance. The pulse ends when a copy of the core current passes its
threshold, and the cell then draws no current.
Every device is a g5v0d10v5 transistor, a pnp_05v5, or a kit resistor or
capacitor of sky130A.

The Hurvane datasheet (listed in section 6) gives the pins, every row of the
specification with its figures and the run that made them, typical curves,
operation, the trim code table and the layout.

## 1 Block diagram

The signal path is shown below.

```
 EN ─► enbuf ─► en_i, enb_i ─────────────────────► power-down switches of every block
                    │
                    ▼
                startup ── charge onto drive, one pulse on vg, until
                    │      the core current copy passes its threshold
                    ▼
   ┌──────────────── bgloop ─────────────────┐
   │  amp ─► drive ─► MN3 ─► vg ◄── MPD diode │◄── va, vb
   │  bias (MP0 + PTAT copies on vg)          │
   │        │ 10 uA                           │
   │        ▼                                 │
   │  core (Q1, 8 x Q2, R1, R2a, R2b) ─► vbg  │
   └────────────────┬─────────────────────────┘
                    │ vbg, ib_ota
                    ▼
                   ota ─► gf ─► vi (follower MN_F, cascode mirror 1:1) ─► IOUT
                                 │ top
                                 ▼
                              rstring ─► trim (4-to-16 decoder, foot switches) ─► VSS
```

## 2 Results

The table gives every row of the specification, and the project's own rows,
as measured by `signoff run signoff/hurvane.toml` on 2026-12-25, on this
landing. Its verdict was SIGNOFF OPEN: every row holds except two project
rows of the wake's landing, trip_core_ratio and wake_fast_mc, which stand in
`signoff/pending` with their reasons, and the three planted faults of the
configuration were caught. The run was made on this landing's final
circuit, after the output mirror's power-down fix. In every bench the bandgap core and the
amplifier's input pair are simulated from their extracted layouts
(capacitance only) and every other cell from its schematic with estimated
wire loads; signoff prints such figures as "schematic", because not every
cell is drawn. The model's rows are the real-number model's figures, fitted
to block runs of the same netlists. The datasheet (doc/datasheet.rst) gives
the same figures with each row's source.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vbg_drift (ppm/C) | ≤ 60 | 7.17 | 6.81 | 6.68 | met |
| vbg_mismatch (sigma/mean, 30 samples) | ≤ 0.01 | 0.0071 | | | met |
| io_trim_err (%) | ≤ 4 | 1.46 | 1.13 | 0.57 | met |
| wake (us) | ≤ 10 | 5.84 | 8.70 | 4.71 | met |
| line_reg (%) | ≤ 0.5 | 0.030 | 0.046 | 0.109 | met |
| idd (uA) | ≤ 110 | 53.0 | | | met |
| ipd (nA) | ≤ 200 | | | 18.3 | met |
| trim_step (%) | ≤ 2 | 1.968 | 1.968 | 1.968 | met |
| trim_span (%) | ≤ 1 | 0.960 | 0.017 | 0.029 | met |
| io_typ (uA) | 15.52 to 16.48 | 15.84 | | | met |
| io_corners (uA) | 12.8 to 19.2 | 15.84 | 13.72 | 18.32 | met |
| core_pm (deg) | ≥ 45 | 64.5 | 63.5 | 65.0 | met |
| vi_pm (deg) | ≥ 45 | 55.8 | 62.8 | 49.2 | met |
| startup_ramp (uA, after each of four rises) | 12.8 to 19.2 | 15.84 | 13.72 | 18.32 | met |
| model_wake (%) | ≤ 20 | 3.6 | 13.0 | 4.9 | met (on timing, not on the waveform's shape) |
| wake_fast (us), stretch | ≤ 3 | 5.84 | 8.70 | 4.71 | missed |
| io_noise (pA/rtHz), stretch | ≤ 10 | 24.8 | 22.8 | 26.6 | missed, a .noise estimate |

The core loop's phase margin is read by the loop-gain bench with its break
corrected in this landing (design notes, section 11.10), so it is higher
than the 58.0, 55.5 and 60.4 degrees that the previous landing printed, at a
crossover of 0.20, 0.18 and 0.20 MHz instead of 0.28, 0.25 and 0.27 MHz. The
model takes that crossover from the same bench, so its wake moved closer to
the transistors'.

The project's own rows hold the start-up, the wake's landing and the
mismatch, as follows.

| Row | Limit | tt | ss_cold | ff_hot | ff, 2.7 V |
|---|---|---|---|---|---|
| inject_pulses | exactly 1 | 1 | 1 | 1 | 1 |
| d1_min (V) | ≥ -0.1 | -0.004 | -0.003 | -0.039 | -0.031 |
| inject_time (us) | ≤ 0.5 | 0.19 | 0.29 | 0.18 | |
| trip_delay (us) | ≤ 0.5 | 0.004 | 0.001 | 0.008 | |
| trip_core_ratio | 0.75 to 1.25 | 3.61 | 4.30 | 1.90 | 1.21 |
| io_half (us) | ≤ 1 | 0.59 | 0.65 | 0.65 | 0.71 |
| io_overshoot (%) | ≤ 20 | 5.4 | 18.2 | 4.1 | |
| rewake (us, after 1 us of EN low) | ≤ 10 | 5.55 | 8.23 | 4.43 | |
| io_disable_pct (%, Io after EN falls) | ≤ 5 | 0.0 | 0.34 | 0.0 | |
| rewake_pulses | exactly 1 | 1 | 1 | 1 | |
| trip_rises (each ramp) | exactly 1 | 1 | 1 | 1 | |
| psrr_1mhz (dB against 16 uA/V) | ≤ -20 | -22.8 | -21.7 | -23.9 | -21.6 |
| startup_inject (uA) | 12 to 80 | 35.0 | 26.1 | 31.3 | 15.8 |
| startup_trip_margin (V) | ≥ 0.15 | 0.66 | 0.22 | 1.29 | |
| model_inject_time (us, the model's) | ≤ 0.5 | 0.13 | 0.20 | 0.13 | |
| wake_mc (us, 10 samples) | ≤ 10 | | 8.46 to 9.26 | 4.66 to 4.79 | |
| wake_fast_mc (us, 10 samples) | ≤ 3.5 | | 8.46 to 9.26 | 4.66 to 4.79 | |
| inject_pulses_mc (10 samples) | exactly 1 | | 1 | 1 | |
| io_trim_err_mc (%, 10 samples) | ≤ 4 | 0.28 to 1.39 | 0.73 to 1.91 | 0.36 to 1.53 | |

trip_core_ratio (missed at the three corners, met at ff, 2.7 V) and
wake_fast_mc (missed) are pending. trip_core_ratio is the core current when
the start-up's latch trips over its woken value: the second cut's start-up
carries the core well past its operating point before it lets go.

The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, resistors and
capacitors high) and ff_hot (3.6 V, 125 C, resistors and capacitors low).
Io at the corners is untrimmed, at code 0111. The crossings, the 30-sample
trim run and the recorded cases are in the design review.

## 3 Pins

The IP has the following pins. Logic inputs swing between VSS and VDD.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground and substrate |
| EN | input | high: on; low: every block off, no current path; driven by a logic gate; figures taken on an EN edge are for the benches' 10 ns edge |
| TRIM0..TRIM3 | input | static trim code; Io rises 1.97% a code |
| IOUT | output | 16 uA sourced into a load at 0.7 to 1.5 V |

## 4 Getting started

Two commands do all the set-up and checking on a fresh machine with the tools
below:

| Command | What it does |
|---|---|
| `make` | types out the regular cells' schematics, netlists every cell and wakes the whole circuit at tt, printing Io (`io_ua`) and the wake time (`t_settle_us`) |
| `make test` | the measurement scripts' tests and `signoff run signoff/hurvane.toml`, then prints the pending list |
| `make layout` | draws the bandgap core and the amplifier's input pair with Magic (`build/layout/*.gds`) |
| `make layout-png` | renders each drawn cell to `doc/CELL_layout.png` in the kit's KLayout colours |
| `make schematic-pictures` | writes each drawn schematic to `doc/CELL_schematic.svg` |
| `make crossings` | each block's shortest bench at six crossings of the specification's ranges, once, outside CI (`signoff/crossings/`) |
| `make trim-mc` | the trim bench with 30 mismatch samples at ss_cold and ff_hot, outside CI |
| `make records` | the model bench at the three corners, then the model's Io over temperature, supply and code and its wake after supply ramps (`build/records/`), outside CI |
| `make plots` | the wake, drift, trim, line and psrr benches at the three corners, drawn with gnuplot into `doc/*.png` (several minutes, outside CI) |
| `make model-plots` | the model's curves from `build/records` (written by `make records`) into `doc/model_*.png` |
| `make datasheet-table` | the datasheet's characteristics table from a run's `spec/values.csv` (`VALUES=...`, by default the full run's) |

The project needs these tools on the PATH: `signoff`, xschem, ngspice, Magic,
Netgen, Icarus Verilog, tclsh and make, with the sky130A kit under
`PDK_ROOT`. Magic draws the core and the input pair, Netgen serves their
LVS, and Icarus Verilog runs the real-number model; `.ci/run` checks for
every one of them. `make layout-png` also needs
KLayout's Python module (`$PYTHON_EXE`), and `make crossings` and
`make trim-mc` are long runs outside CI. `make plots` runs outside CI too and
needs gnuplot (Debian's `gnuplot-nox`), which `.ci/run` installs where it is
missing. `.ci/run` runs the whole check from a clean clone with an empty home
folder, then `signoff run` on each drawn cell's own configuration, and prints
its time.

`signoff` is the project's sign-off tool. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`, which `make test` prints.

## 5 Operation

The error amplifier drives the gate of MN3 (node DRIVE), and MN3's drain
is the gate line vg, held by a PMOS diode of two MP0 units with 3 pF to VDD.
vg is therefore referenced to VDD, so Io does not follow the supply above the
core loop's bandwidth. The amplifier's second-stage load takes its gate
through a 4 MOhm, 0.5 pF filter, because the amplifier's bias comes from vg
and would otherwise close a positive loop around MN3. A 2.3 MOhm string adds
a floor to the amplifier's bias, so a dip of the core current cannot starve
it. The OTA copies Vbg onto the top of the resistor string through the
follower MN_F, and the wide-swing cascode mirror returns the follower's
current as Io. Its cascodes are biased from a 1:16 sample of the mirror's own
current. Trim code k closes the foot switch at tap k. The taps are spaced
geometrically, so each code changes Io by 1.97%, and the typical part lies
between codes 0111 and 1000.

With EN low, vg and the mirror gate are held at VDD, the cascode gate, the
output cascode's source node S2, DRIVE, D1, D2 and the OTA output are clamped
to VSS, the trim switches are open and
the start-up latch is armed. No path from VDD to VSS conducts.

The wake at tt runs as follows (wake bench, plotted from a development copy
that saves the inner nodes; times are from EN's rise). When EN rises, the start-up shares a capacitor
precharged to VDD with DRIVE, which jumps to about 1.4 V and puts MN3 near its
operating current, and MNI pulls vg from VDD to 1.55 V in 0.19 us, one pulse
sized for the capacitance on vg. A 1:5 copy of the core source senses the
core current, and the latch trips when it passes its threshold. The trip ends
the injection, turns the sense leg off and opens the transmission gate that
has shorted the load's filter. D1 is lifted through the Miller capacitor and
goes no lower than 0.05 V below VSS at any corner. The core overshoots after
the trip (Vbg reaches 2.53 V at 0.21 us), falls back to about 0.75 V near
2.2 us while the core loop recovers, and settles at 1.2 V (development copy
of the wake bench at tt, 2026-12-25, on the circuit before the output
mirror's power-down change, whose devices conduct only with EN low). Io stays near zero
until 0.57 us, when the output path turns on and Io steps to 11.8 uA at
0.62 us; from there it follows TOP: it dips to 9.7 uA at 2.2 us, peaks at
16.7 uA (5.4% over its final value) at 4.5 us, and is within 2% of 15.84 uA
from 5.84 us (`make plots` on this landing, 2026-12-25). The core loop's
crossover near 0.20 MHz sets this time.

The latch's arm-side pull-up is far stronger than its trip-side pull-up, so a
supply that rises with EN tied high leaves it armed, and the start-up then
runs as the supply comes up. On the ramp bench's ramps (100 us, 1 ms with a
power cycle, 100 ms) TRIP rises once at every corner, at 1.33 to 2.16 V of
supply. At ss, -40 C the decision is slow on ramps of 30 ms or more: on the
100 ms ramp TRIP spends 6.25 us between 30 and 70% of the supply (ramp,
2026-12-25), and the review of the second cut found it hanging for about
25 ms on ramps of 30 ms to 1 s, with TRIP rising twice.

## 6 Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| `cells/*.sch`, `cells/*.sym` | xschem schematics and symbols of the leaf cells, drawn for startup, amp, bias, ota, vi and enbuf (section 10) |
| `cells/*.cell` | device lists of core, amp_pair, rstring and trim, with the reason for each size, typed out to their schematics by `scripts/mkcell.tcl` |
| `scripts/schematic_svg.tcl` | picture of a drawn schematic for `doc/`, run by `make schematic-pictures` |
| `spice/` | hand-written SPICE above the leaves: `bgamp`, `bgloop`, the top level `hurvane` |
| `benches/` | ngspice testbenches, one for each bench of the sign-off configuration |
| `benches/nodeset.inc` | woken-circuit nodesets, typed out by `scripts/mknodeset.tcl` |
| `scripts/settle.tcl` | wake time from the wake bench's waveform |
| `model/hurvane.sv` | real-number SystemVerilog model: injection, core loop, load filter, V-I loop, Io over temperature, supply and code |
| `model/hurvane_tb.sv` | the model's testbench: wake from EN, static Io table, wake after a supply ramp |
| `model/blocks.sp` | block runs for the model's fit: gate line, injector, load filter, temperature, code and supply sweeps |
| `model/fit.tcl` | fits the model's parameters from the block runs of one corner |
| `model/bench.tcl` | the model bench: block runs, fit, model wake and the transistors' wake |
| `model/records.tcl` | model tables for the datasheet, run by `make records` |
| `tests/cases/make_fit_cases.tcl` | types out the fit's test inputs (`tests/cases/fit_*/`) |
| `layout/*.tcl` | Magic scripts that draw the drawn cells (the bandgap core and the amplifier's input pair), run by `make layout` |
| `scripts/layout_png.py` | picture of a drawn cell for `doc/`, run by `make layout-png` |
| `signoff/` | the specification's locked limits, the sign-off configurations (the whole IP, and each drawn cell alone) and the pending list |
| `scripts/plot_data.tcl`, `scripts/plot_*.gp` | bench runs and model records reshaped and drawn for the datasheet by `make plots` and `make model-plots` |
| `scripts/png_sizes.tcl` | size check of the pictures in `doc/` |
| `scripts/datasheet_table.tcl` | the characteristics table, `doc/characteristics.rst`, typed out from a run's figures, the limits, the configuration and the pending list |
| `tests/` | tests of the measurement scripts and the planted faults |
| `doc/datasheet.rst` | the datasheet, with its generated table `doc/characteristics.rst` and curves `doc/*.png` |
| `doc/characteristics_notes` | the reasons that the table gives for stretch rows that are missed |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met while building, with causes and fixes |

## 7 Open items

The wake is not yet a landing. The start-up trips with the core at 3.61,
4.30 and 1.90 times its woken current (trip_core_ratio), and the wake is the
amplifier's recovery from that overdrive, set by the core loop's 0.20 MHz
crossover. A start-up that lands the core at its operating point and faster
core loops were built on development branches and did not land, because
each broke a row that the present design meets (design notes, sections 5.6
and 11.11; design review, section 8). The 3 us wake (wake_fast, a stretch
row, and wake_fast_mc, a project row) is therefore missed. At ss, -40 C the
latch decides slowly on supply ramps of 30 ms or more. The real-number
model's wake is within 3.6, 13.0 and 4.9% of the transistors' at tt,
ss_cold and ff_hot, but it meets the model_wake row on timing rather than on
the waveform's shape (design notes, sections 13.5 and 13.8). The trim's
spare step is out of reach by analysis. The OTA tail misses its 100 mV
saturation margin at the fast, hot, low-supply corner and at three other
crossings. The pull-down that keeps Io from pulsing when EN falls has
little margin on its length at ff_hot, and at ss, 3.6 V, -40 C Io still
rises 5.7% above its woken value when EN falls (with the benches' 10 ns EN
edge; a faster edge, such as a logic gate's, gives a larger pulse). At the
slow crossing with resistors and capacitors low, Io overshoots by 20.1% at
wake. Three findings of the review of the second cut's start-up are still
open. Each is a row of `signoff/pending` with its reason. The .noise
estimate of Io noise misses its 10 pA/rtHz stretch row at every corner,
mostly from the core's pnp flicker noise and the error amplifier.

## 8 Drawn core

The bandgap core is drawn by `layout/core.tcl` and is simulated from its
extracted layout (capacitance only) in every run of `signoff/hurvane.toml`.
The 25 pnp units form a 5x5 common centroid inside a tap ring on the left,
with Q1 at the centre, the eight Q2 units around it and 16 dummies on the
outside. The 74 resistor units lie in two rows of 37 between end dummies tied
to VSS, inside a second tap ring. R1 takes slots 12 and 24 of both rows, and
R2a and R2b alternate in the other slots, so all three share the array's
centre line. The chains are wired on metal2 tracks above and below each row,
and the nets that leave a channel run on metal3 spines between the two
arrays.

![Bandgap core layout](doc/core_layout.png)

The figures below are from `signoff run signoff/core.toml` and from
`signoff sim` of the delta-VBE bench on the extracted core.

| Item | Result |
|---|---|
| size | 300.9 x 49.4 um (14,959 um2 by signoff's area figure) |
| DRC | no errors (KLayout deck and Magic's full rules) |
| LVS | 99 devices and 4 ports match (the four end dummies are shorted and dropped) |
| extracted wiring capacitance | 573.7 fF, capacitance only |
| delta-VBE above VT ln 8, VA held at VB | 1.51% tt, 1.23% ss_cold, 2.41% ff_hot (row: within 3%) |
| R2a/R1 voltage ratio at that point | 8.748 to 8.749 (35/4 = 8.75) |

A Q2 unit left off its emitter bus (`tests/faults/core_q2_off_bus.patch`) is
the planted layout fault, and LVS fails on it.

## 9 Drawn input pair

The error amplifier's input pair is drawn by `layout/amp_pair.tcl` as one row
of ten 20/15 um fingers, dummy, A B B A A B B A, dummy, in one n-well with a
tap ring, and is simulated from its extracted layout in every run of
`signoff/hurvane.toml`. Its extraction carries the n-well's 474 fF to
substrate on NW, which the amplifier ties to S.

![Amplifier input pair layout](doc/amp_pair_layout.png)

The figures below are from `signoff run signoff/amp_pair.toml`.

| Item | Result |
|---|---|
| size | 165.6 x 23.0 um (3,815 um2) |
| DRC | no errors (KLayout deck and Magic's full rules) |
| LVS | match |
| offset sigma, 30 samples, extracted | 0.513 mV tt, 0.511 mV ss_cold, 0.516 mV ff_hot (row: at most 0.69 mV) |

## 10 Drawn schematics

The start-up, the amplifier, the bias, the OTA, the V-I stage and the enable
buffer are drawn in xschem, and their schematics are the source of their
netlists. Each is wired with VDD at the top, VSS at the bottom and the signal
flowing from left to right, and the reason for each size is written beside
its device. Every internal net keeps the name that benches and nodesets
probe (such as `xdut.xsu.arm` and `xdut.xsu.sense`). The wire loads are
still estimates, drawn as ideal capacitors. The bandgap core, the input
pair, the resistor string and the trim are regular arrays, so they stay
typed out from their device lists.

The pictures below are written by `make schematic-pictures`.

![Start-up schematic](doc/startup_schematic.svg)

![Error amplifier schematic](doc/amp_schematic.svg)

![Bias schematic](doc/bias_schematic.svg)

![OTA schematic](doc/ota_schematic.svg)

![V-I stage schematic](doc/vi_schematic.svg)

![Enable buffer schematic](doc/enbuf_schematic.svg)

When these cells replaced their device lists, each new netlist was compared
device by device with the old one (name, model, nets and every parameter,
and the port order), and all six were identical.
