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

The first review, the second review and the review of the gm-boosted
candidate were made while the block was the plan's first topology. The Topology
study replaced it with attempt 6, the circuit that LNA design describes. Their findings stand as they were raised, and the rule
and the test, run or pending row of each give what holds for the chosen
circuit. The figures of ``make sim`` and ``chrsize size lna`` in those columns
are of that circuit in the schematic form.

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
     - The Topology study records six attempts.
       ``make study`` reruns attempts 2 to 5, and ``make sim`` runs the
       chosen attempt 6, which meets every other row at the three corners and
       misses NF with 4.79 dB at tt and 5.66 dB at slow_hot. All 40 mismatch
       samples at tt miss, at worst 4.95 dB. The row stays in signoff/pending
       with the best figure. ``lna:spec:nf/schematic``
   * - R2 (L1, B4)
     - M3's gate sat at DC on node x, which tracks neither the reference nor
       M3's threshold. I3 ran from 0.11 mA at slow_hot to 0.70 mA at fast_cold
       around 0.33 mA at tt, so gm3/gm2 moved by 0.4 to 1.6 times, and slow_hot
       gave 12.96 dB of gain and 9.18 dB of NF. A length sigma of 2 nm moved I3
       by about 15 percent.
     - serious
     - M3 is a source follower driven from x through C3. Its gate line vb3
       comes from the reference, MB13 through RB3, and reaches g3 through RG3.
       M3 carries M2's current, so I3 = I2 at every corner and sample, and
       gm3/gm2 follows the two devices' gm/ID at that current, not a width
       ratio.
     - tests/test_netlist.py holds the exported pins of M3 and RG3 to the
       connection table of chrsize/netlist.py. ``chrsize size lna`` prints
       gm3 Rx / (A gm2 Rp) at the three corners, at the specification's target
       at tt, 2.58 at slow_hot and 2.00 at fast_cold. tests/test_size_lna.py
       holds it to the target at tt, and V(vb3) and V(z) to ngspice's .op at
       tt and slow_hot. On 40 mismatch samples at tt ``make sim`` reads a gain
       sigma of 0.24 dB.
   * - R3 (L2, O1)
     - M4's current was whatever balanced three separately set currents at z.
       I4 fell from 3.0 mA at tt to 2.1 mA at slow_hot, the imbalance made the
       W2 diagnosis signature three times its tt size at fast_cold, and a
       supply step of 60 mV moved I4 by 0.5 mA.
     - serious
     - M4 carries M7's current and RL4's, I4 = I7 + (vdd - VGS4)/RL4, with M7
       mirrored from the reference through MB10 and its diode MB9. There is no
       M5, and no current is balanced at z, since M3 carries M2's current.
     - ``chrsize size lna`` prints I4 and I7 at the three corners, I4 at
       3.68 mA at tt, 3.12 mA at slow_hot and 4.28 mA at fast_cold.
       tests/test_size.py checks the relation against a hand calculation,
       tests/test_size_lna.py
       holds I7 to the specification at tt and V(out) and the supply current
       to ngspice's .op at tt and slow_hot, and tests/test_tracking.py holds
       the current density of M4 and M7 to ngspice at tt. RL4's share is U8.
   * - R4 (O1)
     - M1 runs out of headroom. VDS1 is 0.30 V at tt, and at slow_hot the drop
       ``I1 * (R1 + RB)`` reaches 1.07 V, which leaves 0.07 V and M1 in
       triode.
     - serious
     - Sizing checks every VDS against VDsat + 0.1 V at tt, slow_hot and
       fast_cold, from those corners' LUTs, and prints V(in) and V(x) at every
       corner.
     - The headroom table of ``chrsize size lna`` names every device below
       VDsat + 0.1 V at tt, slow_hot (1.14 V, wcs rppd, 85 C) and fast_cold,
       bias replicas and feeds included, and fails the sizing on any of them
       without writing sizes (tests/test_size_lna.py plants one). The chosen
       sizes print none. M1
       keeps 0.62 V at slow_hot against 0.33 V needed, and the least there is
       MB7, 6 mV above the rule. tests/test_size.py checks the least row with
       the devices in both orders and a miss 1 mV either side of the rule, and
       tests/test_size_lna.py holds the sizing's operating point to ngspice's
       .op at tt and slow_hot.
   * - R5 (O2)
     - The sizing relations left out RB. With RB at 150 ohm, cancellation
       needs ``gm3 * R1 = gm2 * 37.5 ohm``, gmz is 1.5 gm2 so the gain formula
       read 2.5 dB high, and the excess noise of M2 is
       ``1.78 * gamma / (gm2 * Rs)``.
     - serious
     - The relations of the chosen circuit carry RB, with RG6 and RG8 beside
       it through C6 and C8. The input conductance is
       ``gm1 (1 + A) + gmb1 + 1/RB`` with the loading of x, and M1's noise
       cancels at ``gm3 R1 = A gm2 (Rs || RB)`` with R1 beside RG3. The sizing
       runs R1 at 2.27 times that value. S4 below corrects one of the plan's
       rows.
     - tests/test_size.py checks each relation against a hand calculation,
       and the small-signal network's gain, input conductance and noise shares
       against the closed forms, with M1's noise cancelled at the ratio 1 and
       not at 0.5. tests/test_tracking.py holds the predicted gain, NF, S11
       and current to the benches at tt, where the sizing reads 0.19 dB more
       gain and 0.08 dB more NF than ``make sim``.
   * - R6 (L3, B2)
     - The input conductance follows rppd while Rs is fixed, 22.6 to 31.0 mS
       over the corners, so S11 fails at fast_cold with -9.27 dB. At tt there
       is no margin for extraction, since 30 fF more input capacitance gives
       -9.93 dB. The M1 side alone measured 161 fF, and the bottom plate of a
       2 pF Cc adds about 18 fF.
     - serious
     - The input conductance, read from the small-signal network at 5.8 GHz,
       stays within 21 to 28 mS at every sign-off corner, and the capacitance
       budget is checked at both ends of that window with 30 fF kept for
       extraction. C6 and C8 sit at the input, Cc drives M2 from gb, and the
       bottom plate of each coupling capacitor belongs on its gate side.
     - ``chrsize size lna`` fails the sizing when the conductance leaves the
       window at any sign-off corner, or when the input capacitance with the
       reserve exceeds the budget at either end at 2 or 5.8 GHz. It reads
       23.5, 21.3 and 25.4 mS at tt, slow_hot and fast_cold, and 350 fF
       against 374 fF at 21 mS and 5.8 GHz, the closest case.
       tests/test_size.py checks the budget against the plan's 366 fF and
       385 fF and the divider of C6 and C8 that the closed form leaves out,
       and tests/test_size_lna.py sets the window's low end just past and just
       short of the lowest corner. The sp bench reads -12.31 dB at worst, at
       fast_cold. Its run on the extracted netlist waits for the layout.
       ``lna:spec:s11``
   * - R7 (B3)
     - The source impedance of the bias lines was left out. A 1 kohm source
       behind the M1 gate pulled the -3 dB edge to 2.24 GHz, and a 1:18 PMOS
       mirror on M5 cost 0.4 dB of NF.
     - serious
     - Every gate line leaves the reference with a 2 pF cap_cmim bypass (CF1,
       CF2, CF3, CF6, CF8 and CFP) and reaches its gate through a 10 kohm rppd
       (RG1, RG2, RG3, RG6 and RG8). vbp is filtered by RFP before its bypass.
       M1, M2, M3, M6 and M8 take their signal through coupling capacitors,
       so M1's gate is driven from gb by design.
     - tests/test_netlist.py holds every exported pin to the connection
       table, and ``chrsize size lna`` sizes the bypasses from the
       specification's 2 pF. Its small-signal model holds each line with its
       bypass, its driver and its gate resistor, and the benches run with the
       full bias. The gate resistors add about 0.03 to the excess noise factor
       at tt, most of it RG3. The area row waits for the layout.
       ``lna:spec:area``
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
       0.2 dB at any corner. On the chosen circuit they read the same to
       0.001 dB at all three. tests/test_sim.py checks the limit just inside
       and just past 0.2 dB in both signs and the agreement on the block at
       tt, and tests/test_sp_bench.py checks the bench against a closed form.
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
       must fail. The LNA datasheet says that device noise comes from .noise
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
     - ``chrsize diag lna`` and its cases in tests/cases/, not built yet. On
       the chosen circuit L and R1 still share a line at fast_cold (U10).
       ``chrsize:diag``
   * - R13 (L2)
     - Curves taken at tt and moved to another corner's golden point misjudge
       every shift away from tt.
     - serious
     - The corner is located from the reference branch voltage, which none of
       the five key components touches, and the golden point and the curves
       are simulated at that corner.
     - The slow_hot and fast_cold cases of ``chrsize diag lna``, not built
       yet. ``chrsize:diag``
   * - R14 (O6)
     - The half_cancel_w fault edited design/lna_sizes.toml alone. The
       schematic kept the old width, so LVS failed before NF was judged, and a
       rerun of ``chrsize size`` undid the patch.
     - minor
     - ``make netlist`` writes the TOML values into the schematic before
       export, and the fault's build runs ``make netlist layout``.
     - tests/faults/half_cancel_w.patch takes M2 from 6 units to 3 in
       design/lna_sizes.toml, and signoff/lna.toml builds it with
       ``make netlist``, which writes the schematic before export.
       ``chrsize sim`` on that netlist reads NF 5.21 dB at tt, 6.13 dB at
       slow_hot and 4.36 dB at fast_cold, 0.36 to 0.47 dB above the nominal
       block. The nominal block already fails the nf row, so the fault stands
       in signoff/pending (U7). Its build adds ``make layout`` once the block
       is drawn. ``lna:faults:half_cancel_w``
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
       twotone, 5 ps for trnoise). In the last ``make sim`` of the chosen
       circuit, with up to eight runs at once on one thread each, a twotone
       run took 38 to 41 s and a trnoise run 4.5 to 4.7 minutes, read from the
       times of the run files. The budgets on the extracted netlist wait for
       the layout. The layout verb only draws, and DRC and LVS of the test
       cells run inside ``signoff run``. ``chrsize:bench:timing``
   * - R16 (L)
     - The PMOS feed of the M1 replica keeps only 0.15 V at slow_hot and
       delivers 67 to 86 percent of its current.
     - minor
     - The headroom of every mirror and replica branch is checked at 1.14 V at
       slow_hot.
     - The headroom table of ``chrsize size lna`` (R4) lists every feed,
       replica and line device of the reference at the three corners. MB7,
       the feed of the M1 replica, is the least at slow_hot. Its margin in
       ngspice's .op and at the crossings is U3. ``chrsize:crossings``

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
     - The power-up bench is not built. ``chrsize size lna`` only checks
       that MS2 sinks at least five times the current of MS3 at the three
       corners, 10.2 to 18.7 times on the chosen sizes, a static check.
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
     - The exported schematic gives every signal-path MOS rfmode=1 and
       leaves pre_layout at the model's 1, and tests/test_netlist.py fails a
       missing or wrong rfmode. The check of the extracted netlist is not
       built. ``chrsize:bench:rfmodel``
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
     - ``python3 study/search.py build/netlist/lna.spice --crossings``
       reads gain, NF, S11, the edge and the current of the schematic at each
       crossing, mos_ss with bcs passives at 85 C at 1.14 V and 1.26 V among
       them. Both points miss the current row (U1), and the one at 1.14 V
       misses gain with 14.36 dB. The benches on the extracted netlist at the
       crossings are not built. ``chrsize:crossings``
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
     - The sizing takes every share from its small-signal network with gmz
       referred to V(in). Its closed forms carry the 4 for a device on z, for
       R1 through M3 and for the booster through M2. A test compares each
       predicted contribution with the .noise breakdown as well as the total
       NF.
     - tests/test_size.py holds the network's shares of M2 and M3 to
       ``4 gamma gm / (gmz^2 Rs)``, those of M6 and M8 to the booster's form
       and R1's to its form through M3. tests/test_tracking.py holds each
       predicted contribution of at least 0.1, M6 and M8 among them, within a
       ratio of 1.6 of the .noise breakdown that ``chrsize sim`` prints, a
       band that a factor of 4 leaves.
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
       three corners, where it reads -0.13, -0.11 and -0.17 dB at tt,
       slow_hot and fast_cold.

