# Wolcap delta-sigma front end on IHP SG13G2

This repository holds the front end of a third-order, 15-level audio
delta-sigma modulator in IHP SG13G2, drawn with the kit's 3.3 V devices only.
Its first integrator is the low-power switched-capacitor integrator of
Wang and Temes with Ns = 2: two 0.5 pF capacitors per side are charged in
parallel on phase 1 and stacked in series on phase 2, so the OTA sees a
smaller load and a larger feedback factor at the same kT/C noise. A
conventional integrator is built beside it for comparison, and a flash
quantizer of 14 strongARM comparators with 4-bit offset trim follows.

Every layout is drawn by the project's own Python library, sg13hv, which
writes Magic Tcl over the kit's device generators. Sizes have one source,
frontend/sizing.py, which both the xschem schematics and the layout
generators read.

## Commands

The commands below are run from the clone's root. The first two do all
set-up on a fresh machine and run the work.

| Command | Does |
|---|---|
| `make signoff` | Installs the Python packages, netlists the schematics, draws every layout in Magic and runs `signoff run` on every configuration in signoff/ |
| `make test` | Installs the Python packages and runs the tests |
| `make rings` | Draws the layouts and runs the project's guard-ring rule on every cell with a ring (also part of `make signoff`) |
| `make study-switch` | Runs the switch's hand-estimate deck in plain ngspice (Layout primitives of sg13hv, section 2.2) |
| `make study-dummies` | After `make signoff`, runs the switch bench with and without the dummies (Layout primitives of sg13hv, section 2.1) |
| `make study-benches` | Runs the pair and mirror benches and the mirror's saturation window on the schematics at the three corners in plain ngspice (Layout primitives of sg13hv, sections 4.1 and 5.1) |
| `make study-drains` | After `make signoff`, measures the pair's drain capacitance by the bench's AC runs and by a step charge, on the schematic and the extracted cell (Layout primitives of sg13hv, section 4.1) |
| `make study-order` | After `make layout`, measures the Ns cell's input-path third harmonic with either phase-1 order at the three corners (Layout primitives of sg13hv, section 7.3.2) |
| `make study-sine` | After `make layout`, compares the static fit of the third harmonic with a sine and its DFT at typical (same datasheet, section 7.3.1) |
| `make study-integrator-ns` | After `make signoff`, runs the integrator's step bench on its schematic with the extracted Ns cell, with the drawn CI and with CI placed between the two path gains (Layout primitives of sg13hv, section 7.2) |
| `make study-capacitors` | Runs the array and Ns cell benches on the schematics at the three corners in plain ngspice, and the Ns cell bench under other solver settings (Layout primitives of sg13hv, sections 6.1 and 7.1) |
| `make study-devices` | Measures the hv MOS table (gm/ID, gate capacitance, flicker) at the three corners and writes studies/hv_devices.csv, which the sizing code reads |
| `make study-ota` | Prints the sizing report, and runs the OTA's loop, step and noise benches on its schematic at the three corners and with a half-width input pair (Low-power integrator on the schematic, sections 2.3 to 2.5) |
| `make study-noise` | Runs the integrator's noise bench three times at typical for its scatter, and once with the OTA's source off against kT/C by hand (same datasheet, section 3.4); about 33 minutes on four cores |
| `make clean` | Removes build/, the venv included |

The Python packages are installed into a virtual environment of the clone,
build/venv, made with `python3 -m venv`. Every Python step of the Makefile
runs build/venv/bin/python, so two clones on one machine never load each
other's code, and nothing is installed into the machine's Python. The venv
is made again when pyproject.toml changes. To run a step by hand, call the
venv's Python from the clone's root, for example
`build/venv/bin/python -m frontend.layout switch`.

`make signoff` exits with 0 when every configuration ends in SIGNOFF PASS
or SIGNOFF OPEN. On SIGNOFF FAIL `signoff run` exits with 1, and make then
exits with 2, its status for a failed recipe.

