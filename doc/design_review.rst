===================
Design review table
===================

The plan of the LNA went to three reviewers before any design work. They got
only the requirements and the plan, and each hunted one kind of failure across
the whole design, namely ordinary operation (O), limits, errors and mode changes
(L), and the budgets (B). A second review of the plan gave five more cases. This
page follows each finding to the part of the project that covers it. No limit of
the specification was eased.

The tags after an id are the reviewers' own, and a finding raised by two
reviewers carries both. A part marked not built yet holds the rule in the plan
and will carry the test when it is written.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 8 32 7 29 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - R1 (B1)
     - With the first topology NF cannot close inside the S11 and current
       rows. The estimate gives 7.46 dB against the 4.5 dB row, an excess noise
       factor of 4.41 where 1.82 is allowed at 27 C and 1.47 at 85 C. Wider M2,
       M3 or M5, twice the M2 current density and current reuse each ended
       between 5.6 and 6.4 dB and broke S11 or the current row.
     - serious
     - A topology study comes before layout. It judges every candidate on NF,
       input capacitance and current together at tt, slow_hot and fast_cold,
       and records each attempt. The candidates are a long-channel or resistive
       M5, current reuse, a gm-boosted common gate, a larger Rf with a stronger
       M4 and another split of the current. NF is declared out of reach only
       after analysis and three recorded attempts, and its limit stays.
     - The recorded attempts of the topology study, then the nf row of
       ``signoff run`` on the extracted netlist. The topology study is not
       built yet.
   * - R2 (L1, B4)
     - M3's gate sat at DC on node x, which tracks neither the reference nor
       M3's threshold. I3 ran from 0.11 mA at slow_hot to 0.70 mA at fast_cold
       around 0.33 mA at tt, so gm3/gm2 moved by 0.4 to 1.6 times, and slow_hot
       gave 12.96 dB of gain and 9.18 dB of NF. A length sigma of 2 nm moved I3
       by about 15 percent.
     - serious
     - M3 is driven from x through its own cap_cmim C3 and biased from the M2
       bias line, so gm3/gm2 is the width ratio at every corner and mismatch
       sample.
     - xschem/lna.sch drives M3 through C3 and biases it from the M2 replica
       line through RG3, and tests/test_netlist.py holds the exported pins of
       M3, C3 and RG3 to that. ``chrsize size lna`` prints I3 at tt,
       slow_hot and fast_cold, and ``make sim`` runs the benches at the three
       corners and on 40 mismatch samples at tt, where the gain's sigma is
       0.30 dB (doc/datasheet.rst).
   * - R3 (L2, O1)
     - M4's current was whatever balanced three separately set currents at z.
       I4 fell from 3.0 mA at tt to 2.1 mA at slow_hot, the imbalance made the
       W2 diagnosis signature three times its tt size at fast_cold, and a
       supply step of 60 mV moved I4 by 0.5 mA.
     - serious
     - I4 comes from a PMOS source mirrored from the reference. The M5 mirror
       ratio is derived from W2 + W3, so I5 - I2 - I3 stays near zero.
     - ``chrsize size lna`` sizes M7 as a copy of the reference's signal
       line and M5 from I2 + I3 at whole units, and prints I4 and
       I5 - I2 - I3 at tt, slow_hot and fast_cold. The imbalance is not yet
       compared with a simulation, which comes with ``chrsize sim lna``.
   * - R4 (O1)
     - M1 runs out of headroom. VDS1 is 0.30 V at tt, and at slow_hot the drop
       ``I1 * (R1 + RB)`` reaches 1.07 V, which leaves 0.07 V and M1 in
       triode.
     - serious
     - Sizing holds every VDS at VDsat + 0.1 V or more at slow_hot and
       fast_cold, from those corners' LUTs, and prints VDS1 and V(x) at every
       corner.
     - The headroom table of ``chrsize size lna``, which fails the sizing
       when any device, bias replicas and feeds included, has less than
       VDsat + 0.1 V at tt, slow_hot (1.14 V, wcs rppd, 85 C) or fast_cold.
       tests/test_size.py checks the worst row with the devices in both
       orders, and tests/test_size_lna.py checks the sizing's operating point
       against ngspice's .op of the exported netlist at tt and slow_hot.
   * - R5 (O2)
     - The sizing relations left out RB. With RB at 150 ohm, cancellation
       needs ``gm3 * R1 = gm2 * 37.5 ohm``, gmz is 1.5 gm2 so the gain formula
       read 2.5 dB high, and the excess noise of M2 is
       ``1.78 * gamma / (gm2 * Rs)``.
     - serious
     - The topology table of the plan gives the relations with RB, and sizing
       solves those. S4 below corrects one of its rows.
     - tests/test_size.py checks the cancellation condition and gmz with and
       without RB (RB at 150 ohm gives gm3 R1 = 37.5 gm2 and gmz = 1.5 gm2),
       and the small-signal model's gain, input conductance and the
       cancellation of M1's noise against closed forms. tests/test_tracking.py
       holds the predicted gain, NF, S11 and current to the benches at tt.
   * - R6 (L3, B2)
     - The input conductance follows rppd while Rs is fixed, 22.6 to 31.0 mS
       over the corners, so S11 fails at fast_cold with -9.27 dB. At tt there
       is no margin for extraction, since 30 fF more input capacitance gives
       -9.93 dB. The M1 side alone measured 161 fF, and the bottom plate of a
       2 pF Cc adds about 18 fF.
     - serious
     - The input conductance is held in a window centred near 24 mS over all
       corners, and the capacitance budget is checked at both ends of the
       window with the same margin kept for extraction. Cc is about 1 pF with
       its bottom plate on the M2 side. Sizing predicts S11 at both ends of the
       window.
     - ``chrsize size lna`` predicts S11 at tt and at both ends of the
       input-conductance window, fails the sizing when the input conductance
       leaves the window at any sign-off corner or when the input capacitance
       with 30 fF kept for the layout exceeds the budget at either end, at 2
       and 5.8 GHz. tests/test_size.py checks the budget against the plan's
       366 fF and 385 fF and the window just inside and just outside each
       end. The sp bench reads -11.34 dB at worst on the schematic, at
       fast_cold. Its run on the extracted netlist waits for the layout.
   * - R7 (B3)
     - The source impedance of the bias lines was left out. A 1 kohm source
       behind the M1 gate pulled the -3 dB edge to 2.24 GHz, and a 1:18 PMOS
       mirror on M5 cost 0.4 dB of NF.
     - serious
     - Every gate line leaves the reference through an RC filter with at least
       2 pF of cap_cmim bypass, counted in the area plan.
     - xschem/lna.sch filters every gate line (g1, vb2 and vbp) through an
       rppd into a 2 pF cap_cmim, which ``chrsize size lna`` sizes from the
       specification's bypass value and tests/test_netlist.py holds to the
       connection table. The ac and noise benches run with the full bias. On
       them the 2 pF lines still carry a few percent of the signal that Cgs
       and Cgd couple onto g1 and vbp, which cost 0.3 dB of gain at tt, so the
       sizing's small-signal model now holds both lines. The area row waits
       for the layout.
   * - R8 (O3)
     - The sp bench loaded out with a 50 ohm port. That cut the loop gain of
       the output stage from about 9 to 1.5 and added about 140 fF of Miller
       capacitance at the input, so a design at -11.6 dB read -8.6 dB.
       DC-coupled ports would also have drawn 6 mA from in.
     - serious
     - Port 1 sits on in through a DC block, out carries {cload} as in the ac
       bench, and port 2 sits on a dummy resistor because ngspice's .sp needs
       two ports. One point is cross-checked against ``2 V(in)/V(src) - 1``
       from ac.
     - benches/sp.sp puts port 1 on in through a DC block, 200 fF on out and
       port 2 on a dummy resistor. The ac bench reads 2 V(in)/V(src) - 1 at
       5.8 GHz, and ``chrsize sim`` fails when the two differ by more than
       0.2 dB at any corner; they agree within 0.001 dB at all three.
       tests/test_sim.py checks the limit just inside and just past 0.2 dB
       in both signs and the agreement on the block at tt, and
       tests/test_sp_bench.py checks the bench against a closed form.
   * - R9 (L4)
     - The NF formula of the estimate deck fixed the temperature at 300.15 K.
       At -40 C a block whose true NF is 4.50 dB reads 4.04 dB, a false pass at
       fast_cold.
     - serious
     - NF uses the temperature that the run actually used, read from the run,
       and fails when it cannot be read. A noiseless amplifier at -40 C must
       read 0.00 dB.
     - ``python3 -m chrsize.post noise`` reads the temperature from the run's
       own log and fails when it is missing, garbled or not one value, or when
       the input noise lies below the source's own. tests/test_post.py runs
       the noise bench on a noiseless amplifier at -40, 27 and 85 C, each
       reading 0.00 dB, and plants each bad log line.
   * - R10 (O4, L5)
     - The trnoise cross-check compared unlike quantities. ngspice's .tran
       carries no device noise, so one 4 k T Rs source reproduces only 1/F of
       the .noise total, and a tolerance loose enough to pass that cannot catch
       a factor of 2. trnoise also differs from run to run.
     - serious
     - The transient result is compared with the source resistor's own .noise
       contribution within 0.5 dB, averaged over at least 130 segments, and a
       test that doubles the trnoise amplitude must fail. The datasheet says
       that device noise comes from .noise alone. S5 below raises the
       averaging.
     - benches/trnoise.sp compares the output density from a trnoise source
       on a noiseless source resistor with that resistor's .noise
       contribution, within 0.5 dB, over 1008 estimates (S5).
       tests/test_post.py runs it on a linear amplifier and again with
       tests/faults/trnoise_double.patch, which doubles the amplitude and
       must fail. doc/datasheet.rst says that device noise comes from .noise
       alone.
   * - R11 (O5)
     - xschem and ngspice follow the PDK variable, which this machine's shell
       sets to sky130A. The kit's xschemrc then loads the wrong paths, the
       sg13g2_pr symbols are not found and the LVS reference netlist breaks.
     - serious
     - Every kit tool starts with PDK=ihp-sg13g2 and PDK_ROOT set. The netlist
       step fails on any missing-symbol message, and a test compares the
       exported devices and sizes with design/lna_sizes.toml.
     - chrsize/pdk.py sets PDK and PDK_ROOT for every kit tool, and a missing
       kit or a wrong kit name stops with a non-zero exit (tests/test_pdk.py).
       ``make netlist`` fails on any missing-symbol, error or warning line of
       xschem, and tests/test_netlist.py exports with PDK=sky130A in the
       calling environment, plants a misspelled symbol, and compares every
       exported device, size and pin with design/lna_sizes.toml both ways.
   * - R12 (B5)
     - The input device L and R1 both act through ``gm1 * R1``, so their gain
       and phase curves are nearly collinear, at about 103 and 104 degrees at
       both frequencies. A readout error of 0.012 degrees then names the wrong
       part, which leaves four of the ten cases at a coin flip. A Cc shift of
       30 percent moves gain by only 0.15 dB.
     - serious
     - The signature adds the change of the DC input voltage, which L moves and
       R1 does not. Any two signatures must differ in angle by at least ten
       times the measured readout error, and the pairs that fall short are
       printed. The readout error is held near 0.001 dB.
     - ``chrsize diag lna`` and its cases in tests/cases/, not built yet.
   * - R13 (L2)
     - Curves taken at tt and moved to another corner's golden point misjudge
       every shift away from tt.
     - serious
     - The corner is located from the reference branch voltage, which none of
       the five key components touches, and the golden point and the curves
       are simulated at that corner.
     - The slow_hot and fast_cold cases of ``chrsize diag lna``, not built
       yet.
   * - R14 (O6)
     - The half_cancel_w fault edited design/lna_sizes.toml alone. The
       schematic kept the old width, so LVS failed before NF was judged, and a
       rerun of ``chrsize size`` undid the patch.
     - minor
     - ``make netlist`` writes the TOML values into the schematic before
       export, and the fault's build runs ``make netlist layout``.
     - The half_cancel_w fault of signoff/lna.toml halves every M2 unit in
       design/lna_sizes.toml and builds with ``make netlist``, which writes
       the schematic before export. It cannot catch anything while the nf row
       fails without it, so it stands in signoff/pending with both figures
       (NF 10.69 dB with M2 halved against 9.02 dB at tt). Its build adds
       ``make layout`` once the block is drawn.
   * - R15 (B6)
     - The time budgets rested on no measurement. At reltol 1e-4 a 1.5 ns
       transient took 160 s against 0.85 s at 1e-3, so the diag and two-tone
       budgets would miss by about 100 times. ``chrsize layout`` also repeated
       DRC, LVS and PEX inside the build.
     - minor
     - Each bench fixes its reltol and largest time step, the budgets are set
       from a run on the extracted netlist, and CI runs DRC, LVS and PEX only
       inside ``signoff run``.
     - Each bench sets its reltol (1e-4 for ac, sp and noise, 1e-3 for the
       transients) and the transients their largest time step (2.5 ps for
       twotone, 5 ps for trnoise). On the schematic one twotone run takes
       26 s and one trnoise run about 3 minutes on one thread (README,
       Benches), and reltol 1e-4 moved the two-tone IP3 by 0.004 dB. The
       budgets on the extracted netlist wait for the layout
       (``chrsize:bench:timing``). The layout verb only draws, and DRC and
       LVS of the test cells run inside ``signoff run``.
   * - R16 (L)
     - The PMOS feed of the M1 replica keeps only 0.15 V at slow_hot and
       delivers 67 to 86 percent of its current.
     - minor
     - The headroom of every mirror and replica branch is checked at 1.14 V at
       slow_hot.
     - The bias headroom check of ``chrsize size lna``, not built yet.

