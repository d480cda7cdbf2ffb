# chrsize

chrsize sizes, simulates, lays out and diagnoses an inductorless wideband
noise-cancelling LNA on IHP SG13G2. The block is built from sg13_lv_nmos and
sg13_lv_pmos devices, rppd resistors and cap_cmim capacitors, and runs from
1.2 V. The Python tool and the block are developed together, and the block,
signed off against its locked specification, is the proof that the tool works.

The tool has one command, `chrsize`, with the verbs `lut`, `size`, `netlist`,
`sim`, `layout` and `diag`. This release builds the lookup tables of both
devices, sizes the block that the topology study chose, from its specification,
writes the sizes into the xschem schematic and exports its netlist, simulates
it with the five benches over the sign-off corners and mismatch, draws the
layout primitives (mos, pair, rppd, cmim and guard) and their five test cells,
and checks the guard rings of any GDS. The diagnosis, the block's layout and
its views are not built yet, and each stands as a row in signoff/pending, as
does every row of the specification that the schematic misses.

## Set-up on a fresh machine

| command | what it does |
|---|---|
| `make lna` | installs the package in build/venv and runs the main job: the lookup tables, the sizing, the schematic netlist, the benches at the three sign-off corners with 40 mismatch samples, the test cells under build/gds/ and the guard-ring check |
| `make test` | installs the test dependencies and runs the tests |

Either command may come first on a fresh clone, and each builds build/venv
before it runs anything else in it. `make lna` fails when a binding row misses
without a row in signoff/pending (Simulation). CI (.ci/run) runs the two
commands in the order of the table with an empty HOME, then `signoff run`, and
prints signoff/pending.

## Tools the project needs

The machine's process kit ihp-sg13g2 under `$PDK_ROOT`, KLayout with its
Python module, Magic, Netgen, ngspice and xschem, and the sign-off command
`signoff`. `make install` puts NumPy, Matplotlib, the KLayout module and pytest
into build/venv. The benches' post scripts also run under the system's
`python3` when `signoff` calls them, and need NumPy there.
chrsize and the Makefile start every kit tool with `PDK=ihp-sg13g2` and
`PDK_ROOT` set, because the shell may name another kit.

`signoff run signoff/lna.toml` judges what the project has built. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is a row of signoff/pending, and the block is not signed off while that
list holds a row.

## The block

The LNA is a gm-boosted common-gate noise-cancelling stage with a
complementary booster, attempt 6 of the topology study. The booster pair M6
and M8 takes the input through C6 and C8 and drives node gb against the load
R6, so gb carries an amplified, inverted copy of the input. M1 is the
common-gate input device. Its source is the input pin, its gate is driven from
gb through C1, RB is the DC path of the input and R1 is its load at node x.
M2, the cancelling device, is driven from gb through Cc, and M3, a source
follower driven from x through C3, carries M2's current. The two meet at node
z, where they add the signal and oppose the channel noise of M1. Cz couples z
into the shunt-feedback output stage of M4, Rf from out to its gate zo, the
load RL4 and the PMOS source M7. LNA design (doc/design.rst) describes the
circuit and its relations, and Topology study (doc/nf_study.rst) gives the
attempts and why this one was chosen.

| port | direction | description |
|---|---|---|
| in | input | RF input, 50 ohm, biased inside the block |
| out | output | RF output, drives 200 fF |
| vdd | supply | 1.2 V, 1.14 V to 1.26 V |
| vss | ground | also the substrate |

The bias is a constant-gm reference (MB1 to MB4 with RREF) with a start-up
branch (MS1 to MS3). MB2 is MB1 repeated reference_ratio times, so that both
reference devices have the same finger width. Six lines leave the reference.
Each has a 2 pF cap_cmim bypass, and each reaches its gate through a 10 kohm
rppd except vbp, which M7 takes directly behind the filter resistor RFP.

| line | made by | sets |
|---|---|---|
| vb6 | MB11 into the M6 replica MB12 | M6, through RG6 |
| vb8 | MB15 out of the M8 diode MB14 | M8, through RG8 |
| vb1 | MB7 into the M1 replica MB8 over RBR, which is m1 times RB | M1, through RG1 |
| vb2 | MB5 into the M2 replica MB6 | M2, through RG2, and so the current of M3 |
| vb3 | MB13 through RB3 from vdd | M3, through RG3, and so the DC of z |
| vbp | MB10 out of the M7 diode MB9, through RFP | M7 |

