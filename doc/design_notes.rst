=====================================
thadrz design notes
=====================================

1  Design failures
==================

Each failure met while building the first cut is listed below with its cause
and fix. Figures name the run that gave them and come from the schematic.

1.1  Logic co-simulation
------------------------

Outputs above bit 31 read wrongly
   ngspice's Verilator shim tests output bits with a 32-bit mask, so a
   52-bit output vector returned the low word twice. The logic now runs in
   two wrappers of 26 output bits each (``rtl/ctrl_select.v`` and
   ``rtl/ctrl_trim.v``), each holding the same state machine fed by the
   same inputs.

Both wrappers ran one library's code
   The two shared libraries define the same Verilator classes, and ngspice
   bound the second instance to the first library's symbols, so the trim
   outputs carried the switch selects. The Makefile links each library
   again with ``-Bsymbolic``.

Missing logic library passed silently
   ngspice only warns when a d_cosim library cannot be opened and then runs
   with the outputs low. The circuit bench measures the time to CAL_DONE,
   and that measure fails when the logic does not run.

No conversion under reset
   The data register sat in the reset branch, so every code converted as 0
   while RST_N was low. The register is now outside the reset.

Port order of d_cosim
   The first node of a d_cosim port list is the top bit of the vector. The
   port lists in ``circuit/thadrz.spice`` are written top bit first.

1.2  Simulation time and accuracy
---------------------------------

Clock generator delay chains
   The first clock generator built its 16 ns and 8 ns delays from chains of
   42 and 22 delay cells, 950 transistors in all, which dominated the run
   time. Poly-resistor and MIM RC delays with a tri-state reset replace
   them, for about 270 transistors with the same edge order. Over tt,
   ss_cold and ff_hot the CLKd2 delay is 15.9, 20.0 and 12.9 ns.

Time steps forced by XSPICE
   ngspice lowers the transient tolerance TRTOL from 7 to 1 when XSPICE
   devices are present, which quadrupled the time points of the whole
   circuit. ``xtrtol=7`` restores the default.

Trapezoidal ringing
   With the kit's junction cards on the buffer wells, the trapezoidal rule
   moved the buffer outputs by about 2 mV at clock breakpoints before any
   switch changed, and the first benches used Gear integration. Once the
   cards were replaced by capacitances (section 2), the levels of a 1.8 us
   part of the circuit run with the trapezoidal rule at 2 ns lay within
   0.07 LSB of Gear at 0.25 ns, and the circuit bench uses it again
   (section 5).

Step size
   In the settle bench, 0.5 ns steps left 0.7 mV between two conversions of
   the same code, while 0.1 ns steps left 0.02 mV. The settle bench uses
   0.1 ns steps.

1.3  Benches
------------

Sampling during the return to zero
   Levels read at the 50 % point of the falling CLKd2 edge caught the
   return-to-zero switches turning on. The benches now read the outputs
   0.5 ns before CLK falls, which starts the falling CLKd2 edge.

OTA error read inside the CLKd2 edge
   The OTA error at the CLKd2 rise was read at the 50 % point of the edge,
   where the follower gate is already being connected, and printed 8.2 LSB.
   It is now read where rising CLKd2 leaves 5 % of VDD. CLKD2B lags CLKD2 by
   an inverter, so neither gate of the switch conducts there.

Settle bench sampled the next code
   The settle bench changed its selects on rising CLK, while PH1 still held
   the bottom plates for about 2 ns after the top plates were released, so
   each sample took part of the next code. The selects now change on
   falling CLK, as the data register's do. The final values were also taken
   from stretched periods that followed the opposite full-scale code, which
   carried the same sample-phase residue as the measured periods and hid
   it. Each stretched period now repeats the code of the period before it.
   On the corrected bench the first circuit read 1.74 LSB at ss_cold and
   1.14 LSB at ss_hot (schematic, extracted array).

False operating point
   The operating point of the core can settle on a false solution, with
   VCM near 0.84 V or the OTA outputs near 0.65 V, after ngspice's gmin
   stepping fails. The VCM divider's time constant of about 200 ns then
   carries the error into the first conversions, and the settle bench read
   0.39 to 0.49 LSB in four such runs. The settle and circuit benches hold
   VCM (and the settle bench the top plates and OTA outputs) at their
   values while the operating point is solved. At ff_cold the settle bench
   still started from a false bias point (VBN 0.965 V), and its 0.49 LSB
   there was that artefact. The cause is ngspice's true gmin stepping, and
   the benches now avoid it (section 15.5).

Differential loop break
   ``alter`` does not change the AC phase of a source, so both Tian probes
   injected in phase and the differential loop gain read -24 dB. The phase
   is now set on the source line.

Loop bench subcircuits
   The loop bench breaks the common-mode loop between the CMFB amplifier
   and the folding sources, so the OTA file holds ``ota_core`` and ``cmfb``
   as its own subcircuits and the bench reads that file.

1.4  Blocks
-----------

Buffer well junctions
   The kit's level-3 junction cards carried a spurious current in the
   transient. It put the buffer levels up to 4 LSB off the endpoint line,
   made them jump between step limits, cost about 30 % of the CPU time and
   stopped six of eight mismatch seeds. The junctions are now capacitances
   at the operating bias (section 2). The junctions bench prints each card's
   current at a steady bias. Note that a card with its anode on ground
   carries no spurious current, so the bench holds each anode through
   1 kOhm.

Output level bow
   The bow of up to 2.5 LSB at codes 255 and 256 came from those junction
   cards and the follower's own curve. It is gone with the capacitances and
   the new follower (section 2).

CMFB static error
   The common mode sat 15.7 mV below VCM at ss_cold because the fixed PMOS
   sources and the CMFB mirror did not hold their ratio over corners. The
   fix is in section 3.

Slow corner residue
   At ss_cold the VREFP bottom plates were still settling (about 3.8 ns)
   when PH1S released the top plates, which left about 29 mV differential
   on the top plates. The sampling switches are wider (section 3).

OTA and bias
   Regular pfets have a threshold near 1.0 V at L of 0.3 um and above, so
   the PMOS sources were sized for a source-gate voltage of 1.05 V. The
   first VCASP diode left the PMOS sources in triode with the output common
   mode 82 mV low, which a narrower diode fixed. A further 32 mV of common-
   mode error came from a starved CMFB mirror and NMOS sinks at 0.2 V, and
   was cut to 6.5 mV by raising VCASN to 1.17 V and the CMFB current.

Comparator
   Regular-threshold input and reset switches were nearly off at 1.05 V.
   lvt devices and an overload clear at the start of PH1 removed a 2 mV
   memory of a 0.5 V input. Band-limit capacitors are switched out during
   PH1 so that offset storage settles. A NAND SR latch loaded the latch
   outputs unequally and gave 20 to 30 uV of hysteresis, which equal
   inverter buffers and a NOR latch removed.

Switches
   A 96 um top-plate switch injected code-dependent charge (0.32 LSB of gain
   error) and a 32 um one let the sample loop ring (0.38 LSB of memory at
   ss_cold), so it is 48 um. Narrow lvt sampling devices lose strength below
   about 1 um, so groups 4 and 5 are wider than their weight.

Series trims of the drawn array
   The inner nodes of the half- and quarter-unit series stacks carry
   parasitic capacitance to ground, so the drawn trims are short of their
   weights and the largest trim step is above a quarter unit (section 4).

2  Output buffer
================

The followers are nfet_01v8_lvt devices of W = 120 um and L = 0.35 um,
each in its own p-well with source tied to body. L = 0.35 um cuts the DIBL
of the first cut's L = 0.15 um, so the gain rose from 0.90 to 0.945 to
0.98 at every corner, and the width keeps them in moderate inversion, so
the lowest output at ss_cold is 0.226 V. The sinks are W = 200 um, L = 1 um
devices of 8 um fingers on a local bias diode, which one VBN unit feeds
through a PMOS mirror. They run at an eighth of the current density of the
VBN reference, and their saturation voltage at ss_cold is 0.068 V instead
of 0.156 V. The bias branch costs 20 uA.

Each well junction is its capacitance from the kit's pw2dn and ps2dn cards
at the operating bias, 1.3 V across the p-well junction and 1.8 V across
the deep n-well junction, taken at ss where it is largest. The junctions
bench measured the values in the following table on a slow ramp.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - p-well to deep n-well (fF)
     - deep n-well to substrate (fF)
   * - tt
     - 74.5
     - 106.8
   * - ss_cold
     - 87.3
     - 125.5
   * - ss_hot
     - 91.9
     - 127.2
   * - ff_cold
     - 56.8
     - 85.1
   * - ff_hot
     - 59.8
     - 86.3

The buffer cell uses 90 fF and 125 fF. On a follower output at tt the pw2dn
card carried -6.3 uA in the transient against +2.6 uA at the operating
point, and the pw2nd_05v5 card stopped the buffer bench at 305 ns with a
time step too small. With the cards in place of the capacitances the buffer
bench read 4.7 LSB of nonlinearity against 0.07 LSB.

The design attempts are listed in the following table. Attempts 0 to 3 are
DC sweeps of the buffer with the kit's corner models, outside signoff.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - Gain
     - INL (LSB)
     - Sink headroom at ss_cold
   * - 0, first cut (W = 60 um, L = 0.15 um, sinks on VBN)
     - 0.90 to 0.945
     - 0.19 (tt) to 0.67 (ss_cold)
     - 33 mV
   * - 1, follower L = 0.5 um, W = 200 um
     - 0.983 to 0.985
     - 0.25 at ss
     - 89 mV
   * - 2, local sink bias, sinks of 4 um fingers
     - 0.981 (L = 0.35 um)
     - 0.12
     - 153 mV
   * - 3, sinks of 8 um fingers, follower L = 0.35 um, W = 120 um
     - 0.981 to 0.983
     - 0.099
     - 158 mV

The buffer bench gave the figures in the following table for the chosen
design (schematic, ``signoff sim signoff/thadrz.toml buffer``). The
settling figure is the error 0.5 ns before CLKd2 falls, 31 ns after it
rises, for a full-scale step from common mode.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 18 20

   * - Corner
     - Gain
     - INL (LSB)
     - Sink headroom (mV)
     - Settling (LSB)
     - Power (mW)
   * - tt
     - 0.9817
     - 0.070
     - 201
     - 0.005
     - 0.469
   * - ss_cold
     - 0.9814
     - 0.100
     - 158
     - 0.003
     - 0.425
   * - ss_hot
     - 0.9810
     - 0.085
     - 194
     - 0.001
     - 0.443
   * - ff_cold
     - 0.9820
     - 0.060
     - 210
     - 0.005
     - 0.494
   * - ff_hot
     - 0.9814
     - 0.055
     - 247
     - 0.006
     - 0.512

