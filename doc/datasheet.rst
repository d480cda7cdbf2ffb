=============
LNA datasheet
=============

The LNA is an inductorless wideband noise-cancelling amplifier on IHP SG13G2
for 2 to 5.8 GHz, a gm-boosted common-gate stage with a complementary booster
chosen by the topology study (LNA design, Topology study). It is not
laid out yet, so every figure here is of the schematic netlist, in the
schematic form unless a section says otherwise. None of them is signed off,
and the rows that miss stand in signoff/pending.

Ports
=====

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - in
     - input
     - RF input, 50 ohm, biased inside the block
   * - out
     - output
     - RF output, drives 200 fF
   * - vdd
     - supply
     - 1.2 V, 1.14 V to 1.26 V
   * - vss
     - ground
     - also the substrate

Conditions
==========

The benches drive in from a 50 ohm source through an ideal DC block, load out
with 200 fF, and feed vdd from the corner's supply. The signal-path devices are
the kit's RF model (rfmode=1) in units of two fingers with pre_layout=1, the
schematic form, and no wiring capacitance is added.

The supply vdd must be decoupled to vss on chip beside the block, which holds
no decoupling of its own. On a bond-wire supply without it, S11 fails.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - rppd and cap_cmim
     - vdd
     - temperature
   * - tt
     - mos_tt
     - typical
     - 1.20 V
     - 27 C
   * - slow_hot
     - mos_ss
     - wcs
     - 1.14 V
     - 85 C
   * - fast_cold
     - mos_ff
     - bcs
     - 1.26 V
     - -40 C

Figures
=======

The figures below come from ``make sim``, which runs ``chrsize sim lna --mc 40
--seed 11`` at every corner of the locked specification on the netlist that
``make netlist`` exports from the committed sizes. The mismatch samples are
taken at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_hot
     - fast_cold
     - 40 samples at tt, mean and sigma
   * - gain at 5.2 GHz (dB)
     - at least 15
     - 17.04
     - 15.67
     - 17.47
     - 17.07, 0.24
   * - NF at 5.2 GHz (dB)
     - at most 4.5
     - 4.79
     - 5.66
     - 4.00
     - 4.78, 0.07
   * - largest S11 from 2 to 5.8 GHz (dB)
     - at most -10
     - -12.71
     - -12.81
     - -12.31
     -
   * - -3 dB edge (GHz)
     - at least 5.8
     - 6.67
     - 5.92
     - 7.45
     -
   * - supply current (mA)
     - at most 12
     - 10.89
     - 10.08
     - 11.54
     -
   * - input IP3 (dBm), stretch
     - at least -5
     - -11.33
     - -11.76
     - -10.76
     -

Gain, S11, the edge and the supply current are met at every sign-off corner,
the least gain of the 40 samples being 16.41 dB. NF misses at tt and slow_hot,
and at its worst sample at tt reads 4.95 dB. The study shows the row out of
reach for this family in the schematic form (Topology study). The noise table
of the same run puts the largest share of the output noise at tt in the
booster M6, whose excess noise factor is 0.45, followed by R1, M8 and Rf near
0.2 each. The stretch row for IP3 misses by about 6 dB at every corner. Where
the compression sets in has not been traced.

The device noise in NF comes from the .noise analysis alone. ngspice's
transient analysis has no device noise, so the trnoise bench checks only the
transfer of the source resistor's noise to out, against that resistor's own
.noise contribution. In the run above the transient density lay 0.13 dB below
it at tt, 0.11 dB below at slow_hot and 0.17 dB below at fast_cold, each over
1008 independent estimates. trnoise does not repeat from run to run, and these
differences move by about 0.14 dB, one standard deviation, between runs.

Devices without the pre-layout estimate
=======================================

The schematic writes every MOS with pre_layout=1, the kit's estimate of the
contact and fringe capacitance of a device before layout. signoff's extraction
writes every MOS with pre_layout=0 and adds the capacitance of the drawn wiring
in its place, so the figures that bind lie on the other side of the schematic
form. ``make sim-bound`` writes the schematic netlist with pre_layout=0 on
every MOS and no wiring into build/netlist/lna_bound.spice, and runs the ac, sp
and noise benches on it at the three corners. The extraction starts from this
form and adds the drawn wiring, so the extracted block reads more NF and less
gain and edge than the column below, and comes nearer to it the less wiring the
layout adds.

.. list-table::
   :header-rows: 1

   * - figure, pre_layout=0 without wiring
     - tt
     - slow_hot
     - fast_cold
   * - gain at 5.2 GHz (dB)
     - 19.63
     - 18.37
     - 19.94
   * - NF at 5.2 GHz (dB)
     - 4.10
     - 4.83
     - 3.39
   * - largest S11 from 2 to 5.8 GHz (dB)
     - -16.46
     - -16.98
     - -15.36
   * - -3 dB edge (GHz)
     - 7.89
     - 6.98
     - 8.84
   * - supply current (mA)
     - 10.89
     - 10.08
     - 11.54

