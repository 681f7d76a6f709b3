=====================================
thadrz datasheet
=====================================

1  Design
=========

thadrz is a 10-bit, 10 MS/s return-to-zero switched-capacitor DAC for the
transmit baseband of a body-area-network radio, on SKY130 at 1.8 V. Each
half of a differential binary-weighted array of cap_mim_m3_1 units samples
VREFP or VREFN on its bottom plates while a fully differential
folded-cascode OTA sits in unity feedback on the top plates, so the OTA
offset is stored there. In the flip phase every bottom plate of a half is
connected to that half's OTA output, which then holds the code-weighted mean
of the references. An extra hold phase, CLKd2, connects the settled OTA
output to an nfet_01v8_lvt source-follower buffer for the last part of the
flip phase. For the rest of the period the buffer input sits at VCM, so the
output returns to common mode and no track-and-hold is needed.

At power-up a SystemVerilog state machine trims the three MSB capacitors of
both halves against the lower array plus the termination unit, using an
auto-zeroed comparator on the OTA outputs. The comparator is enabled only
while the calibration searches, and is powered down with its latch in reset
at every other time.

The blocks are listed in the following table. Each is one SPICE subcircuit
under ``circuit/``, and the logic is ``rtl/thadrz_ctrl.sv``.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Content
   * - capdac
     - Two halves of 2 um by 2 um MIM units, 510, 254 and 126 units for bits
       9 to 7 and 64 to 1 for bits 6 to 0, one termination unit, a 4-bit
       trim of 1/4, 1/2, 1 and 2 units on each MSB. Drawn common-centroid
       with a dummy ring and shielded top plates (``layout/capdac.py``)
   * - switches
     - Bottom-plate switches of every group and trim, top-plate reset and
       PH1S short, bootstrapped NMOS flip switches, kit-cell drivers
   * - ota
     - Folded cascode with NMOS input pair, resistive common-mode sense and
       a differential-pair CMFB amplifier, output common mode near 1.05 V
   * - buffer
     - Followers in their own deep-n-well p-well with source tied to body,
       NMOS sinks, CLKd2 and return-to-zero transmission gates, 2 pF loads
   * - comparator
     - Two resistively loaded preamplifiers with output offset storage, a
       StrongARM latch and a hold latch, enabled only in the calibration's
       search
   * - clockgen
     - Kit standard cells for PH1, PH1S, PH1E, PH2, CLKd2 and STROBE
   * - bias
     - Mirrors from IBIAS, cascode bias, VCM divider between the references
   * - ctrl
     - Data register and calibration state machine, clocked on falling CLK

2  Ports
========

The top-level subcircuit ``thadrz`` in ``circuit/thadrz.spice`` has the
ports in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
     - Analog and digital supply
   * - VREFP, VREFN
     - input
     - 1.30 V, 0.80 V
     - Reference pair, decoupled with 100 nF at the pins
   * - IBIAS
     - input
     - 10 uA into the pin
     - Bias current into an NMOS diode
   * - CLK
     - input
     - 10 MHz, 50 %
     - Clock. Low is the sample phase
   * - RST_N
     - input
     - CMOS
     - Low holds the trims at mid-code while conversion goes on. Rising
       starts calibration
   * - D9 to D0
     - input
     - CMOS, offset binary
     - Code, changed on rising CLK and captured on falling CLK
   * - OUTP, OUTN
     - output
     - about 0.29 to 0.78 V
     - Return-to-zero outputs into 2 pF each, valid at the falling CLKd2 edge
   * - CAL_DONE
     - output
     - CMOS
     - High once calibration has finished

3  Operation and timing
=======================

One 100 ns period starts at the falling CLK edge. The logic changes the
code and the trims at that edge, so they have settled long before the
bottom plates are released at the end of PH1. The phases are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Event
     - Time
     - Note
   * - PH1, sample
     - 0 to 48 ns, CLK low
     - Bottom plates on VREFP or VREFN, OTA in unity feedback
   * - PH1S
     - first 8 ns of PH1
     - Top plates of the two halves shorted
   * - PH1E falls
     - at least 0.5 ns before PH1
     - Top plates float first
   * - PH2, flip
     - 50 to 98 ns, CLK high
     - Bottom plates on the OTA outputs
   * - CLKd2 rises
     - 16 ns after PH2 at tt, 12 to 25 ns over corners
     - Buffer connected to the settled OTA
   * - CLKd2 falls, STROBE
     - at least 1 ns before PH2 falls
     - Output valid, comparator decides

The differential output of code D is about
(D - 511.5) x 0.955 mV at tt, because the buffer's gain is near 0.98. The
output of a conversion is valid at the falling CLKd2 edge of the period
that follows the falling CLK edge which captured D.

4  Calibration
==============

After RST_N rises the logic waits 20 cycles, so the OTA common mode has
settled, and then trims bit 7, bit 8 and bit 9 in that order. For bit k the
P half puts bit k on VREFP and the lower bits and the termination on VREFN,
and the N half does the opposite. Of each higher bit, one switch group is on
VREFP and the other on VREFN, so the OTA input common mode does not move.
After the flip the differential OTA output is the DNL of transition k times
0.488 mV per LSB.