The buffer draws 0.469 mW at tt against its budget of 0.45 mW, 36 uW of it
in the new bias branch. The follower gate is about 4.7 times larger than in
the first cut, so the CLKd2 switch now loads the OTA more when it closes.

3  OTA, common-mode feedback and slow-corner settling
=====================================================

The common-mode error came from the mirror of the CMFB amplifier into the
PMOS sources, whose drains sat at different voltages, so the ratio was 1.75
to 1.82 instead of 2. The CMFB diode loads and the PMOS reference diode are
now cascoded from VCASP, which puts their drains at the folding-node
voltage. The CMFB pair is 24 um wide, in weak inversion, and the PMOS
sources are split 60 um fixed and 80 um under CMFB control. The OTA current
is 320 uA at tt, as before. The common-mode loop gain is 27.9 to 32.0 dB
(21.7 dB before).

At the slow corners the residue lay in the sample phase. The VREFP bottom
plates were still settling when PH1S released the top plates, and the
slower VREFN side then kicked the common mode. The VREFP pfets are about
2.5 times wider (groups 3 to 9 from 0.42 to 12 um up to 1 to 30 um) and
the VREFN nfet_01v8_lvt devices were widened to match. The MSB bottom
plates now reach the references within about 1 mV before PH1S ends at
ss_cold, and the sample residue is 0.01 to 0.04 LSB.

The design attempts are listed in the following table. Settle figures are
from the corrected settle bench at ss_cold and ss_hot, and the common-mode
error from the operating points of the five corners (schematic, extracted
array where noted).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - A0, first cut
     - Settle 0.94 LSB at ss_cold (schematic array). Top plates 0.8 LSB
       off at the end of the sample phase. Start-up error 15.8 mV at
       ss_cold.
   * - A1, VREFP pfets 2.5 times wider
     - Settle 0.36 LSB. The slower VREFN side kicked the common mode.
   * - B3, A1 with cascoded CMFB and reference diodes, wider CMFB pair
     - Static common-mode error -2.0 to +3.7 mV (was -17 to +4.6 mV).
       Settle 0.78 and 0.44 LSB with the extracted array.
   * - C1, B3 with the VREFN switches widened
     - Sample residue 0.01 to 0.04 LSB, settle 0.16 LSB at both slow
       corners.
   * - C2, C1 with a tail of 24 units
     - No settling gain, common-mode spread -1.1 to +7.5 mV. Dropped.
   * - D1, 4 fixed and 10 controlled PMOS units
     - Common-mode error -3.0 to +0.4 mV, but 68 to 71 degrees of CMFB
       margin and a false operating point. Dropped.
   * - Chosen, C1 with 32 um CMFB diode loads
     - See the following table.

The chosen design gave the figures in the following table (schematic,
extracted array).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Result
   * - buffer_settling (settle bench)
     - 0.195 LSB at ss_cold, 0.219 LSB at ss_hot (0.151 at tt)
   * - cmfb_startup (startup bench)
     - 0.80 (tt), 2.35 (ss_cold), 2.37 (ss_hot), 3.32 (ff_cold) and
       3.56 mV (ff_hot)
   * - Loop bench
     - phase_margin 85.9 to 87.4, sample_phase_margin 89.9 to 92.4,
       cmfb_phase_margin 75.2 to 78.3 degrees
   * - Swapped CMFB inputs (the planted fault)
     - cm_error_mv 462 at tt

Three budgets of the plan were still missed, and no row held them. The
first two are repaired and held by rows in section 15.

- With the extracted array each top plate carries 0.85 pF to ground and
  each MSB bottom plate about 0.26 pF, so the flip-loop crossover is 64 to
  80 MHz against the planned 100 MHz. The OTA error printed at the CLKd2
  rise is 0.7 to 1.3 LSB, while the levels read before CLKd2 falls meet
  every row. More tail current is the lever, at the cost of common-mode
  spread.
- The OTA's low-frequency loop gain with one output at 1.3 V at ss_hot is
  about 46.7 dB against the planned 50 dB, because the PMOS cascode keeps
  only about 0.2 V there. The first cut gave 44.9 dB at that point.
- The buffer draws 4 % over its power budget (section 2).

4  Capacitor array layout
=========================

``layout/capdac.py`` draws the array with gdstk. Each half holds 32 columns
by 33 rows of 2 um by 2 um units at a pitch of 3.9 um by 3.95 um, inside a
ring of dummies. Every cell of the binary rows is paired with the cell
mirrored through the half's centre, so every group's centroid sits at the
centre. Bits 9A, 9B, 8A, 8B and 7 are interleaved cell by cell across 28
rows, bit 6 fills the next row pair, and bits 5 to 0 and the termination
sit in the centre rows. Each top plate rises through a via3 to a met4
strip per column, which a grounded met4 shield flanks at 1.15 um, under a
grounded met5 plane. Each bottom plate leaves through a via2 to a met2
track of its group and row. The trim banks fill the top active row, with
the series stacks drawn as real series MIMs. The array is 292 um by
142 um. ``doc/capdac_layout.png`` is made from the GDS by
``python3 layout/capdac.py --png doc/capdac_layout.png``.

The array's configuration runs KLayout and Magic DRC, netgen LVS, Magic
extraction and the capdac bench at the five corners in 24 CPU seconds.
Magic finds 2380 MIM units, the 2090 of the schematic and 290 shorted
dummies. The bench drives both top plates at 1 MHz with every group held
and gives each group's capacitance to the top plate, wiring included. It
gave the figures in the following table (extracted array, both halves
alike).

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 18 18 18

   * - Corner
     - Unit (fF)
     - Top plate to ground (fF)
     - MSB error, bits 7, 8, 9 (units)
     - Trims 1/4, 1/2 (units)
     - Largest trim step (units)
   * - tt
     - 9.607
     - 879
     - +0.07, +0.06, -0.15
     - 0.223, 0.498
     - 0.279
   * - ss
     - 11.60
     - 879
     - +0.06, +0.05, -0.12
     - 0.226, 0.498
     - 0.275
   * - ff
     - 7.879
     - 879
     - +0.08, +0.08, -0.18
     - 0.219, 0.497
     - 0.283

The unit is 0.36 fF above the schematic's 9.25 fF because each top-plate
strip passes over its own unit's plate margins, the same for every unit
within 0.5 %. msb_error_mismatch, over 30 seeds at tt, is at most
0.30 units.

The layout attempts are listed in the following table (tt, extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - Top plate to ground (fF)
     - Quarter trim (units)
     - Largest trim step (units)
     - msb_error (units)
   * - Side shield 0.4 um from the strips, tracks in group order
     - 1075
     - not measured
     - not measured
     - about 0.24
   * - Side shield 1.15 um away, tracks centred and rotated
     - 879
     - 0.190
     - 0.342
     - 0.157
   * - No side shield (not kept)
     - 522
     - not measured
     - not measured
     - less uniform, 0.40 fF a unit of wiring
   * - Inner series nodes of two top plates (A1)
     - 879
     - 0.208
     - 0.303
     - 0.147
   * - A1 with the shield 3 um from the trim row and a met5 slot (A2, kept)
     - 879
     - 0.223
     - 0.279
     - 0.147

The specification asks for a trim step of at most a quarter unit. With
weights of 1/4, 1/2, 1 and 2 units the four code steps are w0, w1 - w0,
w2 - w1 - w0 and w3 - w2 - w1 - w0, and all four stay at or below 0.25
only for exactly w0 = 0.25 and w1 = 0.5. The binary bank therefore sits on
the limit, and any parasitic on an inner series node breaks it. The
quarter trim's node of two bottom plates carries about 1.2 fF to ground
and sets its loss. trim_step stays open. The fix is a sub-binary bank with
a fixed piece on each MSB's own bottom plate, so that code 1000 keeps the
nominal weight, for example 1/4, 4/9, 7/8 and 5/3 units with a fixed 1/3
unit, 25 units a bank. It changes the calibration range and the logic's
trim weights, so it needs its own review.

``make layout`` builds the GDS, runs the array's configuration (SIGNOFF
OPEN, with trim_step the only open row) and then the circuit at tt on the
extracted array. Run once on the final commit, it gave the same circuit
figures as the CI run (code error 0.145 LSB, DNL after calibration
0.127 LSB) in 9.9 CPU minutes.

The planted fault capdac_pair_slip puts one unit of bit 9B on the track of
bit 9A and one of bit 8B on that of 8A. LVS catches it. The array's row
does not move, because the bit totals are unchanged.

5  Run time of the whole circuit
================================

The circuit bench simulates 110 clock periods: two under reset, the first
conversions of the eight measured codes in the logic's idle cycles after
reset release, the calibration and the eight codes again. Each measured
code follows a full-scale code of the other sign, and codes 0 and 1023 lead
into each other, so a block of conversions takes 14 periods. The deck uses
the trapezoidal rule with a 2 ns step limit, vntol 10 uV and abstol 0.1 nA,
and saves only the measured nodes. One run at tt costs 627 to 1575 CPU seconds,
depending on the machine's speed and load (sections 5.2 and 5.3), against
the budget of 6 CPU minutes.

5.1  Account of a run
---------------------

The tt run was repeated with its final trims held and ngspice's accounting
(``.option acct``), on a copy of the run deck of ``signoff sim`` at tt with
113 periods, with six other runs on the 8 cores. The circuit holds the
devices in the following table, counted in the flattened deck.

.. list-table::
   :header-rows: 1
   :widths: 55 15

   * - Devices
     - Count
   * - Kit MOSFETs of the analog blocks (switches 222, comparator 65,
       OTA 20, buffer 16, bias 8)
     - 331
   * - MOSFETs inside standard cells (switch drivers 592, clock generator
       276, buffers between the logic and the core 256, comparator 120)
     - 1244
   * - MIM instances (extracted array 2380, other blocks 18)
     - 2398
   * - Other capacitors (563 extracted from the array)
     - 643
   * - Poly resistors
     - 12
   * - XSPICE instances (the two logic co-simulations and their bridges)
     - 4

ngspice's account of the same run is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Quantity
     - Value
   * - Circuit equations
     - 8768
   * - Time points (rejected)
     - 29,149 (6436)
   * - Newton iterations
     - 157,643
   * - Analysis time
     - 627 s
   * - Device evaluation (load)
     - 434 s (69 %)
   * - Matrix factoring
     - 86 s
   * - Solving
     - 25 s
   * - Truncation error
     - 20 s