Review of the gm-boosted candidate
==================================

One reviewer read the plan after the gm-boosted candidate led the topology
study, and simulated its leading deck. The study chose a gm-boosted stage with
a complementary booster, attempt 6, and each case is entered with what holds
for it.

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
       5.8 GHz, and checks the budget of the chosen input, judged on the
       network's conductance at 5.8 GHz, at both window ends and both band
       edges with the 30 fF reserve (R6). tests/test_size.py gives the
       prediction an input that fails only at 5.8 GHz and expects the fail.
       The sp bench reads a 100 MHz grid from 2 to 5.8 GHz, and
       tests/test_sp_bench.py gives it an input that crosses -10 dB between
       5.7 and 5.8 GHz, which must fail, and one just inside, which must pass.
   * - T2
     - The study's figures had no layout margin.
     - Every figure names its form, the schematic form (pre_layout=1) or
       pre_layout=0 with at least 30 fF at in and 10 fF on x and out.
     - ``chrsize size lna`` prints its predictions as the schematic form,
       pre_layout=1, from tables swept with rfmode=1 and pre_layout=1. The
       study and ``make sim`` judge the schematic form, as the Topology study
       states, and U4 gives attempt 6 with a layout allowance beside it. No
       figure of pre_layout=0 is given. ``chrsize:layout:lna``
   * - T3
     - The drop across R1 and RB left M1 no headroom at slow_hot, and R1
       moved V(in) against the premise of the diagnosis signature.
     - VDS at least VDsat + 0.1 V on every device, replicas and feeds
       included, at 1.14 V with wcs rppd at slow_hot.
     - The headroom table of ``chrsize size lna``, as in R4. The check that
       R1 leaves V(in) within the readout resolution belongs to the diagnosis
       (U10). ``chrsize:diag``
   * - T4
     - The bias sections described another circuit, and a self-biased output
       stage drew 1.7 mA more at fast_cold.
     - Every branch current comes from the reference, the output stage from a
       reference-mirrored PMOS source, every gate line from a reference line,
       and the crossings run with that bias.
     - Every line of the chosen circuit comes from the reference as
       LNA design lists it, and M4 takes M7's current and RL4's (R3).
       tests/test_netlist.py holds every pin to the connection table, and
       tests/test_size_lna.py holds I6, I8, I1, I2 and I7 to the
       specification at tt within 0.5 percent and every gate line's voltage to
       ngspice's .op at tt and slow_hot. The crossing run of S3 uses this bias
       (U1 to U3). ``chrsize:crossings``

