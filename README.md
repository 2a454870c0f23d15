# Hurvane

Hurvane is a fast-wake bandgap current reference for a SKY130 power-management
chip. It sources 16 uA from IOUT, settles within 2% of its final value in
under 10 us after EN rises, and draws nothing with EN low, so the chip can
power it down between duty cycles. When enable rises, its start-up cell pulls
the PTAT gate line down with a sized current pulse, stops once the core
current is up and the error amplifier conducts, and then draws no current.
Every device is a g5v0d10v5 transistor, a pnp_05v5, or a kit resistor or
capacitor of sky130A.

## 1 Block diagram

The signal path is shown below.

```
 EN ─► enbuf ─► en_i, enb_i ─────────────────────► power-down switches of every block
                    │
                    ▼
                startup ── pulls vg down until the core current is up
                    │      and the amplifier conducts (D1 or D2)
                    ▼
   ┌──────────────── bgloop ─────────────────┐
   │  bias (MP0 + PTAT copies) ◄── vg ── amp  │◄── va, vb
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

The table gives every row of the specification as measured by
`signoff run signoff/hurvane.toml` on 2026-12-25 (the landing that added this
table), on the schematic netlists at each corner. No block is drawn yet, so no
figure is from an extracted layout. The verdict of that run was SIGNOFF OPEN:
the only failing item is on the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vbg_drift (ppm/C) | ≤ 60 | 6.62 | 6.37 | 6.82 | met, schematic |
| vbg_mismatch (sigma/mean, 30 samples) | ≤ 0.01 | 0.0070 | | | met, schematic |
| io_trim_err (%) | ≤ 4 | 1.46 | 1.14 | 0.54 | met, schematic |
| wake (us) | ≤ 10 | 2.07 | 5.00 | 2.73 | met, schematic |
| line_reg (%) | ≤ 0.5 | 0.038 | 0.053 | 0.092 | met, schematic |
| idd (uA) | ≤ 110 | 42.3 | | | met, schematic |
| ipd (nA) | ≤ 200 | | | 18.3 | met, schematic |
| trim_step (%) | ≤ 2 | 1.968 | 1.968 | 1.968 | met, schematic |
| trim_span (%) | ≤ 1 | 0.960 | 0.012 | 0.022 | met, schematic |
| io_typ (uA) | 15.52 to 16.48 | 15.84 | | | met, schematic |
| io_corners (uA) | 12.8 to 19.2 | 15.84 | 13.72 | 18.33 | met, schematic |
| core_pm (deg) | ≥ 45 | 87.0 | 81.2 | 95.2 | met, schematic |
| vi_pm (deg) | ≥ 45 | 61.8 | 67.5 | 56.7 | met, schematic |
| startup_ramp (uA) | 12.8 to 19.2 | 15.84 | 13.72 | 18.33 | met, schematic |
| model_wake (%) | ≤ 20 | | | | not built, pending |
| wake_fast (us), stretch | ≤ 3 | 2.07 | 5.00 | 2.73 | missed at ss_cold |
| io_noise (pA/rtHz), stretch | ≤ 10 | 25.0 | 23.1 | 26.7 | missed, a .noise estimate |

The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, resistors and
capacitors high) and ff_hot (3.6 V, 125 C, resistors and capacitors low).
Io at the corners is untrimmed, at code 0111.

## 3 Pins

The IP has the following pins. Logic inputs swing between VSS and VDD.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground and substrate |
| EN | input | high: on; low: every block off, no current path |
| TRIM0..TRIM3 | input | static trim code; Io rises 1.97% a code |
| IOUT | output | 16 uA sourced into a load at 0.7 to 1.5 V |

## 4 Getting started

Two commands do all the set-up and checking on a fresh machine with the tools
below:

| Command | What it does |
|---|---|
| `make` | types out the schematics, netlists them and wakes the whole circuit at tt, printing Io (`io_ua`) and the wake time (`t_settle_us`) |
| `make test` | the measurement scripts' tests and `signoff run signoff/hurvane.toml`, then prints the pending list |
| `make layout` | draws the bandgap core with Magic (`build/layout/core.gds`) |
| `make layout-png` | renders each drawn cell to `doc/CELL_layout.png` in the kit's KLayout colours |

The project needs these tools on the PATH: `signoff`, xschem, ngspice, Magic,
Netgen, Icarus Verilog, tclsh and make, with the sky130A kit under
`PDK_ROOT`. Magic, Netgen and Icarus Verilog serve the drawn core and the
model, which come later; `.ci/run` checks for every one of them. `.ci/run`
runs the whole check from a clean clone with an empty home folder.

`signoff` is the project's sign-off tool. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`, which `make test` prints.

