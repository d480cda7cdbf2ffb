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

The figures below come from ``make sim``, which runs ``chrsize sim lna
--corners mos_tt,mos_ss,mos_ff --mc 40 --seed 11`` on the netlist that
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

Gain, S11, the edge and the supply current are met at every corner, the least
gain of the 40 samples being 16.41 dB. NF misses at tt and slow_hot, and at
its worst sample at tt reads 4.95 dB. The study shows the row out of reach for
this family in the schematic form (Topology study). The noise table of the
same run puts the largest share of the output noise at tt in the booster M6,
whose excess noise factor is 0.45, followed by R1, M8 and Rf near 0.2 each.
The stretch row for IP3 misses by about 6 dB at every corner. Where the
compression sets in has not been traced.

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
temperature and with a low rppd value. The gain misses and MB7 falls 42 mV
short of the headroom rule at mos_ss, bcs, 1.14 V and 85 C. NF misses
everywhere but at the cold crossing. Each miss stands in signoff/pending.

Tracking of the sizing model
============================

``chrsize size lna`` predicts the figures from a small-signal model built on
the lookup tables and on an ac and noise run of each signal device. At tt its
predictions and the simulated figures of the run above compare as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
     - difference
     - band held by the test
   * - gain at 5.2 GHz (dB)
     - 17.23
     - 17.04
     - 0.19 dB
     - 1 dB
   * - NF at 5.2 GHz (dB)
     - 4.87
     - 4.79
     - 0.08 dB
     - 1 dB
   * - largest S11 (dB)
     - -12.71
     - -12.71
     - 0.00 dB
     - 2 dB
   * - supply current (mA)
     - 11.02
     - 10.89
     - 1.2 percent
     - 2 percent
   * - -3 dB edge (GHz)
     - 6.73
     - 6.67
     - 0.06 GHz
     - not held

The signal-path devices agree with ngspice's operating point within 1.5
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

Each predicted excess noise factor of at least 0.1 lies within a ratio of 1.6
of the .noise breakdown, the furthest being M1 (0.200 against 0.181).

tests/test_tracking.py holds the predictions to these bands at tt, with
3 percent on gm/ID and on current density, on tables and a netlist that it
builds itself. The lookup tables take their capacitances from the PSP
operating point, which with rfmode=1 leaves out about 40 percent of the gate
capacitance at L 0.13 um, so the sizing measures each signal device's
capacitances with an ac run instead. The edge is printed but holds no band.
