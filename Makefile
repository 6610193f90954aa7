# ----------------------------------------------------------------------------
# Makefile: build, demo and test of shutcal
# ----------------------------------------------------------------------------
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

# ---- Logic for d_cosim -----------------------------------------------------
# vlnggen names its output after the first argument ending in .v; with only .sv
# sources the name is empty and it writes '.so', which is renamed here.
# It runs in a folder of its own.
$(COSIM): $(RTL) $(WRAP)
	rm -rf $(BUILD)/vlng && mkdir -p $(BUILD)/vlng
	cd $(BUILD)/vlng && ngspice vlnggen -- --top-module shutcal_cal_cosim -Wall -Wno-fatal \
	    $(abspath $(WRAP)) $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/vlng/.so || { cat $(BUILD)/vlng/vlnggen.log; exit 1; }
	cp $(BUILD)/vlng/.so $@

# ---- Benches and sign-off --------------------------------------------------
# function bench at typ: code, ready cycle, decisions
demo: $(COSIM) layout
	signoff sim signoff/shutcal.toml function --corner typ
	@d=build/signoff/shutcal.sim.function/spec/function/typ; \
	  python3 benches/shutcal_meas.py function $$d

# one bench at one corner, e.g. make sim BENCH=trim CORNER=slow_cold
sim: $(COSIM) layout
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

# what CI runs; pending is printed whatever the sign-off says
test: cosim pytest
	@rc=0; $(MAKE) --no-print-directory signoff || rc=1; \
	  $(MAKE) --no-print-directory pending; exit $$rc

# ---- Sizer, outside CI -----------------------------------------------------
# region search of the core sizes: ngspice at once as sizing/search.toml sets, takes hours
.PHONY: size
size:
	python3 sizing/shutcal_size.py --search sizing/search.toml --out $(BUILD)/size

# ---- Layout ----------------------------------------------------------------
# drawn core; magic's exit status says nothing of a script error, so the GDS
# is removed first and looked for
.PHONY: layout
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -f $(BUILD)/layout/shutcal_core.gds && mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/shutcal_core.tcl \
	    < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -f $(BUILD)/layout/shutcal_core.gds || { cat $(BUILD)/layout/magic.log; \
	  echo "layout: no GDS written"; exit 1; }

# ---- Raw offset over 200 samples, outside CI --------------------------------
# the offset row's bench, typ and 1.08 V, against the model at the same point;
# 200 samples take about 35 minutes of one core
OFFSET_JOBS ?= 2
.PHONY: offset200
offset200: $(COSIM) layout
	signoff sim signoff/shutcal.toml offset --corner typ --samples 200 --at vdd=1.08 \
	    -j $(OFFSET_JOBS) --out $(BUILD)/offset200
	signoff sim signoff/shutcal.toml model --corner typ --at vdd=1.08 -j 1 --out $(BUILD)/offset200_model
	python3 benches/offset_sigma.py $(BUILD)/offset200 $(BUILD)/offset200_model

# ---- Corner crossings, outside CI ------------------------------------------
# each block's shortest bench (notes/corner-crossings.md)
CROSS_BENCHES := tgsw_ron delay history end_pos end_neg
CROSS_CORNERS := ff_hot_lv,tt_pass_bcs,tt_pass_wcs,ss_pass_bcs,ff_pass_wcs
.PHONY: crossings
crossings: $(COSIM) layout
	signoff sim sizing/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	    --out $(BUILD)/crossings -j 3

clean:
	rm -rf $(BUILD)