Review of the chosen topology
=============================

The topology study replaced the first topology with a gm-boosted common-gate
noise-cancelling stage and its own bias (LNA design). One reviewer got only
the specification and the plan with that change, and simulated a point of the
search that led to the study's attempt 3, within 0.2 dB of its figures, at the
sign-off corners, the crossings and other points of the specification's range. The study then chose attempt 6, which took the fixes
that a sizing can make. The figures in the last column are of attempt 6, from
``python3 study/search.py build/netlist/lna.spice`` with the option named, on
the netlist that ``make netlist`` exports. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix in the plan
     - test, run or pending row
   * - U1
     - The constant-gm reference raises every branch current with
       temperature. At mos_tt, typical passives and 85 C the block drew
       12.79 mA, at mos_ff with bcs passives, 85 C and 1.26 V 16.05 mA, and at
       the listed crossings with mos_ss, bcs passives and 85 C 12.45 mA at
       1.14 V and 14.12 mA at 1.26 V. The locked corners pair hot with slow
       and cold with fast and hide it.
     - serious
     - A reference whose current stays flat with temperature, or a current
       split sized for the hottest crossing. Not made in this study. With an
       ideal flat 50 uA reference in place of the core, attempt 3 drew
       11.37 mA at mos_tt, 85 C, 1.26 V and 12.31 mA at mos_ff, bcs, 85 C,
       1.26 V, against 13.53 mA and 16.04 mA with its own reference, which
       makes the flat reference the next lever.
     - ``--crossings`` reads 13.07 mA at mos_ff, 85 C, 1.14 V, and 12.46 mA
       and 14.09 mA at mos_ss, bcs, 85 C, 1.14 V and 1.26 V.
       ``chrsize:crossings``
   * - U2
     - Slow MOS at -40 C and 1.14 V lost gain and edge. mos_ss with typical
       passives read 14.21 dB, with bcs 13.80 dB, and with wcs 14.37 dB and
       5.59 GHz. The crossing list named no supply or passive corner for
       mos_ss at -40 C.
     - serious
     - Every crossing has a full corner. The study runs mos_ss at -40 C with
       typical passives and 1.2 V, as the plan lists it.
     - ``--crossings`` reads 15.32 dB and 6.33 GHz at mos_ss, typical
       passives, -40 C and 1.2 V. On attempt 6, mos_ss at 1.14 V and -40 C
       misses gain with typical, wcs and bcs passives and the edge with wcs
       passives, and signoff/pending lists both. ``chrsize:crossings``
   * - U3
     - Headroom at slow_hot sat on the VDsat + 0.1 V rule: M2 0.1 mV above
       it, MB10 0.6 mV below, M7 11 mV and MB7 22 mV above. At the crossing
       with mos_ss, bcs passives, 85 C and 1.14 V, M2, M7, MB7 and MB10 fell
       25 to 64 mV below it.
     - serious
     - The search holds VDsat + 0.12 V on every device at the three corners,
       and the sizing holds VDsat + 0.1 V.
     - Attempt 6 keeps 0.109 V above VDsat at slow_hot at least (MB7), and
       the sizing's headroom table prints every device at the three corners.
       At the crossing with mos_ss, bcs passives, 85 C and 1.14 V, MB7 keeps
       0.058 V, 42 mV short of the rule. ``chrsize:crossings``
   * - U4
     - One 10 fF wire used up the slow_hot margin of 0.10 dB and 0.07 GHz.
       10 fF on x or g3 gave 14.64 dB and 5.73 GHz, and the plan's allowance
       of 30 fF at in and 10 fF on x and out gave 14.57 dB and 5.67 GHz at
       pre_layout=1.
     - serious
     - The study judges in the schematic form, as the plan allows, and gives
       each attempt's figures with a layout allowance beside it. x, g3, g1,
       g2 and gb are the critical routes of the floorplan.
     - ``--allowance`` puts 9 fF a pF on the gate plate of every coupling
       capacitor, 15 fF at in and 5 fF on x, gb, z, zo and out. Attempt 6
       then reads 14.85 dB at tt, and 13.36 dB and 5.29 GHz at slow_hot.
       ``chrsize:layout:lna``
   * - U5
     - The kit's cap_cmim model has no plate-to-substrate capacitance, so the
       schematic leaves out the bottom plates of 13.4 pF of coupling
       capacitance on gate nodes. At about 9 fF a pF, attempt 3 read 13.64 dB
       and 5.48 GHz at slow_hot.
     - serious
     - The same allowance as U4, and the plate of each coupling capacitor on
       its gate side. The layout measures the plates.
     - As U4. ``chrsize:layout:lna``
   * - U6
     - Mismatch broke rows away from tt. At fast_cold 8 of 30 samples drew
       more than 12 mA, at slow_hot 5 of 30 read less than 15 dB and 3 of 30
       an edge below 5.8 GHz. The one-finger replicas dominated.
     - serious
     - Replicas are whole two-finger units, and the search keeps 0.5 dB of
       gain, 0.13 GHz of edge and 0.6 mA of current in hand. After sizing,
       attempt 6 keeps 0.67 dB, 0.12 GHz and 0.46 mA.
     - ``make study`` and ``make sim`` run mismatch at tt only, as signoff
       does. Mismatch at slow_hot and fast_cold is not run on attempt 6.
       ``chrsize:sim:corner_mismatch``
   * - U7
     - The half_cancel_w fault cannot fail the NF row where the nominal block
       already fails it, and the booster's noise, the largest term, is not
       cancelled.
     - serious
     - The fault is judged against a block that passes NF, with both figures
       recorded. The complementary booster lowers the booster's share.
     - The nominal and halved NF of every attempt are in the Topology
       study.
       ``lna:faults:half_cancel_w``
   * - U8
     - RL4 carried 54 percent of M4's current, which moved by 5.3 mA per volt
       of supply.
     - minor
     - Kept, with the current row met at fast_cold with 0.46 mA in hand.
     - ``chrsize size lna`` prints I4 at the three corners, 3.68 mA at tt
       in its model.
   * - U9
     - Mirror errors of 6 to 11 percent, and branch currents spread by 5 to
       10 percent over the locked corners.
     - minor
     - The sizing scales the feeds until the tt operating point carries the
       specification's currents.
     - tests/test_size_lna.py holds the sizing's operating point to
       ngspice's .op at tt and slow_hot.
   * - U10
     - The input device L and R1 lie on one line in the gain and phase plane
       at fast_cold, R1 moves V(in) by about a tenth as much as L, and V(in)
       drifts 0.6 mV per kelvin.
     - minor
     - The diagnosis weights V(in) by its measured error and locates
       temperature as well as process.
     - ``chrsize:diag``
   * - U11
     - The diag transient with a 10 mV tone settles to 0.001 dB only after
       65 to 80 ns.
     - minor
     - The diag bench fixes a tone of about 1 mV at the source and a measured
       settling time.
     - ``chrsize:diag``
   * - U12
     - The plan's area, the M5 ratio, the M2 and M3 pair and the S11
       paragraph no longer fit the circuit.
     - minor
     - LNA design describes the chosen circuit. The MIM plates take
       about 15,600 um2.
     - The study's area estimate of attempt 6 is 34,400 um2 against the
       40,000 um2 row. ``lna:spec:area``