Even in this form NF misses at slow_hot, by 0.33 dB.

Layout allowance
================

The kit's cap_cmim model carries no plate-to-substrate capacitance, and the
schematic carries no wiring. With 9 fF a pF on the gate plate of every
coupling capacitor, 15 fF at in and 5 fF on x, gb, z, zo and out, added by
``python3 study/search.py build/netlist/lna.spice --allowance``, the block
reads as follows. Gain and the edge then miss, so the layout must keep the
plates and the routes of these nodes below that allowance, or the sizing must
take the measured values (Design review table, U4 and U5).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
   * - gain at 5.2 GHz (dB)
     - 14.85
     - 13.36
     - 15.41
   * - NF at 5.2 GHz (dB)
     - 5.48
     - 6.50
     - 4.58
   * - -3 dB edge (GHz)
     - 6.00
     - 5.29
     - 6.73

Crossings
=========

The crossings that signoff does not run were simulated once on the schematic
with ``python3 study/search.py build/netlist/lna.spice --crossings``, which
reads gain, NF, S11, the edge, the current and the headroom of every device
from one deck of op, ac and noise analyses. The ac, sp and noise benches on
the extracted netlist wait for the layout (``chrsize:crossings``).

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - edge (GHz)
     - current (mA)
     - least VDS - VDsat (V)
   * - mos_ss, typical, 1.2 V, -40 C
     - 15.32
     - 4.52
     - -12.89
     - 6.33
     - 8.13
     - 0.146
   * - mos_ff, typical, 1.14 V, 85 C
     - 17.23
     - 5.23
     - -11.96
     - 6.84
     - 13.07
     - 0.137
   * - mos_ss, bcs, 1.14 V, 85 C
     - 14.36
     - 5.94
     - -12.54
     - 7.24
     - 12.46
     - 0.058
   * - mos_ss, bcs, 1.26 V, 85 C
     - 16.15
     - 5.49
     - -12.66
     - 7.42
     - 14.09
     - 0.147
   * - mos_ff, wcs, 1.2 V, 27 C
     - 18.44
     - 4.53
     - -12.56
     - 6.18
     - 10.70
     - 0.171
   * - mos_sf, typical, 1.2 V, 27 C
     - 17.08
     - 4.78
     - -12.78
     - 6.65
     - 10.82
     - 0.163
   * - mos_fs, typical, 1.2 V, 27 C
     - 17.18
     - 4.76
     - -12.71
     - 6.69
     - 10.97
     - 0.181

The supply current misses at the three hot crossings with mos_ff or bcs
passives, because the constant-gm reference raises every branch current with
temperature and with a low rppd value. For the same reason it misses with
mos_ff and bcs passives at 27 C at every supply. The gain misses and MB7 falls
42 mV short of the headroom rule at mos_ss, bcs, 1.14 V and 85 C. NF misses
everywhere but at the cold crossing.

The reference holds the gm of its own long devices, so with the slow process
the short signal devices lose gm, most at low supply and cold. The gain misses
with mos_ss at 1.14 V and -40 C with every passive corner, and with bcs
passives also at 1.14 V and 27 C and at 1.2 V and -40 C. The edge misses with
mos_ss and wcs passives at 1.14 V from -40 C to about room temperature, and at
1.2 V and -40 C. These points are not in the list that ``--crossings`` runs,
and the deck of study/search.py was run at them once, outside CI. Each miss
stands in signoff/pending.

Tracking of the sizing model
============================

``chrsize size lna`` predicts the figures from a small-signal model built on
the lookup tables and on an ac and noise run of each signal device. Each cell
below gives the prediction and then the simulated figure of the ac, sp and
noise benches on the committed design, at each sign-off corner, as
``python3 -m pytest -q -s tests/test_tracking.py -k figure`` printed them on
tables and a netlist that it builds itself.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - NF (dB)
     - largest S11 (dB)
     - supply current (mA)
     - -3 dB edge (GHz)
   * - tt
     - 17.233 / 17.041
     - 4.875 / 4.793
     - -12.706 / -12.714
     - 11.019 / 10.894
     - 6.731 / 6.673
   * - slow_hot
     - 15.856 / 15.670
     - 5.732 / 5.655
     - -12.823 / -12.809
     - 10.188 / 10.076
     - 5.971 / 5.918
   * - fast_cold
     - 17.689 / 17.469
     - 4.073 / 3.995
     - -12.291 / -12.312
     - 11.706 / 11.543
     - 7.516 / 7.453

.. list-table::
   :header-rows: 1

   * - figure
     - largest difference over the corners
     - band held by the test at every corner
   * - gain at 5.2 GHz
     - 0.22 dB at fast_cold
     - 1 dB
   * - NF at 5.2 GHz
     - 0.08 dB
     - 1 dB
   * - largest S11
     - 0.02 dB at fast_cold
     - 2 dB
   * - supply current
     - 1.4 percent at fast_cold
     - 2 percent
   * - -3 dB edge
     - 0.063 GHz at fast_cold
     - 0.12 GHz