## 5 Operation

With EN low, vg is held at VDD, the amplifier's first-stage outputs D1 and D2
and the OTA output are clamped to VSS, the mirror gates are at VDD, the trim
switches are open and the start-up latch is armed. No path from VDD to VSS
conducts.

The error amplifier drives the gate of MN3 (node DRIVE), and MN3's drain
is the gate line vg, held by a PMOS diode of two MP0 units with 3 pF to VDD.
vg is therefore referenced to VDD, so Io does not follow the supply above the
core loop's bandwidth. The amplifier's second-stage load takes its gate
through a 4 MOhm, 0.5 pF filter, because the amplifier's bias comes from vg
and would otherwise close a positive loop around MN3. A 2.3 MOhm string adds
a floor to the amplifier's bias, so a dip of the core current cannot starve it.

When EN rises, the start-up shares a capacitor precharged to VDD with DRIVE,
which puts MN3 near its operating current, and MNI pulls vg down with a
pulse sized for the capacitance on vg. A 1:5 copy of the core source senses
the core current, and the latch trips when it passes its threshold. The trip
ends the injection, turns the sense leg off, and closes the load's filter,
which a transmission gate has shorted until then. D1 is lifted through the
Miller capacitor and stays above VSS. The latch's arm-side pull-up is far
stronger than its trip-side pull-up, so a supply that rises with EN tied high
leaves it armed however slowly it rises.

The OTA copies Vbg onto the top of the resistor string through the follower
MN_F, and the wide-swing cascode mirror returns the follower's current as Io.
Its cascodes are biased from a 1:16 sample of the mirror's own current. Trim
code k closes the foot switch at tap k; the taps are spaced geometrically, so
each code changes Io by 1.97%, and the typical part lies between codes 0111
and 1000.

## 6 Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| `cells/*.cell` | leaf cells as Tcl device lists, with the reason for each size |
| `cells/*.sch`, `cells/*.sym` | xschem schematics and symbols typed out from the lists by `scripts/mkcell.tcl` |
| `spice/` | hand-written SPICE above the leaves: `bgamp`, `bgloop`, the top level `hurvane` |
| `benches/` | ngspice testbenches, one for each bench of the sign-off configuration |
| `benches/nodeset.inc` | woken-circuit nodesets, typed out by `scripts/mknodeset.tcl` |
| `scripts/settle.tcl` | wake time from the wake bench's waveform |
| `layout/*.tcl` | Magic scripts that draw the drawn cells (the bandgap core and the amplifier's input pair), run by `make layout` |
| `scripts/layout_png.py` | picture of a drawn cell for `doc/`, run by `make layout-png` |
| `signoff/` | the specification's locked limits, the sign-off configurations (the whole IP, and each drawn cell alone) and the pending list |
| `tests/` | tests of the measurement scripts and the planted faults |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met while building, with causes and fixes |

## 7 Open items

The model, the drawn amplifier pair and the datasheet are not built yet, and
the trim's spare step is out of reach by analysis. Each is a row of `signoff/pending` with its reason. Of the stretch
rows, the wake misses 3 us at ss_cold (5.00 us) and the .noise estimate of Io
noise misses 10 pA/rtHz at every corner, mostly from the core's pnp flicker
noise and the error amplifier.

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

