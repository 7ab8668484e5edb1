Design review
=============

The plan went through a design review before any design work. Its reviewers had no part in writing it and were given only the requirements and the plan. They looked for faults that can be shown, working concrete cases through the design at the worst corner with real loads and parasitics (headroom, range, stability, start-up) and recomputing its budgets. No finding changed the plan until it had been confirmed, either by recomputing it or by an ngspice run with the kit's models on an idealised schematic (ideal sine gate drive, the Q = 10 inductor model, no extraction). Every fix changes the design or the flow, and no requirement was eased.

Each row names the test or run that covers it and the step of the plan's order of work that builds it. Until that test exists the row is listed in signoff/pending under its key, and the key is removed when the test lands and passes. Steps 1 to 5 are built (the primitives, their test cells, the hand analysis, the measurement code, and the core's schematic with its benches), and step 6 has the core's layout, with every row of the core met after Magic's capacitance extraction (design notes, section Layout of the core), and its planted faults.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 1
     - Without a cascode, the driver half circuit at tt (M2 of 150 um, gm2 about 20 mS, Cgd2 68 fF, about 3.0 mS at the mirror input and 2.08 mS at the output) has K = 0.66 at 2.4 GHz, and K falls further above that frequency.
     - high
     - M2 and M4 are cascoded, which removes the feedback path through Cgd2. Neutralisation was rejected because the switched legs change Cgd2 with the code.
     - sp bench rows k_factor and b1f, with the hand K of the cascoded driver beside the .sp result in the design study
     - Built on the schematic: hand K of 11 against 26.4 from the sp bench at 2.4 GHz at tt, least K 9.78 and least B1f 0.142 from 1 to 20 GHz over the three corners (design notes, section CMCD core). Met after extraction: least K 19.4 and least B1f 0.033 over the three corners (design notes, section Layout of the core)
   * - 2
     - A gate biased near VTH (0.70 V) and driven with 1.4 V through C5 swings to -0.47 V, so an off switch whose drain reaches pi x 1.1 V sees 3.93 V from drain to gate. Keeping the gate at or above 0 V instead limits the on-state VGS to about 1.4 V and roughly doubles Ron. The check run at the plan's study point peaked at 2.76 V only because of the Q = 10 losses, and no row judged the drain-gate voltage.
     - high
     - The switch gate waveform (about 1.0 V of bias and 1.1 V of amplitude) is the design target. The binding row peak_vdg stands beside peak_vds in the specification table.
     - tran at VDD_PA = 1.1 V, rows peak_vds and peak_vdg
     - Met on the schematic: peak_vdg 3.16 V and peak_vds 2.62 V at ff and VDD_PA = 1.1 V with the first driver. Met after extraction: peak_vdg 2.51 V and peak_vds 2.36 V at ff and VDD_PA = 1.1 V (design notes, section Layout of the core)
   * - 3
     - With the Miller charge of its 0.27 pF Cgd against a 1.57 V drain swing, the switch input is about 1.41 pF, or 1.22 pF at drvp with C5 in series, so the planned 4.2 nH tunes to 2.22 GHz. Retuned to 3.6 nH the node is about 425 ohm, and 1.4 V then needs 3.3 mA of signal from an output biased at 3 mA, so M2 cuts off at every peak. At VDD_DRV = 2.0 V the drain of M2 falls to 0.32 V.
     - high
     - The gate amplitude of 1.1 V is the target, and drvp is budgeted with the Miller charge and the C5 divider. The outputs carry about 4.5 mA each at code 7 and VDD_DRV is 2.5 V. The driver power (about 27 mW) is counted in PAE.
     - tran rows on the core schematic in the design study, with the gate amplitude printed
     - Closed on the schematic: 1.40 V at drvp and 1.15 V at the gate at tt, every tran row met at tt, ss and ff (design notes, section CMCD core)
   * - 4
     - Every bench at three corners with its windows, plus the three faults that re-simulate rows, comes to about 98 transient-equivalents. At 60 s each that is 49 minutes on 2 cores and a CI of about 80 minutes, against the 60 minutes allowed.
     - high
     - The spec stage is budgeted by bench in transient-equivalents. CI runs five sweep points after one settle, the ctrl codes share one settle, and the full sweep runs only in ``make characterise``. That is about 54 transient-equivalents, with a ceiling of 30 s for one extracted transient on one core.
     - run count closed on the core schematic, extracted transient time measured on the first layout and recorded in the design document
     - Counted on the schematic (design notes, section CMCD core): 228 transients of the plan's 56 periods without the faults, over the 54 of the fix, because every settle is three bias time constants and the CI sweep now reads six levels, each settled on its own (fourth review case 25), with the cm, startup and stress benches added. The spec stage took 752 to 841 s on 2 cores in three clean-clone CI runs before the stress bench and the tran runs at VDD_DRV = 2.2 V, and 994 s with them. Measured on the first layout (design notes, section Layout of the core): one extracted transient of the tran bench took 28 s on one core, 11 s for 56 periods, under the 30 s ceiling, so nothing was cut, and the spec stage on the extracted core took 1382 s and the whole of .ci/run 28 min 41 s on 2 cores
   * - 5
     - In the core every device lies inside its group ring, which lies inside the outer ring. A check that only asks whether each device is enclosed still passes with the outer ring removed, or with one group ring removed, so the guard-ring fault entry fails.
     - high
     - The check also requires a closed ptap ring in the top cell around every device and every inner ring, and requires the innermost ring of each device to lie within a stated distance of it. The fault is planted both ways. Case 3 of the second review shows that the distance rule alone is not enough.
     - check tests with nested rings, and two fault entries (outer ring, one group ring)
     - Built and caught: the check and its nested-ring tests (step 2), and on the core the entries ring_outer and ring_output to ring_pull_n of signoff/cmcd_pa.toml, one for the outer ring and one for each of the nine group rings (section Faults of the core)
   * - 6
     - The tran bench prints vdg_peak, which needs the switch gate nets behind C5 and C6. Under a layout fault signoff can probe only nets labelled in the top cell, so the faulted run has no gate vector and is void, and a crash counts as no catch. All three faults that re-simulate rows would fail.
     - high
     - Every net that a bench probes is labelled on metal in the top cell (gatep and gaten are ports).
     - every fault entry run once on the first layout, showing that it fails its item rather than crashing
     - Built and shown: every net that a bench probes is labelled in the top cell of the core's layout (design notes, section Layout of the core), and the entries switch_quarter, mirror_halved_gain and mirror_halved_pout run the tran bench on the faulted layout's extracted netlist and fail their rows rather than crash (section Faults of the core)
   * - 7
     - At the mirror input, about 3.0 mS in parallel with the 0.24 pF gate capacitance of M1 and M2 (3.6 mS at 2.4 GHz) gives a current ratio of 4.3 instead of 8, which is 47 % low, and the Miller charge of Cgd2 takes it down to 1.4. A test of Eq. 2 of "Current-Mode Amp Powers 2.4 GHz" against AC analysis at 2.4 GHz within 25 % fails.
     - medium
     - Eq. 2 is compared where it holds, at 100 MHz with a resistive Z_p, within 10 %. The hand analysis also gives the ratio with the input pole.
     - hand analysis test at 100 MHz, and the ratio with the input pole against AC analysis at 2.4 GHz in the design study
     - The 100 MHz test and the ratio with the input pole are built (tests/test_hand_simulation.py, 7.52 mV against 8.00 mV, and 3.64 against 3.62 at 2.4 GHz when the whole input node is counted). On the core's driver (tests/cases/core_study/driver_ac.sp) the ratio at 2.4 GHz is 1.89 against 2.38 by hand with the node's 0.93 pF, and 2.02 with the Miller charge of Cgd2 against the cascode source
   * - 8
     - Stepping 25 ohm per side up to 50 ohm with a series Cs needs about 2.65 pF, which is 1.33 pF in parallel at each drain. A 4 nH choke resonates only 1.10 pF at 2.4 GHz, so with the switch capacitance added the drains tune near 1.8 GHz. The earlier figure of 13.4 dBm at 62 % came from an ideal 100 ohm resistor.
     - medium
     - The chokes are sized from the whole drain capacitance. The confirming ngspice run with the real network (Cs = 2.65 pF, 2.4 nH chokes at Q = 10, W = 600 um, gate drive 1.0 V plus or minus 1.1 V) gave 13.3 dBm at 56 % at tt, and the plan now quotes that figure.
     - design study with the real step-up network
     - Closed in the design study: 1.8 nH chokes resonate the 2.44 pF of each drain (Cs into 25 ohm 1.33 pF, a tank half 0.6 pF, the switch about 0.5 pF), with the optimum found by a sweep of chokes and Cs (tests/cases/core_study/study.py, group network)
   * - 9
     - With 8 nH across the drains (120.6 ohm at 2.4 GHz) and 50 ohm directly across them, the loaded Q is 0.40. The 3rd, 5th and 7th harmonics carry 22.8 %, 9.2 % and 4.9 % of the fundamental voltage, about 6.5 % of the power, so the v times i power exceeds the FFT fundamental by 0.27 dB at every tank corner, more than pout_agreement allows.
     - medium
     - The direct load is dropped. The step-up network has a loaded Q near 0.8 and a difference of about 0.11 dB.
     - tran bench, row pout_agreement
     - The plan's network on the test stage of tests/test_tran_bench.py gave 0.227 dB, with the third harmonic at -13.1 dBc. The core, with its tank halves across the drains, reads 0.088 to 0.161 dB on the schematic, and 0.070 to 0.150 dB after extraction
   * - 10
     - A 5 kohm bias resistor with 6.3 pF is 31.5 ns (76 cycles). The nonlinear gate capacitance moves the average gate voltage by about 60 mV once drive starts, and 73 % of that shift remains after 24 cycles. The in-run check compares two halves only 16 cycles apart and sees about a fifth of the drift, so a record can pass with Pout still about 0.2 dB low.
     - medium
     - The bias time constant is kept short (2 kohm with 6 pF, 29 cycles). Every settle lasts at least three time constants or starts from a precharged state that a test shows to agree within 0.05 dB.
     - bench test comparing the record with one taken a time constant later, repeated whenever the bias network changes
     - The test is built (tests/test_tran_bench.py) on a test stage (0.010 dB after 100 and 134 periods) and on the core's tran bench at tt (110 and 146 periods, with R5 of 2 kohm and C5 with the gate of 7.5 pF, 15 ns)