Each trim code is found by successive approximation, the last two decisions
by a majority of three. Each bit is searched twice, the second time with the
patterns of the two halves exchanged, so the comparator and OTA offsets
change sign against the signal. The mean of the two codes is applied, and on
a half code the P half takes the higher code, which gives a resolution of
1/8 LSB. Code 1000 is the nominal weight and the range is -2 to +1.75 units
in steps of 1/4 unit. CAL_DONE rises 91.5 cycles after the RST_N edge. The
trim codes are held until the next reset. The comparator is enabled from
the falling CLK edge that starts the search, 19.5 cycles after the RST_N
edge, until CAL_DONE, and the decision at the enabling edge is not used.
Each trim enable is latched while PH1 is high, so a new trial code reaches
the array with the sample phase, as the selects do. With both supplies ramped from zero up to the RST_N edge,
calibration at tt picked the same codes in the same 91.5 cycles as with a
steady supply.

5  Electrical characteristics
=============================

The characteristics are listed in the following table at the typical corner
(tt, 1.8 V, 27 C) and at the worst of the five sign-off corners, which cover
1.7 to 1.9 V, -20 to 85 C and the kit's slow and fast devices with high and
low resistors and capacitors. Each figure comes from the CI sign-off run
(``signoff run signoff/thadrz.toml``) of commit d8e6e1e. "Extracted"
means every analog block as a transistor-level schematic with the
capacitor array as its extracted layout, "model" the real-number model with
parameters simulated from those blocks at the same corner, and "routed" the
logic after the stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 20 12 10

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - Unit
     - Source
   * - Output levels after calibration against the endpoint line
     - at most 1
     - 0.100
     - 0.211 (ss_cold)
     - LSB
     - extracted
   * - Differential full scale
     - 0.9 to 1.1
     - 0.979
     - 0.978 (ss_hot)
     - V
     - extracted
   * - DNL at the three MSB transitions after calibration
     - at most 0.5
     - 0.067
     - 0.271 (ss_hot)
     - LSB
     - extracted
   * - The same, eight mismatch seeds at tt
     - at most 0.5
     - 0.041 to 0.179
     - 0.179 (seed 3)
     - LSB
     - extracted
   * - The same, array stressed about 1 LSB off at each transition
     - at most 0.5
     - 0.035
     - 0.035 (tt)
     - LSB
     - extracted
   * - DNL at the three MSB transitions before calibration
     - printed
     - 0.125
     - 0.157 (ff_cold)
     - LSB
     - extracted
   * - Calibration time from reset release
     - at most 100
     - 91.5
     - 91.5 (ss_cold)
     - cycles
     - extracted
   * - Buffer error at the falling CLKd2 edge, full-scale step
     - at most 0.5, slow corners
     - not run
     - 0.173 (ss_hot)
     - LSB
     - extracted
   * - OTA error when CLKd2 connects the buffer, full-scale step
     - at most 0.5
     - 0.014
     - 0.040 (ff_cold)
     - LSB
     - extracted
   * - Buffer integral nonlinearity
     - at most 0.3
     - 0.070
     - 0.100 (ss_cold)
     - LSB
     - extracted
   * - Buffer sink headroom at the lowest output
     - at least 100, ss_cold
     - not run
     - 158 (ss_cold)
     - mV
     - extracted
   * - OTA gain, outputs 0.5 V apart about their own common mode
     - at least 50
     - 56.3
     - 54.4 (ss_hot)
     - dB
     - extracted
   * - The same, eight mismatch seeds at ss_hot
     - at least 50
     - not run
     - 54.1 (seed 6)
     - dB
     - extracted
   * - OTA phase margin, flip phase, worst of comparator on or off and CLKd2 open or closed
     - at least 60
     - 80.6
     - 79.7 (ff_cold)
     - deg
     - extracted
   * - OTA phase margin, sample phase
     - at least 60
     - 90.5
     - 89.1 (ff_hot)
     - deg
     - extracted
   * - Common-mode loop phase margin
     - at least 60
     - 80.7
     - 79.0 (ff_cold)
     - deg
     - extracted
   * - Output common-mode error 2 us after the supply and references ramp
     - at most 10
     - 1.06
     - 3.87 (ss_cold)
     - mV
     - extracted
   * - Power at 10 MS/s after calibration, each reference counted as a buffer fed from VDD
     - at most 2, tt
     - 1.73
     - 1.73 (tt)
     - mW
     - extracted
   * - Integrated output noise, estimate from .noise plus kT/C
     - below 0.3 (stretch)
     - 0.230
     - 0.269 (ss_hot)
     - LSB rms
     - extracted
   * - Comparator's own decision noise at the OTA output, estimate from .noise
     - at most 50 (pending)
     - 40.6
     - 52.3 (ff_hot)
     - uV rms
     - extracted
   * - Comparator residual offset, eight mismatch seeds at tt and at ss_hot, search to 10 uV
     - at most 50
     - 5 to 25
     - 25 (seed 6 at tt, seed 1 at ss_hot)
     - uV
     - extracted
   * - Largest terminal voltage of a switch device, supply at 1.9 V
     - at most 1.98
     - 1.95
     - 1.96 (ss_cold)
     - V
     - extracted
   * - Largest terminal voltage of a comparator device, supply at 1.9 V
     - at most 1.98 (pending)
     - 2.02
     - 2.04 (ss_cold)
     - V
     - extracted
   * - SFDR, full-scale tone at 1.199 MHz
     - at least 62
     - 77.5
     - 75.5 (ss_hot)
     - dB
     - model
   * - SNDR, the same tone
     - at least 58 (stretch)
     - 59.8
     - 59.1 (ss_hot)
     - dB
     - model
   * - Midcode step after calibration, model and transistors
     - agree within 0.25 at tt
     - -0.002 and -0.008
     - difference 0.006 (tt)
     - LSB
     - model, extracted
   * - Logic bench failures and unknown outputs after reset
     - 0
     - 0 and 0
     - 0 and 0
     - count
     - model
   * - Logic route violations
     - 0
     - 0
     - 0
     - count
     - routed
   * - Logic setup and hold slack, 5 % derate
     - at least 0
     - 5.17 and 0.25
     - 5.17 (slow), 0.25 (fast)
     - ns
     - routed