Review of a fresh clone
=======================

A review of main at c5afbc5 tried the project as a new user would, on a fresh
clone with an empty HOME, and read signoff/pending against the report that
signoff leaves. Its findings changed the tool and the documents, not the
circuit. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix
     - test, run or pending row
   * - W1
     - ``make lna`` as the first command on a fresh clone ran every
       simulation and then stopped because Matplotlib was missing. The
       Makefile chose its Python when make read it, before build/venv
       existed, so the first run took the system's python3. CI ran
       ``make install`` first and did not see it.
     - serious
     - The Makefile always runs build/venv's Python, and every target that
       runs it depends on ``make install``. .ci/run runs ``make lna`` and
       then ``make test``, with no ``make install`` before them.
     - .ci/run on a clean clone with an empty HOME.
   * - W2
     - The stand-in for the sampled rows at slow_hot and fast_cold could not
       fail. signoff judges gain and NF on the 30 samples at tt alone, and
       ``chrsize sim`` exited 0 whatever missed.
     - serious
     - ``chrsize sim`` exits 1 on a miss of a binding row at any corner or
       sample, unless the pending list that ``--pending`` names has a row
       for it. ``make sim`` passes signoff/pending.
     - tests/test_sim.py, with a case whose gain misses at slow_hot alone by
       0.01 dB, the same case with its row listed, the worse of two corners
       in both orders, a sample that misses, a missing figure and a garbled
       or missing pending list. ``chrsize:spec:sampled_corners``
   * - W3
     - A string where a number belongs ended in a traceback, in the
       specification after 25 s of sizing and in the limits only after every
       simulation.
     - minor
     - The specification, the limits and the sizes file are checked on load,
       before any simulation. A wrong type, a missing key or an unknown key
       gives one line naming the file and the key, and exit 2.
     - tests/test_config.py, for each file a string for a number, a
       missing key, an unknown key and a file that is not TOML.
   * - W4
     - An interrupt of ``chrsize size lna`` printed a traceback of 40 to 50
       lines.
     - minor
     - An interrupt of any verb prints one line and exits 130. chrsize kills
       the ngspice processes it started, and ``chrsize sim`` keeps the
       previous result whole.
     - tests/test_sim.py interrupts ``chrsize sim`` during its trnoise runs
       and finds no ngspice process, no OUT.partial and the previous table.
   * - W5
     - The study's search ran ngspice without chrsize's check and turned a
       failed run into an infinite cost without a message. It computed the
       edge and NF again in its own deck.
     - minor
     - The search runs each deck through chrsize's ngspice run and takes the
       edge and NF from the benches' post script functions. A failed run or a
       missing figure stops it with the message and the run folder.
     - tests/test_study.py, with a deck that names a missing model, a
       subcircuit without its end, garbled and missing figures, and the
       search deck against the benches at tt.
   * - W6
     - The documents called the schematic form the form that extraction
       gives. The extraction writes pre_layout=0 and adds the wiring, and on
       the committed sizes pre_layout=0 without wiring reads less NF and
       more gain than the schematic form at every corner.
     - minor
     - LNA design and the README state both forms, and LNA datasheet gives
       the figures of pre_layout=0 without wiring as a bound.
     - ``make sim-bound`` (LNA datasheet, Devices without the pre-layout
       estimate).
   * - W7
     - 30 mismatch samples from seed 2027 at slow_hot and fast_cold, drawn
       outside CI, read a least gain of 15.17 dB and an edge of 5.800 GHz,
       on the limit, at slow_hot (seed 2041), and a largest current of
       11.93 mA at fast_cold.
     - serious
     - Mismatch runs at slow_hot and fast_cold, once they exist.
     - ``chrsize:sim:corner_mismatch``
   * - W8
     - ``chrsize diag lna`` took any argument and said only that it was not
       built, the help showed no defaults, ``chrsize sim`` was silent for
       about 4 minutes of trnoise runs, and the sizing's hint for a missing
       table named a command that made a 5 um table, which the sizing then
       refused.
     - minor
     - The help shows every default, a verb that is not built names its
       pending row, the hint names ``make lut``, and ``chrsize sim`` prints
       its expected run time and the progress of each trnoise run.
     - tests/test_pdk.py, tests/test_size_lna.py and tests/test_sim.py.