MB7, MB5 and MB11 are PMOS copies of the reference's line pb, and MB13, MB10
and MB15 are NMOS copies of its line nb. The replicas MB8, MB6 and MB12 are
each one two-finger unit of their device, so that the device runs at the
replica's current density, and the diodes MB9 and MB14 are one finger of M7
and M8. No mirror sets the current of M4. It carries M7's current and RL4's,
(vdd - VGS4) / RL4, so it follows the supply. Every signal-path device is the
kit's RF symbol (rfmode=1, pre_layout=1) in units of two fingers at the
specification's finger width of its kind, and every bias device has fingers
near that width, so that the lookup tables hold for each of them.

design/lna_sizes.toml holds every device value and is written by the sizing.
`make netlist` writes its values into xschem/lna.sch and exports
build/netlist/lna.spice with `xschem -n -s -q -x`, the kit's xschemrc and
PDK=ihp-sg13g2, as `.subckt lna in out vdd vss`. It creates $HOME/.xschem when
it is missing, and fails on any error, warning or missing-symbol line of
xschem, on an empty netlist and on a netlist without that subcircuit line.
It then compares every exported device, size and pin with the sizes file and
with the connection table of chrsize/netlist.py in both directions, and fails
on any difference. tests/test_netlist.py tests these checks.

| option | meaning | default |
|---|---|---|
| --sizes | sizes file | design/lna_sizes.toml |
| --schematic | schematic that receives the values | xschem/lna.sch |
| --out | folder for the netlist | build/netlist |
| --topology | connection table that the export is held to, complementary or boosted | complementary |

`chrsize netlist --topology boosted` holds an export to the topology study's
stage without the complementary booster, the connection table without M8, C8,
RG8, MB14, MB15 and CF8, which xschem/study/boosted.sch draws.

## Sizing

`chrsize size lna --spec specs/lna_5g.toml` sizes the block from the
specification and the lookup tables of tt, slow_hot and fast_cold, with the RF
tables for the signal path. It writes design/lna_sizes.toml and the values of
xschem/lna.sch. `make size` runs it, in about 10 s on this machine.

| option | meaning | default |
|---|---|---|
| --spec | specification and sizing targets | specs/lna_5g.toml |
| --lut | folder of the lookup tables | build/lut |
| --out | sizes file | design/lna_sizes.toml |
| --schematic | schematic that receives the values, or none | xschem/lna.sch |

The sizing follows the gm/ID method on the relations of LNA design
(doc/design.rst, Relations), from the gm/ID and length that the specification
gives each signal device and the currents that it gives M6, M8, M1, M2 and M7.
It sets the reference first. R6 then follows from the target booster gain A =
(gm6 + gm8) / (gds6 + gds8 + 1/R6 + the gate feeds on gb), solved together
with V(gb) = vdd - R6 (I6 - I8). M2 is sized at the target V(z), M3 carries
M2's current at its own gm/ID, and the line vb3 sits VGS3 above V(z). M1 and
RB make the input conductance gm1 (1 + A) + gmb1 + 1/RB, with the loading of
x, equal to the `conductance` target. R1 beside RG3 is `cancellation` (2.27)
times the value that meets the cancellation condition gm3 R1 = A gm2 (Rs ||
RB), which trades part of the cancellation for gain and a lower noise share of
R1. The output stage has V(out) = VGS4 and I4 = I7 + (vdd - VGS4) / RL4, and
Rf, RL4 and the coupling capacitors take the specification's values. Each
signal device is rounded to whole units and its bias taken again.

Each mirror copies the reference at another drain voltage than its own, so the
sizing then scales the feeds MB11, MB15, MB7, MB5 and MB10 and the resistor
RB3 until the operating point at tt carries the specification's currents of
M6, M8, M1, M2 and M7 within 0.1 percent and its V(z) within 1 mV. It fails
when that takes more than 20 steps.

