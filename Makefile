#-------------------------------------------------------------------------------
# Makefile  Build, simulate and sign off thadrz
#-------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CTRL    := build/ctrl/ctrl_select.so build/ctrl/ctrl_trim.so
RTL     := rtl/thadrz_ctrl.sv

.PHONY: all ctrl benches tables typ test check clean

all: ctrl benches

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
# Generated netlists
#-------------------------------------------------------------------------------
benches: benches/circuit_common.spi circuit/capdac.spice

circuit/capdac.spice: circuit/gen_capdac.py
	$(PYTHON) circuit/gen_capdac.py

benches/circuit_common.spi: benches/make_circuit_bench.py
	$(PYTHON) benches/make_circuit_bench.py

#-------------------------------------------------------------------------------
# Design tables
#-------------------------------------------------------------------------------
tables:
	$(PYTHON) tools/tables.py --out build/tables

#-------------------------------------------------------------------------------
# Whole circuit at typical
#-------------------------------------------------------------------------------
typ: all
	$(SIGNOFF) sim signoff/thadrz.toml circuit --corner tt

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
