# shutcal: build, demo and test.
#   make            build the calibration logic for ngspice's d_cosim (build/)
#   make demo       function bench at the typical corner
#   make test       what CI runs: build, pytest, signoff run on each configuration
SHELL := /bin/bash
BUILD := build
COSIM := $(BUILD)/shutcal_cal_cosim.so
RTL   := rtl/shutcal_cal.sv
WRAP  := benches/shutcal_cal_cosim.sv

.PHONY: all cosim demo test pytest signoff pending clean

all: cosim

cosim: $(COSIM)

# vlnggen names its output after the first argument ending in .v; with only .sv
# sources the name is empty and it writes '.so', which is renamed here.
# It runs in a folder of its own.
$(COSIM): $(RTL) $(WRAP)
	rm -rf $(BUILD)/vlng && mkdir -p $(BUILD)/vlng
	cd $(BUILD)/vlng && ngspice vlnggen -- --top-module shutcal_cal_cosim -Wno-fatal \
	    $(abspath $(WRAP)) $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/vlng/.so || { cat $(BUILD)/vlng/vlnggen.log; exit 1; }
	cp $(BUILD)/vlng/.so $@

clean:
	rm -rf $(BUILD)