It then solves the DC operating point at each sign-off corner from that
corner's tables, rppd and cap_cmim values and supply. A short ngspice run at
each corner then holds each signal device's terminals on voltage sources at
its bias. Its ac runs at 5.2 GHz and at a hundredth of that give the device's
full capacitance matrix, transcapacitances included, which the tables'
reciprocal set lacks, and the conductance that grows as f^2. Its .noise run at
5.2 GHz gives the noise current at the drain and at the gate.

A small-signal model of the signal path then predicts gain, NF, S11, the -3 dB
edge and the supply current. It holds the nodes in, g6, g8, gb, g1, x, g2, g3,
z, zo and out, and the six gate lines with their bypass capacitors and gate
resistors. The predictions are made at tt, at both ends of the
input-conductance window and at slow_hot and fast_cold. At each end of the
window, M1's gm and gmb are scaled until the network's input conductance at
5.8 GHz sits at that end. The predictions are of the schematic form
(pre_layout=1) without wiring. The sizing prints these tables.

| table | content |
|---|---|
| signal devices at tt | units, total width, L, ID, gm/ID, ID/W, VGS and VDS of M6, M8, M1, M2, M3, M4 and M7 |
| resistors at tt | every rppd in ohms |
| predicted figures | gain, NF, S11, the edge and the supply current against their limits, marked miss where they miss, and the input conductance and capacitance at 5.8 GHz, in the columns tt, each end of the window, slow_hot and fast_cold |
| capacitance budget | at each end of the window, at 2 and 5.8 GHz, the largest input capacitance that keeps S11 at its limit, against the capacitance present with the 30 fF kept for the layout |
| excess noise factor | each noise source at 5.2 GHz and tt, largest first, and their total |
| operating point | the voltages of in, x, gb, z, out and the six lines, the reference and branch currents, the booster gain A, the cancellation ratio gm3 Rx / (A gm2 Rp), the input conductance in closed form and at 5.8 GHz, and the supply current, at the three corners |
| headroom | VDS against VDsat + 0.1 V of every device but the start-up devices at the three corners, marked miss where it falls short, and the least headroom at each corner |

The last lines give the start-up release at each corner, the current that MS2
sinks as a multiple of the current of the pull-up MS3. LNA datasheet
(doc/datasheet.rst) gives the committed sizes' predictions beside the
simulated figures.

The sizing fails, prints each failure and writes nothing when the network's
input conductance at 5.8 GHz leaves `input_window` (21 to 28 mS) at any of the
three corners, when the input capacitance with the reserve exceeds the budget
at either end of the window at 2 or 5.8 GHz, when a device keeps less than
VDsat + 0.1 V at any of the three corners, or when MS2 sinks less than five
times the current of MS3. A missing table, or one without a length that the
specification uses, stops it with the `chrsize lut` command that makes the
table. A missing or garbled specification, an M8 current not below M6's and an
unknown block stop it with a message.

Every TOML file that a verb reads, the specification, the limits and the sizes
file, is checked when it is loaded, before any simulation. A value of the wrong
type, a missing key or a key that the verb does not know stops the verb with
one line that names the file and the key, and exit status 2
(tests/test_config.py).

tests/test_size_lna.py holds the sizing to the committed sizes, which it must
reproduce exactly, the sized operating point at tt to the specification's
currents within 0.5 percent, and the sizing's operating point to ngspice's .op
of the exported netlist within 10 mV on the node voltages of its table and 2
percent on the supply current, at tt and slow_hot. tests/test_tracking.py
holds the predictions at tt, slow_hot and fast_cold to the benches, on tables
and a netlist that it builds itself, within the bands that LNA datasheet
(doc/datasheet.rst, Tracking of the sizing model) states. It holds gain, NF,
S11, the supply current and the -3 dB edge, each signal device's gm/ID and
current density against ngspice's operating point, and the excess noise
factor of each source of at least 0.1 against the .noise breakdown, where M6
and M8 must be among those sources. M7's current density at fast_cold misses
its band and stands as an expected failure.

## Benches

The benches are plain ngspice decks under benches/, each with a title line.
Each instantiates `lna` as `xdut in out vdd vss`, feeds vdd from `{vdd}`,
drives in from a `{rsource}` source through an ideal DC block, loads out with
`{cload}`, fixes its own reltol and largest time step, runs ngspice on one
thread and prints its figures as `name = value`. The models, temperature, seed,
parameters and the cell are supplied by whoever runs the deck, `signoff` or
`chrsize sim`. Where a figure needs more than ngspice's control language, a
post script, `python3 -m chrsize.post BENCH`, reads the files that the deck
wrote into the run folder named by `SIGNOFF_DIR` and prints the figure.