Review of the lookup tables
===========================

A review of main at c5afbc5 compared the lookup tables with direct ngspice
operating points of single devices and tried ``chrsize lut`` as a designer
would. Its findings changed the tool, the tables and the documents, not the
circuit, and the committed sizes came out unchanged. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix
     - test, run or pending row
   * - K1
     - ``make lut`` swept the nmos at L 0.13 and 1.0 um only, so a lookup a
       little above 0.13 um interpolated across a ratio of 7.7 without a word
       and missed a direct operating point by -27.6 percent in ID/W.
     - serious
     - ``make lut`` sweeps both kinds at 0.13, 0.2, 0.4 and 1.0 um, and a
       lookup between neighbours more than 2 times apart raises LutError
       naming the gap.
     - tests/test_lut.py, ``make -n lut`` for both kinds, and lengths just
       inside and just past the ratio.
   * - K2
     - Interpolation linear in L at a fixed VGS missed between 0.13 and
       0.2 um by up to 5 percent in ID/W and 3.6 percent in gm/ID on the
       nmos, and by 20 percent in fT on the pmos.
     - serious
     - Between swept lengths the lookup reads both neighbours at the same
       VGS - VTH, or at the same gm/ID, and interpolates in log L. The LNA
       datasheet states the band.
     - tests/test_lut.py against direct operating points at L 0.165 and
       0.3 um, at a VGS and at gm/ID 10, for both kinds.
   * - K3
     - ``chrsize lut --dev sg13_lv_nmos --l 0.13,0.2,0.4`` wrote a 5 um table
       over the 3.24 um table that ``make lut`` had made, and the sizing then
       refused it.
     - serious
     - A table is named by device, corner, temperature, finger width,
       finger count and model.
     - tests/test_lut.py, a 3.24 um sweep into a folder that holds a 5 um
       table, which stays as it was.
   * - K4
     - Under rfmode=1 the operating point left out about 40 percent of the
       gate capacitance at L 0.13 um, so an RF table's fT read high by about
       as much.
     - serious
     - The RF tables take their capacitances from an ac run of the unit at
       100 MHz. The sizing keeps its own run of each signal device, which
       also gives the transcapacitance, the loss and the noise.
     - tests/test_lut.py, at three points within 3 percent of an ac run.
       The pending row ``chrsize:lut:capacitance`` is closed.
   * - K5
     - The sizing's tracking band was held at tt only.
     - minor
     - tests/test_tracking.py holds gain, NF, S11, current and the edge at
       tt, slow_hot and fast_cold.
     - tests/test_tracking.py. M7's current density at fast_cold misses its
       3 percent band by 0.1 percent and stays in as an expected failure.
       ``chrsize:tracking:m7_density``
   * - K6
     - The tables could be read only from Python. No command printed a point
       or drew the curves.
     - minor
     - ``chrsize lut --at`` prints a point and ``chrsize lut --plot`` draws
       gm/ID, fT and gm/gds charts, one curve per length.
     - tests/test_lut_views.py.
   * - K7
     - ``chrsize lut`` took 1.06 to 1.13 times as long as one plain ngspice
       deck of the same points.
     - minor
     - ngspice writes the sweep as a binary raw file, which numpy reads
       whole. scripts/lut_benchmark.py times both in one run.
     - The ratio in the README, section Runs.

