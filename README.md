# chrsize

chrsize sizes, simulates, lays out and diagnoses an inductorless wideband
noise-cancelling LNA on IHP SG13G2. The tool and the block are developed
together, and the block, signed off against its locked specification, is the
proof that the tool works. LNA design (doc/design.rst) describes the circuit,
LNA datasheet (doc/datasheet.rst) gives its figures, Topology study
(doc/nf_study.rst) tells how its stage was chosen, and Design review table
(doc/design_review.rst) holds the review rows.

The verbs of `chrsize` build the gm/ID lookup tables (`lut`), size the block
(`size lna`), export its schematic netlist (`netlist`), run the testbenches
over the sign-off corners and mismatch (`sim lna`), and draw and check the
test cells of the layout primitives (`layout`). The diagnosis (`diag lna`),
the block's layout and its views are not built yet. Each stands as a row of
signoff/pending, as does every row of the specification that the schematic
misses.

## Set-up on a fresh machine

| command | what it does |
|---|---|
| `make lna` | installs the package in build/venv and runs the targets lut, size, netlist, sim, layout and check-layout |
| `make test` | installs the package with pytest in build/venv and runs the tests |

Either command may come first on a fresh clone, and each builds build/venv
before it runs anything in it. `make lna` fails when a binding row misses
without a row in signoff/pending. CI (.ci/run) runs the two commands in the
order of the table with an empty HOME, then `signoff run signoff/lna.toml`,
and prints signoff/pending.

## Tools the project needs

The project needs the IHP SG13G2 PDK (ihp-sg13g2) under `$PDK_ROOT`, which the
Makefile sets to /opt/pdk unless it is given, KLayout with its Python module,
Magic, Netgen, ngspice, xschem and the sign-off command `signoff`. The global
option `chrsize --kit` accepts ihp-sg13g2 alone.
`make install` puts NumPy, Matplotlib, the KLayout module and pytest into
build/venv. The post scripts of the testbenches also run under the system's
`python3` when `signoff` calls them, and need NumPy there. chrsize and the
Makefile start every PDK tool with `PDK=ihp-sg13g2`, because the shell may
name another PDK.

`signoff run signoff/lna.toml` judges what the project has built. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is a row of signoff/pending, and the block is not signed off while that
list holds a row.

## Inputs

The locked specification signoff/lna.limits.toml holds the rows and the
corners tt, slow_hot and fast_cold, and the verbs name corners by these names.
specs/lna_5g.toml holds only the block's conditions and the sizing targets.
A TOML file with a wrong type, a missing key or an unknown key stops the verb
with one line naming the file and the key.

design/lna_devices.toml is the one place where the block's devices are
listed. chrsize/circuit.py reads and checks it, and the sizing, the
small-signal model, the sizes file and the netlist check take their devices
and connections from it.

| field | meaning |
|---|---|
| kind | nmos, pmos, rppd or cmim |
| pins | the nets in the order of the PDK symbol's pins |
| role | signal, coupling, gate feed, bypass, bias or startup |
| group | the array of one kind that the block's layout will draw together, each MOS group in its own guard ring |
| noise | whether the device is a source of the sizing's noise breakdown |

Its topology `boosted`, the table less M8, C8, RG8, MB14, MB15 and CF8, is
the topology study's stage without the PMOS half of the booster.

## Lookup tables

`chrsize lut --dev DEV` sweeps a two-finger unit of each length in ngspice,
one process for each device, corner and temperature, and stores a table of
per-width quantities in OUT, with the run folders under OUT/run/.

| option | meaning | default |
|---|---|---|
| --dev | sg13_lv_nmos, sg13_lv_pmos, or both comma-separated | required |
| --l | comma-separated lengths in um, from 0.13 to 10 | 0.13,0.2,0.4,1.0 |
| --corners | comma-separated corners, each swept at its process and temperature | tt |
| --temp | comma-separated temperatures in C in place of each corner's own, given as `--temp=-40` when negative | the corner's |
| --limits | the file that names the corners | signoff/lna.limits.toml |
| --rf | the RF model, rfmode=1 | off |
| --pre-layout | pre_layout of the RF model, 0 or 1, only with --rf | 1 |
| --finger-width | finger width in um, from 0.15 to 10 | 5.0 |
| --jobs | worker count, at most the usable cores | those cores |
| --out | folder for the tables | build/lut |
| --at | print the stored figures at a point such as gm_id=10,l=0.2,vds=0.6 | none |
| --plot | draw the gm/ID, fT and gm/gds charts into OUT/plots/ | off |