| bench | analysis | figures | post script |
|---|---|---|---|
| ac | .op, .ac from 0.1 to 40 GHz on a 10 MHz grid | gain_db and phase_deg of V(out)/V(in) at 5.2 GHz, idd_ma, f3db_ghz, s11_edge_db | f3db_ghz, the first frequency above the gain maximum where the gain is 3 dB below it, interpolated between grid points |
| sp | .sp from 2 to 5.8 GHz on a 100 MHz grid, port 1 on in through the DC block, {cload} on out, port 2 on a dummy resistor | s11_db, the largest S11, and s11_edge_db at 5.8 GHz | none |
| noise | .noise from 2 to 5.8 GHz on a 100 MHz grid | nf_db at 5.2 GHz | nf_db |
| twotone | .tran of two tones of -30 dBm available power each, at 5.18 and 5.22 GHz | iip3_dbm | iip3_dbm from a NumPy FFT of 50 ns after 10 ns of settling, the lower of the two sides |
| trnoise | .noise of the source resistor alone, then .tran with a trnoise source in place of its noise | trnoise_error_db, estimates | the averaged periodogram of 144 segments of 5 ns against the resistor's .noise contribution, over the bins from 4.6 to 5.8 GHz |

The ac and sp benches use a 1 F capacitor as the DC block. The transient
benches use 10 nF, because a farad made ngspice's time steps collapse at the
first trnoise breakpoint.

NF is 1 + (Ni - 4 k T Rs) / (4 k 290 Rs), with Ni the input-referred noise
density squared at 5.2 GHz and T the temperature of the analysis, read from
the run's own log line `Doing analysis at TEMP`. The post script fails when no
such line is found, when one does not parse, when the run used two
temperatures, and when Ni is below the source's own noise. A noiseless
amplifier reads 0.00 dB at -40, 27 and 85 C (tests/test_post.py).

The trnoise source is a unit trnoise of 20 ps samples scaled by a behavioural
source to 4 k T Rs / (2 NT), with T from ngspice's `temper`, so that its
one-sided density is 4 k T Rs at the run's temperature. Its samples are joined
by straight lines, which shapes the density by sinc^4(f NT), and the comparison
divides that out. The bench fails when the output density differs from the
source resistor's own .noise contribution by more than 0.5 dB, or when it rests
on fewer than 130 segments or 1000 independent estimates (segments times bins).
With 1008 estimates the standard deviation of one comparison is about 0.14 dB.
ngspice's trnoise does not repeat from run to run under a fixed seed, so its
figures differ by about a tenth of a dB between runs, and no other bench does.

The sp bench and the ac bench read S11 at 5.8 GHz in two ways, from the .sp
analysis and as 2 V(in)/V(src) - 1, and `chrsize sim` fails when the two differ
by more than 0.2 dB at any corner.

signoff/lna.toml names the ac, sp, noise and twotone benches, which the
specification's rows use. No row uses trnoise, so `signoff run` does not run
it, and `chrsize sim` does.

These are the run times of one bench run on one thread, the median over the
runs of one `make sim` of the committed design on this machine's 8 cores with
up to eight runs at once. `chrsize sim` forecasts its run time from them.

| bench | seconds a run |
|---|---|
| ac | 1.3 |
| sp | 0.4 |
| noise | 0.5 |
| twotone | 39 |
| trnoise | 270 |

## Simulation

`chrsize sim lna --corners mos_tt,mos_ss,mos_ff --mc 40 --seed 11` runs the
benches on the schematic netlist at the chosen corners, and the benches of the
rows that the specification judges on samples (ac and noise) on mismatch
samples at tt. `make sim` runs this command. The corners, their supply,
temperature, passives and parameters and the rows come from
signoff/lna.limits.toml, the locked specification.