Review of the package structure
===============================

A review of the package at c5afbc5 read chrsize/, study/ and tests/ for the
places that a change of the circuit must touch. Its findings changed the
package, not the circuit. ``chrsize size lna`` printed the same tables and
wrote the same sizes file and schematic values before and after, byte for
byte. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix
     - test, run or pending row
   * - P1
     - The LNA's devices, pins and roles were written out separately in
       netlist.py, size.py, study/candidates.py, study/search.py and the
       tests, so one change of the circuit meant six edits.
     - serious
     - design/lna_devices.toml lists every device with its kind, pins, role,
       layout group and noise flag. The netlist check, the sizes writer, the
       small-signal network, the noise breakdown, the study's candidates and
       the tests take the devices from it. The study's boosted stage is the
       table less six devices.
     - tests/test_circuit.py adds a resistor to a copy of the table, and the
       netlist check, the sizes writer and the noise breakdown each name it.
       Only the stage's equations in stage.py, bias.py and size.py name a
       device in a string, which tests/test_circuit.py holds.
   * - P2
     - size.py held about nine concerns in 1364 lines, and wrapped the lookup
       table with lookups of its own past its grid.
     - minor
     - The sizing is split into stage, bias, admittance, network, report and
       size, the sizes file into sizes, and the iterations into solve. The
       lookups past the grid are methods of lut.Table, and the sweeps moved
       from lut.py into sweep.py. No module of chrsize/ holds more than 532
       lines.
     - ``chrsize size lna`` on the tables of ``make lut`` printed the same
       output at 08a2b62 and after the split. tests/test_lut.py checks each
       lookup past the grid against a hand calculation.
   * - P3
     - The sign-off corners were written in five places and named three
       ways, and the limits twice.
     - serious
     - The locked limits file is the one place. Every verb and the study
       read corners and limits from it and name corners as it does.
       specs/lna_5g.toml keeps the conditions and the sizing targets, and its
       source and load must equal the locked file's rsource and cload.
     - tests/test_size.py fails a specification that names a limit or a
       corner, or a different source or load. tests/test_config.py holds the
       Makefile's corner list to the locked file.
   * - P4
     - Boltzmann's constant stood in three modules, the 0.005 um grid and its
       snap in three, and instance lines had three writers.
     - minor
     - chrsize/constants.py holds the constants and the grid, and
       sizes.instance_line writes every instance line of the tables' decks,
       the sizing's ac run and the study's candidates.
     - tests/test_circuit.py checks an instance line of each kind.
   * - P5
     - The README restated the design document's tables, and the layout
       package alone used capitalised docstrings.
     - minor
     - The README is a manual of the verbs, targets and modules and points
       to LNA design for the circuit. The layout package's comments follow
       the house style.
     - Read, not tested.

