===============
Topology study
===============

The study looked for the LNA that meets the noise figure row with gain, S11,
the -3 dB edge, the supply current and the area held, at tt, slow_hot and
fast_cold. It recorded six attempts. None meets the NF row at tt or slow_hot,
so NF stays an unmet row of signoff/pending with the best figure reached. The
sixth attempt, a gm-boosted common-gate noise-cancelling stage with a
complementary booster, meets every other row at the three corners and is the
schematic that signoff judges. LNA design describes it.

Method
======

Every attempt is a schematic with real bias. A constant-gm reference sets each
branch current through replicas and mirrors, and every gate line reaches its
gate through an rppd from a line bypassed by 2 pF of cap_cmim. The figures are
of the schematic form. Every signal-path MOS is m units of two fingers with
rfmode=1 and pre_layout=1, the resistors and capacitors are the kit's rppd and
cap_cmim, and no wiring capacitance is added. The LNA datasheet gives attempt 6
with a layout allowance as well.

``make study`` runs attempts 2 to 5. It writes the attempt's sizes into a copy
of its topology's schematic, exports it with ``chrsize netlist`` and runs
``chrsize sim lna`` with the ac, sp and noise benches at the three corners and
30 mismatch samples at tt from seed 1. Attempt 6 is the committed design, and
its figures come from ``make sim``, which runs every bench at the three
corners and 40 mismatch samples at tt from seed 11. The first topology's
figures come from ``make sim`` at the commit before the study. The area is an
estimate before layout by ``python3 study/candidates.py``, which adds the MIM
plates, the rppd bodies and the two-finger units and takes half again for
wiring.

The sizes of attempts 3 to 6 came from ``study/search.py``, over about 6,000
candidates in several runs. It is a (1+1) evolution strategy over the 26
values of the gm-boosted stage (31 with the complementary booster), whose step
changes one to four values in log space and is kept only when it lowers the
cost. The cost is the worst corner's NF plus a fifth of the mean NF over the
corners, with a penalty for each row past its target and for each device below
its headroom target. study/candidates.py
writes a candidate's subcircuit and its sizes file from the values in
design/study/. The search deck reads the same figures as the benches. On
attempt 2 it agrees with ``chrsize sim lna`` in every printed digit of gain,
NF, S11, the edge and the current at the three corners.

.. list-table:: Attempts
   :header-rows: 1

   * - attempt
     - topology
     - sizes
     - outcome
   * - 1
     - first topology
     - design/lna_sizes.toml before the study
     - dropped, NF 9.0 dB
   * - 2
     - gm-boosted, the plan's sizes
     - design/study/boosted_plan.json
     - dropped, gain and edge miss at slow_hot
   * - 3
     - gm-boosted, searched
     - design/study/boosted_searched.json
     - dropped, no margin after review
   * - 4
     - gm-boosted with complementary booster, searched
     - design/study/complementary.json
     - dropped, no margin after review
   * - 5
     - gm-boosted, searched with margins
     - design/study/boosted_robust.json
     - dropped, gain misses at slow_hot
   * - 6
     - gm-boosted with complementary booster, searched with margins, sized
       by ``chrsize size lna``
     - design/lna_sizes.toml
     - chosen

Figures
=======

The table gives each attempt at the three corners. NF with M2 halved is the
specification's fault half_cancel_w, M2 at half its units with its replica
line kept, read by ``python3 study/search.py VALUES --halve`` on attempts 2 to
5 and by ``chrsize sim lna`` on the patched netlist for attempts 1 and 6. The
limits are gain at least 15 dB, NF at most 4.5 dB, S11 at most -10 dB, the
edge at least 5.8 GHz and the current at most 12 mA.

