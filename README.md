# chrsize

chrsize sizes, simulates, lays out and diagnoses an inductorless wideband
noise-cancelling LNA on IHP SG13G2. The block is built from sg13_lv_nmos and
sg13_lv_pmos devices, rppd resistors and cap_cmim capacitors, and runs from
1.2 V. The Python tool and the block are developed together, and the block,
signed off against its locked specification, is the proof that the tool works.

The tool has one command, `chrsize`, with the verbs `lut`, `size`, `sim`,
`layout` and `diag`. This release draws the layout primitives (mos, pair,
rppd, cmim and guard) and their five test cells, and checks the guard rings
of any GDS. The other verbs, the block and its views are not built yet, and
each stands as a row in signoff/pending.

## Set-up on a fresh machine

| command | what it does |
|---|---|
| `make lna` | installs the package in build/venv and runs the main job: the test cells under build/gds/ and the guard-ring check |
| `make test` | installs the test dependencies and runs the tests |

## Tools the project needs

The machine's process kit ihp-sg13g2 under `$PDK_ROOT`, KLayout with its
Python module, Magic, Netgen and ngspice, and the sign-off command `signoff`.
chrsize and the Makefile start every kit tool with `PDK=ihp-sg13g2` and
`PDK_ROOT` set, because the shell may name another kit.

`signoff run signoff/lna.toml` judges what the project has built. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is a row of signoff/pending, and the block is not signed off while that
list holds a row.

## Layout

Each primitive is a plain function that draws into a klayout.db cell. Layer
numbers and rule values are read from the kit at run time. The layers come from
the kit's KLayout layer table (sg13g2.lyp), because the kit's stream map file
(sg13g2.map) names only the metals and vias, and the rule values come from the
rule table of the kit's KLayout DRC deck.

| primitive | parameters | drawing |
|---|---|---|
| mos | nmos or pmos, finger width, L, fingers, gate ends | shared source and drain columns, Metal1 strips to a source strap below and a drain strap above, contacted poly gate bars on one or both ends, n-well and pSD for pmos |
| pair | two devices, fingers each | interdigitated common-centroid on one diffusion, dummy fingers at both ends tied off |
| rppd | width, length, segments, series or parallel | contacted heads, salicide block, pSD and the resistor markers |
| cmim | width, length | MIM plate with its Vmim array to a TopMetal1 top plate, bottom plate on Metal5 |
| guard | enclosed box, kind | a ptap ring tied to vss around NMOS groups, or an ntap ring in an n-well tied to vdd around PMOS groups |

`chrsize layout prim_nmos ...` writes build/gds/NAME.gds, and
`chrsize layout check GDS ...` fails with 'guard ring missing' and the group's
place when a MOS group lacks a closed ring of its kind. The test cells'
schematics are written apart from the layout, in cells/.

## Repository

| path | content |
|---|---|
| chrsize/ | the package |
| cells/ | SPICE schematics of the test cells |
| signoff/ | lna.toml, the locked copy lna.limits.toml, and pending |
| tests/ | pytest tests, cases/ (written by the project), faults/ (planted faults) |
| doc/ | design_review.rst |
| .ci/run | installs what it uses, runs `make test` and `make lna`, runs `signoff run signoff/lna.toml` and prints signoff/pending |