The power row is held at tt only. Each reference is counted as a buffer
fed from VDD, which draws VDD times the current that it delivers and is
credited nothing for the current that it absorbs (VREFP delivers 51 uA and
VREFN absorbs 47 uA at tt). Noise figures are estimates, because ngspice
has no periodic noise analysis and its devices are silent in a transient.
The comparator's decision noise is the noise frozen on its storage
capacitors at the end of PH1 plus the flip-phase noise weighted by the
offset storage, 4 sin^2(pi f T) with T = 49 ns. The row holds the
comparator's own part. With the OTA and the array it is 57.3 to 78.5 uV
(62.9 uV at tt), which the model takes. The stress rows hold the supply at
1.9 V at every process corner and temperature, and count gate to body only
where the channel is not inverted.

Two figures miss their limits after three recorded attempts each and stay
on the pending list. The comparator's own decision noise is 52.3 uV at
ff_hot against 50 uV, where its first-stage gain is lowest, and more
band-limit capacitance would leave more residual offset at ss_hot. The
comparator's stage-2 overload clear sees up to 2.04 V (ss_cold) at the
end of the discarded strobe at the enabling edge, when the latch reset
lifts the still unsettled stage-2 outputs above VDD. The comparator is
enabled only in the calibration's search, and in the full-scale
conversions its devices stay below 1.92 V.

The trim step of the drawn array misses its limit of a quarter unit. Its
largest step is 0.283 units (0.279 at tt) from the extracted layout, after
three recorded attempts, and it stays on the pending list. It widens the
calibration resolution of the worst step from 1/8 to about 0.14 LSB, which
the DNL figures above include.

6  Typical curves
=================

The curves below are drawn by ``tools/datasheet_plots.py`` (``make
datasheet``) from the sign-off run of commit c4c120c, whose model and
settle benches are those of c82875c. The INL and DNL after calibration
and the output spectrum come from the model at tt with mismatch and noise
seed 1. The settling curve comes from the settle bench's own deck at ss_hot,
rerun with its waveforms written out, on transistors with the extracted
array.

.. figure:: inl_dnl.png

   DNL and INL after calibration over the 1024 codes, model, tt.

.. figure:: spectrum.png

   Output spectrum of a full-scale 1.199 MHz tone, 4096 points, model, tt.

.. figure:: settling.png

   Differential output for full-scale steps of either sign, transistors
   with the extracted array, ss_hot. CLKd2 is drawn scaled.

.. figure:: capdac_layout.png

   The capacitor array, MIM and routing layers below met5.

7  Real-number model
====================

The model (``model/thadrz_model.sv``) runs the real logic around the
charge equations of the two top plates. At each corner its parameters are
simulated from the blocks by the model bench: the capacitance of every
bottom plate to each top plate from the extracted array, the OTA's gain over
its output range, its offset and output common mode, the buffer's DC
transfer curve, the comparator's residual offset and sense, and the output
and decision noise from ``.noise`` plus kT/C. Unit mismatch is drawn from
fixed seeds with the kit's MIM mismatch. Noise in the model is an estimate
from ``.noise``, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The model leaves out charge injection,
the sample-phase residue and incomplete settling.

8  Calibration logic implementation
===================================

The logic (``rtl/thadrz_ctrl.sv``) is simulated in ngspice through d_cosim
with Verilator behind kit buffer cells, and runs in Icarus around the model.
Through the stock OpenROAD flow on sky130hd it gives the figures in the
following table, timed at ss 1.60 V -40 C and ff 1.95 V -40 C with a 5 %
derate.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - Route violations after detailed routing
     - 0
     - count
   * - Worst setup slack, slow corner
     - 4.98
     - ns
   * - Worst hold slack, fast corner
     - 0.25
     - ns
   * - Cells, with port buffers
     - 387
     -
   * - Area
     - 4078
     - um2
   * - Power at tt, vectorless estimate
     - 0.057
     - mW