Device evaluation dominates, at 5.4 Newton iterations a time point, and
four of every five MOSFETs sit in standard cells that switch a few times a
period. The time points are set by the clock and phase edges and the
truncation error, not by the step limit (113 periods at 50 points a period
would be 5650). Without touching the circuit, the cuts are therefore the
tolerances and the integration method, which set the points, and periods
that the measured codes do not need. Evaluating the standard cells less
often would need the cells between the logic and the core modelled above
the transistor level, which changes the circuit and is not done here.

5.2  Attempts
-------------

Each attempt is a copy of the tt run deck with the run's final trims held,
compared with a quarter-step rerun (0.5 ns) by the largest change of any
level of both blocks. The attempts ran in three groups beside five to
seven other runs, and the machine ran up to half again slower per
iteration in the later groups, so the Newton iterations compare better
than the CPU times. The attempts are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 36 12 14 16 22

   * - Change
     - CPU (s)
     - Time points
     - Newton iterations
     - Largest change (LSB)
   * - None, 113 periods (first group)
     - 627
     - 29,149
     - 157,643
     - 0.068
   * - reltol 2e-3
     - 432
     - 16,842
     - 103,655
     - 0.139
   * - trtol 14
     - 399
     - 16,810
     - 104,739
     - 0.101
   * - itl4 30
     - 624
     - 29,149
     - 157,643
     - 0.068
   * - Gear (second group)
     - 1331
     - 52,380
     - 252,932
     - 0.068
   * - trtol 3.5
     - 1196
     - 49,999
     - 229,961
     - 0.069
   * - abstol 1 nA
     - 794
     - 29,264
     - 158,720
     - 0.059
   * - reltol 5e-4 with trtol 14
     - 814
     - 29,043
     - 158,806
     - 0.068
   * - 1 ns step limit with trtol 14 (third group)
     - 711
     - 21,459
     - 118,450
     - 0.117
   * - Blocks of 14 periods, 110 in all (kept)
     - 887
     - 28,469
     - 153,956
     - 0.091

Every attempt at the 2 ns step limit leaves the level of code 1023 after
calibration 0.06 LSB above the quarter-step run, whatever the method or
tolerances, and the tighter ones double the time without removing it. The
looser ones cut the iterations by a third but add up to 0.14 LSB of
scatter. The two quarter-step runs of the 113- and 110-period decks, which
convert the same codes after the same full-scale codes with the same trims,
differ by up to 0.070 LSB, and the two normal runs by 0.069 LSB. The levels
are therefore reproducible only to about 0.07 LSB at ngspice's default
relative tolerance, whatever the step limit, and the converge aim of
0.05 LSB needs a tighter tolerance, which adds time points, while the
budget needs fewer. The shorter blocks, which only drop periods, are kept
for 2.3 % fewer iterations. Run side by side with nothing else on the
machine, the 110-period deck took 707 CPU seconds and the 113-period deck
740, the same deck that took 627 seconds in the first group. run_time
stays in the pending list with these figures.

5.3  CI run
-----------

The whole of CI was run once as CI runs it on commit c82875c, in a fresh
clone with a copy of the shared folder and an empty HOME, on a machine of
8 cores (``nproc`` 8) with nothing else running. It exited 0 in 40.2
minutes of wall time (2415 s, 40 min 14 s as ``time`` printed it) and took
240.6 minutes of user and 2.2 minutes of system CPU time, 242.8 CPU
minutes in all, against the aims of 30 minutes and 150 CPU minutes. thadrz
ended SIGNOFF OPEN on comparator_noise and comparator_stress alone and
capdac on trim_step alone, the rows of the pending list; every row met
before was met, and the three planted faults of thadrz and the one of
capdac were caught (the thadrz faults phase took 343 s). Its 13 circuit
runs took 644 to 774 CPU seconds each as ngspice's analysis time (tt 693,
the four other corners 644 to 739, the eight seeds 675 to 774), the
stressed run 564, 165 CPU minutes together, and the start-up and settle
benches 17 and 15 CPU minutes over their five corners. On a 2-core machine
the same CPU time would need about 121 minutes, just over the 120 minutes
of CI. A run of the same commit's decks started earlier the same day was
lost with its machine before it ended; its circuit runs had taken 1504 to
1705 CPU seconds each, over twice these, which shows how far the machine's
speed varies between runs.

The whole of CI was run once more the same way on commit 706eb7c, which
changes from c82875c only documents and the pending list. It exited 0 in
43.6 minutes of wall time (2614 s) and took 254.5 minutes of user and 2.0
minutes of system CPU time, 256.5 CPU minutes in all, against 30 minutes on
8 cores and 150 CPU minutes. Every figure and verdict equals the run of
c82875c, and every planted fault was caught (thadrz faults phase 346 s).
Its 13 circuit runs took 710 to 829 CPU seconds each (tt 807), the
stressed run 678, 179 CPU minutes together, and the start-up and settle
benches 16 and 17 CPU minutes. On a 2-core machine the same CPU time would
need about 128 minutes, over the 120 minutes of CI.

Two earlier runs of the same benches and circuit deck, on commits that were
lost with their machines and did not land, ran the same way. The first exited 0 in 58.5 minutes of
wall time (3509 s) and took 344.3 minutes of user and 2.3 minutes of system CPU time, against the aims of 30 minutes
and 150 CPU minutes. thadrz and capdac both ended SIGNOFF OPEN on the rows
of the pending list alone, every row met before was met, and every planted
fault was caught (the thadrz faults phase took 555 s). Its 14 circuit runs
took 845 to 1150 CPU seconds each (tt 1109, the five corners 1010 to 1128,
the eight seeds 892 to 1150, the stressed run 845), 237 CPU minutes
together, and the start-up and settle benches 21 and 22 CPU minutes. The
second, whose commit changed only documents, a comment of the circuit deck
and the raw-file reader of the stress post script, exited 0 in 48.7
minutes of wall time (2924 s) and took 287.9 CPU minutes (285.7 user, 2.2
system), with the same figures and verdicts and every planted fault caught
(thadrz faults phase 512 s). Its 14 circuit runs took 658 to 936 CPU
seconds each (194 CPU minutes together), and the start-up and settle
benches 16 and 17 CPU minutes. On a 2-core machine the same CPU time would
need about 144 minutes, over the 120 minutes of CI.

The run of commit 85de92b, whose circuit deck differs only by the two
periods and the OTA measures, took 43.3 minutes and 240 CPU minutes the
same way, with circuit runs of 526 to 769 CPU seconds. The machine ran
slower later in the day, as the held-trim runs of section 5.2 show, so
the totals measure the machine as much as the change. Even at 6 minutes
a circuit run, the run of c82875c would have taken about 162 CPU minutes,
because the build, the start-up, settle and model benches and the faults
add about 78 to its 14 circuit runs.

The circuit bench's printed OTA reading at the CLKd2 edge was -0.96 to
0.73 LSB over the five corners in the run of c82875c, against 0.022 to 0.052 LSB
from the settle bench at 0.1 ns steps. The difference comes from the
2 ns trapezoidal steps, whose ripple on the OTA outputs reached 0.5 LSB
within 2 ns of the edge at tt in the earlier sampled measures, and the
reading gates nothing.

6  Accuracy of the transient levels
===================================

The DNL rows need the output levels to about 0.05 LSB (49 uV). The check
is a rerun of the tt circuit run at a quarter of its step limit
(``make converge``, which runs ``tools/converge.py`` on the ``make typ``
run). It compares every level of both blocks. The calibrated block is
compared only where both runs chose the same trims, because a trim
decision that flips between the runs moves every level.

The record of the final circuit is in the following table, from
``make converge`` on the tt run of ``build/signoff/typ`` (2 ns step limit,
553 CPU seconds with other runs sharing the machine) and its rerun at
0.5 ns (799 CPU seconds). Changes are normal minus quarter, in LSB.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Code
     - First block, trims at mid-code (LSB)
     - Calibrated block, not compared (LSB)
   * - 0
     - +0.020
     - -0.039
   * - 127
     - -0.006
     - -0.031
   * - 128
     - +0.010
     - -0.003
   * - 255
     - -0.026
     - +0.003
   * - 256
     - -0.016
     - -0.101
   * - 511
     - +0.004
     - -0.037
   * - 512
     - -0.013
     - -0.031
   * - 1023
     - -0.000
     - -0.039

