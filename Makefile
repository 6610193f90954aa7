# shutcal: build, demo and test.
#   make            build the calibration logic for ngspice's d_cosim (build/)
#   make demo       function bench at the typical corner: code, ready cycle, decisions
#   make test       what CI runs: build, pytest, signoff run on each configuration,
#                   then print signoff/pending
#   make sim BENCH=trim CORNER=slow_cold    one bench at one corner, while designing
SHELL   := /bin/bash
BUILD   := build
COSIM   := $(BUILD)/shutcal_cal_cosim.so
RTL     := rtl/shutcal_cal.sv
WRAP    := benches/shutcal_cal_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH   ?= function
CORNER  ?= typ

.PHONY: all cosim demo test pytest signoff pending sim clean

all: cosim

cosim: $(COSIM)

# vlnggen names its output after the first argument ending in .v; with only .sv
# sources the name is empty and it writes '.so', which is renamed here.
# It runs in a folder of its own.
$(COSIM): $(RTL) $(WRAP)
	rm -rf $(BUILD)/vlng && mkdir -p $(BUILD)/vlng
	cd $(BUILD)/vlng && ngspice vlnggen -- --top-module shutcal_cal_cosim -Wall -Wno-fatal \
	    $(abspath $(WRAP)) $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/vlng/.so || { cat $(BUILD)/vlng/vlnggen.log; exit 1; }
	cp $(BUILD)/vlng/.so $@

demo: $(COSIM)
	signoff sim signoff/shutcal.toml function --corner typ
	@d=build/signoff/shutcal.sim.function/spec/function/typ; \
	  python3 benches/shutcal_meas.py function $$d

sim: $(COSIM)
	signoff sim signoff/shutcal.toml $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: $(COSIM) layout
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || rc=1; \
	done; exit $$rc

pending:
	@echo "== signoff/pending (open items, run and printed, not yet met or built)"
	@cat signoff/pending

# pending is printed whatever the sign-off says; make test fails if it failed
test: cosim pytest
	@rc=0; $(MAKE) --no-print-directory signoff || rc=1; \
	  $(MAKE) --no-print-directory pending; exit $$rc

# region search of the core sizes (sizing/search.toml): 4 ngspice at once,
# one line an evaluation in build/size/size.log; takes hours, not part of test
.PHONY: size
size:
	python3 sizing/shutcal_size.py --search sizing/search.toml --out $(BUILD)/size --workers 4

# the drawn core on the kit's Magic generators (about a second); magic's exit
# status says nothing of a script error, so the GDS is removed first and looked for
.PHONY: layout
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -f $(BUILD)/layout/shutcal_core.gds && mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/shutcal_core.tcl \
	    < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -f $(BUILD)/layout/shutcal_core.gds || { cat $(BUILD)/layout/magic.log; \
	  echo "layout: no GDS written"; exit 1; }

# corner crossings (sizing/crossings.toml), each block's shortest bench once;
# outside CI, figures recorded in notes/corner-crossings.md
CROSS_BENCHES := tgsw_ron delay history end_pos end_neg
CROSS_CORNERS := ff_hot_lv,tt_pass_bcs,tt_pass_wcs,ss_pass_bcs,ff_pass_wcs
.PHONY: crossings
crossings: $(COSIM)
	signoff sim sizing/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	    --out $(BUILD)/crossings -j 3

clean:
	rm -rf $(BUILD)