With `--at` or `--plot` it reads the named tables and sweeps nothing.
The grid is VGS and VDS from 0 to 1.3 V in steps of 25 and 50 mV, VSB of 0,
0.15, 0.3 and 0.45 V, and the listed lengths, with pmos voltages as
magnitudes. A table is named by device, process, temperature, finger width,
finger count and model, as in
sg13_lv_nmos_mos_ss_85C_w3p24_ng2_plain.npz. The RF tables take their
capacitances from an ac run, because the operating point under rfmode=1
leaves out much of the gate charge. LNA datasheet (Lookup tables) gives the
error of the interpolation between lengths.

### Runs

Every deck runs as `ngspice -b` in its run folder with its output in run.log,
and a run fails on an error line there, because ngspice exits 0 after many
errors.

`python3 scripts/lut_benchmark.py` times `chrsize lut` for one device at
mos_tt and 27 C on the grid above with four lengths against one plain ngspice
deck of the project's own that sweeps the same points and saves the same
values in one process. It alternates the two seven times and prints the ratio
of the medians, chrsize over the plain deck. Two runs of the script for
sg13_lv_nmos on the 8 cores of this machine printed ratios of 0.87 and 0.94,
and in both chrsize's own ngspice process took all but 0.03 s of its 1.2 to
1.4 s.

## Sizing

`chrsize size lna` sizes the block by the gm/ID method on the relations of
LNA design (Relations).

| option | meaning | default |
|---|---|---|
| --spec | conditions and sizing targets | specs/lna_5g.toml |
| --lut | folder of the lookup tables | build/lut |
| --limits | the locked specification | signoff/lna.limits.toml |
| --out | sizes file to write | design/lna_sizes.toml |
| --schematic | schematic that receives the values, or none | xschem/lna.sch |

It reads the device table, the corners and rows of the locked specification
and the lookup tables of every corner, and runs ngspice briefly for the signal
devices' capacitances and noise. It prints the devices, the operating point,
the headroom and the predicted figures at each corner, then writes the sizes
file and the schematic's values. It writes nothing and exits 1 when the input
conductance leaves `input_window`, the input capacitance exceeds its budget,
a device lacks `headroom` above VDsat, or MS2 sinks less than five times the
current of MS3. A missing table stops it with the command that makes it. LNA
datasheet (Tracking of the sizing model) states how closely the predictions
follow the testbenches.

## Netlist

`chrsize netlist` writes the sizes into the schematic and exports
OUT/lna.spice as `.subckt lna in out vdd vss` with xschem and the PDK's
xschemrc. It fails on any error or warning of xschem and on any device, size
or pin that differs from the sizes file or the device table.

| option | meaning | default |
|---|---|---|
| --sizes | sizes file | design/lna_sizes.toml |
| --schematic | schematic that receives the values | xschem/lna.sch |
| --out | folder for the netlist and xschem.log | build/netlist |
| --topology | the device table's topology that the export is held to, complementary or boosted | complementary |

The netlist gives every MOS pre_layout=1, the schematic form. `make sim-bound`
simulates it with pre_layout=0 and no wiring, the form that signoff's
extraction writes before it adds the wiring.

## Simulation

`chrsize sim lna` runs the testbenches on a netlist and judges every row of
the specification. The mismatch samples run at tt for the rows judged on
samples.

| option | meaning | default |
|---|---|---|
| --corners | comma-separated corners | all of the limits file |
| --mc | mismatch samples at tt | 0 |
| --seed | seed of the first sample, and sample k has seed + k | 11 |
| --benches | comma-separated testbenches | all five |
| --netlist | the netlist that holds `.subckt lna` | build/netlist/lna.spice |
| --limits | the locked specification | signoff/lna.limits.toml |
| --bench-folder | folder of the decks | benches |
| --jobs | worker count, at most the usable cores | those cores |
| --out | folder for the results | build/sim |
| --pending | a pending list whose rows let a miss of theirs pass | none |

Seed n is signoff's sample n. Each run has its folder under
OUT/runs/BENCH/CORNER. The verb writes OUT/table.md with every row at each
corner, the mismatch statistics and the noise sources, OUT/values.csv and
plots of gain, phase, S11 and NF, and replaces OUT only when all are done.

