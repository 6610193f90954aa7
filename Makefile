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

signoff: $(COSIM)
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

clean:
	rm -rf $(BUILD)
