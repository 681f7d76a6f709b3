=====================================
thadrz design review
=====================================

1  Findings
===========

The plan was reviewed before design work by reviewers who had no part in
it. They worked concrete cases through it and ran no simulation. A second
reading of the plan, also without simulation, added cases S1 to S3. Each finding is listed in the following table with its failing
case, severity, fix and the test or run that covers it.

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
     - circuit_stressed bench and its trim codes
   * - R3
     - Decision noise of about 125 uV rms (0.26 LSB) against last trim steps
       of 122 uV and 61 uV. ngspice transients are noiseless, so the DNL rows
       cannot show it.
     - Serious
     - Majority of three on the last two decisions, preamp bandwidth near
       30 MHz, decision noise estimated from .noise and printed.
     - noise bench (decision_noise_uv, 89 uV at tt), model run (not built
       yet)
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
     - dnl_calibrated_stressed, planted fault trims_frozen
   * - R6
     - A 10 CPU-minute circuit run with faults rerun at every corner put CI
       at two to five times its 30-minute aim, and a DNL row with samples
       and no corners judged only tt.
     - Serious
     - Separate DNL rows for corners and for eight seeds at tt, circuit run
       budgeted at 5 CPU minutes, faults aimed at short rows.
     - CPU time of the tt circuit run (1318 s, over the budget) and CI wall
       time, both in the design notes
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
     - circuit bench trim codes, DRC of the drawn array (not built yet)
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
     - not built yet (drawn array), listed in signoff/pending
   * - S3
     - RST_N released as VDD reaches 1.7 V lets calibration start before the
       OTA common mode has settled, which the start-up row allows 2 us for.
     - Moderate
     - The logic waits 20 cycles after reset before the first search, which
       ends calibration near cycle 92.
     - rtl/thadrz_ctrl.sv (WAIT_CYCLES), calibration_cycles; the start-up
       case with calibration is not built yet and is listed
