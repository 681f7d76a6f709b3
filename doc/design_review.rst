=====================================
thadrz design review
=====================================

1  Findings
===========

The plan was reviewed before design work by reviewers who had no part in
it. They worked concrete cases through it and ran no simulation. A second
reading of the plan, also without simulation, added cases S1 to S3. The
first circuit was then reviewed by running the circuit bench, short core
decks and the kit's junction cards alone at tt, which gave findings R11 to
R18. The built circuit, with every row of the specification met, was
reviewed again by reading its netlists and running short block decks,
which gave findings R19 to R31. The circuit repairs were reviewed by
reading the netlists, benches, logic and pending list against a CI run and
by running the stress deck at 1.9 V, which gave findings R32 to R43. Each
finding is listed in the following table with its failing case, severity,
fix and the test or run that covers it. Findings R24 to R27 (the trim bank,
the array's wiring and shield and the model's gain) are not repaired yet
and are not listed. R28, R36 and R37 (the CI time and the bench measures)
are listed with what is done so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 127 after code 1023: the bottom plates jump by up to 0.5 V at the
       start of the sample phase and couple about 4 pC into each top plate.
       The OTA in unity feedback needs about 55 ns to absorb it against
       47.5 ns available, so code 127 keeps tens of millivolts of the
       previous output.
     - Serious
     - PH1S shorts the two top plates for the first 8 ns of the sample phase,
       so the equal and opposite charges of the two halves cancel. Input
       devices carry at least 1.3 mS.
     - circuit bench (each measured code follows a full-scale code of the
       other sign), settle bench
   * - R2
     - One unit of excess on a P-half MSB is 0.5 LSB of DNL but only 0.244 mV
       at the comparator, so a 50 uV offset is 0.1 LSB and a weak preamp at
       ff_hot leaves about 0.18 LSB.
     - Serious
     - Each bit is searched twice with the patterns of the halves exchanged,
       so offsets cancel in the mean of the two codes.
     - circuit_stressed bench and its trim codes, the logic bench's
       planted-error cases, and the model bench, whose calibration uses the
       comparator offset and sense of each corner
   * - R3
     - Decision noise of about 125 uV rms (0.26 LSB) against last trim steps
       of 122 uV and 61 uV. ngspice transients are noiseless, so the DNL rows
       cannot show it.
     - Serious
     - Majority of three on the last two decisions, preamp bandwidth near
       30 MHz, decision noise estimated from .noise and printed.
     - noise bench (decision_noise_uv, 89 uV at tt), the logic bench's
       noisy case, and ``make cal-long`` (the model with each corner's
       decision noise over eight seeds, design notes section 13)
   * - R4
     - At ss_cold (1.7 V, -20 C) a transmission gate passing 0.9 V has both
       devices off, so the flip switches do not conduct.
     - Serious
     - pfet VREFP switches, nfet_01v8_lvt VREFN switches, pfet_01v8_lvt
       switches near 1.05 V, bootstrapped NMOS flip switches. Sized at
       ss_cold with the cap-high unit.
     - loop bench (phase_margin and sample_phase_margin at ss_cold),
       function row at every corner
   * - R5
     - MIM mismatch alone gives about 0.05 LSB rms DNL, so a calibration with
       frozen trims or bits taken in the wrong order still passes the DNL
       rows.
     - Serious
     - circuit_stressed bench with extra units that start the MSB transitions
       near +1, -1 and -1 LSB, held to 0.5 LSB by the project row
       dnl_calibrated_stressed. The circuit bench prints the trim codes.
     - dnl_calibrated_stressed; planted fault trims_frozen on logic_bench
   * - R6
     - A 10 CPU-minute circuit run with faults rerun at every corner put CI
       at two to five times its 30-minute aim, and a DNL row with samples
       and no corners judged only tt.
     - Serious
     - Separate DNL rows for corners and for eight seeds at tt, circuit run
       budgeted at 5 CPU minutes, faults aimed at short rows.
     - CPU time of the tt circuit run (416 s, over the budget) and of one CI
       run (172 CPU minutes, over the budget of R14), both in the design
       notes
   * - R7
     - Calibrating bit 8 with bit 9 on VREFN left only a quarter of the array
       on VREFP and moved the top plates by 0.125 V.
     - Moderate
     - Bits 9 and 8 have two switch groups; in calibration one group of each
       higher bit sits on each reference.
     - circuit bench, rtl/thadrz_ctrl.sv patterns
   * - R8
     - A 50 MHz crossover needs about 24 ns to settle a full-scale code to
       0.25 LSB against a CLKd2 delay of 12 ns.
     - Moderate
     - Crossover at least 100 MHz, CLKd2 16 ns after PH2 at tt, buffer time
       constant at most 2.5 ns.
     - ota_error_lsb printed by the circuit bench
   * - R9
     - The kit adds 0.15 um a side to a MIM, so the smallest legal capacitor
       is 0.286 unit and a quarter-unit trim cannot be drawn.
     - Moderate
     - The half and quarter trims are two and four units in series.
     - circuit bench trim codes, DRC of the drawn array, trim weights of the
       extracted array in the capdac bench (trim_step, still open)
   * - R10
     - With the logic on falling CLK and the sample phase ending at the same
       edge, the code raced the release of the bottom plates.
     - Moderate
     - PH1 is the low half of CLK, so codes change at its start.
     - circuit bench
   * - S1
     - Both trim searches round down. For a bit that needs +0.24 LSB of trim
       the two searches both return 1000 and the DNL stays at -0.24 LSB, so
       the resolution term is up to 0.25 LSB rather than 0.06.
     - Serious
     - Half a trim code is added to the mean before it is split, so equal
       codes c give c + 1 on the P half and c on the N half (saturating at
       15). The resolution term is 0.125 LSB.
     - rtl/thadrz_ctrl.sv, circuit_stressed bench
   * - S2
     - Routing capacitance of 28 fF between a top plate and the bit 9 bottom
       plates adds 3 LSB at midcode, beyond the 2 LSB of trim, while every
       schematic row passes.
     - Serious
     - The circuit bench is to run with the extracted array in the analog
       configuration at all corners and seeds.
     - every circuit bench runs on the extracted array (the capdac cell has
       its layout key), and the array's own configuration holds msb_error
   * - S3
     - RST_N released as VDD reaches 1.7 V lets calibration start before the
       OTA common mode has settled, which the start-up row allows 2 us for.
     - Moderate
     - The logic waits 20 cycles after reset before the first search, which
       ends calibration near cycle 92.
     - rtl/thadrz_ctrl.sv (WAIT_CYCLES), calibration_cycles, and
       ``make startup-cal`` (design notes, section 14), outside CI
   * - R11
     - The kit's level-3 junction cards on the buffer's wells carried a
       spurious transient current (15.3 uA for pw2nd_05v5 at a steady
       1.3 V), which put the buffer levels -2.1 to +3.9 LSB off the endpoint
       line, made them jump between step limits and stopped six of eight
       mismatch seeds.
     - Serious
     - Each well junction is its capacitance at the operating bias, taken
       from the kit's pw2dn and ps2dn cards at ss (90 fF and 125 fF).
     - junctions bench (each card's transient current at a steady bias),
       function_typical, function, dnl_calibrated_mismatch on all eight
       seeds
   * - R12
     - The follower bowed by about 1 LSB at ss_cold, where its sinks ran out
       of headroom, and its gain of 0.90 to 0.945 put the full scale at
       0.891 V at ff_hot.
     - Serious
     - Follower L = 0.35 um and W = 120 um for a gain of 0.98, sinks of
       8 um fingers on their own bias at an eighth of the reference current
       density.
     - buffer_inl and buffer_sink_headroom rows (buffer bench), full_scale
       and function at every corner
   * - R13
     - The step limit moved the levels by 1.5 to 6 mV, while two
       conversions of the same code in one run agreed within 0.12 mV.
     - Serious
     - Every level is rerun at a quarter of the step limit and the largest
       change is recorded.
     - ``make converge`` (tools/converge.py), recorded in the design notes
   * - R14
     - One circuit run took 1640 CPU seconds and CI 74 minutes on 8 cores,
       about three hours on a 2-core machine.
     - Serious
     - Junction capacitances, the first conversions moved into the idle
       cycles after reset release, trapezoidal integration with a 2 ns
       step limit.
     - CPU time of the tt circuit run and of one CI run, recorded in the
       design notes
   * - R15
     - The settle bench changed its selects on rising CLK while PH1 still
       held the bottom plates, so each sample took part of the next code.
     - Moderate
     - The selects change on falling CLK, as the data register does.
     - buffer_settling
   * - R16
     - The OTA error at the CLKd2 rise was read at the middle of the edge,
       where the follower gate is already being connected.
     - Moderate
     - It is read where rising CLKd2 leaves 5 % of VDD, before either gate
       of the switch conducts.
     - ota_error_lsb printed by the circuit bench
   * - R17
     - The common mode sat 15.7 mV off at ss_cold with 21.7 dB of
       common-mode loop gain.
     - Moderate
     - The CMFB diode loads and the PMOS reference diode are cascoded from
       VCASP, so the mirror into the PMOS sources holds its ratio, with a
       wider CMFB pair. Common-mode loop gain 27.9 to 32.0 dB.
     - cmfb_startup at every corner
   * - R18
     - About 0.4 LSB of the previous full-scale conversion was left at the
       slow corners, which the midcode step took twice (dnl_calibrated
       0.79 LSB at ss_cold).
     - Serious
     - The residue lay in the sample phase, where the VREFP bottom plates
       were still settling when PH1S ended. The VREFP and VREFN sampling
       switches are about 2.5 times wider. The settle bench also took its
       final values from periods that carried the same residue, and now
       repeats the code instead.
     - dnl_calibrated at ss_cold and ss_hot, buffer_settling
   * - R19
     - A disabled trim kept its bottom plate on VREFN while its flip device
       sat on the bootstrapped gate line, so the device held 2.10 to
       2.16 V from gate to channel for half of every period.
     - Serious
     - The enable gate sits between the bottom plate and the flip device,
       so every flip device's channel is at the OTA output. The stress
       bench also found two bootstrap devices over the rating (XM6 drain
       to source 2.09 to 2.28 V, XM3 2.04 V at ss_cold), now mended. The
       comparator's latch input devices see 2.12 to 2.45 V and are pending.
     - stress bench, rows gate_stress (switches) and comparator_stress
       (pending), every corner
   * - R20
     - The OTA's PMOS cascodes kept 36 mV above saturation at ss_hot with
       one output at 1.3 V, from a small VCASP diode whose threshold sigma
       was about 16.6 mV, and the gain there was 46.7 dB against the
       plan's 50 dB.
     - Serious
     - VCASP diode of 2.5 um by 0.5 um at 4 uA/um (about 5 mV sigma), PMOS
       sources at L = 0.35 um, cascodes at 0.6 uA/um, CMFB sense resistors
       of 1 MOhm. Smallest margin 70 mV at ss_hot.
     - ota_gain bench, rows ota_gain at every corner and
       ota_gain_mismatch with eight seeds at ss_hot
   * - R21
     - The flip-loop crossover was 64 to 80 MHz with the extracted array,
       and the OTA was printed 0.7 to 1.3 LSB from its final value when
       CLKd2 connected the buffer.
     - Serious
     - About 1.7 times the OTA current (input pair 72 um, 33-unit tail) for
       a crossover of at least 100 MHz at every corner. The circuit bench
       read the OTA error across a 2 ns step that ended after the buffer's
       kick, so the row reads the settle bench's 0.1 ns steps.
     - settle bench, row ota_settled at every corner, loop bench,
       buffer_settling, power
   * - R22
     - The long nets along the 292 um array carried no wire load, so the
       bootstrap ratio, the OTA load and the phase edges were optimistic.
     - Moderate
     - Each long net carries its length times 0.1 fF/um (the kit's
       extraction rules for met2 and met3 plus neighbours): OTA outputs
       20 fF, phase lines 30 fF, flip gate lines 15 fF, selects and trims
       15 fF each, references 40 fF.
     - loop, settle and circuit benches rerun at every corner
   * - R23
     - The comparator's decision noise (82 uV at tt) and residual offset
       had no row, and the offset was read with 50 uV steps.
     - Serious
     - A 10 uV staircase and a wider, longer input pair. The offset reads
       below 5 uV at every corner. The decision noise estimate is still
       70 to 90 uV, mostly OTA noise inside the preamplifier band, and is
       pending after three attempts.
     - rows comparator_offset (model bench) and comparator_noise (noise
       bench, pending) at every corner
   * - R29
     - The buffer's comment gave its sinks a quarter of the reference
       current density, where it is an eighth.
     - Moderate
     - Comment and design notes corrected.
     - reading of circuit/buffer.spice
   * - R30
     - The start-up bench's clock switched with zero rise time.
     - Moderate
     - The clock follows its phase source's 0.5 ns edges.
     - cmfb_startup at every corner
   * - R31
     - At ff_cold the settle bench started from a false operating point
       (VBN 0.965 V) and read 0.43 to 0.54 LSB of settling.
     - Moderate
     - Newton iteration fails on the whole core at every corner, and
       ngspice's true gmin stepping that follows returned points with every
       cell output near mid-supply and 0.5 to 1 A from VDD (ff_cold, and
       with other solver options ss_cold, ss_hot and ff_hot). The settle
       and circuit benches skip gmin and source stepping and take ngspice's
       transient start, with no held node. Most benches print their supply
       current at the operating point, held to 5 mA.
     - start_current rows of the circuit, settle, loop and noise benches
       at every corner, the crossing ff_cold_rc_high rerun
   * - R28
     - The planted fault trims_frozen reran the stressed whole-circuit run
       (about 10 CPU minutes), and one circuit run took 510 to 800 CPU
       seconds against 6 minutes.
     - Serious
     - trims_frozen now fails logic_bench (27 failures in about a second).
       Shorter blocks of conversions cut the circuit run's Newton
       iterations by 2.3 %, and the run is still over its budget (design
       notes, section 5).
     - the faults check of the CI run; run_time pending
   * - R36
     - One CI run costs 296 CPU minutes, twice its budget, and the CMFB
       fault reran the start-up bench at five corners.
     - Critical
     - cmfb_inputs_swapped now fails cmfb_phase_margin on the loop bench.
       ngspice's account of the tt circuit run is recorded. Looser
       tolerances that would cut it by a third move levels by 0.10 to
       0.14 LSB, so they were not kept, and every deck at the 2 ns step
       limit leaves one level 0.06 LSB from the quarter-step run.
     - the wall and CPU time of the CI run (design notes, sections 5.3
       and 16.10; 46.6 minutes and 289.1 CPU minutes on 8 cores for
       d8e6e1e, 43.6 and 256.5 for 706eb7c); run_time pending
   * - R37
     - The stress bench carries 11,279 generated measure lines, and the
       circuit bench 592 sampled OTA measures for a figure that gates
       nothing.
     - Moderate
     - The stress bench writes its node voltages to a raw file, and a post
       script of under 200 lines finds each device's terminals in the
       netlists and prints the same figures (equal to six digits at tt).
       The circuit bench reads the OTA outputs once a code, at the CLKd2
       edge as the settle bench does, 32 measures in place of 592.
     - the stress and circuit benches at every corner in the CI run
   * - R32
     - The comparator's latch held 2.12 to 2.45 V between its terminals,
       and the logic kept it clocking through the full-scale conversions
       after reset.
     - Serious
     - The logic enables the comparator only in its search, so the
       full-scale conversions read 1.91 V at 1.9 V. The latch's xp and xm reset is released 0.15 ns
       after its tail, which brought the decisions from 2.17-2.37 V to
       1.97-2.00 V. The end of the discarded strobe at the enabling edge
       still reads 2.04 V on the stage-2 clear (design notes, section
       16.3), so the row stays pending.
     - comparator_stress at every corner on the stress bench, which drives
       the comparator as the logic does; the enable check of logic_bench
   * - R33
     - The decision-noise estimate added the OTA's noise to the
       comparator's, counted low-frequency noise that the offset storage
       removes and left out the noise frozen at the end of PH1.
     - Serious
     - The band-limit capacitors are wired through both phases, with a
       first stage of three times the current. The estimate adds the
       frozen PH1 noise to the flip-phase noise weighted by
       4 sin^2(pi f T). The comparator's own part, from lone comparators,
       holds the row, and the model takes the total (design notes,
       section 16.4).
     - comparator_noise (comparator_noise bench) at every corner,
       pending at ff_hot; the model bench's decision_noise_uv
   * - R34
     - Switch stress was never checked at 1.9 V with typical or slow
       process, where the bootstrap's XM7 saw 2.00 to 2.05 V.
     - Serious
     - The stress bench holds VDD at 1.9 V at every corner and has a
       start-current row. The bootstrap's XM1 is four times wider, so the
       plates dip 0.2 V in place of 0.46 V and XM7 stays below 1.93 V.
     - gate_stress, comparator_stress and start_current_stress at every
       corner; buffer_settling at ss_cold and ss_hot
   * - R35
     - comparator_offset read 1.4e-14 uV from a comparator without
       mismatch.
     - Serious
     - A deck of its own searches the residual offset to 10 uV over
       +-1.28 mV in eight mismatch seeds at tt and at ss_hot. The circuit
       bench prints the offset that the calibration sees.
     - comparator_offset and comparator_offset_ss_hot, 8 seeds each
   * - R38
     - The loop bench measured the flip loop only in the calibration
       state.
     - Moderate
     - Four flip states (comparator on or off, CLKd2 closed or open) and
       the sample phase; each row takes the worst. The conversion states
       are 2.2 to 3.9 degrees worse.
     - phase_margin, sample_phase_margin and cmfb_phase_margin at every
       corner
   * - R39
     - Trim codes changed in the last 1.5 ns of PH2, as the latch
       evaluated.
     - Moderate
     - Each trim enable passes through a latch that is transparent in PH1.
     - gate_stress (the latch devices), the calibration rows of the
       circuit bench
   * - R40
     - The power figure credited the power that VREFN absorbs.
     - Moderate
     - Each reference counts VDD times the current that it delivers, and
       the parts are printed.
     - power at tt
   * - R41
     - The start-up bench applied the references before the supply, which
       drove 94 mA into the unpowered wells.
     - Moderate
     - The references ramp with VDD, and the peak pin currents are
       printed (0.2 to 2.2 mA).
     - cmfb_startup at every corner
   * - R42
     - The noise deck's 1 GOhm storage resistors added noise that the
       circuit does not have.
     - Moderate
     - They are noiseless, and the bench fails if any generator belongs to
       them.
     - the comparator_noise bench's generator check
   * - R43
     - The ota_gain bench trimmed the CMFB reference in every seed.
     - Moderate
     - The reference is left alone, and the common-mode shift and the
       NMOS margin are printed.
     - ota_gain_mismatch, 8 seeds at ss_hot