.. list-table:: Rows at the three corners
   :header-rows: 1

   * - attempt
     - corner
     - gain (dB)
     - NF (dB)
     - NF, M2 halved (dB)
     - S11 (dB)
     - edge (GHz)
     - current (mA)
   * - 1
     - tt
     - 9.81
     - 9.02
     - 10.69
     - -11.46
     - 5.66
     - 8.81
   * - 1
     - slow_hot
     - 8.27
     - 9.95
     - 11.43
     - -11.62
     - 4.99
     - 7.93
   * - 1
     - fast_cold
     - 10.64
     - 8.16
     -
     - -11.34
     - 6.29
     - 9.70
   * - 2
     - tt
     - 14.77
     - 4.55
     - 4.63
     - -11.94
     - 5.82
     - 10.58
   * - 2
     - slow_hot
     - 11.04
     - 6.32
     - 5.83
     - -10.31
     - 5.28
     - 9.41
   * - 2
     - fast_cold
     - 16.08
     - 3.58
     - 3.72
     - -13.41
     - 6.45
     - 11.52
   * - 3
     - tt
     - 16.66
     - 4.78
     - 5.12
     - -16.60
     - 6.61
     - 11.04
   * - 3
     - slow_hot
     - 15.28
     - 5.64
     - 6.02
     - -16.84
     - 5.88
     - 10.14
   * - 3
     - fast_cold
     - 17.09
     - 3.99
     - 4.29
     - -14.60
     - 7.35
     - 11.80
   * - 4
     - tt
     - 17.33
     - 4.65
     - 4.97
     - -13.94
     - 6.65
     - 11.10
   * - 4
     - slow_hot
     - 15.87
     - 5.50
     - 5.87
     - -13.83
     - 5.88
     - 10.22
   * - 4
     - fast_cold
     - 17.80
     - 3.86
     - 4.14
     - -13.56
     - 7.44
     - 11.80
   * - 5
     - tt
     - 16.24
     - 5.01
     - 5.63
     - -15.36
     - 6.66
     - 10.73
   * - 5
     - slow_hot
     - 14.92
     - 5.86
     - 6.57
     - -15.66
     - 5.93
     - 9.91
   * - 5
     - fast_cold
     - 16.65
     - 4.21
     - 4.75
     - -14.79
     - 7.41
     - 11.40
   * - 6
     - tt
     - 17.04
     - 4.79
     - 5.21
     - -12.71
     - 6.67
     - 10.89
   * - 6
     - slow_hot
     - 15.67
     - 5.66
     - 6.13
     - -12.81
     - 5.92
     - 10.08
   * - 6
     - fast_cold
     - 17.47
     - 4.00
     - 4.36
     - -12.31
     - 7.45
     - 11.54

.. list-table:: Mismatch at tt and area
   :header-rows: 1

   * - attempt
     - samples
     - gain mean, sigma, least (dB)
     - NF mean, sigma, greatest (dB)
     - estimated area (um2)
   * - 1
     - 40, extremes of signoff's 30
     - 9.82, 0.30, 8.89
     - 9.00, 0.12, 9.28
     - 11600
   * - 2
     - 30
     - 14.75, 0.20, 14.19
     - 4.56, 0.07, 4.75
     - 26900
   * - 3
     - 30
     - 16.68, 0.21, 16.09
     - 4.78, 0.06, 4.93
     - 29800
   * - 4
     - 30
     - 17.34, 0.29, 16.87
     - 4.64, 0.09, 4.78
     - 33800
   * - 5
     - 30
     - 16.27, 0.19, 15.84
     - 5.00, 0.06, 5.11
     - 31500
   * - 6
     - 40, from ``make sim``
     - 17.07, 0.24, 16.41
     - 4.78, 0.07, 4.95
     - 34400

.. list-table:: Largest excess noise factors at tt, 5.2 GHz
   :header-rows: 1

   * - attempt
     - first
     - second
     - third
     - fourth
     - fifth
     - sixth
   * - 1
     - M5 2.01
     - M2 1.91
     - M4 0.95
     - Rf 0.78
     - RB 0.43
     -
   * - 2
     - M6 0.57
     - M4 0.21
     - Rf 0.19
     - R1 0.18
     - M1 0.17
     - M2 0.14
   * - 3
     - M6 0.62
     - Rf 0.21
     - R1 0.21
     - M4 0.20
     - RB 0.16
     - M1 0.14
   * - 4
     - M6 0.48
     - R1 0.19
     - M8 0.19
     - Rf 0.18
     - M4 0.17
     - RB 0.16
   * - 5
     - M6 0.63
     - Rf 0.23
     - R1 0.21
     - M4 0.21
     - RB 0.19
     - M1 0.18
   * - 6
     - M6 0.45
     - R1 0.21
     - M8 0.21
     - Rf 0.20
     - M1 0.18
     - M4 0.18

The excess noise factor of a source is its share of the output noise over the
source resistor's, so that NF is ten times the logarithm of one plus their sum
at 290 K. The NF row allows a sum of 1.82 at 27 C and 1.47 at 85 C.

Attempts
========

Attempt 1, the first topology
-----------------------------

The plan's first topology, sized by ``chrsize size lna`` before the study. M5,
the PMOS source that feeds z, and M2, whose width the input capacitance bounds,
carry half of the output noise. NF misses by 4.5 dB and gain by 5 dB, and the
edge misses at slow_hot, so the topology was dropped for the gm-boosted stage
that the plan names.

