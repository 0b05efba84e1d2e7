CELLS    := carrier_core aux_core bias_dac replica comparator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl check test sequences sim signoff clean

all: netlists rtl

# LEAF NETLISTS
netlists: $(NETLISTS)

# Unit cells are netlisted into their parent's file, so they are not in CELLS.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem --netlist_filename $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

build/xschem/bias_dac.spice: xschem/dac_switch_p.sch xschem/dac_switch_p.sym xschem/dac_switch_n.sch xschem/dac_switch_n.sym

# CALIBRATION LOGIC
rtl: build/rtl/cal_search.vvp

build/rtl/cal_search.vvp: rtl/cal_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# OWN TESTS
test:
	$(PYTHON) -m pytest -q tests

sequences: all
	$(PYTHON) tests/sequence/run.py

check: test sequences signoff

# MAIN JOB AT TYPICAL
sim: all
	signoff sim signoff/molvane.toml calibrate --corner tt --samples 0
	signoff sim signoff/molvane.toml power --corner tt --samples 0

signoff: all
	signoff run signoff/molvane.toml

clean:
	rm -rf build