| option | meaning | default |
|---|---|---|
| --corners | comma-separated from mos_tt, mos_ss and mos_ff, meaning tt, slow_hot and fast_cold | mos_tt,mos_ss,mos_ff |
| --mc | mismatch samples at tt | 0 |
| --seed | seed of the first sample; sample k has seed + k | 11 |
| --benches | comma-separated benches | all five |
| --netlist | the netlist that holds `.subckt lna`, schematic or extracted | build/netlist/lna.spice |
| --limits | the specification | signoff/lna.limits.toml |
| --bench-folder | folder of the decks | benches |
| --jobs | worker count, at most the cores that the process may run on | those cores |
| --out | folder for the results | build/sim |
| --pending | a pending list such as signoff/pending, whose rows let a miss of theirs pass | none |

Each run gets a deck of the bench's title line, the corner's `.lib` lines of
cornerMOSlv, cornerRES and cornerCAP (their mismatch sections for a sample),
`.option seed`, `.temp`, the `.param` lines of vdd, cload and rsource, and an
`.include` of the netlist, followed by the rest of the bench. Every run has its
own folder under OUT/runs/BENCH/CORNER (with `_seed_N` for a sample) holding
the kit's .spiceinit, a pool of workers runs them, and one line is printed as
each finishes. Seed n is signoff's sample n, so `--seed 1 --mc 30` runs the
30 samples that signoff judges, and the sample at seed n gives the figures of
signoff's sample n.

It writes OUT/table.md, which holds every row of the specification at each
corner with the worst corner marked, the mismatch statistics (mean, sigma, the
worst sample and its seed, and the count of samples that miss), the S11
cross-check, the trnoise comparison and each noise source's excess noise
factor and share of the output noise at 5.2 GHz at each corner. It also writes
OUT/values.csv with every printed figure of every run, and gain.png, phase.png,
s11.png and nf.png against frequency for all corners. It prints table.md when
it is done. The results go to OUT.partial first and replace OUT only when all
are complete. An ngspice error, a failed measure, a failed post script or an
unparsed figure stops the verb with the run folder named. The same seed gives
the same figures to the last printed digit, the trnoise figures excepted
(tests/test_sim.py).

Before the runs start it prints how long they are expected to take, from the
run times of the table in Benches handed out to the workers in order. A run
expected to take over a minute, which is each trnoise run, prints a line at
each tenth of its simulated time, read from the times that ngspice reports as
the transient proceeds.

The verb's exit status is its verdict on the binding rows, those of the
specification that are not stretch rows. A binding row misses when its worst
corner or any of its mismatch samples lies past its limit.

| exit status | meaning |
|---|---|
| 0 | every binding row that the benches run here judge is met, or misses with a row in the pending list |
| 1 | a binding row misses, at a corner or in a sample, and the pending list has no row for it |
| 2 | the verb could not judge, because of a bad option or input, a failed run or a missing figure |
| 130 | the verb was interrupted |

A pending row covers a miss of the row ROW when its key is `lna:spec`,
`lna:spec:ROW` or `lna:spec:ROW/FORM`, where `*` matches as in signoff. The
table marks such a miss `pending` in place of `miss`, and the last line names
the rows that missed or were let pass. A pending list that can't be read, or
holds a line that is not a key and a reason, or names a key twice, stops the
verb before any run. `make sim` passes `--pending signoff/pending`, so a miss
that no row of that list names fails `make lna` and CI. This is the stand-in
for the sampled rows at slow_hot and fast_cold, which signoff judges at tt
alone (`chrsize:spec:sampled_corners`). A row whose bench was left out by
`--benches`, and the area row, which no bench measures, read `not simulated`
and take no part in the verdict.

An interrupt ends any verb with the one line `chrsize: interrupted` and exit
status 130. chrsize kills the ngspice processes that it started, and `chrsize
sim` removes OUT.partial, so the previous result in OUT stays whole
(tests/test_sim.py). The lookup tables, the sizes file, the schematic and the
netlist are each written to a temporary file and renamed, so an interrupt
leaves the previous file.

`make sim-bound` writes the schematic netlist with pre_layout=0 on every MOS
into build/netlist/lna_bound.spice, the form in which signoff's extraction
writes the devices before it adds the wiring, and runs the ac, sp and noise
benches on it at the three corners into build/sim_bound. LNA datasheet
(doc/datasheet.rst, Devices without the pre-layout estimate) gives its figures.

