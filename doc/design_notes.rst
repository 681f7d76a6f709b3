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
   With the trapezoidal rule the buffer outputs moved by about 2 mV at clock
   breakpoints before any switch changed. Gear integration removes it.

Step size
   In the settle bench, 0.5 ns steps left 0.7 mV between two conversions of
   the same code, while 0.1 ns steps left 0.02 mV. The settle bench uses
   0.1 ns steps.

1.3  Benches
------------

Sampling during the return to zero
   Levels read at the 50 % point of the falling CLKd2 edge caught the
   return-to-zero switches turning on. The benches now read the outputs at
   the 90 % point, where the edge starts.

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

Buffer well diodes under mismatch (open)
   The kit's pw2dn and ps2dn parasitic diode models stopped the circuit run
   at ff_hot with a time step too small, and so did most mismatch seeds at
   tt. The p-to-n-well junction model (pw2nd_05v5) now stands in for both
   junctions and ff_hot runs through, but six of the eight seeds still stop
   in these diodes, the first ones 10 ps into the run. The cause lies in
   the diode's own parameters under mismatch and is not mended yet. The same
   change moved the settle figure at ss_hot from 0.06 to 0.52 LSB.

Output level bow (open)
   After calibration the levels of codes 255 and 256 sit 2.3 to 2.5 LSB off
   the endpoint line at tt, with the opposite sign at ss_cold and ff_hot,
   while codes 127, 128, 511 and 512 are within about 1.3 LSB. The source is
   not found yet. Candidates are the output-dependent current of the
   follower sinks and the scatter of the levels with the time steps, which
   section 3 describes.

CMFB static error (open)
   The output common mode sits 15.7 mV below VCM at ss_cold against 4.5 to
   6.2 mV at the other corners, because the fixed PMOS sources and the NMOS
   sinks track poorly over corners and the common-mode loop has only
   21.7 dB of gain to correct the difference.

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

2  Run time of the whole circuit
================================

The plan budgets 5 CPU minutes for one circuit run at tt and 30 minutes of
CI on 8 cores. The circuit bench simulates 130 clock periods (reset, about
92 cycles of calibration, 32 conversions) with about 1500 transistors and
2090 MIM units. The attempts so far are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - KLU solver, device bypass and a 1 ns step limit
     - A 400 ns run of the core went from 181 s to 50 s of CPU.
   * - RC delays in place of delay-cell chains in the clock generator
     - About 680 fewer transistors and far fewer edges per period.
   * - ``xtrtol=7`` for the XSPICE logic
     - A 400 ns run of the whole circuit went from 5470 to 1430 time
       points (235 s to 64 s of CPU).

The tt circuit run then took 1318 s of CPU (22 minutes) on its own, which
misses the 5-minute budget. In the CI run of commit 2478132, with eight runs
sharing the 8 cores, the corner runs took 1686 s (ff_hot) to 2120 s
(ff_cold) of CPU, and one seed ran into the bench's 40-minute limit, which
is now 60 minutes. That CI run took about 74 minutes of wall time (56 for
the specification rows, 18 for the planted faults) against the aim of 30
minutes.

3  Accuracy of the transient levels
===================================

The DNL rows need the output levels to about 0.1 mV. Runs of the settle
bench at tt with the same netlist and different simulator settings gave the
differences in the following table between a normal conversion and a
stretched one of the same code, both read where the falling CLKd2 edge
crosses 90 % of VDD.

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

The full-scale level itself moved by about 2 mV between the 0.5 ns and the
0.1 ns step limits. The settle bench therefore runs with a 0.1 ns limit,
which costs about four times the CPU. The circuit bench runs with a 1 ns
limit to stay within the time of a CI run, so its levels carry a scatter of
the order of 1 LSB, which bears directly on the function and DNL rows. This
is the first item for the next round of work, together with the corners.

Reading the levels inside the falling CLKd2 edge added to the scatter: the
falling CLK edge moves the high output by about 2 mV at ss_hot before CLKd2
has fallen, the same in every period, and a reading at a threshold crossing
of CLKd2 landed on that movement at a point set by the time steps. The
benches now read the outputs 0.5 ns before CLK falls. The movement itself
is a finding in its own right: its path from the clock to the output was
not found, it would reach any stage that samples at the falling CLKd2 edge,
and it stays open with the output level bow of section 1.4.