Every level of the first block moved by less than 0.026 LSB, within the
0.05 LSB that the DNL rows need. The two runs chose different trims (bit 8
of the N half 7 against 8, bit 9 of the P half 8 against 9), so
``make converge`` then reruns both step limits with the run's final trims
held from the start (``tools/converge.py --hold-trims``, which ties the
trim buffers' inputs to the rails in copies of the deck). That record is in
the following table (2 ns run 562 CPU seconds, 0.5 ns run 729 CPU seconds).
With the trims held, the first block also converts with the final trims.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Code
     - First block (LSB)
     - Calibrated block (LSB)
   * - 0
     - +0.001
     - +0.016
   * - 127
     - +0.022
     - -0.029
   * - 128
     - +0.026
     - -0.006
   * - 255
     - -0.008
     - -0.014
   * - 256
     - -0.020
     - -0.008
   * - 511
     - -0.006
     - +0.009
   * - 512
     - +0.012
     - +0.004
   * - 1023
     - -0.021
     - +0.009

Every level behind the DNL and function figures moved by less than
0.029 LSB. A repeat of a code within one run is not used as a check.

Calibration decisions themselves depend on the time steps. The run of
``build/signoff/lead_tt2`` (2 ns) chose trims p 8, 8, 8 and n 7, 7, 8 for
bits 7, 8 and 9, and its quarter-step rerun p 8, 9, 10 and n 8, 8, 9. The
comparator decides on signals of about 0.1 mV there, where the numerical
error of the transient is of the same order. Both runs met dnl_calibrated
(0.13 and 0.08 LSB at code 512). In silicon the decision noise of about
0.2 LSB a comparison (noise bench) is larger, and the model is to carry it.

Earlier records of the settle bench, with the kit's junction cards still
on the buffer wells, are in the following table: the differences between a
normal and a stretched conversion of the same code.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Settings
     - Code 1023 (mV)
     - Code 0 (mV)
   * - Gear, 0.5 ns step limit, default tolerances
     - -0.70
     - -0.52
   * - Gear, 0.5 ns step limit, no device bypass
     - -0.42
     - 0.19
   * - Gear, 0.1 ns step limit
     - 0.02
     - 0.23
   * - Gear, 0.5 ns step limit, RELTOL 1e-4
     - -0.06
     - 0.40
   * - Gear, 2 ns step limit, RELTOL 1e-4
     - 0.04
     - 1.31

The settle bench still runs with Gear and a 0.1 ns limit.

7  Corners and mismatch
=======================

The CI run of commit 0a011f5 gave the circuit figures in the following
table (schematic with the extracted array). DNL is the worst of the three
MSB transitions.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Run
     - Code error (LSB)
     - Full scale (V)
     - DNL after (LSB)
     - DNL before (LSB)
     - Power (mW)
     - CPU (s)
   * - tt
     - 0.145
     - 0.978
     - 0.127
     - 0.157
     - 1.225
     - 612
   * - ss_cold
     - 0.168
     - 0.978
     - 0.200
     - 0.173
     - 1.139
     - 582
   * - ss_hot
     - 0.125
     - 0.977
     - 0.091
     - 0.134
     - 1.169
     - 567
   * - ff_cold
     - 0.102
     - 0.979
     - 0.085
     - 0.182
     - 1.279
     - 626
   * - ff_hot
     - 0.092
     - 0.978
     - 0.115
     - 0.196
     - 1.324
     - 618
   * - eight seeds at tt
     - 0.085 to 0.170
     - 0.978
     - 0.072 to 0.164
     - 0.114 to 0.224
     - 1.134 to 1.255
     - 574 to 637

Calibration ended after 91.5 cycles in every run, and the stressed array
gave 0.046 LSB after calibration. ``make corners`` and ``make mc`` on the
same circuits before the VCM initial condition was added to the circuit
bench gave DNL after calibration of 0.098 to 0.206 LSB at the corners and
0.074 to 0.228 LSB over the seeds, in 8.4 minutes of wall time (39 CPU
minutes) and 15.3 minutes (70 CPU minutes, nine runs) on 8 cores.

8  Crossings
============

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's ranges with ``make crossings`` (``crossings/crossings.toml``,
schematic with the extracted array). The crossings are slow and cold with
typical passives (ss_cold_rc_typical, ss, 1.7 V, -20 C), fast and hot at
low supply (ff_hot_low_supply, ff, 1.7 V, 85 C, low R and C), slow
transistors with low R and C (ss_cold_rc_low and ss_hot_rc_low) and fast
transistors with high R and C (ff_cold_rc_high and ff_hot_rc_high, 1.9 V).
The figures are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Crossing
     - Buffer INL (LSB)
     - Sink headroom (mV)
     - Settling (LSB)
     - Phase margins flip, sample, CM (deg)
     - CM error (mV)
     - Output noise (LSB)
   * - ss_cold_rc_typical
     - 0.100
     - 158
     - 0.148
     - 87.7, 91.9, 77.5
     - 2.24
     - 0.242
   * - ff_hot_low_supply
     - 0.057
     - 247
     - 0.086
     - 85.9, 90.0, 76.4
     - 1.47
     - 0.250
   * - ss_cold_rc_low
     - 0.100
     - 158
     - 0.089
     - 87.0, 91.4, 77.0
     - 1.96
     - 0.243
   * - ss_hot_rc_low
     - 0.085
     - 194
     - 0.029
     - 86.0, 90.6, 77.3
     - 1.94
     - 0.278
   * - ff_cold_rc_high
     - 0.060
     - 210
     - 0.427
     - 85.8, 91.0, 75.8
     - 3.35
     - 0.189
   * - ff_hot_rc_high
     - 0.055
     - 247
     - 0.154
     - 85.8, 90.5, 76.7
     - 3.41
     - 0.221

Every figure meets the limit of its row. The settling figure of
ff_cold_rc_high (0.43 LSB) came from a false operating point of the settle
bench. The crossing was run again with the repaired circuits and benches
(section 15.5). The whole circuit was not run at the crossings, and the
array's bench, which has no transistors, was not run there either, since
its capacitor corners are the locked ones.

9  Real-number model
====================

``model/thadrz_model.sv`` is a real-number model of the analog part around
the real logic ``rtl/thadrz_ctrl.sv``. It runs in Icarus Verilog 13 and is
built by ``make model-sim`` (part of ``make all``) into
``build/model/run_model.vvp``. ``model/run_model.sv`` drives it as the
circuit bench drives the transistors: reset, the eight measured codes in the
idle cycles, calibration, the eight codes again, and optionally a full ramp
and a coherent tone.

9.1  Equations
--------------

In each period the model takes the selects and trims that the logic set at
the falling CLK edge and keeps the charge of each top plate from the sample
phase to the flip. With e the move of top plate h, C_hk the capacitance from
bottom plate k (of either half) to top plate h, Vs and Vf a plate's voltage
in the sample and flip phases, Vo the OTA outputs, A the OTA's gain at the
output level and Vos its input offset, it solves

.. code-block:: text

   Ch*e_h - Ctops*e_o = sum_k C_hk*(Vf_k - Vs_k)      (each top plate)
   e_P - e_N          = -(Vo_P - Vo_N)/A - Vos/(1 + A)
   Vo_P + Vo_N        = 2*Vcm

where Ch is every capacitance on top plate h. A trim that is off stays on
VREFN in both phases and drops out. A is taken again at the solved output,
twice. Each output goes through the buffer's DC transfer curve, and the
output noise is added as a seeded Gaussian. The comparator decides the sign
of the OTA outputs' difference plus its offset and a seeded Gaussian
decision noise, with the sense that the comparator bench measured, and the
logic captures the decision on the next rising CLK edge. With a mismatch
seed each unit of each group is drawn on its own with the kit's MIM
mismatch of 0.47 % over the square root of the area (0.235 % for a 2 um by
2 um unit), on top of the extracted capacitance of its group.
The model takes the selects of the whole period from the falling CLK edge
that starts it, so a reset in the middle of a period changes the level of
that period at once, where the circuit would change it at the next edge.

9.2  Parameters from block simulations
--------------------------------------

The model bench (``benches/model_bench.py``, the ``model`` bench of
``signoff/thadrz.toml``) runs three ngspice decks at the corner through the
sign-off header and netlist, writes ``params.txt`` from them alone and then
runs the model. The decks and what they give are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Deck
     - Simulation
     - Parameters
   * - blocks
     - AC at 1 MHz of the extracted array with each top plate driven in
       turn and every bottom plate held, DC sweeps of the OTA open loop
       (from balance to either rail) and of the buffer with CLKd2 closed
     - 2 x 50 plate capacitances, top-plate capacitances, OTA gain table,
       offset and output common mode, buffer curve
   * - comparator
     - Transient of bias, clock generator and comparator, one input step of
       50 uV a period from -175 to +175 uV
     - residual offset (to 50 uV) and sense
   * - noise
     - The noise bench's own deck
     - output noise and decision noise, each with kT/C of the array

The comparator deck runs with a 5 ns step limit. Its eight decisions at tt
were the same with a 1 ns limit, which took 27 s instead of 18 s.
The model then runs once with the nominal array and no noise, as the
transistor run has it, for the midcode step, the DNL figures and the trim
codes, and three times with mismatch and noise seeds 1 to 3 for a
4096-point full-scale tone on bin 491 (1.199 MHz), whose worst SFDR and
SNDR it prints. The first seed also records the full ramp. One model bench
run took 74 to 89 CPU seconds at tt (16 s blocks, 18 s comparator, 42 s
noise, the rest the model), with other runs sharing the machine.

9.3  Results
------------

The model bench gave the figures in the following table in the
``make model`` run of this section (``build/signoff/model``), from the
schematic blocks with the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - SFDR (dB)
     - SNDR (dB)
     - Midcode step (LSB)
     - DNL after cal. (LSB)
     - Ramp INL (LSB)
     - OTA gain (dB)
     - Decision noise (uV)
   * - tt
     - 80.1
     - 59.6
     - -0.002
     - 0.084
     - 0.152
     - 53.2
     - 90.4
   * - ss_cold
     - 77.9
     - 59.6
     - 0.021
     - 0.077
     - 0.160
     - 54.3
     - 84.6
   * - ss_hot
     - 70.6
     - 58.9
     - 0.022
     - 0.077
     - 0.290
     - 52.9
     - 92.6
   * - ff_cold
     - 80.8
     - 60.4
     - -0.032
     - 0.102
     - 0.116
     - 53.1
     - 91.1
   * - ff_hot
     - 80.6
     - 59.9
     - -0.032
     - 0.102
     - 0.093
     - 51.8
     - 108.8

The SFDR is set by the buffer's third-order bow, which is largest at ss_hot
(ramp INL 0.29 LSB). The SNDR is close to the 61.96 dB of an ideal 10-bit
quantizer less the estimated output noise of 0.19 to 0.27 LSB rms. The
comparator's residual offset came out below the 50 uV step of its deck at
every corner, because without mismatch it has no offset beyond its charge
injection.

10  Logic bench and reset test
==============================

``benches/logic.sh`` (the ``logic`` bench) compiles two Icarus testbenches
into ``build/logic`` and prints their counts. ``model/logic_bench.sv``
checks the logic around the model with an ideal parameter set that the
runner writes, one simulation a case. Every case checks the DNL before
calibration against the planted error within 0.1 LSB, CAL_DONE between 60
and 100 cycles after reset release, the final trim codes of both halves
within one code of the code that cancels the planted error, the DNL after
calibration within 0.2 LSB, and 38 codes of the data path (selects one
rising edge after D is set, levels two edges after, within 0.05 LSB of the
line of the array as trimmed). The cases and their results in the last run
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Case
     - Planted error (units)
     - DNL before at 128, 256, 512 (LSB)
     - Trim codes P/N of bits 7, 8, 9
   * - ideal
     - none
     - 0, 0, 0
     - 8/8, 8/8, 8/8
   * - bit9_p
     - +1 on the P half of 9A
     - 0, 0, +0.499
     - 8/8, 8/8, 6/6
   * - bit8_split
     - -0.75 on P 8A and on N 8B
     - 0, -0.750, +0.751
     - 9/8, 12/11, 9/9
   * - bit7_n
     - +0.75 on the N half of bit 7
     - +0.374, -0.375, -0.375
     - 7/6, 8/8, 8/8
   * - all_three
     - all of the above
     - +0.375, -1.125, +0.875
     - 7/6, 11/11, 6/6
   * - reset_mid
     - all of the above, RST_N low during the bit 8 search
     - as all_three
     - as all_three
   * - noisy
     - all of the above, 90 uV rms decision noise, seed 1
     - as all_three
     - 7/7, 12/12, 8/7 (not judged), DNL after within 0.13 LSB

In reset_mid the trims read mid code and CAL_DONE is low 1 ns after RST_N
falls, and the second calibration ends 91.5 cycles after release with the
right codes. ``model/reset_test.sv`` runs the logic alone from unknown
registers with known inputs, and counts every output bit that is unknown
after the first falling edge in reset, during four reset cycles and during
120 cycles after release. The data register is left out of the reset on
purpose, because conversion goes on while RST_N is low, so the count starts
after the first falling edge. The bench gave ``failures = 0`` and
``reset_unknowns = 0`` in 1.4 CPU seconds. With scratch copies of the logic
outside the project, the counts caught a trial code left out of the reset
(56 unknowns), a mean left unapplied (14 failures), halves not exchanged
(39), a wrong termination select (266) and a wait of 30 cycles (7).

