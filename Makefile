# taufbsd: build, tests and benches

SIGNOFF_CONFIG := signoff/taufbsd.toml
IVERILOG := iverilog -g2012
PYTHON := python3
# Python with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3

RECORDS := bench/records.toml
CROSSED := bench/crossed.toml

.PHONY: all rtl test signoff typical blocks rcmeter cal-short loop1-crossings trim-sweep trim-modes switch-ron quant cosim-demo crossed bias input-hd3 layout layout-png extract clean

all: rtl

# calibration logic for the ngspice co-simulation
rtl: build/rtl/taufbsd_cal.vvp build/rtl/taufbsd_cal_short.vvp

build/rtl/taufbsd_cal.vvp: rtl/taufbsd_cal.sv
	mkdir -p build/rtl
	$(IVERILOG) -o $@ $<

# shortened search, 512 counted cycles a step, for the calibration run on transistors
build/rtl/taufbsd_cal_short.vvp: rtl/taufbsd_cal.sv
	mkdir -p build/rtl
	$(IVERILOG) -Ptaufbsd_cal.COUNT_LEN=512 -Ptaufbsd_cal.THRESHOLD_EXTRA=0 -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q

signoff: rtl extract
	signoff run $(SIGNOFF_CONFIG)

# typical-corner modulator benches
typical: rtl extract
	signoff sim $(SIGNOFF_CONFIG) modulator --corner tt

# recorded runs, too long for CI
cal-short: rtl extract
	signoff sim $(RECORDS) cal_short --corner tt

# parameters of the model at each corner and two mismatch samples, as its benches measure them
blocks: extract
	signoff sim $(RECORDS) blocks --corner tt,ss_cold,ss_hot,ff_cold
	signoff sim $(RECORDS) blocks --corner tt --samples 2

rcmeter: extract
	signoff sim $(RECORDS) rcmeter --corner tt,ss_cold,ss_hot,ff_cold

# every code by its own operating point, against the superposition of the trim bench
trim-sweep: extract
	signoff sim $(RECORDS) trim_sweep --corner tt,ss_cold,ss_hot,ff_cold

trim-modes: extract
	signoff sim $(RECORDS) trim_modes --corner tt,ss_cold,ss_hot,ff_cold

# ss devices with bcs passives, the worst case, beside tt
switch-ron: extract
	signoff sim $(CROSSED) switch_ron --corner ss_cold_bcs
	signoff sim $(RECORDS) switch_ron --corner tt

bias:
	signoff sim $(RECORDS) bias --corner tt,ss_cold,ss_hot,ff_cold

input-hd3: extract
	signoff sim $(RECORDS) input_hd3 --corner tt,ss_cold,ss_hot,ff_cold

# each block's shortest bench at the crossings that the locked corners miss
crossed: rtl extract
	status=0; for bench in loop1 loop2 offset trim quant rcmeter switch_ron input_hd3; do \
	  signoff sim $(CROSSED) $$bench --corner ss_cold_bcs,ff_hot_low,ff_cold_wcs || status=1; \
	done; exit $$status

# first loop at every supply and temperature crossing, locked corners included
loop1-crossings: extract
	signoff sim $(SIGNOFF_CONFIG) loop1 --corner tt,ss_cold,ss_hot,ff_cold
	signoff sim $(CROSSED) loop1 --corner tt_cold_low,tt_hot_low,tt_cold_high,tt_hot_high,ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_low_bcs,ff_hot

quant: extract
	signoff sim $(RECORDS) quant --corner tt,ss_cold,ss_hot,ff_cold

cosim-demo: rtl extract
	signoff sim $(RECORDS) cosim_demo --corner tt

# drawn first integrator, from the schematics
layout:
	$(PYTHON_EXE) layout/integ1.py build/gds/integ1.gds

# picture of the layout for the README, committed as doc/integ1_layout.png
layout-png: layout
	klayout -zz -r layout/render.py

# Magic's netlist of the drawn integ1, then its parallel fingers merged
extract: layout
	signoff extract signoff/integ1.toml integ1 -D merged=""
	$(PYTHON) layout/merge_devices.py build/extracted/integ1.spice build/extracted/integ1_merged.spice

clean:
	rm -rf build