Second review
=============

The second review's cases came from reading the plan and the specification,
without simulation. Each holds for the plan. The last column names the part
that holds the rule, or the row of signoff/pending where it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 26 14

   * - id
     - case
     - holds for the plan
     - rule of the part
     - part and pending row
   * - S1
     - No bench powers the block up. The beta multiplier has a second stable
       state at zero current, and .op can converge on the live state even with
       a start-up device that is too weak, as at mos_ss, -40 C and 1.14 V.
       Every row then passes while the reference on silicon stays off and the
       LNA is dead.
     - Holds. Every bench in the plan starts from an operating point, and the
       other bias checks are static headroom checks.
     - A power-up bench ramps vdd from 0 V with every node and bypass capacitor
       discharged, on the extracted netlist, with a fast and a slow ramp, at
       the sign-off corners and at the corner of the case. The settled branch
       currents must match .op.
     - The power-up bench of ``chrsize sim lna``.
       ``chrsize:bench:powerup``
   * - S2
     - No step carries rfmode=1 into the extracted netlist, whose primitive is a
       plain multi-finger sg13_lv_nmos. Devices written with W, L and fingers
       only fall back to the default model without gate, bulk and well
       resistance. The RF model raised NF from 7.36 to 9.00 dB on the first
       topology, so a block reading 4.4 dB could be near 6 dB.
     - Holds. No step or check in the plan looks for the RF model in the
       extracted devices, and stating it in the datasheet does not stop this.
     - The noise bench fails unless every signal-path MOS in the simulated
       extracted netlist has rfmode=1 and the intended pre_layout flag. If
       extraction cannot carry them, NF stays pending with a ``tool:`` reason.
     - The noise bench.
       ``chrsize:bench:rfmodel``
   * - S3
     - A constant-gm reference draws most with low rppd, slow MOS and a hot
       die, a pairing that sign-off never runs because slow_hot has wcs
       passives. With rppd 10 percent either way, moving from wcs to bcs at
       mos_ss and 85 C multiplies the reference-set current by 1.22 to 1.49,
       so 10 mA at slow_hot becomes 12.2 to 14.9 mA against the 12 mA row.
     - Holds. The crossing list names mos_ss with bcs passives but gives no
       temperature or supply, and runs only the shortest bench, so NF and S11
       are not both measured at any crossing.
     - The crossing run uses the ac, sp and noise benches on the extracted
       netlist at every crossing. It includes mos_ss with bcs passives at
       85 C at both ends of the supply range, and lists every missed row.
     - The crossing run of ``chrsize sim lna``.
       ``chrsize:crossings``
   * - S4
     - The plan's row for the excess noise of a device on z lacks a factor of
       4. M5, simulated at 1.60, would be predicted near 0.40. A true excess of
       1.8 with 0.6 from devices on z would be predicted at 1.35, so NF would
       read 3.7 dB instead of 4.5 dB and still sit inside the tracking band.
     - Holds. gmz is referred to V(in), which is half the source EMF at match,
       so a device current noise ``4 k T gamma gm`` at z gives an excess of
       ``4 gamma gm / (gmz^2 Rs)``. For M2, with
       ``gmz = 2 gm2 RB / (Rs + RB)``, this reproduces M2's own row, so the
       plan's row for a device on z is a quarter of the true value.
     - Sizing uses the corrected form for every device on z and
       ``4 / (R gmz^2 Rs)`` for a resistor there. A test compares each
       predicted contribution with the .noise breakdown as well as the total
       NF.
     - chrsize/size.py carries the 4 in its relations, and
       tests/test_size.py holds the small-signal model's share of a device on
       z to ``4 gamma gm / (gmz^2 Rs)`` and checks that M2 written as a device
       on z gives M2's own row. tests/test_tracking.py holds each predicted
       contribution of at least 0.1 within a ratio of 1.6 of the .noise
       breakdown that ``chrsize sim`` prints, a band that a factor of 4 leaves.
   * - S5
     - With the averaging and window of R10, a correct design fails the
       trnoise check about one run in five, and at three corners nearly half
       of all sign-off runs fail. That invites rerunning until it passes.
     - Holds. One averaged periodogram bin has a relative standard deviation
       of ``1/sqrt(130)``, 8.8 percent or about 0.37 dB. The window edges,
       +12.2 and -10.9 percent, sit only about 1.3 standard deviations out.
     - The trnoise bench keeps its tolerance and averages at least 1000
       independent estimates, counted as segments times adjacent
       non-overlapping bins near 5.2 GHz, for a standard deviation of about
       0.14 dB. Its run time is measured again.
     - benches/trnoise.sp averages 144 segments of 5 ns over the seven 200 MHz
       bins from 4.6 to 5.8 GHz, 1008 estimates, and its post script fails
       under 130 segments or 1000 estimates. ``make sim`` runs it at the
       three corners.

