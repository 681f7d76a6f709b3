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
typical corner (tt, 1.8 V, 27 C) unless a corner is named. All figures come
from the CI sign-off run (`signoff run signoff/thadrz.toml`) of commit
2478132, whose circuits, logic and benches this table's commit keeps, on
transistor-level schematics with
estimated wire loads and no extracted layout. Rows whose bench is not built
yet show no figure, and `signoff/pending` lists them with every row that is
missed at some corner. The first cut converts and calibrates at every corner
but misses the function rows: its output levels bow by up to 2.5 LSB at tt
near codes 255 and 256, and the levels that the circuit bench reads scatter
by about 1 mV with the simulator's time steps.

| Row | Limit | tt figure | Bench | Source |
|---|---|---|---|---|
| function_typical | at most 1 LSB | 2.52 LSB (missed) | circuit | schematic |
| function | at most 1 LSB, every corner | 2.52 LSB (missed at every corner) | circuit | schematic |
| full_scale | 0.9 to 1.1 V | 0.928 V (0.891 V at ff_hot) | circuit | schematic |
| dnl_calibrated | at most 0.5 LSB | 0.19 LSB (missed at the other corners) | circuit | schematic |
| dnl_calibrated_mismatch | at most 0.5 LSB, 8 seeds | seed 4 0.21 LSB, six seeds stopped | circuit | schematic |
| dnl_uncalibrated | printed | 0.72 LSB | circuit | schematic |
| calibration_cycles | at most 100 | 91.5 | circuit | schematic |
| buffer_settling | at most 0.5 LSB, ss_cold and ss_hot | 0.48 LSB at ss_cold, 0.52 LSB at ss_hot (missed) | settle | schematic |
| phase_margin | at least 60 deg | 82.0 deg | loop | schematic |
| sample_phase_margin | at least 60 deg | 94.6 deg | loop | schematic |
| cmfb_phase_margin | at least 60 deg | 81.3 deg | loop | schematic |
| cmfb_startup | at most 10 mV | 5.6 mV (15.7 mV at ss_cold) | startup | schematic |
| power | at most 2 mW | 1.22 mW | circuit | schematic |
| output_noise (stretch) | below 0.3 LSB | 0.23 LSB, estimate from .noise plus kT/C | noise | schematic |
| sfdr | at least 62 dB | not built | model | model |
| sndr (stretch) | at least 58 dB | not built | model | model |
| midcode_step_model | printed | not built | model | model |
| midcode_step_circuit | printed | 0.087 LSB | circuit | schematic |
| model_agreement_lsb (goal) | at most 0.25 LSB | not built | model and circuit | model |
| logic_bench | 0 failures | not built | logic | model |
| logic_reset | 0 unknowns | not built | logic | model |
| route_violations | 0 | not built | flow | layout of the logic |
| setup_slack | at least 0 ns | not built | flow | layout of the logic |
| hold_slack | at least 0 ns | not built | flow | layout of the logic |
| dnl_calibrated_stressed (project) | at most 0.5 LSB | 0.20 LSB (1.34 LSB before calibration) | circuit_stressed | schematic |

## Use

The first command installs the Python packages, builds the logic and runs
the whole circuit at typical (reset, calibration, then the codes around the
three MSB transitions). The second runs the tests and the sign-off, and is
the command that CI runs. Both need ngspice 45, Verilator, the SKY130 PDK
under `$PDK_ROOT` and the `signoff` command, as on the project's machines.

```
python3 -m pip install -r requirements.txt && make typ
make check
```

`make check` runs the Python tests and then `signoff run` on every
configuration in `signoff/`. `make tables` writes gm/ID and delay tables of
the kit devices and cells to `build/tables/`.

`signoff` is a tool that the project needs and does not contain. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuit/` | One SPICE subcircuit file per block and the top level `thadrz.spice` |
| `rtl/` | Calibration logic and its two d_cosim wrappers |
| `benches/` | ngspice decks and their post-processing scripts |
| `measure/` | DNL, INL and log readers used by the benches |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design notes |

## Packages

The Python code uses numpy, scipy and pytest from PyPI. No package was
substituted.
