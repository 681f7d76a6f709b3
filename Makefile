#-------------------------------------------------------------------------------
# Makefile  Build, simulate and sign off thadrz
#-------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CTRL    := build/ctrl/ctrl_select.so build/ctrl/ctrl_trim.so
RTL     := rtl/thadrz_ctrl.sv
MODEL   := build/model/run_model.vvp

CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSES := ss_cold_rc_typical,ff_hot_low_supply,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high
JOBS    ?= $(shell nproc)

.PHONY: all ctrl model-sim benches array flow model cal-long startup-cal datasheet tables typ corners mc crossings layout converge test check clean

all: ctrl benches array model-sim

#-------------------------------------------------------------------------------
# Calibration logic for d_cosim
#-------------------------------------------------------------------------------
# vlnggen compiles the wrapper with Verilator; the library is linked again
# with -Bsymbolic because both wrappers define the same Verilator classes, and
# ngspice would otherwise run one library's code for both instances.
ctrl: $(CTRL)

build/ctrl/%.so: rtl/%.v $(RTL)
	mkdir -p build/ctrl
	rm -rf build/ctrl/$*_obj_dir build/ctrl/$*.so
	cd build/ctrl && ngspice -b vlnggen ../../rtl/$*.v ../../$(RTL) > $*.log 2>&1
	test -f build/ctrl/$*_obj_dir/Vlng__ALL.a
	g++ --shared -Wl,-Bsymbolic build/ctrl/$*_obj_dir/verilator_shim.o \
	    build/ctrl/$*_obj_dir/verilated.o build/ctrl/$*_obj_dir/verilated_threads.o \
	    build/ctrl/$*_obj_dir/Vlng__ALL.a -pthread -lpthread -o $@

#-------------------------------------------------------------------------------
# Real-number model in Icarus
#-------------------------------------------------------------------------------
model-sim: $(MODEL)

$(MODEL): model/run_model.sv model/thadrz_model.sv $(RTL)
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

#-------------------------------------------------------------------------------
# Generated netlists
#-------------------------------------------------------------------------------
benches: benches/circuit_common.spi benches/buffer_curve.spi circuit/capdac.spice

circuit/capdac.spice: circuit/gen_capdac.py
	$(PYTHON) circuit/gen_capdac.py

benches/circuit_common.spi: benches/make_circuit_bench.py
	$(PYTHON) benches/make_circuit_bench.py

benches/buffer_curve.spi: benches/make_buffer_bench.py
	$(PYTHON) benches/make_buffer_bench.py

#-------------------------------------------------------------------------------
# Capacitor array layout
#-------------------------------------------------------------------------------
array: build/layout/capdac.gds

build/layout/capdac.gds: layout/capdac.py
	$(PYTHON) layout/capdac.py

#-------------------------------------------------------------------------------
# Calibration logic through the stock OpenROAD flow
#-------------------------------------------------------------------------------
flow:
	bash flow/run.sh

#-------------------------------------------------------------------------------
# Design tables
#-------------------------------------------------------------------------------
tables:
	$(PYTHON) tools/tables.py --out build/tables

#-------------------------------------------------------------------------------
# Whole circuit
#-------------------------------------------------------------------------------
# Each target empties its own folder under build/signoff, so they can run
# side by side.
typ: all
	$(SIGNOFF) sim signoff/thadrz.toml circuit --corner tt --samples 0 --out build/signoff/typ

corners: all
	$(SIGNOFF) sim signoff/thadrz.toml circuit --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/signoff/corners

mc: all
	$(SIGNOFF) sim signoff/thadrz.toml circuit --corner tt -j $(JOBS) --out build/signoff/mc

# Block benches where the supply, temperature and process ranges cross
crossings: all
	$(SIGNOFF) sim crossings/crossings.toml buffer settle loop startup noise comparator_noise --corner $(CROSSES) --samples 0 -j $(JOBS) --out build/signoff/crossings

# Levels of the typical run against a rerun at a quarter of the step limit,
# then both step limits again with the run's trims held, since calibration
# can choose other trims at the finer step
converge: typ
	$(PYTHON) tools/converge.py build/signoff/typ/spec/circuit/tt
	$(PYTHON) tools/converge.py build/signoff/typ/spec/circuit/tt --hold-trims

# The model against the transistors at every corner, then long records
model: all
	$(SIGNOFF) sim signoff/thadrz.toml model circuit --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/signoff/model
	$(PYTHON) tools/compare_model.py build/signoff/model | tee build/signoff/model/compare.txt

cal-long: all
	$(SIGNOFF) sim signoff/thadrz.toml model --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/signoff/cal_long
	$(PYTHON) tools/cal_long.py build/signoff/cal_long -j $(JOBS) | tee build/signoff/cal_long/records.txt

# Calibration with RST_N released at the end of a supply ramp, against the
# typical run's trims
startup-cal: typ
	$(PYTHON) tools/startup_cal.py build/signoff/typ/spec/circuit/tt

layout: all
	$(SIGNOFF) run signoff/capdac.toml
	$(SIGNOFF) sim signoff/thadrz.toml circuit --corner tt --samples 0 --out build/signoff/layout_tt

# Curves of the datasheet from the last whole sign-off run
datasheet:
	$(PYTHON) tools/datasheet_plots.py build/signoff/thadrz --out doc

#-------------------------------------------------------------------------------
# Tests and sign-off
#-------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