Review of the gm-boosted candidate
==================================

One reviewer read the plan after the gm-boosted candidate led the topology
study, and simulated its leading deck. The block drawn now is the plan's first
topology, so each case is entered with what holds for this schematic and what
waits for the study that may choose the boosted stage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - case
     - rule of the part
     - test, run or pending row
   * - T1
     - S11 read on a logarithmic grid with no point between 5.63 and 5.85 GHz
       read -10.02 dB where a linear grid reads -9.97 dB at 5.8 GHz, and the
       boosted input's budget was written for the wrong conductance.
     - Every S11 figure uses a grid that holds 2 and 5.8 GHz exactly, and the
       budget is written for the chosen input with 30 fF kept at both ends of
       the window.
     - ``chrsize size lna`` reads S11 on a 10 MHz linear grid from 2 to
       5.8 GHz and checks the budget of the first topology's input,
       gm1 + gmb1 + 1/RB, at both window ends and both band edges with the
       30 fF reserve. tests/test_size.py gives the prediction an input that
       fails only at 5.8 GHz and expects the fail. The sp bench reads a
       100 MHz grid from 2 to 5.8 GHz, and tests/test_sp_bench.py gives it an
       input that crosses -10 dB between 5.7 and 5.8 GHz, which must fail,
       and one just inside, which must pass.
   * - T2
     - The study's figures had no layout margin.
     - Every figure names its form, the schematic form (pre_layout=1) or
       pre_layout=0 with at least 30 fF at in and 10 fF on x and out.
     - ``chrsize size lna`` prints its predictions as the schematic form,
       pre_layout=1, from tables swept with rfmode=1 and pre_layout=1, and
       doc/datasheet.rst states the form of its figures. The study is not
       run yet. ``chrsize:study``
   * - T3
     - The drop across R1 and RB left M1 no headroom at slow_hot, and R1
       moved V(in) against the premise of the diagnosis signature.
     - VDS at least VDsat + 0.1 V on every device, replicas and feeds
       included, at 1.14 V with wcs rppd at slow_hot.
     - The headroom table of ``chrsize size lna`` fails the sizing otherwise,
       at all three sign-off corners, and tests/test_size_lna.py checks its
       operating point against ngspice at tt and slow_hot. The check that R1
       leaves V(in) within the readout resolution belongs to the diagnosis.
       ``chrsize:diag``
   * - T4
     - The bias sections described another circuit, and a self-biased output
       stage drew 1.7 mA more at fast_cold.
     - Every branch current comes from the reference, the output stage from a
       reference-mirrored PMOS source, every gate line from a reference line,
       and the crossings run with that bias.
     - xschem/lna.sch feeds M5 and M7 from the reference's signal line (MB10
       into MB9), M2 and M3 from the M2 replica line and M1 from the M1
       replica over RBR, each line filtered into 2 pF. The crossings and the
       bias of a boosted stage wait for the study. ``chrsize:crossings``,
       ``chrsize:study``
