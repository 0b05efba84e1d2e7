CELLS    := carrier_core aux_core bias_dac replica comparator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl check test sequences sim signoff hold clean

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

build/xschem/aux_core.spice: xschem/aux_unit.sch xschem/aux_unit.sym
build/xschem/replica.spice: xschem/replica_unit.sch xschem/replica_unit.sym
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

# LONG HOLD AT PSAT
# The 30 ns hold with self-heating on checks the settled stair and runs outside CI.
# Its configuration only adds patience, because the hold outlasts signoff's 30-minute
# time-out. Each run appends its figures, or its failure, to the record.
HOLD_CORNERS ?= tt slow_hot
HOLD_RECORD  := runs/hold.txt
HOLD_CONFIG  := build/hold/molvane_hold.toml
HOLD_RUNS    := build/signoff/molvane_hold.sim.power/spec/power

hold: all
	@mkdir -p build/hold $(dir $(HOLD_RECORD))
	@printf 'include = "signoff/molvane.toml"\npatience = 4\n' > $(HOLD_CONFIG)
	@for corner in $(HOLD_CORNERS); do \
	  command="POWER_HOLD=1 signoff sim $(HOLD_CONFIG) power --corner $$corner --samples 0"; \
	  log=build/hold/$$corner.log; \
	  started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	  commit=$$(git rev-parse --short HEAD); \
	  git diff --quiet HEAD -- benches rfmeas spice xschem signoff || commit="$$commit with local changes"; \
	  echo "$$command"; \
	  env POWER_HOLD=1 signoff sim $(HOLD_CONFIG) power --corner $$corner --samples 0 > $$log 2>&1; \
	  figures=$$(grep -s -E '^[a-z_]+ = ' $(HOLD_RUNS)/$$corner/command.log); \
	  { echo "## $$corner, started $$started"; \
	    echo "commit: $$commit"; \
	    echo "command: $$command"; \
	    if [ -n "$$figures" ]; then echo "result: finished"; echo "$$figures"; grep '^row ' $$log; \
	    else echo "result: failed"; tail -n 5 $$log; fi; \
	    echo; } >> $(HOLD_RECORD); \
	  tail -n 3 $$log; \
	done

clean:
	rm -rf build