## Topology study

The block's stage was chosen from six recorded attempts, which Topology study
(doc/nf_study.rst) gives with their figures. The study's recorded values and
sizes files are in design/study/ and its scripts in study/. CI (.ci/run) runs
none of them, so `make study`, the searches and the crossings run outside CI.

`make study` runs attempts 2 to 5, from design/study/NAME_sizes.toml for
boosted_plan, boosted_searched and boosted_robust on the stage without M8 and
for complementary on the block's own stage. For each it copies the schematic
of its topology, xschem/study/boosted.sch or xschem/lna.sch, into
build/study/NAME/, where `chrsize netlist --topology` writes the sizes into
the copy and exports and checks it. It then runs `chrsize sim lna` with the
ac, sp and noise benches at the three corners and 30 mismatch samples at tt
from seed 1 into build/study/NAME/sim. `make study STUDY="name:topology ..."`
runs other attempts. Attempt 6 is the committed design, which `make sim` runs.
The four attempts took about 95 s in the last run on this machine.

`python3 study/candidates.py VALUES` reads a candidate's values from a JSON
file of design/study/, writes its sizes file with `--sizes FILE`, headed by
`--title`, and its `.subckt lna` with `--subcircuit FILE`, and prints its
estimated area. The estimate adds the MIM plates, the rppd bodies and the
two-finger units and takes half again for wiring. Given a sizes file (.toml),
it prints the area alone.

`python3 study/search.py VALUES` shows a candidate, given as JSON values or as
an exported netlist that holds `.subckt lna`, at the three sign-off corners.
It prints gain, NF, S11, the edge, the supply current and the device with the
least headroom above VDsat at each corner, from an ngspice deck of its own that
reads the same figures as the benches. It sets PDK=ihp-sg13g2 for ngspice and
takes the kit from `$PDK_ROOT`.

| option | meaning | default |
|---|---|---|
| --search | steps of the search, a (1+1) evolution strategy from the values that prints the best values as JSON, or 0 to show the candidate alone | 0 |
| --seed | seed of the search | 1 |
| --booster | search the complementary booster's values too | off |
| --allowance | judge with the layout allowance, 9 fF a pF on the gate plate of each coupling capacitor, 15 fF at in and 5 fF on x, gb, z, zo and out | off |
| --halve | show the candidate with M2 halved, for JSON values | off |
| --crossings | show the crossings outside the sign-off corners in place of them | off |
| --log | file to which the search adds each improvement | build/study/search.jsonl |

The crossings are mos_ss at -40 C with typical passives and 1.2 V, mos_ff at
85 C with typical passives and 1.14 V, mos_ss with bcs passives at 85 C at both
1.14 V and 1.26 V, mos_ff with wcs passives at 27 C and 1.2 V, and mos_sf and
mos_fs at 27 C with typical passives and 1.2 V. Design review table
(doc/design_review.rst, Review of the chosen topology) and signoff/pending
give what they show on the block.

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

## LUT

`chrsize lut --dev sg13_lv_nmos --l 0.13,0.2,0.4` sweeps a device in ngspice
and stores lookup tables for the gm/ID sizing step. The swept unit is one
instance of two fingers (ng=2), and every per-width quantity is divided by its
total width, twice the finger width. Each device, corner and temperature runs
as one ngspice process, which loads the PSP models once and sweeps one instance
for each length and VSB on shared gate and drain sources. Every process has a
run folder of its own under OUT/run/ with the kit's .spiceinit and one thread,
a pool of workers runs the processes, and one line is printed as each finishes.

| option | meaning | default |
|---|---|---|
| --dev | sg13_lv_nmos, sg13_lv_pmos, or both comma-separated | required |
| --l | comma-separated channel lengths in um, from 0.13 to 10 | 0.13,0.2,0.4,1.0 |
| --corners | comma-separated from mos_tt, mos_ss and mos_ff | mos_tt |
| --temp | comma-separated temperatures in C, each swept at every corner | 27 |
| --rf | the RF model, rfmode=1 | off |
| --pre-layout | pre_layout of the RF model, 0 or 1, given only with --rf | 1 |
| --finger-width | finger width in um of the unit, from 0.15 to 10 | 5.0 |
| --jobs | worker count, at most the cores that the process may run on | those cores |
| --out | folder for the tables | build/lut |
| --at | print the stored figures at a point such as gm_id=10,l=0.2,vds=0.6, without a sweep | none |
| --plot | draw the gm/ID, fT and gain charts into OUT/plots/, without a sweep | off |