The change went to one reviewer, who got only the requirements and the plan
with the proposed structure. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix
     - test, run or pending row
   * - P6
     - With corners named only by the locked file, the crossings, the
       power-up corner and other runs outside it could no longer be named.
     - serious
     - The crossings keep their own table in study/search.py, run by its
       ``--crossings`` option, and may not reuse a locked name. The power-up
       bench is not built yet.
     - tests/test_circuit.py. ``chrsize:crossings`` and
       ``chrsize:bench:powerup``
   * - P7
     - A device added to the table has no size and no bias, so the sizing
       cannot place it.
     - minor
     - Holds. The sizing sizes the devices of its equations and fails naming
       any other device of the table. The test sizes the added resistor by
       hand before it reads the noise breakdown.
     - tests/test_circuit.py
   * - P8
     - A noise source that the network does not place would be counted at
       no node.
     - serious
     - The table refuses a noise flag on a transistor outside the signal
       path. A resistor's noise lies between its ends, and an end outside the
       network, such as the pmos diode under RFP, is held by its driver.
     - tests/test_circuit.py, a bias transistor marked as a noise source.
   * - P9
     - Passive groups by kind put RB, C6 and C8 beside the output
       resistors, the start-up devices sat in the mirror groups, and nothing
       marks M2 and M3 as the pair.
     - minor
     - The resistors and coupling capacitors are grouped by stage and the
       start-up devices have groups of their own. A group holds one kind, and
       only the MOS groups take a guard ring. The matched pair is drawn from
       its group when the block is laid out.
     - tests/test_circuit.py refuses a group of two kinds.
       ``chrsize:layout:lna``
   * - P10
     - Merging the constants and snaps, moving the lookups and re-deriving
       the network could change a digit of the sizes.
     - serious
     - Each step was compared with the printed output of the previous main
       on the same tables.
     - tests/test_size_lna.py compares the sizing's output with
       design/lna_sizes.toml, and ``make size`` left the file and
       xschem/lna.sch unchanged.
   * - P11
     - A topology could leave a net that one pin alone touches.
     - minor
     - Every topology of the table is checked for such nets when it loads.
     - tests/test_circuit.py, the boosted stage with RG8 left in.
