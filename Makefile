CELLS    := carrier_core aux_core bias_dac replica comparator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC)
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout plots rtl check test sequences sim signoff datasheet hold corners clean

all: netlists layout rtl

# LEAF NETLISTS
netlists: $(NETLISTS)

# Unit cells are netlisted into their parent's file, so they are not in CELLS.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o build/xschem --netlist_filename $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

build/xschem/aux_core.spice: xschem/aux_unit.sch xschem/aux_unit.sym
build/xschem/replica.spice: xschem/replica_unit.sch xschem/replica_unit.sym
build/xschem/bias_dac.spice: xschem/dac_switch_p.sch xschem/dac_switch_p.sym xschem/dac_switch_n.sch xschem/dac_switch_n.sym

# DRAWN CORES
# A drawn core is matched against its LVS view, the schematic without the
# wire-load estimates that its schematic runs carry.
DRAWN := carrier_core aux_core

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/xschem/lvs/%.spice)

build/xschem/lvs/%.spice: xschem/%.sch
	@mkdir -p build/xschem/lvs $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set lvs_ignore 1' -o build/xschem/lvs --netlist_filename $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ && ! grep -q '^Cw' $@

build/xschem/lvs/aux_core.spice: xschem/aux_unit.sch xschem/aux_unit.sym

build/layout/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/layout
	$(PYTHON) $< $@

# Layout pictures for the documents, written from the built GDS
plots: $(DRAWN:%=doc/%.png) doc/cal_search.png

doc/%.png: build/layout/%.gds doc/plot_layout.py
	$(PYTHON) doc/plot_layout.py $< $@

# ROUTED LOGIC
# The kit's stock OpenROAD flow for cal_search, outside sign-off, for its picture.
FLOW_GDS := build/flow/run/results/ihp-sg13g2/cal_search/base/6_final.gds

$(FLOW_GDS): rtl/cal_search.sv $(wildcard flow/*)
	$(PYTHON) flow/run.py

doc/cal_search.png: $(FLOW_GDS) doc/plot_flow.py doc/plot_layout.py
	$(PYTHON) doc/plot_flow.py $< $@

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

# The sequence runs take four cores for a few minutes, so they run beside
# the sign-off runs rather than before them.
check: all test
	$(MAKE) -j 2 sequences signoff

# MAIN JOB AT TYPICAL
sim: all
	signoff sim signoff/molvane.toml calibrate --corner tt --samples 0
	signoff sim signoff/molvane.toml power --corner tt --samples 0

# Every configuration in signoff/ except the locked limits files it includes.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, since the two cores' runs use only a
# few cores each; their reports follow in order once all have ended.
signoff: all
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config > build/logs/signoff_$$name.log"; \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo; echo "== signoff run $$config"; cat build/logs/signoff_$$(basename $$config .toml).log; \
	done; exit $$status

# DATASHEET
# Results tables and plots of doc/datasheet.md and the README, written from the
# sign-off run that make signoff leaves in build/signoff/molvane.
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/molvane

# LONG HOLD AT PSAT
# The 30 ns hold with self-heating on checks the settled stair and runs outside CI.
# Its configuration only adds patience, because the hold outlasts signoff's 30-minute
# time-out. Each run appends its figures, or its failure, to the record.
HOLD_CORNERS ?= tt slow_hot
HOLD_RECORD  := runs/hold.txt
HOLD_CONFIG  := build/hold/molvane_hold.toml

hold: all
	@mkdir -p build/hold $(dir $(HOLD_RECORD))
	@printf 'include = "signoff/molvane.toml"\npatience = 8\n' > $(HOLD_CONFIG)
	@for corner in $(HOLD_CORNERS); do \
	  command="POWER_HOLD=1 signoff sim $(HOLD_CONFIG) power --corner $$corner --samples 0"; \
	  log=build/hold/$$corner.log; \
	  started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	  commit=$$(git rev-parse --short HEAD); \
	  git diff --quiet HEAD -- benches rfmeas spice xschem signoff || commit="$$commit with local changes"; \
	  echo "$$command"; \
	  env POWER_HOLD=1 signoff sim $(HOLD_CONFIG) power --corner $$corner --samples 0 --out build/hold/$$corner > $$log 2>&1; \
	  figures=$$(grep -s -E '^[a-z_]+ = ' build/hold/$$corner/spec/power/$$corner/command.log); \
	  { echo "## $$corner, started $$started"; \
	    echo "commit: $$commit"; \
	    echo "command: $$command"; \
	    if [ -n "$$figures" ]; then echo "result: finished"; echo "$$figures"; grep '^row ' $$log; \
	    else echo "result: failed"; tail -n 5 $$log; fi; \
	    echo; } >> $(HOLD_RECORD); \
	  tail -n 3 $$log; \
	done

# CROSSED CORNERS
# Each block's shortest bench once at the crossings of corners/crossed.toml,
# outside CI. Each run appends its figures and row verdicts, or its failure,
# to the record.
CROSSED_CORNERS ?= fast_hot_low slow_cold_high passive_slow_active_fast passive_fast_active_slow
CROSSED_BENCHES ?= sparam dac_window midcode loops calibrate
CROSSED_RECORD  := runs/corners.txt
CROSSED_JOBS    ?= 8

corners: all
	@mkdir -p build/corners $(dir $(CROSSED_RECORD))
	@commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- benches rfmeas spice xschem signoff corners || commit="$$commit with local changes"; \
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSSED_JOBS) -n 2 sh -c 'signoff sim corners/crossed.toml $$0 --corner $$1 --samples 0 -j 1 \
	    --out build/corners/$$0.$$1 > build/corners/$$0.$$1.log 2>&1; echo $$? > build/corners/$$0.$$1.rc'; \
	{ echo "## crossed corners, finished $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "commit: $$commit"; \
	  for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    log=build/corners/$$bench.$$corner.log; \
	    echo "### $$bench at $$corner, exit $$(cat build/corners/$$bench.$$corner.rc)"; \
	    grep -E "^$$bench $$corner: |^row " $$log || tail -n 5 $$log; \
	  done; done; echo; } >> $(CROSSED_RECORD); \
	tail -n 60 $(CROSSED_RECORD)

clean:
	rm -rf build
