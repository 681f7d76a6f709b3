# thadrz

thadrz is a 10-bit, 10 MS/s return-to-zero flip-around switched-capacitor DAC
for the transmit baseband of a body-area-network radio, on SKY130 at 1.8 V.
Each half of a differential binary-weighted MIM array samples the references
on its bottom plates while a folded-cascode OTA sits in unity feedback on the
top plates, then flips its bottom plates onto the OTA output. An extra hold
phase, CLKd2, connects the settled OTA output to a source-follower buffer for
the last part of the flip phase and returns the buffer to common mode for the
rest of the period, so no track-and-hold follows the DAC. At power-up a
SystemVerilog state machine trims the three MSB capacitors of both halves
against the lower array with an auto-zeroed comparator.

```
 D[9:0] RST_N CLK                                     VREFP VREFN
    |     |    |                                         |     |
 +--v-----v----v--+  selects, trims  +----------+     +--v-----v--+
 | ctrl (SV in    |----------------->| switches |<--->|  capdac   |
 |  d_cosim)      |                  +----^-----+     +-----+-----+
 +--^----------+--+                       | phases          | top plates
    | CMP      | CMP_EN           +-------+--+              v
 +--+----------v--+   STROBE      | clockgen |<- CLK  +------------+ CLKd2 +--------+
 |   comparator   |<--------------+----------+------->| ota + cmfb |------>| buffer |--> OUTP, OUTN
 +-------^--------+                                   +-----+------+       +--------+
         +---------------- OTA outputs ---------------------+        bias: IBIAS, VCM
```

## Results

The table lists every row of the specification with its figure at the
typical corner (tt, 1.8 V, 27 C) and at its worst corner. All figures
come from the CI sign-off run (`signoff run` on each configuration) of
commit d8e6e1e, on transistor-level schematics with the capacitor array
drawn and extracted, through the real-number model where the row says so,
and on the routed logic for the flow's rows. Two tt circuit runs of the
same conversions at a quarter of the step limit with the same trims differ
by up to 0.070 LSB, and a normal run moves by up to 0.091 LSB against its
quarter-step rerun (design notes, section 5.2), a little over the plan's
aim of 0.05 LSB, which bounds the numerical error of the DNL and function
figures. Calibration decides on signals of about 0.1 mV, so a decision
can flip with that error. With the first conversions moved by two periods,
mismatch seed 1 took trim 9 in place of 8 on bit 9 of the P half, and its
DNL after calibration went from 0.087 to 0.199 LSB.
`signoff/pending` lists every row that is missed.

The rows are listed in the following table. "Schematic" means every block
as a transistor-level schematic with estimated wire loads, and the
capacitor array as its extracted layout. "Model" means the real-number
model with parameters simulated from those blocks at the same corner. The
datasheet is `doc/datasheet.rst`.

| Row | Limit | tt | Worst (corner) | Bench | Source |
|---|---|---|---|---|---|
| function_typical | at most 1 LSB | 0.100 LSB | 0.100 LSB (tt) | circuit | schematic |
| function | at most 1 LSB | 0.100 LSB | 0.211 LSB (ss_cold) | circuit | schematic |
| full_scale | 0.9 to 1.1 V | 0.979 V | 0.978 V (ss_hot) | circuit | schematic |
| dnl_calibrated | at most 0.5 LSB | 0.067 LSB | 0.271 LSB (ss_hot) | circuit | schematic |
| dnl_calibrated_mismatch | at most 0.5 LSB, 8 seeds | 0.041 to 0.179 LSB | 0.179 LSB (seed 3) | circuit | schematic |
| dnl_uncalibrated | printed | 0.125 LSB | 0.157 LSB (ff_cold) | circuit | schematic |
| calibration_cycles | at most 100 | 91.5 | 91.5 (ss_cold) | circuit | schematic |
| buffer_settling | at most 0.5 LSB, ss_cold and ss_hot | not judged | 0.173 LSB (ss_hot) | settle | schematic |
| phase_margin | at least 60 deg, worst of four flip states | 80.6 deg | 79.7 deg (ff_cold) | loop | schematic |
| sample_phase_margin | at least 60 deg | 90.5 deg | 89.1 deg (ff_hot) | loop | schematic |
| cmfb_phase_margin | at least 60 deg, worst of five states | 80.7 deg | 79.0 deg (ff_cold) | loop | schematic |
| cmfb_startup | at most 10 mV | 1.06 mV | 3.87 mV (ss_cold) | startup | schematic |
| power | at most 2 mW | 1.73 mW | 1.73 mW (tt) | circuit | schematic |
| output_noise (stretch) | below 0.3 LSB | 0.230 LSB | 0.269 LSB (ss_hot), estimate from .noise plus kT/C | noise | schematic |
| sfdr | at least 62 dB | 77.5 dB | 75.5 dB (ss_hot) | model | model |
| sndr (stretch) | at least 58 dB | 59.8 dB | 59.1 dB (ss_hot) | model | model |
| midcode_step_model | printed | -0.002 LSB | -0.002 LSB (tt) | model | model |
| midcode_step_circuit | printed | -0.008 LSB | -0.008 LSB (tt) | circuit | schematic |
| model_agreement_lsb (goal) | at most 0.25 LSB | 0.006 LSB | 0.006 LSB (tt) | model and circuit | model and schematic |
| logic_bench | 0 failures | 0 | 0 | logic | model |
| logic_reset | 0 unknowns | 0 | 0 | logic | logic in Icarus |
| route_violations | 0 | 0 | 0 | flow | layout of the logic |
| setup_slack | at least 0 ns | 5.17 ns | 5.17 ns (slow) | flow | layout of the logic |
| hold_slack | at least 0 ns | 0.25 ns | 0.25 ns (fast) | flow | layout of the logic |
| buffer_inl (project) | at most 0.3 LSB | 0.070 LSB | 0.100 LSB (ss_cold) | buffer | schematic |
| buffer_sink_headroom (project) | at least 100 mV, ss_cold | not judged | 158 mV (ss_cold) | buffer | schematic |
| dnl_calibrated_stressed (project) | at most 0.5 LSB | 0.035 LSB | 0.035 LSB (tt) | circuit_stressed | schematic |
| gate_stress (project) | at most 1.98 V, supply at 1.9 V | 1.95 V | 1.96 V (ss_cold) | stress | schematic |
| comparator_stress (project) | at most 1.98 V, supply at 1.9 V | 2.02 V | 2.04 V (ss_cold), missed and pending | stress | schematic |
| ota_gain (project) | at least 50 dB | 56.3 dB | 54.4 dB (ss_hot) | ota_gain | schematic |
| ota_gain_mismatch (project) | at least 50 dB, 8 seeds at ss_hot | not judged | 54.1 dB (seed 6) | ota_gain | schematic |
| ota_settled (project) | at most 0.5 LSB | 0.014 LSB | 0.040 LSB (ff_cold) | settle | schematic |
| comparator_noise (project) | at most 50 uV, comparator's own part | 40.6 uV | 52.3 uV (ff_hot), estimate from .noise, missed and pending | comparator_noise | schematic |
| comparator_offset (project) | at most 50 uV, 8 seeds at tt | 5 to 25 uV | 25 uV (seed 6) | offset | schematic |
| comparator_offset_ss_hot (project) | at most 50 uV, 8 seeds at ss_hot | not judged | 25 uV (seed 1) | offset | schematic |