11  Logic layout
================

``flow/run.sh`` (the ``flow`` bench and ``make flow``) takes
``rtl/thadrz_ctrl.sv`` through the stock OpenROAD flow on sky130hd with
``flow/config.mk`` and ``flow/constraint.sdc``, with the slang front end
and repair at a slow and a fast corner. The slow Liberty is ss at 1.60 V
and -40 C, which at this supply is slower than hot because of temperature
inversion (setup slack 4.98 ns against 5.54 ns with the hot view), and the
fast one ff at 1.95 V and -40 C. After routing, ``flow/sta.tcl`` times the
routed database with its parasitics at each corner alone with a 5 % derate
(early 0.95, late 1.05 on cells and nets). Outputs must settle within 10 ns
of the falling edge. The last run gave 0 route violations, a worst setup
slack of 4.98 ns (slow corner, register to trim_p[2]) and a worst hold slack
of 0.25 ns (fast corner), with 387 cells and 4078 um2, in 164 CPU seconds.
Both corners use the one nominal-RC parasitic extraction of the flow. The
power of 0.057 mW at tt is OpenSTA's vectorless estimate.

12  Planted faults
==================

Each planted fault is a patch that the sign-off applies to a copy. They are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - cmfb_inputs_swapped
     - CMFB amplifier inputs exchanged, so the common-mode loop is positive
     - cmfb_phase_margin, whose loop bench finds no crossover
   * - trims_frozen
     - Trim outputs of the logic wired to the reset code
     - logic_bench, through the bench around the model
   * - capdac_pair_slip
     - One unit of a group drawn on its neighbour's bottom plate
     - LVS of the array
   * - comparator_sense_swapped
     - Hold latch set and reset taken from the wrong StrongARM outputs, so
       the comparator decides with the opposite sense
     - sfdr, through the model bench, which measures the sense

With the comparator's sense reversed the model's calibration drives every
trim away from balance (codes 15 and 0 on bits 8 and 9), and at tt with
mismatch seed 1 the SFDR fell from 80.1 dB to 55.3 dB. In the CI run of
commit 19cfb10 the fault gave 54.9 to 55.3 dB at the five corners,
cmfb_inputs_swapped 424 to 510 mV of common-mode error and trims_frozen
0.88 LSB of stressed DNL, when those two faults were still aimed at the
start-up and stressed circuit benches. With the CMFB inputs swapped the
common-mode loop rails the outputs, its gain is -63 dB at 1 kHz at tt, and
the loop bench finds no crossover at any of the five corners (4.3 CPU
minutes for all five, against about 16 for the start-up bench). Frozen
trims gave 27 failures of the logic bench in 1.2 CPU seconds, against
about 10 CPU minutes for the stressed circuit run. A follower body tied
to VSS instead of its source was tried first as this fault, but it only
moved the SFDR from 79.4 dB to 73.2 dB at tt, which every row still meets,
so it was not kept as a fault.

9.4  Model against transistors
------------------------------

``make model`` ran the model bench and the circuit bench at the five
corners (``build/signoff/model``, 11.8 minutes of wall time and 60 CPU
minutes on 8 cores, circuit runs of 591 to 696 CPU seconds) and compared
them with ``tools/compare_model.py``. Both come from the schematic blocks
with the extracted array, the circuit bench without noise and the model
with the nominal array and no noise. The comparison is given in the
following table, in LSB.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Midcode step, model
     - Midcode step, circuit
     - DNL 256 after, model
     - DNL 256 after, circuit
     - DNL 512 before, model
     - DNL 512 before, circuit
   * - tt
     - -0.002
     - 0.127
     - 0.084
     - 0.097
     - -0.142
     - -0.157
   * - ss_cold
     - 0.021
     - 0.200
     - 0.070
     - 0.129
     - -0.117
     - -0.173
   * - ss_hot
     - 0.022
     - 0.091
     - 0.070
     - 0.022
     - -0.116
     - -0.134
   * - ff_cold
     - -0.032
     - 0.085
     - 0.102
     - -0.079
     - -0.174
     - -0.182
   * - ff_hot
     - -0.032
     - 0.115
     - 0.102
     - -0.051
     - -0.174
     - -0.196

Before calibration the two agree within 0.02 LSB at tt and within 0.11 LSB
at every corner, so the extracted capacitances carry the static error. After
calibration the largest difference is 0.18 LSB. The midcode step differs by
0.129 LSB at tt, against the 0.25 LSB of the agreement goal. The circuit
chose trim code 8 on the N half of bit 9 where the model chose 7, one
eighth of an LSB, so its calibration sees about 0.1 LSB more at midcode than
its conversion does. The model carries no charge injection, PH1 residue or
settling, which the plan budgets at 0.05 LSB between calibration and
conversion, and the comparison puts that term nearer 0.1 to 0.2 LSB.

13  Long model records
======================

``make cal-long`` ran the model bench at the five corners
(``build/signoff/cal_long``) and then ``tools/cal_long.py``, which runs the
model from each corner's parameters with mismatch and noise seeds 1 to 8:
calibration, a full ramp of 1024 codes without output noise, and a
16384-point full-scale tone on bin 1965 (1.199 MHz). It took 3.7 minutes of
wall time and 23 CPU minutes on 8 cores. The worst of the eight seeds at
each corner is given in the following table (schematic blocks with the
extracted array, through the model).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - DNL (LSB)
     - INL (LSB)
     - SFDR (dB)
     - SNDR (dB)
     - Worst seed (SFDR)
   * - tt
     - 0.251
     - 0.186
     - 76.6
     - 59.50
     - 6
   * - ss_cold
     - 0.224
     - 0.235
     - 72.7
     - 59.35
     - 6
   * - ss_hot
     - 0.224
     - 0.383
     - 68.0
     - 58.49
     - 6
   * - ff_cold
     - 0.207
     - 0.161
     - 78.1
     - 60.20
     - 8
   * - ff_hot
     - 0.266
     - 0.201
     - 78.0
     - 59.71
     - 8

The largest DNL of every ramp sits at an MSB transition, where the trim
resolution, the majority-voted decisions against 85 to 109 uV of decision
noise and the unit mismatch add up. Every seed at every corner stays inside
the 0.5 LSB of the DNL rows, with at least 0.23 LSB to spare. The SFDR is
lowest at ss_hot (68.0 dB, 6 dB above its row), where the buffer's bow
gives an INL of up to 0.38 LSB. The SNDR misses its stretch target of 58 dB
at no seed, with 0.49 dB to spare at ss_hot.

14  Calibration from a supply ramp
==================================

``tools/startup_cal.py`` (``make startup-cal``) takes the deck of a tt
circuit run, ramps both supplies from zero to 1.8 V over the 250 ns before
the RST_N edge and runs it again. The circuit deck of that time held VCM
while its operating point was solved, and the tool dropped that hold,
since every node starts from zero on a ramp. The deck now holds no node
(section 15). It compares the trim codes, the calibration time
and the DNL after calibration with those of the steady run. It was run once
on the tt circuit run of the CI run of commit 19cfb10
(``build/startup_cal``, 674 CPU seconds, schematic with the extracted
array). Its first comparison stopped on the calibration time, which the
deck prints in its own log and not in the circuit figures. The reader was
mended and the comparison read again from the same two run folders,
without a second simulation. The results are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Supply ramp
     - Steady supply
   * - Trim codes P half, bits 7, 8, 9
     - 8, 8, 8
     - 8, 8, 8
   * - Trim codes N half, bits 7, 8, 9
     - 7, 7, 8
     - 7, 7, 8
   * - Calibration time (cycles)
     - 91.5
     - 91.5
   * - DNL after calibration (LSB)
     - 0.128
     - 0.127

The 20 idle cycles after reset release are enough for the common mode to
settle after a ramp that ends at the RST_N edge, so calibration picks the
same codes. The case was not run at the other corners.

15  Circuit repairs after the review of the built DAC
=====================================================

The second review of the built circuit (design review, R19 to R23 and R29
to R31) found premises that the netlists broke and no row showed. Each
repair below comes with a row that can fail. Figures are from the
schematic with the extracted array, and name their run under
``build/signoff``.

15.1  Wire loads
----------------

Every long net of the schematic now carries an estimated wire load of
0.1 fF/um times its length along the drawn array (292 um by 142 um). The
figure is the kit's area and fringe capacitance for met2 and met3 of 0.5 to
1 um width in Magic's extraction rules (17.5 and 12.4 aF/um2, 38 and
41 aF/um an edge), plus about 15 % for neighbours. The loads sit in the
block that drives each net, so every bench sees them, and are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net
     - Load
     - Block
   * - OTA outputs
     - 20 fF each
     - ota.spice (``ota_core``)
   * - OTA inputs, beyond the array's own wiring
     - 4 fF each
     - ota.spice
   * - PH1, PH1B, PH2, PH2B
     - 30 fF each
     - clockgen.spice
   * - PH1E, PH1S, CLKD2, STROBE and their complements
     - 5 fF each
     - clockgen.spice
   * - Flip gate line of each half
     - 15 fF
     - switches.spice
   * - Selects and trims (50 nets), CMP, CMP_EN
     - 15 fF each
     - thadrz.spice (``thadrz_core``)
   * - VREFP, VREFN
     - 40 fF each
     - thadrz.spice
   * - VCM
     - 10 fF
     - thadrz.spice

With the loads alone, the tt loop crossover fell from 72.0 to 71.1 MHz, and
the circuit bench at tt gave a code error of 0.138 LSB, a DNL after
calibration of 0.127 LSB, 1.237 mW and an OTA error of 1.13 LSB at the
CLKd2 rise (``wire_loop``, ``wire_circ``).

15.2  Trim flip switches and the stress bench
---------------------------------------------