Attempt 2, the plan's gm-boosted sizes
--------------------------------------

The plan's gm-boosted stage with the sizes of its best deck, now with the
constant-gm reference, replicas of one finger and the M3 gate line from the
reference in place of ideal bias. The booster M6 is the largest noise term, and
the cancellation removes M1's noise. At slow_hot M2 is in triode, because V(z)
sits 0.09 V below its saturation voltage, and the feed of the M1 replica has no
headroom left. Gain and the edge miss there by 4 dB and 0.5 GHz. Dropped.

Attempt 3, searched
-------------------

A search from attempt 2 with every device held at VDsat + 0.1 V and margins of
0.3 dB of gain, 0.08 GHz of edge and 0.2 mA of current meets every row but NF
at the three corners. NF misses by 0.28 dB at tt and 1.14 dB at slow_hot. A
point of this search went to the design review (Design review table, Review of
the chosen topology), which found that the margins do not survive mismatch at
slow_hot and fast_cold and that several devices sit on the headroom limit.
Dropped for attempt 5.

Attempt 4, complementary booster
--------------------------------

M6's drain noise reaches z through M2 without cancelling. A PMOS booster M8
beside M6, with its own coupling capacitor from in and a line from the
reference, adds its transconductance to the booster for the same current,
because it reuses M6's current. Searched with the cost of attempt 3, NF falls
by 0.13 dB at tt and 0.14 dB at slow_hot against attempt 3, and gain rises by
0.6 dB. M8 adds 0.19 to the excess noise while M6's share falls from 0.62 to
0.48. Dropped, like attempt 3, for want of margins.

Attempt 5, searched with margins
--------------------------------

The review's fixes went into the search. The replicas are whole two-finger
units, which halves their mismatch, and the targets are 15.5 dB of gain,
-10.5 dB of S11, 5.93 GHz of edge, 11.4 mA of current and VDsat + 0.12 V on
every device. Without the complementary booster the search could not hold the
gain target at slow_hot, where it reads 14.92 dB, and NF rose to 5.01 dB at tt
and 5.86 dB at slow_hot. Dropped.

Attempt 6, chosen
-----------------

The complementary booster searched with the margins of attempt 5, from
attempt 4. ``chrsize size lna`` then sized it from specs/lna_5g.toml with the
targets that the search's point gives (design/study/complementary_robust.json
holds that point). The sized block meets gain, S11, the edge and the current at
the three corners, with 0.67 dB of gain and 0.12 GHz of edge in hand at
slow_hot and 0.46 mA of current at fast_cold, and every device at least
0.109 V above VDsat at slow_hot. Its estimated area is 34,400 um2. NF misses by
0.29 dB at tt and 1.16 dB at slow_hot. It is the schematic that signoff judges.

Analysis of the noise figure
============================

The NF row allows an excess noise factor of 1.82 at tt and 1.47 at slow_hot,
where the NF definition counts the source at 290 K while the devices run at
358 K. Attempt 6 spends 2.01 at tt and 2.68 at slow_hot. The booster's drain
noise is the largest term and no path cancels it, because it reaches z through
M2 with the same sign as the signal. Its share falls only as the booster's
transconductance rises, gm6 + gm8 for the booster's current, and the booster
already takes about 4.3 of the 10.9 mA at tt. The terms that follow, R1, M8,
Rf, M1, M4 and RB, each lie near 0.2 and no one of them closes the gap.

The rows bind from the other side. At slow_hot the gain and the edge have
0.67 dB and 0.12 GHz in hand, the current has 0.46 mA at fast_cold, and the
margins of attempt 5 show that holding them without the complementary booster
costs about 0.2 dB of NF. The attempts that met the other rows, 3, 4 and 6,
ended between 4.65 and 4.79 dB at tt and between 5.50 and 5.66 dB at
slow_hot, so the NF row is out of reach for this family in the schematic
form, and it stays in signoff/pending with attempt 6's figures. The plan's
searches with ideal bias and pre_layout=0 reached lower figures (chrsize
architecture, Principal design tension), which a real bias and the schematic
form did not reproduce.

The specification's fault half_cancel_w halves M2. On attempt 6 it raises NF
by 0.42 dB at tt and 0.48 dB at slow_hot, but the nominal block already misses
the row there, so the fault cannot turn a pass into a fail and stays in
signoff/pending.
