==========
LNA design
==========

The LNA is a gm-boosted common-gate noise-cancelling stage with a
complementary booster and a shunt-feedback output stage, chosen by the
topology study as its attempt 6 (Topology study). Its bias comes from one
constant-gm reference. design/lna_sizes.toml holds every value and
xschem/lna.sch draws the circuit. The figures of the block are in the LNA
datasheet.

Signal path
===========

The booster is the pair M6 and M8. Their gates take the input through their
own coupling capacitors C6 and C8, and their drains share the node gb with the
load R6. M8 reuses M6's current, so the booster's transconductance is
gm6 + gm8 for M6's current alone, and its gain is A = (gm6 + gm8) R6 with the
device and feed conductances on gb. gb carries an amplified, inverted copy of
the input.

M1 is the common-gate input device. Its source is the input pin, its gate is
driven from gb through C1, and its drain is node x with the load R1. RB gives
the input its DC path to ground. Because the gate moves by -A times the input,
M1's transconductance counts 1 + A times in the input conductance,
gm1 (1 + A) + gmb1 + 1/RB, which sets the 50 ohm match with a small M1.

M2, the cancelling device, is a common-source device driven from gb through Cc.
M3 is a source follower driven from x through C3, and it carries M2's current.
Both meet at z. The signal arrives at x in phase with the input and at gb
inverted, so M3 and M2 add it at z. M1's channel noise appears at x and, with
the opposite sign and amplified by the booster, at gb, so it cancels at z when
gm3 R1 = A gm2 (Rs || RB). The design runs R1 above that value, which trades
part of the cancellation for gain and a lower noise share of R1.

Cz couples z into the output stage. M4 drives out, Rf feeds back from out to
its gate zo and sets the DC of zo to V(out), RL4 is the load to vdd and the
PMOS source M7 carries the rest of M4's current.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - role
   * - M6
     - sg13_lv_nmos, RF units
     - booster, common source, gate g6 from in through C6
   * - M8
     - sg13_lv_pmos, RF units
     - complementary booster, gate g8 from in through C8
   * - R6
     - rppd
     - booster load from vdd to gb
   * - M1
     - sg13_lv_nmos, RF units
     - common-gate input device, gate g1 from gb through C1
   * - RB
     - rppd
     - DC path of in
   * - R1
     - rppd
     - load of M1 at x
   * - M2
     - sg13_lv_nmos, RF units
     - cancelling device, gate g2 from gb through Cc
   * - M3
     - sg13_lv_nmos, RF units
     - summing follower, gate g3 from x through C3, source z
   * - Cz
     - cap_cmim
     - couples z to zo
   * - M4
     - sg13_lv_nmos, RF units
     - output stage, gate zo, drain out
   * - Rf
     - rppd
     - feedback from out to zo
   * - RL4
     - rppd
     - output load from vdd
   * - M7
     - sg13_lv_pmos, RF units
     - current source into out

Every signal-path MOS is written as m units of two fingers with rfmode=1,
the form that signoff's extraction gives a layout of small tied units. The
schematic keeps pre_layout=1, the kit's estimate of contact and fringe
capacitance before layout, while the extraction writes pre_layout=0 and adds
the drawn wiring. The schematic form therefore reads more NF and less gain
than the same devices with pre_layout=0 and no wiring, by 0.6 to 0.8 dB and
2.5 to 2.7 dB over the three corners (LNA datasheet, Devices without the
pre-layout estimate), and the extracted figures lie beyond that bound by what
the wiring adds. Every coupling capacitor is a cap_cmim whose bottom plate belongs
on the gate side.

Bias
====

A constant-gm reference, MB1 to MB4 with the rppd RREF, sets every branch
current, and MS1 to MS3 start it. PMOS copies of its gate line pb feed the
replicas of M1, M2 and M6, each one whole two-finger unit of its device, so
that the device runs at the replica's current density. An NMOS copy sinks the
reference through RB3 to make the M3 gate line just below vdd, and NMOS copies
feed the PMOS diodes that make the gate lines of M7 and M8. Each line carries a
2 pF cap_cmim bypass and reaches its gate through a 10 kohm rppd.

.. list-table::
   :header-rows: 1

   * - line
     - made by
     - sets
   * - vb6
     - MB11 into the M6 replica MB12
     - M6, through RG6
   * - vb8
     - MB15 out of the M8 diode MB14
     - M8, through RG8
   * - vb1
     - MB7 into the M1 replica MB8 over RBR, which is m1 times RB
     - M1, through RG1
   * - vb2
     - MB5 into the M2 replica MB6
     - M2 and so M3, through RG2
   * - vb3
     - MB13 through RB3 from vdd
     - the DC of g3 and so of z, through RG3
   * - vbp
     - MB10 out of the M7 diode MB9, through RFP
     - M7

M4 is the one device whose current no mirror sets. It carries M7's current and
RL4's, (vdd - VGS4) / RL4, so it follows the supply.

Relations
=========

``chrsize size lna`` sizes the block with the gm/ID method from
specs/lna_5g.toml and predicts its figures with a small-signal model of the
circuit above. Its relations are these.

.. list-table::
   :header-rows: 1

   * - quantity
     - relation
   * - booster gain
     - A = (gm6 + gm8) / (gds6 + gds8 + 1/R6 + the gate feeds on gb)
   * - booster DC
     - V(gb) = vdd - R6 (I6 - I8)
   * - input conductance
     - gm1 (1 + A) + gmb1 + 1/RB, with the loading of x, held in a window
       over the corners
   * - cancellation
     - gm3 R1 = A gm2 (Rs || RB), with R1 beside RG3
   * - output stage current
     - I4 = I7 + (vdd - VGS4) / RL4

Limits of the design
====================

The design meets gain, S11, the edge and the current at the three sign-off
corners in the schematic form and misses NF at tt and slow_hot. Four further
limits are known. The constant-gm reference raises every current with
temperature and with a low rppd value, so the current row fails with the fast
process and bcs passives from room temperature up, and at the hot points with
mos_ff or bcs passives. The reference holds the gm of its own long devices, so
with the slow process the short signal devices lose gm, most at low supply and
cold. The gain then misses with the slow process at 1.14 V and -40 C whatever
the passives, and the edge there with wcs passives. The locked corners hold
none of these points. The schematic carries no wiring and no plate
capacitance, and with an allowance for both the gain and the edge miss at
slow_hot. The booster's own noise reaches z without cancelling, and halving M2
raises NF by less than the margin by which it already misses. The Design
review table gives each case with its figures, and signoff/pending holds it.