The enable gate of each trim now sits between its bottom plate and its
flip device, so the flip device's channel is at the OTA output whether the
trim is enabled or not, as for every other flip switch. The stress bench
(``benches/stress.sp``) runs the core for six periods of alternating
full-scale codes, with every trim seen enabled and disabled and the
comparator enabled for half the run, and writes every node voltage to a
raw file. Its post script (``benches/post_stress.py``) finds each device's
terminals in the block netlists and prints the largest gate-to-source,
gate-to-drain and drain-to-source voltage of the switches and the
comparator after the first period, with the worst device. The other blocks were measured once the same way
and stay below VDD (bias 1.29 V, OTA 1.62 V, buffer 1.70 V). The attempts
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - S0, as landed
     - Largest switch stress 2.09 to 2.28 V over the corners. Disabled
       trim flip devices 2.02 to 2.16 V, the bootstrap's XM6 2.09 to
       2.28 V (its drain follows the capacitor's bottom plate, which dips
       about 0.4 V below ground at the start of the lift) and XM3 2.04 V
       at ss_cold
   * - S1, enable gate moved, XM6 source and body on the capacitor's top
       plate, XM3 lvt
     - Switches 1.90 to 1.93 V. The trim flip path slowed at ss_cold
       (time constants 107 to 183 ps against 81 to 168 ps)
   * - S2, S1 with wider trim flip and enable devices (kept)
     - Switches 1.89 to 1.94 V, trim time constants 63 to 103 ps at
       ss_cold, no slower than before at the other corners

The comparator's latch input devices see more than the rating, and the
attempts on it are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - C0, as landed
     - 2.21 to 2.56 V on XL1 and XL2. The internal nodes xp and xm are
       kicked above VDD at the latch clock's rise and when PH1 moves the
       latch inputs, while those inputs swing from 0.35 to 1.57 V in the
       full-scale conversions during which the logic keeps the comparator
       enabled
   * - C1, latch clock ended with PH2
     - The evaluation was cut to about 1.2 ns and the latch outputs were
       still within 30 mV of each other when it ended. Dropped
   * - C2, reset devices XL4 and XL5 at minimum size (kept)
     - 2.28 V at tt and 2.44 V at ff_hot (2.39 and 2.56 V before)
   * - C3, C2 with a weaker clock driver for a slower edge
     - 2.44 V at ff_hot, no change. Dropped

A latch that is held in reset outside the calibration's own decisions
would remove the part of the stress seen in the full-scale conversions.
The logic's enable and the stress bench were changed later (sections 16.1
and 16.3).

15.3  OTA headroom, gain and settling
-------------------------------------

The ota_gain bench (``benches/ota_gain.sp``) holds the OTA with its bias
and CMFB, 9.5 pF from each output back to the other input, 0.85 pF on
each input and 1 pF on each output. One DC servo sets the differential
output to 0.5 V in either sign and takes out the input offset, a second
one trims the CMFB reference so that the outputs sit at 1.3 and 0.8 V in
every seed, and the deck prints nothing if either ends more than 1 mV off
(the second servo was removed later, section 16.9).
It prints the gain at 1 kHz with OTAP at 1.3 V and at 0.8 V, and the
smallest margin above saturation of the PMOS sources and cascodes from the
model's own VDSAT. The attempts are listed in the following table (loop,
ota_gain and circuit benches).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - O0, as landed with the wire loads
     - Crossover 63 to 78 MHz, 50.4 dB at ss_hot with XM8 36 mV above
       saturation, OTA error 1.13 LSB at tt and 1.69 LSB at ff_hot
   * - O1, 1.67 times the current, 120 um cascodes, old diode
     - XM8 margin 18.5 mV at ss_hot, 51.4 dB
   * - O2, VCASP diode swept from 0.7/0.25 to 4/0.5 um
     - At L = 0.25 the cascodes reached 61 mV and the sources fell to
       58 mV at ff_cold. Longer diodes lowered the smallest margin
   * - O3, PMOS sources at L = 0.35, diode 2.5/0.5 um
     - Smallest margins 70 and 72 mV, 52.3 dB at ss_hot, crossover
       97.9 MHz at ss_hot
   * - O4, tail of 33 units, 72 um input pair, 11 fixed source units
     - Crossover 106 MHz at ss_hot, 52.75 dB, seeds 52.55 to 52.82 dB
   * - O5, O4 with 1 MOhm CMFB sense resistors (kept)
     - See the results in section 15.6

A later CLKd2 rise was not needed. With 0.1 ns steps the settle deck puts
the OTA within 0.035 LSB of its final value in the 3 ns before the CLKd2
rise at every corner. The circuit bench read 0.32 to 0.97 LSB there
because it took the OTA value where CLKD2 crosses 5 % of VDD,
interpolated across a 2 ns step whose end already held part of the
buffer's kick (8 to 15 LSB). A first repair read the OTA where the CLKd2
delay's own inverter output (ph2_late) crosses half the supply, but the
same step spanned that edge too and the figure rose to 5 to 6 LSB. The
bench then sampled both OTA outputs every 0.5 ns from 10 to 28 ns after
the rising CLK edge and took the last sample that precedes the CLKD2
crossing by at least the 2 ns step limit, so both time points around it
lie before the edge. That gave 0.07 to 0.50 LSB over the corners and up
to 0.66 LSB in a mismatch seed, but the samples swing by up to 0.6 mV
over 4 to 8 ns in the middle of the flip phase at every corner, which is
integration ripple of the 2 ns trapezoidal steps, not settling. The
row ota_settled therefore reads the settle bench, whose 0.1 ns Gear steps
resolve the edge, at the 5 % point of rising CLKD2 after a full-scale step
in each direction. The circuit bench still prints its sampled figure.

While the comparator is enabled, its first stage loads the OTA outputs
through its Miller capacitance and leaves a tail of about 1 LSB at the
CLKd2 rise with a time constant near 12 ns. That state occurs only during
calibration, and the row reads the conversions after it.

15.4  Comparator noise and offset
---------------------------------

The comparator's residual offset is now read with a 10 uV staircase from
-155 to +155 uV in the model bench, and decision noise is the noise
bench's estimate (flip-phase .noise at the latch inputs referred back
through the preamplifier's gain, plus the array's kT/C). At tt the
flip-phase part is 69 uV, of which the OTA gives 54 uV and the comparator
44 uV, and 35 uV lies below 1 MHz. The attempts are listed in the
following table (tt, noise bench, and a comparator transient at mismatch
seeds 1 to 3 for the offset).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - N0, as landed
     - 90.4 uV, offset -18, -3 and -9 uV in the seeds
   * - N1, first-stage band-limit capacitor 200 or 400 fF (was 85 fF)
     - 82.8 or 76.7 uV, but -38 or -124 uV of offset in seed 1, because
       the capacitors start PH2 empty while the stage outputs hold the
       stored offset
   * - N2, second-stage band-limit capacitor 200 or 400 fF (was 18 fF)
     - 71.7 or 67.0 uV, offset +69 or +302 uV in seed 1
   * - N3, input pair 160/0.5 um and wider input switches
     - 85.6 uV, offset -14 to -3 uV. With 120/0.35 um alone 87.9 uV
       before the OTA change, kept for its offset and flicker
   * - With the repaired OTA
     - 70.3 to 89.8 uV over the corners (74.7 uV at tt)

A single pole in place of the preamplifier's response would need to sit
near 1.5 MHz for 50 uV, a time constant of about twice PH2, so
comparator_noise stays on the pending list. The estimate treats the flip
phase as stationary down to 1 kHz, so it counts in full the low-frequency
noise that the top plates' and the preamplifier's offset storage in PH1
largely remove. The band limit and the estimate were both replaced later
(section 16.4), and the new estimate showed that this one was low.

15.5  Operating point
---------------------

Newton iteration on the whole core fails at every corner, and ngspice
then tries dynamic gmin stepping, true gmin stepping, source stepping and
a transient start in that order. At ff_cold the settle bench's dynamic
gmin stepping failed and true gmin stepping reported success on a point
that is no solution. Every standard-cell output sat near mid-supply, VDD
delivered 0.49 A and VBN sat at 0.965 V. The bench's held nodes (VCM, the
top plates and the OTA outputs) hid part of it, and the settle figure of
0.43 to 0.54 LSB at ff_cold came from it. With the solver options of the
settle bench (KLU and bypass), true gmin stepping gave such points at
ss_cold, ss_hot and ff_hot as well (0.5 to 1.1 A). Other tolerances, step
factors and node sets moved the failure between corners without removing
it.

The settle and circuit benches now skip gmin and source stepping
(``gminsteps=0 srcsteps=0``), so a failed Newton iteration goes straight
to ngspice's transient start, and they hold no node. That gave the true
point at all five corners (0.83 to 0.86 mA from VDD, VBN 0.75 to 0.82 V,
VCM 1.05 V) in about 20 CPU seconds. At ff_cold the settle figure is now
0.12 LSB. The stress bench kept its held nodes and the default sequence at first,
because the transient start left the comparator's tail node at tens of
volts while its tail was off, and from zero (``noopiter``) did not finish
at ff_hot within 30 minutes. It now skips gmin and source stepping too
(section 16.3). The loop and noise benches keep the default
sequence, because the transient start cannot settle their 1 GH DC paths.
The circuit, settle, loop and noise benches print their supply current at
the operating point, and a row holds it at 5 mA, so a false point fails
its bench instead of passing into a figure. The stress bench had no such
row at first, because its .control block makes ngspice run its measures a
second time, where a derived measure fails. Its post script now reads the
current from the raw file (section 16.3).

The crossing ff_cold_rc_high was run again on commit 3bc7f44 with
``signoff sim crossings/crossings.toml buffer settle loop startup noise
--corner ff_cold_rc_high`` (``build/signoff/crossing_fc``). Its settling
figure is 0.176 LSB (0.43 LSB from the false point before), the buffer's
nonlinearity 0.060 LSB with 210 mV of sink headroom, the phase margins
81.7, 91.2 and 79.2 degrees, the common-mode error 0.71 mV and the output
noise 0.181 LSB. The other crossings were not run again.

15.6  Smaller repairs
---------------------

The buffer's comment and section 2 now give its sinks an eighth of the
reference current density. The start-up bench's clock follows its phase
source's 0.5 ns edges instead of switching in zero time, and gave 0.85 mV
at tt against 0.80 mV before.

15.7  Results, precision and run time
-------------------------------------

The figures of every row are in the README's results table and the
datasheet, from the CI run of commit c4c120c. Against the run before the
repairs, the worst DNL after calibration rose from 0.200 to 0.265 LSB
(ss_hot) and the function figure from 0.168 to 0.277 LSB (ss_cold), and
the power at tt from 1.23 to 1.66 mW with the larger OTA. The settling
figure fell from 0.219 to 0.111 LSB, and every phase margin stays above
79 degrees.

The tt circuit run of the full sign-off run of commit d18a056, whose
circuits and levels are those of c4c120c, was repeated with its trims held
at both step limits (``tools/converge.py --hold-trims``,
``build/converge_tt_held``). The largest change of a level between the
2 ns and 0.5 ns step limits is 0.068 LSB (code 127 before calibration),
and 0.059 LSB after calibration (code 1023), against the plan's aim of
0.05 LSB. Rerun without held trims, the quarter-step run took trim 7
instead of 8 on bit 8 of the P half, and the levels before calibration
moved by at most 0.058 LSB (``build/converge_tt``). A rerun at a quarter
of the step limit costs 1417 to 1675 CPU seconds, against 779 to 1484 for
the normal runs on the loaded machine.