A temperature list that begins with a negative value is given with an equals
sign, as in `--temp=-40,27,85`, because otherwise the option parser takes it
for an option of its own.

`make lut` sweeps both kinds at the specification's lengths, 0.13, 0.2 and
0.4 um, and at 1.0 um for the bias, each at its own finger width (3.24 um for
sg13_lv_nmos and 2.3375 um for sg13_lv_pmos), with both models at the three
sign-off corners, mos_tt at 27 C, mos_ss at 85 C and mos_ff at -40 C.
`chrsize size lna` refuses a table without a length that the specification
uses, and names the `chrsize lut` command that makes the table it needs.

The grid is VGS from 0 to 1.3 V in 25 mV steps, VDS from 0 to 1.3 V in 50 mV
steps, VSB of 0, 0.15, 0.3 and 0.45 V, and the listed lengths. For the pmos
every voltage is a magnitude (VSG, VSD and VBS), so both devices are looked up
alike. A table is named by device, corner, temperature, finger width, finger
count and model, as in
build/lut/sg13_lv_nmos_mos_ss_85C_w3p24_ng2_plain.npz for the plain model and
build/lut/sg13_lv_pmos_mos_ff_m40C_w2p3375_ng2_rf_pre_layout1.npz for the RF
model with pre_layout=1, so that no command replaces a table of another
width or model. It goes to a temporary file in the same folder first and is
then renamed, so a failed run leaves the previous table in place. ngspice
writes the sweep as a binary raw file, which numpy reads whole.

Every array has the shape (L, VSB, VGS, VDS) and SI units, except the length
axis l, which is in um.

| key | quantity |
|---|---|
| l, vsb, vgs, vds | axes |
| id_w | ID/W (A/m) |
| gm_id | gm/ID (1/V) |
| gm_gds | gm/gds |
| ft | gm / (2 pi Cgg) (Hz) |
| cgg_w, cgs_w, cgd_w, cdb_w, csb_w | Cgg/W, Cgs/W, Cgd/W, Cdb/W and Csb/W (F/m) |
| gm_w, gds_w, gmb_w | gm/W, gds/W and gmb/W (S/m) |
| gmb_gm | gmb/gm |
| vdsat | VDsat of the model (V) |
| gamma | channel noise factor sid / (4 k T gm), with T the temperature of the run |
| vth | threshold voltage (V) |
| rg_w | gate resistance of one unit times its width (ohm m), so that m units of total width W have rg_w / W |

The plain tables take their capacitances from the PSP operating point as
Cgg = cgg + cgsol + cgdol, Cgs = cgs + cgsol, Cgd = cgd + cgdol,
Cdb = cjd + cbd and Csb = cjs + cbs. Cgg counts the overlap, which the model's
cgg leaves out, and an ac run sees the whole sum at the gate. Under rfmode=1
the model's non-quasi-static charge (swnqs = 5) drops most of the intrinsic
charge from the operating point, which then leaves out about 40 percent of the
gate capacitance at L 0.13 um. The RF tables therefore take their
capacitances from an ac run at 100 MHz of three copies of the unit at every
length and VSB, driven at the gate, the drain and the source in turn. The ac
run steps VGS by 50 mV and VDS by 100 mV, and its difference from the
operating point is interpolated onto the finer grid and added, so fT of an RF
table is gm over the ac run's Cgg. The file's capacitances key says which
source a table used. The ac run makes an RF table take about 35 s against 2 s
for a plain one.

Ratios are NaN where ID or gm is not positive, which includes every point at
VDS = 0. Each file also stores dev, corner, temp, rf, pre_layout,
finger_width, ng, capacitances, ngspice_version and kit.

### Lookup