| exit status | meaning |
|---|---|
| 0 | every binding row judged here is met, or its miss is pending |
| 1 | a binding row misses at a corner or in a sample, and no pending row covers it |
| 2 | a bad option or input, a failed run or a missing figure |
| 130 | interrupted, and the ngspice processes are stopped |

A pending row with the key `lna:spec`, `lna:spec:ROW` or `lna:spec:ROW/FORM`
covers a miss of ROW. `make sim` passes signoff/pending, which makes it the
check of the sampled rows at slow_hot and fast_cold that signoff leaves out
(`chrsize:spec:sampled_corners`).

### Benches

The testbenches are ngspice decks in benches/. Each drives `lna` from
`{rsource}` into `{cload}` and prints its figures as `name = value`, and
`python3 -m chrsize.post BENCH` computes those that need more.
signoff/lna.toml names all but trnoise, which only `chrsize sim` runs.

The seconds are those of one run on one thread, the median over the runs of
one `make sim` of the committed design on the schematic netlist, on this
machine's 8 cores with up to eight runs at once. `chrsize sim` forecasts its
run time from them.

| bench | measures | seconds a run |
|---|---|---|
| ac | gain and phase at 5.2 GHz, the -3 dB edge, the supply current | 1.3 |
| sp | the largest S11 from 2 to 5.8 GHz | 0.4 |
| noise | NF at 5.2 GHz | 0.5 |
| twotone | IIP3 from tones at 5.18 and 5.22 GHz | 39 |
| trnoise | the output noise of a transient noise source against .noise | 270 |

## Layout

`chrsize layout NAME...` draws the test cells prim_nmos, prim_pmos,
prim_pair, prim_rppd and prim_cmim, or all of them for `prims`, into
OUT/NAME.gds, with layers and rules read from the PDK. `chrsize layout check
GDS...` exits 1 with `guard ring missing` when a MOS group lacks a closed ring
of its kind. The block's layout is not built yet, and `chrsize layout lna`
exits 2 naming the row `chrsize:layout:lna`.

| option | meaning | default |
|---|---|---|
| --out | folder for the GDS files | build/gds |

## Diagnosis

`chrsize diag lna` will name the part of the block that has shifted. It is
not built yet, and it exits 2 naming the row `chrsize:diag` of
signoff/pending.

| option | meaning | default |
|---|---|---|
| --freq | comma-separated test frequencies in MHz | 5200,5775 |

## Makefile targets

| target | runs | results |
|---|---|---|
| install | venv and package | build/venv |
| lna | install, lut, size, netlist, sim, layout, check-layout | all below |
| lut | the twelve tables, both kinds and models at three corners | build/lut/ |
| size | `chrsize size lna` | design/lna_sizes.toml, xschem/lna.sch |
| netlist | `chrsize netlist` | build/netlist/ |
| sim | `chrsize sim lna --mc 40 --seed 11 --pending signoff/pending` | build/sim/ |
| sim-bound | ac, sp and noise with pre_layout=0 | build/sim_bound/ |
| study | the study's attempts 2 to 5, or `STUDY="name:topology ..."` | build/study/NAME/ |
| layout | the five test cells | build/gds/ |
| check-layout | the guard-ring check of the test cells | none |
| signoff | `signoff run signoff/lna.toml` | signoff's report |
| test | pytest | none |
| clean | removes build/ | none |

CI runs none of the study. Topology study (Method) describes `make study` and
the scripts in study/.

## Package modules

| module | holds |
|---|---|
| cli | the verbs and their options |
| config | TOML checks, the limits and corners |
| constants | physical constants, drawing grid |
| pdk | PDK paths and environment |
| ngspice | runs, worker pool, raw files |
| circuit | the device table |
| sizes | the sizes file |
| lut | table options, loading, lookup |
| sweep | sweep decks, writing tables |
| lut_views | `--at` and `--plot` |
| size | `chrsize size lna` |
| stage | closed-form stage relations |
| bias | operating point, headroom, start-up |
| admittance | device capacitances and noise from ngspice |
| network | small-signal model and predictions |
| report | the sizing's printed tables |
| solve | iteration and bisection |
| passives | rppd and cap_cmim values |
| netlist | schematic values, export, checks |
| sim | `chrsize sim lna` |
| post | testbench post scripts |
| layout/ | primitives, test cells, guard-ring check |