The whole of CI was run once as CI runs it, on commit c4c120c in a fresh
clone with a copy of the shared folder and an empty HOME, on 8 cores. It
took 75.6 minutes of wall time and 342.2 minutes of user and 1.8 minutes
of system CPU time, against the aims of 30 minutes and 150 CPU minutes.
The tt quarter-step reruns and the datasheet curves ran beside it for most
of that time, so its circuit runs took 843 to 1036 CPU seconds each. It
ended in SIGNOFF FAIL for two reasons, both mended in later commits. The
stress bench's start-current measure failed in the second measure pass
that its .control block causes (the measure and its row were removed, and
the bench then ran at all five corners with ``signoff sim``, giving the
figures in the README), and the planted fault cmfb_inputs_swapped no
longer applied to the resized OTA (its patch was rebased, and applied to a
copy it gave 445 mV at tt against the 10 mV limit). Every other row was
met or is pending, and the other two faults were caught. CI was not run
again on the final commit.

16  Comparator and switch repairs after the review of the circuit repairs
==========================================================================

The review of the circuit repairs (design review, R32 to R35 and R38 to
R43) found two pending reasons that were not wholly true and two rows
that could not fail. The repairs below were each run with
``signoff sim`` on one bench and one corner at a time while they were
made, on the schematic of every block with the extracted array. The
figures of the rows come from the CI run named in section 16.10.

16.1  Comparator enable
-----------------------

The logic now enables the comparator only in its search
(``cmp_en = state == SEARCH``). Outside the search the latch rests in
reset, the preamplifier tails are off and OUT is low. The enable rises
once, at the falling CLK edge that starts the search, 19.5 cycles after
reset release, and falls with CAL_DONE or with RST_N. The strobe at the
enabling edge itself is discarded (age 0 of the first step), so the
comparator has one period, its offset storage included, to wake. In the
stress bench the first strobe after the enable, on a 2.7 mV residual,
decided correctly at all five corners.

The model's comparator output is low while it is disabled, and it draws
its noise only then, which shifts the noisy case's seeded sequence. The
logic bench checks that the enable is low in reset, in the middle of
reset_mid and after CAL_DONE, and that it rises exactly once a calibration,
19.5 cycles after release. With the old enable in a scratch copy of the
logic, the bench gave 7 failures, one a case.

When the comparator wakes, VCM steps down by 95 mV at tt (140 mV at
ss_cold) in the first PH1, because the offset-storage capacitors charge
from it, and recovers by about 30 mV a period. The same step came at
reset release before. It now falls on the first decisions of the bit 7
search, whose codes the circuit bench still finds.

16.2  Trim enable latch
-----------------------

The logic moves the trim codes on falling CLK, about 2 ns before PH2
ends, so each trial code reached the trim's flip-path gate while the latch
evaluated. Each trim switch now holds its enable in a latch that is
transparent while PH1 is high, so a new code reaches its drivers and flip
path with the sample phase, as the selects do through their PH1 gates.
The latch is a pass gate and a weak keeper inverter of 2 um channels, four
devices a trim and 96 in all, against 432 for the kit's latch cell. The
attempts are listed in the following table (stress bench at tt and
1.9 V).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - L1, pass gate and a clocked keeper of two stacked devices a side
     - 2.18 V on the keeper's clocked device, whose inner node floats and
       is kicked to -0.28 V. Dropped
   * - L2, pass gate of 0.42 um devices and a static keeper at L = 1 um
     - 1.962 V on the latch node, which the o21ai driver's output kicks
       62 mV above VDD at the PH1 rise while the pass gate turns on.
       A keeper at L = 0.5 um gave 1.959 V, and the nand driver fed
       before the latch 1.970 V
   * - L3, L2 with the pass gate's p device at 0.84 um
     - 1.948 to 1.956 V over the corners on the keeper devices, the
       largest switch figure at every corner. In the CI run of a5b968c the
       keeper held a 0 against the pass gate at ss_cold, where every high
       trim line sat at 1.33 V in PH1 (39 uA through the line's buffer),
       which the circuit bench's post script refused, and the transient
       start of mismatch seed 4 at tt failed
   * - L4, L3 with the keeper at L = 4 um
     - A lone trim switch at ss_cold writes either level within 0.35 ns
       of the PH1 rise, and every circuit run of that CI run, seed 4
       included, reaches its operating point by the transient start. The
       keeper's channel couples the kicks of its drain into enable_b, and
       gate_stress read 2.022 V at ss_cold. Dropped
   * - L5, keeper at L = 2 um
     - Writes within 0.45 ns at ss_cold, gate_stress 1.975 V at tt and
       1.983 V at ss_cold on the keeper's gate. Dropped
   * - L6, L5 with the inverter driving enable_b at twice the strength
       (kept)
     - gate_stress 1.948 V at tt and 1.958 V at ss_cold, writes within
       0.4 ns at ss_cold, the transient start of seed 4 and of the five
       corners of the circuit bench succeeds

16.3  Stress at the top of the supply and the bootstrap
-------------------------------------------------------

The stress bench now holds VDD, the bias supply, the clock and every
logic source at 1.9 V at every process corner and temperature, because
the locked corners pair the top of the supply only with fast process. Its
ten periods are full-scale codes with the trims in two patterns and the
comparator disabled, then four periods of the bit 9 calibration pattern,
set and exchanged, with the comparator enabled and the trims at the
extreme that gives the largest residual that the search meets (5.75 units,
2.70 to 2.77 mV at the OTA outputs), then one full-scale period with the
comparator disabled again. The post script reads each device's body as
well, and counts gate to body only where the channel is not inverted,
since the oxide then faces the channel. It prints the supply current at
time zero of the raw file (no measure, so the second measure pass of the
control block cannot void it), and start_current_stress holds it at 5 mA.

With the new switches the default operating-point sequence gave a false
point at ss_cold (516 mA, VBN at 0.97 V), so the deck takes
``itl1=500 gminsteps=0 srcsteps=0``. Newton converged at tt, ss_cold,
ss_hot and ff_hot, and ngspice's transient start ran at ff_cold. The
skipped first period absorbs the floating inner nodes that the transient
start leaves. A run costs about 3.5 CPU minutes.

At 1.9 V the bootstrap's XM7 saw 2.00 V at tt and 2.05 V at ss_cold gate
to drain. At the start of the lift XM5 charges the gate line from the
capacitor's top plate while the bottom plate floats, most of that charge
comes through XM1, and its drop let both plates fall by up to 0.46 V. The
attempts are listed in the following table (periods 0 to 2 of the stress
deck in scratch copies, 1.9 V).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - X0, as landed
     - XM7 2.001 V at tt and 2.047 V at ss_cold, bottom plate at -0.43
       and -0.46 V
   * - X1, XM1 at 12 um
     - XM7 1.913 V at tt, 1.955 V at ss_cold, bottom plate at -0.25 and
       -0.29 V
   * - X2, XM7 at 0.6 um with XM1 at 4 um
     - 2.178 V at tt. Dropped
   * - X3, XM1 at 16 um (kept)
     - XM7 1.906 to 1.932 V, bottom plate at -0.18 to -0.24 V, gate line
       in PH2 unchanged

In the full stress runs every bootstrap device stays at or below 1.927 V,
and the flip, sample and top-plate devices below 1.78 V. On the settle
bench at ss_cold the OTA settling, which the flip switches set, is
unchanged (0.016 against 0.018 LSB), and buffer_settling rose from 0.115
to 0.174 LSB, all of it in the step to code 1023. The wider XM1 alone
gives 0.189 LSB. The cause was not found. A likely one is that XM1 turns
on more strongly as the gate line falls at the end of PH2, while XM9
still joins the bottom plate to the OTA output.

With the comparator disabled through the full-scale conversions, its
largest stress there is 1.91 V. Each decision still read 2.17 to 2.37 V on
a 2.7 mV residual, on the latch's input devices XL1. When the latch clock
switches the tail on, their channels take electrons from xp and xm, which
only the minimum reset devices held, so both nodes rose about 0.45 V above
VDD at every decision whatever the input. The attempts after C0 to C3 of
section 15.2 are listed in the following table (stress bench at 1.9 V,
and the offset bench over eight seeds).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - C4, XL5 released about 0.15 ns after the tail by a kit delay cell,
       XL4 and XL5 at 4 um, and the enable latched in PH1 with a gated
       latch clock
     - 2.01 V at tt, 1.92 V at the enabling edge. The first decision after
       the enable starts from an idle latch, whose tail node has floated to
       0.75 V, and did not resolve a 20 uV input within the strobe. Offset
       up to 55 uV at tt. Dropped
   * - C5, the enable latch of C4 alone
     - 2.42 V at tt, the same offsets as C4. Dropped
   * - C6, the delayed reset of C4 with the enable as before (kept)
     - 2.02 V at tt, 1.98 V at ff_hot, 2.04 V at ss_cold, decisions 1.97
       to 2.00 V, offset 5 to 25 uV at tt and ss_hot. Decisions are 0.2 to
       0.3 ns slower (2.62 against 2.34 ns on 20 uV at tt)

In C6 the largest figure is the stage-2 overload clear XKO2P, gate to
drain, at the end of the discarded strobe at the enabling edge. The fast
reset of xp and xm lifts the latch inputs, and through the storage
capacitors the stage-2 outputs, which still sit near VDD because the
preamplifier has just switched on, rise to about 2.03 V while the clear's
gate is low. comparator_stress stays on the pending list. A gentler reset
of xp and xm, or a first strobe that meets a settled preamplifier (the
calibration pattern shown for one waiting cycle before the enable, which
costs a cycle and moves a measured conversion of the circuit bench), would
remove the cause.

The offset bench judged a decision only by OUT, which the hold latch keeps
when the StrongARM does not resolve. It now also requires that the latch
outputs split by at least half the supply, in the sense of OUT, between the
judged strobe's rise and 0.5 ns after its fall.

16.4  Comparator band limit and decision noise
----------------------------------------------

The band-limit capacitors are now wired across the stage outputs in both
phases, so the stage outputs are band-limited while the offset is stored,
and the overload clear empties them with the outputs. The band switches
and their control gates are gone. At a fixed gain the noise power falls
only with the band-limit capacitance, and more capacitance slows the
settling of the stored offset in PH1. The first stage therefore runs at
three times the current on a third of the load (180 uA on 8.7 kOhm, gain
13), with 340 fF across its outputs, 300 fF storage capacitors, input
switches of twice the width and an overload clear of three times the
width. The comparator draws 200 uA while it is enabled, which is during
calibration only.

The decision noise is estimated from .noise in two parts. The first is the
noise frozen at the PH1 fall on each storage capacitor, from .noise in the
sample phase over its whole band. The second is the flip-phase noise at the
latch inputs, with its spectrum weighted by the offset storage,
4 sin^2(pi f T) below 1/(6T) and 1 above, where T is 49 ns from the PH1
fall to the strobe (48.1 to 49.0 ns in the clock generator's transient
over the corners, the longest taken). Both are referred to the OTA output
by the in-band gain. The comparator's own part comes from lone comparators
fed from noiseless sources and holds comparator_noise. The total adds the
OTA's and the array's part and is the model's decision noise. The storage
nodes' DC resistors are noiseless, and the bench fails unless no noise
generator belongs to them and the first stage's poly load makes noise. The
latch's regeneration noise is not in .noise, and is divided by the
preamplifier's gain of 74 to 143.

The attempts are listed in the following table (own part, and the
residual offset of section 16.5).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - As landed, band limit in PH2 only, new estimate
     - 70.7 uV at tt, of which 57.0 uV frozen by stage 1; total 85.8 uV.
       The old estimate, 74.7 uV in all, was low, not high
   * - Exploration copy, band limit in both phases, old sizes
     - 63.9 uV, offset 5 to 15 uV in seeds 1 to 4. With 650 fF or 340 fF
       on the old load, 39.0 or 47.0 uV but -605 to 185 uV of offset,
       because the stored offset does not settle in PH1
   * - 1, 340 fF, stage 1 at 120 uA on 13 kOhm, 300 fF storage, 32 fF on
       stage 2, input switches doubled
     - 38.0 to 52.4 uV over the corners (40.4 at tt); offset up to 55 uV
       at ss_hot, 3 of 8 seeds over 50
   * - 2, as 1 with stage 1 at 180 uA on 8.7 kOhm (kept, with the wider
       clear)
     - 52.5 uV at ff_hot, 40.7 uV at tt; offset 5 to 25 uV at ss_hot
   * - 3, stage 1 at 240 uA on 6.5 kOhm, 510 fF
     - 47.8 uV at ff_hot; offset 5 to 65 uV at ss_hot, 3 of 8 seeds over
       50

Attempt 3 meets comparator_noise and misses the residual offset at
ss_hot by more than attempt 2 misses the noise at ff_hot, so attempt 2 is
kept and comparator_noise stays on the pending list. ff_hot is the worst
corner, because its first-stage gain is the lowest (11.4 against 13.4 at
tt).

The lone comparators sit in a deck of their own
(``benches/comparator_noise.sp``, the ``comparator_noise`` bench) with the
bias block and two clock generators, one held in each phase, and their
inputs at the bias block's VCM, where the CMFB holds the OTA outputs. The
noise bench keeps the core and prints the core's weighted flip-phase part
at the latch inputs, and the model bench runs both decks and prints the
total and the OTA's and array's part. With all of it in one deck, every
analysis solved the whole core and the noise bench cost 95 CPU seconds at
tt. Split, the two benches cost 19 to 36 and 4 to 17 CPU seconds a corner.
The figures agree with the single deck within 1 %. At ss_cold the OTA
outputs sit 5.7 mV below VCM, which moves the comparator's own part from
40.5 to 40.1 uV, and the total is unchanged.

16.5  Residual offset
---------------------

The residual offset has a deck of its own (``benches/offset.sp``): the
comparator alone, its inputs at 1.05 V through 210 Ohm and 7.5 pF each
(the OTA's flip-phase output impedance as the noise deck reads it). Each
trial starts in PH2 on unstored stages, stores the offset in the PH1 that
follows and decides at the next strobe. Eight halvings from -1.28 to
+1.28 mV end in a 10 uV interval, and a run prints its figure only when
both decisions were seen and every decision was a clean logic level. The
phases are replayed from the clock generator's own edge times at the
run's process and supply, which costs 5 to 8 CPU seconds a search against
28 to 39 s with the clock generator in the deck. For some seeds the two
give offsets that differ by 10 to 40 uV (seed 4 at tt, +15 uV with the
clock generator and -25 uV replayed), so the residual depends on details
of the phase edges at that level. Edge times of 0.08 to 0.3 ns gave the
same offset, and the cause was not found. A quarter of the step limit
gave the same offset. The rows take eight seeds at tt and eight at
ss_hot, where high resistors and capacitors slow the settling of the
stored offset and heat lowers the preamplifier's gain (106 against 143 at
ss_cold). Three seeds at every corner on a first cut gave up to 55 uV at
ss_hot against 25 uV at tt.

The circuit bench prints the offset that the calibration sees. Its post
script rebuilds each search's final code from the last step's trial trims
and its three votes, checks that the two codes give the trims that the
logic applied, and prints their difference for each MSB in microvolts at
the OTA outputs, with the trim step taken from the bench's own levels.
The rebuild was compared with the logic in Icarus for 40 seeds of random
decisions (120 bit calibrations) in a scratch folder. At tt both searches
of every bit found code 7, so the calibration sees no offset at its
resolution of 61 uV.

16.6  Flip loop in the conversion state
---------------------------------------

The loop bench now measures the flip loop in four states of the OTA's
load: comparator enabled (calibration) or disabled (conversion), each with
CLKd2 closed (buffer on the OTA) or open (the first 16 ns of PH2). The
sample phase is measured with the comparator disabled, since its input
switches are open in PH1 (90.5509 and 90.5508 degrees both ways at tt).
Each row takes the worst state. The conversion states are the worst at
every corner, 2.2 to 3.9 degrees below the calibration state that the row
read before. The disabled comparator with CLKd2 closed is worst at tt and
at both fast corners, and with CLKd2 open at both slow corners. The
planted fault cmfb_inputs_swapped applied to a copy gave no crossover in
any state at tt. Every state solves its own operating point, so the bench
costs about 151 CPU seconds a corner against 49 s before.

16.7  Power convention
----------------------

Each reference is now counted as a buffer fed from VDD, as an integrator
would build it. It draws VDD times the current that it delivers into its
pin, and current that it absorbs earns no credit. The circuit bench
averages the delivered and absorbed parts of each reference's current
separately over the window after calibration and prints them with the
supply, VREFP and VREFN parts. At tt in a trial run the power is
1.732 mW (1.640 mW supply, 0.091 mW VREFP for 50.7 uA, nothing for VREFN,
which absorbs 47.2 uA), against 1.669 mW by the old convention.

16.8  References at start-up
----------------------------

The start-up bench ramps VREFP and VREFN from zero with VDD over the same
1 us, as reference buffers on the same supply would, and prints the peak
current into each reference pin during the ramp, sensed after its 100 nF.
With the references applied before the supply, VREFP drove a 94 mA peak
into the DAC at tt through the junctions of its switches into the
unpowered wells. Ramped, the peaks are 0.2 to 2.2 mA, below those of
steady conversion at every corner. cmfb_startup moved from 0.85 to
1.05 mV at tt, of which 0.085 mV comes from the sense sources alone.

16.9  OTA gain without the common-mode servo
--------------------------------------------

The ota_gain bench no longer trims the CMFB reference in each seed. The
differential servo stays, because the flip-around feedback sets the
differential output and the top plates store the input offset in the
circuit too. The output common mode keeps each seed's shift (-20.3 to
+0.6 mV at ss_hot), which lies mostly below VCM and gives the PMOS
cascodes more room (60.1 to 88.6 mV above saturation against 57.1 to
74.6 mV before). The bench prints the shift and the smallest margin of the
NMOS output branch (at least 163 mV). The eight seeds at ss_hot read 54.05
to 54.89 dB against 53.93 to 54.28 dB with the servo.