Before anything is installed, make checks that HOME is set and is a folder
(Magic dies with signal 11 without it), that the tools are on PATH, and
that the kit files used by the build are present under
PDK_ROOT/ihp-sg13g2: libs.tech/magic/ihp-sg13g2.magicrc,
libs.tech/xschem/xschemrc and the folder libs.tech/ngspice/models. A
missing one stops the build with a message that names it.

CI runs `bash .ci/run`, which installs the system packages it uses (make,
and python3-venv where `python3 -m venv` fails without it), runs `make
test` and `make signoff`, and prints signoff/pending at the end. On a
clean clone, with the venv made and its packages fetched from PyPI, one
run took 2,049 s (34 minutes) on the development machine (8 cores), with
four other noise runs sharing it, against a limit of 60 minutes. The
integrator's noise bench takes most of it, about 30 minutes a corner with
the three corners run side by side (Low-power integrator on the
schematic, section 3.5). On two cores the projected run is about 50
minutes.

## Sign-off

The machine's `signoff` command is the project's sign-off and a tool that
the project needs. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every item that failed is a row of signoff/pending, which
lists each figure not yet met and each cell, row, fault and view not yet
built. The limits and corners are locked copies in signoff/*.limits.toml.

| Configuration | Cells | State |
|---|---|---|
| signoff/primitives.toml | switch, guard_ptap, guard_nwell, diffpair, mirror, cap_array, ns_cap | SIGNOFF PASS |
| signoff/integrator.toml | ota, integrator (schematics only) | SIGNOFF OPEN: every row is met on the schematic and pending until the layouts |
| signoff/quantizer.toml | comparator, quantizer | not written yet (pending quantizer:*) |

The locked files are checked with `signoff lock`. When it reports a
locked file as missing or changed, copy the locked files again from the
clone's root and run the check once more:

    rsync -rl --exclude pending ../shared/lock/ .
    signoff lock

The copy leaves out the pending list, so signoff/pending keeps the
project's own rows. Rows added to the locked list,
../shared/lock/signoff/pending, are taken over by hand.

## Figures

The figures below come from `signoff run signoff/primitives.toml`, as
written to build/signoff/primitives/spec/values.csv, report.json and the
benches' run logs by a run on the development machine before the landing. The switch, the pair, the mirror and the
Ns cell are extracted with wire resistance, the array with capacitance only.

| Figure | Typical | Slow-hot | Fast-cold | Limit |
|---|---|---|---|---|
| switch.ron_ohm | 3045 | 4287 | 2017 | 5000 max |
| switch.feedthrough_pct | 0.0525 | 0.0525 | 0.0525 | 0.1 max (own row) |
| switch.injection_mv | 0.137 | 0.093 | 0.211 | 0.25 max (own row) |
| pair.offset_mv | 0.00031 | 0.00031 | 0.00031 | 0.5 max |
| pair.drain_balance_ff | 0.0139 | 0.0139 | 0.0139 | 0.5 max (own row) |
| mirror.error_pct | 0.576 | 0.578 | 0.592 | 2 max |
| array.error_pct | 0.0008 | 0.0008 | 0.0009 | 1 max |
| array.coupling_pct | 0.153 | 0.139 | 0.170 | 0.5 max (own row) |
| nscell.error_pct | 1.117 | 1.055 | 1.169 | 3 max |
| nscell.q_fc | 252.68 | 277.69 | 227.62 | (249.89 by hand at typical) |
| nscell.input_error_pct | 2.39 | 2.15 | 2.69 | not yet held |
| nscell.dac_error_pct | 4.87 | 4.51 | 5.32 | not yet held, over 3 |
| nscell.ratio_pct | 6.92 | 6.37 | 7.61 | 2 max (stretch, unmet) |
| nscell_linearity.hd3_db | 85.2 | 88.5 | 83.1 | 90 min (stretch, unmet) |

The Ns cell's figures scatter by up to 0.03 % (absolute) between builds
of the same layout, because Magic's resistance extraction gives it a
different wire network in each build (Tool behaviour, 9.8). The DAC
path's error is printed without a row until the cell meets 3 % on it
(Layout primitives of sg13hv, section 7.2).

| Cell | Area (um^2) |
|---|---|
| switch | 98.2 |
| guard_ptap | 53.6 |
| guard_nwell | 65.6 |
| diffpair | 316.9 |
| mirror | 431.9 |
| cap_array | 30951 |
| ns_cap | 4528.8 |

## Sizing, the OTA and the integrator

The integrator's sizing is code. frontend/equations.py holds the paper's
feedback factor, load and noise expressions, and frontend/ota_model.py
predicts the OTA's settling, current and noise from its sizes and the hv
device table. The report is printed by

    build/venv/bin/python -m frontend.sizing --report

The folded-cascode OTA (xschem/ota.sch) and the low-power integrator
(xschem/integrator.sch) have their schematics only. The figures below
come from `signoff run signoff/integrator.toml` on those schematics, as
written to build/signoff/integrator/spec/values.csv by the CI run on a
clean clone. Where a bench prints a figure for each path, the worse is
given.

| Figure | Typical | Slow-hot | Fast-cold | Limit |
|---|---|---|---|---|
| loop.gain_db | 85.68 | 85.06 | 86.29 | 60 min |
| step.settle_ns | 112.4 | 130.5 | 96.2 | 150 max |
| step.gain | 0.5095 | 0.5086 | 0.5107 | 0.475 to 0.525 |
| step.supply_ua | 20.77 | 20.72 | 20.82 | 80 max |
| noise.inband_uv | 19.54 | 20.64 | 17.66 | 25 max |
| step.cm_gap_mv | 0.85 | 1.52 | 1.26 | 20 max (own row) |
| startup.startup_cycles | 34 | 34 | 34 | 40 max (own row) |
| ota_step.settle_ns | 102.3 | 108.9 | 95.8 | 150 max (own row) |
| ota_step.supply_ua | 20.77 | 20.72 | 20.83 | 80 max (own row) |
| ota_noise.flicker_uv | 6.94 | 8.09 | 5.66 | 14.0 max (own row) |

The input path's gains are 0.4954, 0.4958 and 0.4949. trnoise does not
repeat, so noise.inband_uv moves by up to about 0.6 % between runs.

## Models and corners

The project uses the kit's models listed below.

| Model | Device | Subcircuit pins | Loaded through |
|---|---|---|---|
| sg13_hv_nmos | 3.3 V NMOS | d g s b | cornerMOShv.lib |
| sg13_hv_pmos | 3.3 V PMOS | d g s b | cornerMOShv.lib |
| cap_cmim | MIM capacitor | PLUS MINUS | cornerCAP.lib |
| rppd | p+ poly resistor | 1 2 bn | cornerRES.lib |

In a netlist the MOS w is the width of all fingers together, with the
finger count in ng. In sg13hv the width is given per finger.

The three corners of signoff/primitives.limits.toml load the sections of
the kit's ngspice libraries given below, all at a supply of 3.3 V.

| Corner | Process, temperature | cornerMOShv.lib | cornerRES.lib | cornerCAP.lib |
|---|---|---|---|---|
| typical | tt, 27 C | mos_tt | res_typ | cap_typ |
| slow_hot | ss, 85 C | mos_ss | res_wcs | cap_wcs |
| fast_cold | ff, -40 C | mos_ff | res_bcs | cap_bcs |

The run decks that signoff writes (run.sp in each run folder under
build/signoff/) also load sections of cornerMOSlv.lib, cornerHBT.lib and
cornerDIO.lib, which the project does not use.

signoff supplies these models to its own runs. A deck run in plain ngspice
needs a copy of PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit beside
it with `set num_threads=1` added, PDK=ihp-sg13g2 in the environment, and
`.lib` lines for the sections, as `make study-switch` does for
studies/switch_hand.sp.

## Drawing a cell in Python

A cell is drawn by calling a primitive with its devices and handing the
result to `sg13hv.tcl.build`, which runs Magic and writes
build/gds/NAME.gds. MOS widths (per finger) and lengths are in
micrometres, and rectangles are in nanometres. The example below draws a
switch with four fingers a side, wider than the test cell, and a p-tap ring
around a 4 um by 3 um box. It is run by tests/test_readme.py.

```python
from sg13hv import tcl
from sg13hv.devices import mos
from sg13hv.geometry import Rect
from sg13hv.guard import guard_ring
from sg13hv.caparray import cap_array
from sg13hv.mim import mim
from sg13hv.mirror import cascoded_mirror
from sg13hv.nscell import ns_cell
from sg13hv.pair import pair
from sg13hv.switch import switch

# Switch, four fingers a side
nmos = mos("sg13_hv_nmos", 0.7, 0.45, 4)
pmos = mos("sg13_hv_pmos", 1.4, 0.40, 4)
dummy_nmos = mos("sg13_hv_nmos", 0.7, 0.45, 2)
dummy_pmos = mos("sg13_hv_pmos", 1.4, 0.40, 2)
wide = switch(nmos, pmos, dummy_nmos, dummy_pmos, name="switch_wide")
print(tcl.build(wide, "build"))

# Guard ring around a box
ring = guard_ring("ptap", Rect(0, 0, 4000, 3000), name="ring_ptap")
print(tcl.build(ring, "build"))

# Interdigitated PMOS pair, 8 um / 1 um a side, and an NMOS mirror 1:3
pair_p = pair("sg13_hv_pmos", 8.0, 1.0, 4, "interdigitated", guard="nwell", name="pair_p")
print(tcl.build(pair_p, "build"))
mirror_3 = cascoded_mirror("sg13_hv_nmos", 4.0, 2.0, 4.0, 1.0, 3, guard="ptap", name="mirror_3")
print(tcl.build(mirror_3, "build"))

# Two capacitors of 2 and 4 units of 5 um, and an Ns = 3 cell of 18.2 um units
caps = cap_array(mim(5.0), [("a", 2), ("b", 4)], name="caps_small")
print(tcl.build(caps, "build"))
ns3 = ns_cell(3, mim(18.2), wide, name="ns3_cap")
print(tcl.build(ns3, "build"))
```

Each dummy must have the model, finger width and length of its main
device and half its fingers, or `switch` refuses it. `pair` takes each
side's total width and finger count (for the centroid pattern a multiple
of 4 and at least 8), and `cascoded_mirror` the reference
devices' widths and a whole-number ratio up to 8. `mim` takes the side of
a square unit, `cap_array` a list of capacitors as names and unit counts
(ports NAME_top and NAME_bot, the bottom plate on Metal5), and `ns_cell`
Ns of at least 2, the unit and a drawn switch that it repeats.

## Tools and packages

The machine tools used are Magic, Netgen, KLayout, xschem and ngspice, all
called through `signoff` or the build, and OpenVAF for the Verilog-A models
that come later. The process kit is ihp-sg13g2 under PDK_ROOT. The Python
packages are this repository's own (sg13hv, the layout library, and
frontend, the blocks), klayout from PyPI for its Python module klayout.db,
and pytest for the tests. Notes on the tools' behaviour are in
doc/tools.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| sg13hv/ | Layout library: cell, Magic Tcl writer and runner, hv MOS and MIM wrappers, guard rings, switch, differential pair, cascoded mirror, unit-capacitor array, Ns cell |
| frontend/ | Sizing source, integrator equations, OTA model, hv device table reader, netlister, test cells and the layout build |
| xschem/ | Symbols and schematics |
| benches/ | ngspice benches that signoff runs |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| studies/ | ngspice decks behind hand figures, run outside signoff |
| tests/ | pytest cases, with their input files in tests/cases/ |
| doc/ | Datasheet, design review and tool notes |