Each bench also prints its supply current at the operating point, and the
project's start_current rows hold it at 5 mA, so that a false operating
point fails its bench. The figures are 0.83 to 1.34 mA, except the loop
bench's flip states at ff_hot (2.99 mA), whose operating point holds the
trim enable latches near mid-supply (design notes, section 16.10). The
decision noise with the OTA and the array, which the model takes, is 57.3
to 78.5 uV (62.9 uV at tt). The power counts each reference as a buffer
fed from VDD that is credited nothing for the current that it absorbs.

The drawn array has its own configuration (`signoff run signoff/capdac.toml`),
with zero DRC errors in KLayout and Magic, an LVS match and the rows in the
following table, all from its extracted layout.

| Row (project) | Limit | tt | Worst (corner) |
|---|---|---|---|
| msb_error | at most 0.5 units | 0.147 units | 0.179 units (ff) |
| msb_error_mismatch | at most 0.5 units, 30 seeds at tt | 0.098 to 0.30 units | 0.30 units (seed 19) |
| trim_step | at most 0.25 units | 0.279 units | 0.283 units (ff_cold), missed and pending |
| trim_range_low | at least 1.5 units | 2.00 units | 2.00 units |
| trim_range_high | at least 1.5 units | 1.72 units | 1.71 units (ff) |

## Use

The first command installs the Python packages, builds the logic and the
array's GDS, and runs the whole circuit at typical (reset, calibration,
then the codes around the three MSB transitions). The second runs the
tests and the sign-off, and is the command that CI runs. Both need
ngspice 45, Verilator, Icarus Verilog 13, Magic, Netgen, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`
and the `signoff` command, as on the project's machines.

```
python3 -m pip install -r requirements.txt && make typ
make check
```

`make check` runs the Python tests and then `signoff run` on every
configuration in `signoff/`. Other targets are listed in the following
table. Each writes its runs under `build/signoff/`.

| Target | Runs |
|---|---|
| `make tables` | gm/ID and delay tables of the kit devices and cells, in `build/tables/` |
| `make corners` | The whole circuit at the five corners |
| `make mc` | The whole circuit at tt and its eight mismatch seeds |
| `make layout` | The array's GDS, its DRC, LVS, extraction and bench, then the whole circuit at tt on it |
| `make converge` | The tt circuit run and its rerun at a quarter of the step limit, with the change of every level |
| `make crossings` | The block benches at the crossings of the supply, temperature and process ranges |
| `make model` | The model bench and the whole circuit at the five corners, and their comparison |
| `make cal-long` | Full ramps and 16384-point spectra from the model at the five corners and eight seeds |
| `make startup-cal` | The tt circuit run again with both supplies ramped from zero up to the RST_N edge, and its trim codes against the steady run |
| `make flow` | The calibration logic through the stock OpenROAD flow on sky130hd, with its slack and violations |
| `make datasheet` | The datasheet's curves in `doc/` from the last `signoff run` of `signoff/thadrz.toml` |

`signoff` is a tool that the project needs and does not contain. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuit/` | One SPICE subcircuit file per block and the top level `thadrz.spice` |
| `rtl/` | Calibration logic and its two d_cosim wrappers |
| `model/` | Real-number SystemVerilog model, its run, the logic bench and the reset test |
| `flow/` | OpenROAD flow settings, constraints and timing script of the logic |
| `benches/` | ngspice decks and their post-processing scripts |
| `measure/` | DNL, INL, spectrum and log readers used by the benches |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | gdstk script of the capacitor array and its picture |
| `signoff/` | Sign-off configurations of the DAC and the drawn array, the locked limits and the pending list |
| `crossings/` | Configuration of the block benches at the crossings of the specification's ranges |
| `tools/` | Design tables, the step-limit rerun, the model comparison, the long model records and the datasheet curves |
| `doc/` | Datasheet and its curves, design review table, design notes |

## Packages

The Python code uses numpy, scipy, pytest, gdstk and matplotlib (the
datasheet's curves only) from PyPI. No package was substituted.