Cases from the second review
----------------------------

A second reading of the plan found three further cases. The figures in the failing cases are as reported from that reading. Case 1 was then simulated on a schematic of the output stage, and it holds. Cases 2 and 3 concern parts that are not built yet and have not been simulated. The fix of each is a rule for its part, to be applied when that part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 1
     - With pd low and no RF input, the 1.0 V gate bias holds both 600 um switches in saturation at gm near 60 mS each, and the floating 50 ohm load gives no common-mode damping. Each drain (2.4 nH, about 0.5 pF) and each gate (3.6 nH through C5), coupled by the 0.27 pF Cgd, form a Hartley oscillator near 2.5 GHz that starts at about 10 mS. The study used ideal gate drive, the sp bench sees only the differential two-port and every tran row is driven, so every row can pass.
     - high
     - Common-mode damping that the differential signal does not see, sized at the idle bias. The switches of the core schematic are drawn finger by finger, because one instance with many fingers carries the model's 35 ohm gate resistance once and damps the loop as the layout never does.
     - undriven transient with a common-mode kick, and the common-mode impedance at the drains, both at every corner
     - Closed on the schematic. The first damper (the tank's centre tap through 102 ohm) did not stop the loop, and a centre-tapped RC at drvp and drvn (0.60 pF a side, 55 ohm) with L1 and L2 retuned to 2.4 nH does, at a cost of 0.84 dB and 5.6 points at tt (design notes, section Common-mode stability). The cm bench's rows cm_decay and cm_resistance are met at tt, ss and ff, at codes 7 and 0 and VDD_DRV of 2.5 and 2.75 V, and again at 2.0 and 2.2 V with the driver of the design notes' section Driver within 3.6 V, and after extraction. See the runs below.
   * - 2
     - At code 6, rated drive and VDD_DRV = 2.5 V, the disabled leg on each side has its cascode gate at vss while its drain stays on drvp or drvn. The amplitude drops only from 1.3 V to about 1.14 V, so that drain and its drain-gate voltage peak at 3.64 V, and at about 3.9 V with VDD_DRV = 2.75 V. The peak_vds and peak_vdg rows judge only M8 and M9.
     - high
     - The drvp peak is held under 3.6 V instead, with VDD_DRV at 2.0 V (1.8 to 2.2 V) and the bias currents of M1 and M3, M5 and M7 from a reference that does not follow VDD_DRV, so a disabled cascode's gate stays at vss (design notes, section Driver within 3.6 V).
     - stress bench, row device_voltage_codes: codes 7 to 0 at VDD_PA = 1.1 V and VDD_DRV = 2.2 V, 3.18 V gate to drain of a disabled cascode at code 6 at ff in a settled run, 3.23 V the worst of the bench
     - Met on the schematic at tt, ss and ff, and after extraction (design notes, section Layout of the core)
   * - 3
     - The distance rule finds a missing group ring only when some device then lies farther than one stated distance from the next ring out, and that distance must exceed the depth of the deepest device in the largest intact group (15 um, for example). A small group at the lower edge of the block (M5/M6 and R3), with its deepest device 5 um inside its ring and the outer ring 5 um beyond, passes all three rules with its own ring removed.
     - high
     - Each group declares the ring it expects, by a marker shape or by a list kept apart from the ring drawing, and the check requires a closed ring for every declared group. The fault entries remove every group ring in turn.
     - check test with a small group beside the outer ring and its ring removed, and one fault entry for each group ring
     - Built and caught: the declared-group rule and its test (step 2), and the core's nine entries ring_output, ring_driver_p, ring_driver_n, ring_reference_p, ring_reference_n, ring_legs_p, ring_legs_n, ring_pull_p and ring_pull_n, one for each group ring in turn (section Faults of the core)

Fourth review
-------------

Second simulations of the core schematic found cases 18 to 21, and one reviewer of the changed plan found cases 22 to 26. Cases 18, 21, 25 and 26 are taken by the common-mode work, and the others by the driver study that follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 18
     - With the first damper, no RF input, pd low and code 7, the drains' common mode grows to about 2.1 V peak to peak near 2.40 GHz at tt from solver noise, and at ss and ff after a 10 uA kick. With drive it runs free or locks to the carrier up to about 2 dB below the rated drive at tt and ss and 5 dB below it at ff, and a locked record passes the tran bench's own checks.
     - high
     - A centre-tapped RC at drvp and drvn that the differential signal sees only as 0.60 pF a side, with L1 and L2 retuned to 2.4 nH. Kicks of 1 mA and 10 uA, and the common-mode line held at every drive level and at start-up.
     - cm bench rows cm_decay and cm_resistance; sweep rows cm_purity and sweep_monotonic; startup bench row startup_cm_purity
     - Met on the schematic at tt, ss and ff (design notes, section Common-mode stability), and after extraction (cm_decay 4.3e-5 and cm_resistance 2.72 ohm at worst; design notes, section Layout of the core)
   * - 19
     - drvp peaks at 3.74 V at tt and 4.06 V at ff with VDD_PA = 1.1 V, so every cascode has more than 3.6 V from drain to bulk, and a disabled leg's cascode sees 3.96 V from drain to gate at VDD_DRV = 2.75 V.
     - high
     - A device_voltage row over every MOS, and VDD_DRV, the drvp swing and the disabled cascodes set together by the driver design. VDD_DRV is 2.0 V, the bias comes from a beta-multiplier reference, and C5 and C6 are 9.6 pF.
     - tran bench row device_voltage and stress bench row device_voltage_codes (katrf.measure.stress, tests/test_stress.py); tests/cases/driver_study/study.py group tran
     - Met on the schematic at tt, ss and ff (3.23 V at ff, a cascode's drain to bulk), and after extraction (3.24 V at ff)
   * - 20
     - The drain peaks at about 2.1 times VDD_PA and zvs reads 0.57 to 0.87, because the gate bias above threshold lets both switches conduct over the crossover.
     - medium
     - The driver study weighs a gate bias nearer threshold. At 0.86 V (tt) the gate swing no longer turns the switch hard on, zvs rises to 0.83 at tt and pout falls to 9.87 dBm at ss, so the bias stays at 0.94 V. The hand analysis still credits pi VDD_PA and the load formula to the reference, and is mended with the hand analysis's sources.
     - zvs bench; tests/cases/driver_study/study.py group tran, candidate chosen_bias_low
     - Open as a stretch miss, listed as katrf:bench-zvs (0.75, 0.89 and 0.61)
   * - 21
     - A sweep post line whose level list differs from the deck's reads the windows of other levels and reports a drive margin of 1.16 dB against 2.43 dB, with exit 0.
     - medium
     - The deck writes its levels into its record, and the post script refuses a record whose levels differ from its own.
     - tests/test_sweep.py, the cases of a level list that differs from the record's and of a record with no level vector
     - Closed
   * - 22
     - With a half-sine drain the off switch's drain peaks at its own gate trough, so at VDD_PA = 1.1 V a drain of pi VDD_PA with the gate at -0.34 V (tt) or -0.54 V (ff) gives 3.80 to 4.0 V from drain to gate.
     - high
     - The gate trough stays above -0.14 V at 1.1 V, and the study weighs on-resistance rather than more swing.
     - tran at VDD_PA = 1.1 V, row peak_vdg; tests/cases/driver_study/study.py group tran at ff, VDD_PA = 1.1 V and VDD_DRV = 2.2 V
     - Met on the schematic (2.58 V at ff, 2.66 V at the ff stress point). The gate trough reaches -0.27 V at ff, which holds only because the drain peaks at 2.2 times VDD_PA, not pi times. After extraction peak_vdg is 2.51 V at ff
   * - 23
     - A disabled leg's mirror device holds the leg node near the tail, so its cascode's drain-source voltage follows the drvp peak whatever its gate bias, and no VDD_DRV fits both ends of its range.
     - high
     - The disabled leg's node is lifted, or the range narrowed, and the crossing runs take pout, power_gain and drain_eff at ss with VDD_DRV at the bottom of its range.
     - tests/cases/driver_study/study.py group tran, ss at 0.9 times nominal VDD_DRV: 10.42 dBm, 15.32 dB and 37.7 % with the reference, against 9.00 dBm with resistor references at 2.0 V; stress bench row device_voltage_codes at the top of the range
     - Closed on the schematic by a reference that does not follow VDD_DRV, with the range 1.8 to 2.2 V; the rest of the crossing runs is listed as katrf:crossings
   * - 24
     - Disabled cascodes exist only at codes 0 to 6, while the tran record is code 7 and the ctrl bench runs at VDD_PA = 1.0 V with nominal VDD_DRV, so the device-voltage row would never meet its worst case.
     - high
     - device_voltage at every code with VDD_PA = 1.1 V and VDD_DRV at the top of its range, at tt, ss and ff.
     - stress bench (codes 7 to 0, each held 16 periods, VDD_PA = 1.1 V, VDD_DRV = 2.2 V), row device_voltage_codes, at tt, ss and ff
     - Met on the schematic (3.05, 2.90 and 3.23 V), and after extraction (3.08, 2.98 and 3.24 V)
   * - 25
     - The mean gate voltage moves with the drive level with the 15 ns bias time constant, so a 12-cycle window read after a step leaves about 0.1 dB of error, as large as the ctrl_monotonic limit.
     - medium
     - Each sweep level is read after three bias time constants (110 periods) at that level. The ctrl bench still reads each code 12 periods after a step from fixed sources.
     - sweep bench (six windows of 142 periods, the last 32 measured)
     - Closed for the sweep; the ctrl bench's windows move to the power control of step 7, listed as katrf:bench-ctrl
   * - 26
     - The switches' idle current comes from VDD_DRV through R4 and rises at the top of the range, and the common-mode loop is worst at ff.
     - medium
     - The cm bench runs at nominal VDD_DRV and at the top of its range (2.0 and 2.2 V), and the switch bias now comes from the supply-independent reference, so the idle current of a switch moves 2.3 % over 1.8 to 2.2 V.
     - cm bench, worst run at ff, code 0 and 2.2 V (cm_decay 1.82e-3 against at most 0.01)
     - Closed on the schematic

Common-mode oscillation of the output stage
-------------------------------------------

The decks in tests/cases/cm_oscillation (written by its generate.py) hold the output stage of the plan with no driver: two 600 um switches drawn as 120 one-finger sg13_hv_nmos devices each, 2.4 nH chokes and 3.6 nH driver inductors with the Q = 10 model, C5 and C6 of 6 pF, 2 kohm gate bias resistors to 1.0 V, the series network (Cs = 2.65 pF into 50 ohm) and its bleed resistors. The other capacitors are ideal. Each switch idles at 13.6 mA with gm = 67.6 mS at tt (bias_point_tt).

.. list-table::
   :header-rows: 1

   * - Run
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - common-mode swing at the drains 5 ns and 50 ns after a 1 mA, 100 ps common-mode kick, no drive (cm_kick)
     - 2.82 V, 4.36 V
     - 1.84 V, 3.86 V
     - 3.72 V, 4.83 V
   * - real part of the common-mode impedance at the drains where its reactance crosses zero (cm_impedance)
     - -47.8 ohm at 2.35 GHz
     - -63.8 ohm at 2.46 GHz
     - -37.6 ohm at 2.24 GHz
   * - the same with one ng = 120 instance per switch (cm_kick_single, cm_impedance_single)
     - decays; real part positive
     -
     -

The stage therefore oscillates near 2.5 GHz when idle at every corner, and the limit cycle drives the drains to 5.3 V at tt. A differential kick seeds the same common-mode oscillation (dm_kick_tt). Full drive of 3.1 mA anti-phase into drvp and drvn quenches it and gives 13.36 dBm at 56.7 % drain efficiency at tt (drive_tt), but at 1 mA of drive it persists and the output falls to 0.31 dBm (drive_1ma_tt). A driven bench at rated drive, which every row of the plan uses, cannot see the fault.

One damping network that the differential signal sees only as a load was run: 1.2 pF from each of drvp and drvn to a shared node, 20 ohm from that node to vss, and L1 and L2 retuned to 1.8 nH. It makes the common-mode impedance positive over 0.5 to 10 GHz at all three corners and the kick decays (cm_kick_damped, cm_impedance_damped), but at tt with the same drive the output falls to 11.91 dBm at 46.7 % (drive_damped_tt), 1.45 dB lower. The design study of step 5 must find a cheaper network. An ideal common-mode conductance of 20 mS at each gate cost 0.26 dB in the same study, which bounds what a damper at the gates can reach.

The core now carries the damper of case 18 of the fourth review, which was chosen from the candidates of tests/cases/cm_study (design notes, section Common-mode stability).

Fifth review
------------

Probes of the core as signed off after its layout (commit cbf28e3) found cases 27 to 33, and one reviewer of the changed plan found cases 34 to 38. The ground and the block's edge (cases 29, 31 and 36) are taken first, because the loss split and the redraw of case 27 depend on where the block is grounded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 18 14

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 27
     - The tran bench on Magic's R and C netlist of commit cbf28e3 reads 9.81, 8.42 and 11.00 dBm and gains of 14.70, 13.31 and 15.90 dB at tt, ss and ff, against 12.20, 10.90 and 13.05 dBm on the capacitance-only netlist that CI signs off, so pout and power_gain miss at tt and ss.
     - high
     - A reduced R and C netlist held to the full one, a loss split by net group, and the switch, gate and driver paths redrawn from it.
     - the tran bench on the full R and C netlist at tt, ss and ff (design notes, section R and C baseline)
     - Open (katrf:review5-27). The baseline of the grounded layout is recorded
   * - 28
     - The full R and C netlist takes 586 to 797 s a tran run with KLU, against 28 s for the joined capacitance netlist.
     - high
     - Node merging and finger groups, KLU and a precharged settle.
     - spec stage time on the reduced netlist
     - Open (katrf:review5-28)
   * - 29
     - Following metal, vias and poly, vss was two pieces, the switch pair's source bus with its tie and ring and everything else, and both LVS decks pass because they join the pieces through the substrate.
     - high
     - vss is one piece on a TopMetal1 and TopMetal2 frame, with the source bus doubled on TopMetal2 and a spine to the top side. A net check of metal, vias and poly alone fails on a net or a substrate's taps in pieces, and a planted case cuts the spine.
     - make check-nets on every layout in make test, and the fault entry ground_split, caught by the check's substrate finding
     - Closed: every labelled net of the core and of every test cell is one piece (design notes, section Block edge and ground)
   * - 30
     - The switches lie end to end as one 240 um row with the tank at the inner end, every strap at its current-density minimum, each gate row fed only at its outer link and drain metal over the gate rows.
     - high
     - Switches in sections around the tank, buses on thick metal, gates fed at both ends, no drain metal over a gate row.
     - the redraw from the loss split
     - Open (katrf:review5-30)
   * - 31
     - Only vss reached the block's edge. The RF ports lay 36 to 85 um inside, vdd_drv 79 um, and the control pins were 1.0 by 0.4 um Metal3 pins among the band's columns.
     - medium
     - Every port on TopMetal2 at the edge, wide enough for its current, with vss pins beside each RF port and beside vdd_drv.
     - the pin table, signoff's drc and lvs and make klvs on the core
     - Closed: every port but the probed gates is on the edge (design notes, section Block edge and ground)
   * - 32
     - At 6 dB over the rated drive, ff, VDD_PA 1.1 V and VDD_DRV 2.2 V, 20 cascode junction pairs reach up to 3.68 V, while make characterise sweeps to 6 dB over.
     - medium
     - An absolute maximum input set by a stress run at every corner and code, or the design mended.
     - a stress run over the drive sweep
     - Open (katrf:review5-32)
   * - 33
     - Thirteen edits of the measurement and ring-check code survive their tests.
     - medium
     - Twelve cases, each an input and the result it must give.
     - the twelve cases
     - Open (katrf:review5-33)
   * - 34
     - The spec stage counts 12,769 simulated periods, 129 to 151 min on 2 cores at the reduced netlist's rate.
     - high
     - Count by bench at the R and C rate, with the reduced netlist near 85 s for a 142-period tran on one core.
     - the count and the measured CI time
     - Open (katrf:review5-34)
   * - 35
     - The ctrl bench stepping up and down is about 95 transients over three corners, past signoff's 30 min a bench run.
     - medium
     - CI steps up once, the bench's minutes are set above its measured run, and the downward sequence runs in make characterise.
     - the ctrl bench's run time
     - Open (katrf:review5-35)
   * - 36
     - The R and C figures depend on which vss label Magic makes the port: one switch reads 3.99 ohm with the port on the pair's source bus and 14.0 ohm at the other pins, and a check that only counts pieces passes a 10 ohm path.
     - high
     - Ground joined in metal and ports moved before the loss split, and the DC resistance between the pins of each supply measured, the pair's source bus within 0.1 ohm of its nearest vss pin.
     - make check-ground: Magic's network and the metal network of the layout, every two vss pins and the source bus to its nearest pin
     - Closed for the metal: 0.048 ohm from the source bus to the top middle pin, which Magic makes the port, and 0.46 ohm at most between two pins. Magic's own network joins the tap regions through the substrate (katrf:ground-substrate), so its figures are not the metal's (design notes, section Block edge and ground)
   * - 37
     - The reduced netlist is checked once, at one corner, with a tolerance as large as a row's margin.
     - medium
     - A DC-resistance comparison of the full and reduced networks at every build, recorded full runs of tran and cm at ss.
     - the comparison at every build
     - Open (katrf:review5-37)
   * - 38
     - A precharge error of about 30 mV passes every check, 0.09 to 0.14 dB of Pout.
     - medium
     - The tran post script refuses a record whose mean gate voltage drifts by more than about 4 mV between its halves.
     - a test of the post script
     - Open (katrf:review5-38)
   * - 39
     - A later reading found three statements giving the capacitance-only figures as the core's figures after the R and C extraction that the specification names.
     - medium
     - Each names the capacitance extraction and the R and C misses.
     - the statements, read
     - Closed
   * - 40
     - A later reading found the middle of each driver group's tail half and mirror farther than the kit's 20 um (LU.b) from a substrate tie, which the kit's deck passes because each shape has some part within it.
     - medium
     - A ptap bar across each driver group's ring between the two rows, and a check of every part of the N+ diffusion on every layout.
     - make check-latchup, and the fault entry latchup_tie
     - Closed: every part of the core's N+ diffusion within 16.03 um of a tie (design notes, section Latch-up check)

Faults of the core
------------------

Each fault of the specification is a [[fault]] entry of signoff/cmcd_pa.toml, planted by a patch of the layout script or the schematic in tests/faults that signoff applies to a copy of the project, whose build it then makes again. Every entry was caught in the CI run of a clean clone of commit 8d04f51 (fault stage 106 s on 8 cores). All sixteen, with ground_split, were caught in the CI run of a clean clone of commit 8cafab7 (fault stage 402 s on 2 cores). All seventeen, with latchup_tie, were caught in the CI run of a clean clone of commit f5eebdf (fault stage 295 s on 2 cores). The spec figures with the fault are those that the fault stage printed, and the same as a ``signoff sim signoff/cmcd_pa.toml tran`` run on a patched copy; those without it are from the same CI run.

.. list-table::
   :header-rows: 1

   * - Fault
     - Entry
     - Planted in
     - Caught by
     - Figure without, with the fault (tt, ss, ff)
   * - one switch cut to a quarter of its width
     - switch_quarter
     - M8 keeps 30 of its 120 fingers in the layout script (the left half of the pair gets a copy with a 30-finger device) and m = 30 in the schematic
     - spec:drain_eff
     - 47.8, 39.9, 53.7 % against 30.9, 26.5, 34.5 %; pout falls to 8.24, 7.13 and 9.08 dBm
   * - mirror output fingers halved
     - mirror_halved_gain, mirror_halved_pout
     - each driver mirror's output of 12 units instead of 24 (a fixed part of 5 and seven legs of 1) in the layout script and the schematic, so W2/W1 = 4 at code 7
     - spec:power_gain and spec:pout
     - power_gain 17.10, 15.79, 17.95 dB against 15.47, 13.87, 16.75 dB; pout 12.20, 10.90, 13.05 dBm against 10.57, 8.97, 11.86 dBm
   * - drain-source short
     - ds_short
     - a TopMetal1 bar from the pair's source bus across M8 to its drain bus
     - lvs: the ports outp and vss are shorted
     - drc stays clean
   * - spacing cut
     - spacing_cut
     - the damper's capacitors 1 um under the coupling capacitors instead of 3 um
     - drc: TM1.b, two places
     - lvs stays clean
   * - guard ring removed
     - ring_outer, and ring_output to ring_pull_n
     - the outer ring, or one group's ring, drawn into a cell that is then deleted
     - ``make check-guards``, as a command fault with its says
     - the check names the missing outer ring or the group
   * - output stage's ground joined only through the substrate
     - ground_split
     - the spine and the doubled source bus left out, so the pair's source bus, tie and ring meet the frame only through the substrate
     - ``make check-nets``, as a command fault with its says
     - both LVS decks stay clean
   * - substrate tie left out
     - latchup_tie
     - the ptap bar across the driver_p group's ring left out
     - ``make check-latchup``, as a command fault with its says
     - signoff's drc stays clean

The design's margin hides two of the spec faults at some corners, and the rows catch them at ss only. The quarter switch leaves drain efficiency at 30.9 % at tt and 34.5 % at ff, over the 30 % limit, and the halved mirror leaves power_gain at 15.47 dB at tt and 16.75 dB at ff and pout at 10.57 and 11.86 dBm there. A row holds only when every corner meets it, so each entry is caught.

Later work that changes the architecture gets the same review, and its findings are added here.
