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
typical corner (tt, 1.8 V, 27 C). All figures come from transistor-level
schematic simulations (estimated wire loads, no extracted layout) made by
`signoff sim signoff/thadrz.toml BENCH --corner tt` on the commit that
carries this README. Rows whose bench is not built yet show no figure, and
`signoff/pending` lists them with every row that is not met at some corner.

| Row | Limit | tt figure | Bench | Source |
|---|---|---|---|---|
RESULTS_TABLE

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