16.10  CI run
-------------

The whole of CI was run as CI runs it on commit d8e6e1e, in a fresh clone
with a copy of the shared folder and an empty HOME, on 8 cores with
nothing else heavy running. It ended with exit 0 in 46.6 minutes of wall
time and 289.1 CPU minutes (286.6 user and 2.5 system), against 43.6 and
256.5 for 706eb7c and the aims of 30 and 150. The circuit runs took 721
to 965 CPU seconds (tt 965) against 620 to 748 in the run of c82875c,
10,285 CPU seconds in all, so most of the rise is in them. The run of
a5b968c, the commit before, took 44.6 minutes and 255.5 CPU minutes, with
the same circuit but for the keepers' channel length and the enable
inverter's strength. The loop bench now
solves 25 operating points a corner, and the stress bench runs ten periods
at about 3.5 CPU minutes. thadrz ended SIGNOFF OPEN on comparator_noise and
comparator_stress only, with 3 of 3 planted faults caught, and the array's
configuration OPEN on trim_step only. CI was run once more on commit 743857c,
which changes only the records and the circuit post script's reading of
the trim lines, in the same way. It ended with exit 0 in 45.8 minutes of
wall time and 289.3 CPU minutes (286.8 user and 2.5 system), against the
aims of 30 minutes on 8 cores and 150 CPU minutes, with the same verdicts,
3 of 3 faults caught and every value equal to the run of d8e6e1e. On a
2-core machine its CPU time alone would take about 145 minutes, over CI's
120.

The run of a5b968c ended in SIGNOFF FAIL for three reasons, each mended in
d8e6e1e. The stress bench's fixed supply was refused by signoff until it
was written as ``{1.9 + 0}``. At ss_cold the trim enable keepers held a 0
against the pass gate (section 16.2), and the circuit bench's post script
refused the trim lines at 1.33 V. The transient start of mismatch seed 4
at tt failed on the same latches.

The operating points of the loop bench in the flip phase hold the trim
enable latches near mid-supply at ff_hot (0.88 V, 2.99 mA from VDD with the
comparator enabled and CLKd2 closed, 2.75 mA disabled with CLKd2 open) and
at ss_hot (1.30 mA), because with PH1 low each latch is a bistable loop
with no input, and the solver may stop on its middle point. The trim
flip-path gates are then half on, so those states' margins are read with
the trims partly connected. A .nodeset of every latch node at ff_hot gave
1.13 mA and left the two-unit trims low, so it does not set them reliably.
The noise bench at ss_hot (1.34 mA) is likely the same. The start-current
rows, set at 5 mA for false points of 0.5 to 1 A, do not catch this. It
stays on the pending list until the DC benches set the latches.

The offset that the calibration sees, printed by the circuit bench, is
zero at every bit at tt and up to 183 uV in the mismatch seeds (bit 8 of
seed 3). It holds half the difference between the two halves' weights of
the bit and of the bits below it as well as the comparator's offset, at a
resolution of 61 uV.