| call | result |
|---|---|
| load(dev, corner, temp, rf, folder, pre_layout, finger_width) | the table, whose metadata must match the request |
| lookup(quantity, vgs, vds, l, vsb) | the quantity at a bias, multilinear in VGS, VDS and VSB |
| vgs_at(quantity, value, vds, l, vsb) | VGS at which a quantity monotonic in VGS takes the value, for gm_id on the branch above its peak |
| density(gm_id, l, vds, vsb) | ID/W at that gm/ID |
| at_gm_id(quantity, gm_id, l, vds, vsb) | any quantity, or vgs, at that gm/ID |

Between two swept lengths a lookup follows the device rather than a straight
line in L. lookup and vgs_at read both neighbours at the same VGS - VTH, with
VTH interpolated in log L, and at_gm_id and density read both neighbours at
the same gm/ID. Either way each positive quantity is then interpolated in
log L as a power of L, which follows ID/W ~ 1/L, Cgg/W ~ L and fT ~ 1/L^2. Two
neighbours more than 2 times apart raise LutError with the gap, so a table
with 0.4 and 1.0 um answers at those lengths only. LNA datasheet, Lookup
tables, gives the error of this interpolation against ngspice.

A missing table fails with the command that makes it. A point outside the
grid, a gm/ID above the peak and a point where the quantity has no value
raise LutError.

### Reading the tables

`chrsize lut --dev sg13_lv_nmos --finger-width 3.24 --at "gm_id=10,l=0.2,vds=0.6"`
prints figures read from the stored tables without running a sweep. It reads
every table that --dev, --corners, --temp, --rf, --pre-layout and
--finger-width name in the --out folder. The point gives either gm_id in 1/V
or vgs in V, together with l in um, vds in V and an optional vsb in V, which
is 0 unless given. For each table the command prints one block headed by the
table file, with VGS, gm/ID, ID/W, fT, gm/gds and Cgg, Cgs, Cgd, Cdb and Csb
per width.

`chrsize lut --dev sg13_lv_nmos --finger-width 3.24 --plot` draws three charts
for each named table at VDS 0.6 V and VSB 0 V, with one curve per swept
length. The charts are gm/ID against ID/W on a logarithmic axis, fT against
gm/ID, and gm/gds against gm/ID. They are written to OUT/plots/ under the
table's file name, with _gm_id.png, _ft.png or _gain.png in place of .npz,
and each path is printed. Points where a ratio has no value are left out of
the curves.

### Runs

chrsize/ngspice.py runs every deck with `ngspice -b` in its run folder and
keeps the output in run.log. Because ngspice exits 0 after many errors, a run
also fails on an output line with Error, error: or could not find, and on a
missing output file.

`python3 scripts/lut_benchmark.py` times `chrsize lut` for one device at
mos_tt and 27 C on the grid above with four lengths against one plain ngspice
deck of the project's own that sweeps the same points and saves the same
values in one process. It alternates the two seven times and prints the ratio
of the medians, chrsize over the plain deck. Two runs of the script for
sg13_lv_nmos on the 8 cores of this machine printed ratios of 0.87 and 0.94,
and in both chrsize's own ngspice process took all but 0.03 s of its 1.2 to
1.4 s. `make lut` runs its twelve tables side by side, one make job a core,
and took 1 min 40 s on two cores.

## Repository

| path | content |
|---|---|
| chrsize/ | the package |
| specs/lna_5g.toml | the specification and the sizing targets |
| design/lna_sizes.toml | every device value, written by `chrsize size lna` |
| design/study/ | the values and sizes files of the topology study's attempts |
| xschem/ | lna.sch, lna.sym, and study/boosted.sch, the study's stage without M8 |
| study/ | candidates.py and search.py of the topology study |
| scripts/ | lut_benchmark.py |
| cells/ | SPICE schematics of the test cells |
| benches/ | the ngspice decks of the benches |
| signoff/ | lna.toml, the locked copy lna.limits.toml, and pending |
| tests/ | pytest tests, cases/ (written by the project), faults/ (planted faults) |
| doc/ | design.rst, nf_study.rst, datasheet.rst and design_review.rst |
| .ci/run | installs what it uses, runs `make test` and `make lna`, runs `signoff run signoff/lna.toml` and prints signoff/pending |

The Makefile's targets `lut`, `size`, `netlist`, `sim`, `layout` and
`check-layout` run one step each, and `make lna` runs them in that order.
`make study` runs the topology study's attempts and is not part of `make lna`.
