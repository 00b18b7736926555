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

Two commands do all set-up on a fresh machine and run the work:

| Command | Does |
|---|---|
| `make signoff` | Installs the Python packages, netlists the schematics, draws every layout in Magic and runs `signoff run` on every configuration in signoff/ |
| `make test` | Installs the Python packages and runs the tests |

CI runs `bash .ci/run`, which installs the system and Python packages it
uses, runs both commands and prints signoff/pending at the end. On a clean
clone with an empty HOME it took 28 s and 33 s in two runs on the
development machine (8 cores), against a limit of 60 minutes.

## Sign-off

The machine's `signoff` command is the project's sign-off and a tool that
the project needs. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every item that failed is a row of signoff/pending, which
lists each figure not yet met and each cell, row, fault and view not yet
built. The limits and corners are locked copies in signoff/*.limits.toml.

| Configuration | Cells | State |
|---|---|---|
| signoff/primitives.toml | switch, guard_ptap, guard_nwell | SIGNOFF OPEN: four primitive rows wait for their cells |
| signoff/integrator.toml | ota, integrator, integrator_conv | not written yet (pending integrator:*) |
| signoff/quantizer.toml | comparator, quantizer | not written yet (pending quantizer:*) |

## Figures

The figures below come from `signoff run signoff/primitives.toml`, as
written to build/signoff/primitives/spec/values.csv and report.json by the
run in .ci/run on a clean clone. The switch is extracted with wire
resistance.

| Figure | Typical | Slow-hot | Fast-cold | Limit |
|---|---|---|---|---|
| switch.ron_ohm | 2261 | 3181 | 1497 | 5000 max |

| Cell | Area (um^2) |
|---|---|
| switch | 98.9 |
| guard_ptap | 53.6 |
| guard_nwell | 65.6 |

## Tools and packages

The machine tools used are Magic, Netgen, KLayout, xschem and ngspice, all
called through `signoff` or the build, and OpenVAF for the Verilog-A models
that come later. The process kit is ihp-sg13g2 under PDK_ROOT. The Python
packages are this repository's own (sg13hv, the layout library, and
frontend, the blocks) and pytest for the tests. Notes on the tools'
behaviour are in doc/tools.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| sg13hv/ | Layout library: cell, Magic Tcl writer and runner, hv MOS wrappers, guard rings, switch |
| frontend/ | Sizing source, netlister, test cells and the layout build |
| xschem/ | Symbols and schematics |
| benches/ | ngspice benches that signoff runs |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| tests/ | pytest cases |
| doc/ | Datasheet, design review and tool notes |
