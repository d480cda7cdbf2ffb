=============
LNA datasheet
=============

The LNA is an inductorless wideband noise-cancelling amplifier on IHP SG13G2
for 2 to 5.8 GHz, drawn as the plan's first topology (README, The block). It
is not laid out yet, so every figure here is of the schematic netlist. None of
them is signed off, and the rows that miss stand in signoff/pending.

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
     - 9.81
     - 8.27
     - 10.64
     - 9.82, 0.30
   * - NF at 5.2 GHz (dB)
     - at most 4.5
     - 9.02
     - 9.95
     - 8.16
     - 9.00, 0.12
   * - largest S11 from 2 to 5.8 GHz (dB)
     - at most -10
     - -11.46
     - -11.62
     - -11.34
     -
   * - -3 dB edge (GHz)
     - at least 5.8
     - 5.66
     - 4.99
     - 6.29
     -
   * - supply current (mA)
     - at most 12
     - 8.81
     - 7.93
     - 9.70
     -
   * - input IP3 (dBm), stretch
     - at least -5
     - -5.45
     - -6.48
     - -4.07
     -

Gain, NF and the edge miss at every corner, and S11 and the supply current are
met. The noise table of the same run puts half of the output noise at tt in M5
and M2, whose excess noise factors are 2.01 and 1.91.

The device noise in NF comes from the .noise analysis alone. ngspice's
transient analysis has no device noise, so the trnoise bench checks only the
transfer of the source resistor's noise to out, against that resistor's own
.noise contribution. In the run above the transient density lay 0.26 dB below
it at tt, 0.02 dB below at slow_hot and within 0.01 dB at fast_cold, each over
1008 independent estimates. trnoise does not repeat from run to run, and these
differences move by about 0.14 dB, one standard deviation, between runs.

Tracking of the sizing model
============================

``chrsize size lna`` predicts the figures from a small-signal model built on
the lookup tables. At tt its predictions and the simulated figures of the run
above compare as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
     - difference
     - band held by the test
   * - gain at 5.2 GHz (dB)
     - 10.75
     - 9.81
     - 0.94 dB
     - 1 dB
   * - NF at 5.2 GHz (dB)
     - 8.39
     - 9.02
     - 0.63 dB
     - 1 dB
   * - largest S11 (dB)
     - -11.92
     - -11.46
     - 0.46 dB
     - 2 dB
   * - supply current (mA)
     - 8.89
     - 8.81
     - 0.9 percent
     - 2 percent
   * - -3 dB edge (GHz)
     - 6.32
     - 5.66
     - 12 percent
     - not held

The signal-path devices agree with ngspice's operating point within 0.8
percent in gm/ID and within 1.4 percent in current density.

.. list-table::
   :header-rows: 1

   * - device
     - gm/ID predicted (1/V)
     - gm/ID simulated (1/V)
     - ID/W predicted (uA/um)
     - ID/W simulated (uA/um)
   * - M1
     - 9.67
     - 9.73
     - 24.4
     - 24.1
   * - M2
     - 9.74
     - 9.80
     - 25.0
     - 24.7
   * - M3
     - 9.74
     - 9.80
     - 25.0
     - 24.7
   * - M4
     - 9.84
     - 9.86
     - 24.3
     - 24.3
   * - M5
     - 4.77
     - 4.81
     - 29.5
     - 29.2
   * - M7
     - 4.78
     - 4.81
     - 29.7
     - 29.3

Each predicted excess noise factor of at least 0.1 lies within a ratio of 1.6
of the .noise breakdown, the largest being M7 (0.107 against 0.163) and RL4
(0.096 against 0.137).

tests/test_tracking.py holds the predictions to these bands at tt, with
3 percent on gm/ID and on current density, on tables and a netlist that it
builds itself. The predictions are optimistic because the RF lookup tables
take their capacitances from the PSP operating point, which with rfmode=1
leaves out part of the gate charge. On M2 at tt the operating point gives a
gate capacitance of 146 fF where an ac run gives 203 fF, so the predicted edge
is 0.66 GHz high, and the edge has no band until the tables take their
capacitances from an ac sweep.