The prediction reads high at every corner, by 0.19 to 0.22 dB in gain and by
0.05 to 0.06 GHz in the edge. The edge band is about twice the largest
difference. A one-off run for the choice of this band, whose script is not
kept, halved or doubled the capacitance of one signal device at a time in the
model. Every such change that the other bands let through moved the edge's
difference by at least 0.135 GHz, so the edge band catches it.

At tt the signal-path devices agree with ngspice's operating point within 1.6
percent in gm/ID and within 2.6 percent in current density.

.. list-table::
   :header-rows: 1

   * - device
     - gm/ID predicted (1/V)
     - gm/ID simulated (1/V)
     - ID/W predicted (uA/um)
     - ID/W simulated (uA/um)
   * - M6
     - 8.34
     - 8.38
     - 37.6
     - 37.2
   * - M8
     - 5.54
     - 5.60
     - 36.4
     - 35.6
   * - M1
     - 8.28
     - 8.33
     - 37.2
     - 36.8
   * - M2
     - 8.53
     - 8.58
     - 35.1
     - 34.7
   * - M3
     - 7.16
     - 7.21
     - 52.6
     - 52.0
   * - M4
     - 7.64
     - 7.68
     - 47.3
     - 46.7
   * - M7
     - 5.32
     - 5.40
     - 40.2
     - 39.2

The test holds gm/ID and current density to 3 percent at each corner. At
fast_cold M7's density misses that band, 43.76 uA/um predicted against
42.44 uA/um simulated (3.1 percent high). The test keeps the case as an
expected failure, and signoff/pending lists it.

Each predicted excess noise factor of at least 0.1 lies within a ratio of 1.6
of the .noise breakdown at every corner. The ratios lie between 0.89 and 1.04,
the furthest at tt being M1 (0.200 against 0.181).

The RF tables carry the capacitances of an ac run (Lookup tables below), and
their Cgg and Cgd of M1, M2 and M6 agree with the sizing's own ac run within
0.4 percent at all three corners. A table holds a reciprocal set, though,
without the transcapacitance Cdg, which for these devices is about 1.9 times
Cgd. With the tables' capacitances in place of the run's, the predicted S11
moves by 1.2 to 1.3 dB at every corner, while gain and NF move by less than
0.07 dB and the edge by less than 0.02 GHz. The run also gives the loss of the
gate resistance and the channel delay, and each device's terminal noise, which
the tables do not hold, so the sizing keeps its run.

Lookup tables
=============

The lookup tables of ``chrsize lut`` agree with a direct ngspice operating
point of the same unit at a swept length, and between two swept lengths they
hold the band below. The figures are those that
``python3 -m pytest -q -s tests/test_lut.py -k between`` printed, on tables of
the 5 um unit at 0.13, 0.2 and 0.4 um, mos_tt and 27 C, at VDS 0.625 V and
VSB 0.075 V. Each error is the table's value over ngspice's, less one.

.. list-table::
   :header-rows: 1

   * - lookup
     - L (um)
     - ID/W nmos / pmos (%)
     - gm/ID nmos / pmos (%)
     - fT nmos / pmos (%)
     - Cgg nmos / pmos (%)
   * - at VGS 0.6125 V
     - 0.165
     - -2.1 / +5.3
     - +1.2 / +0.3
     - -2.3 / +4.4
     - +0.4 / -0.3
   * - at VGS 0.6125 V
     - 0.3
     - -5.2 / +0.9
     - +2.2 / +0.8
     - -4.3 / +0.2
     - +0.4 / +0.1
   * - at gm/ID 10
     - 0.165
     - -2.8 / +5.2
     - -1.1 / -0.1
     - -2.7 / +4.4
     - +0.4 / -0.2
   * - at gm/ID 10
     - 0.3
     - -7.1 / +0.5
     - -2.3 / -0.6
     - -6.0 / +0.1
     - +0.4 / +0.1
   * - band held by the test
     -
     - 8
     - 3
     - 7
     - 1

At gm/ID 10 the unit is biased at the VGS that the table gives, and the gm/ID
column is the one that ngspice then reads. Interpolation linear in L at a
fixed VGS, which the tables used before, missed at L 0.165 um by 4.4 percent
in ID/W and 3.1 percent in gm/ID on the nmos and by 9.8 percent in ID/W and
20 percent in fT on the pmos. Neighbours more than 2 times apart are refused,
so the band applies to every length that a lookup answers. The sizing reads
its devices at swept lengths only.

The RF tables' capacitances and fT agree with an ac run of the same unit at
100 MHz within 1 percent at VGS 0.575, 0.7125 and 0.4375 V (VDS 0.45, 0.625 and
0.85 V, VSB 0.1, 0 and 0.3 V), three points off the ac run's own grid, where
the test holds them to 3 percent.
