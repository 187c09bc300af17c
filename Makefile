PYTHON ?= python3
CONFIG := signoff/himslope.toml
VENV := build/venv
VPY := $(VENV)/bin/python
# signoff's post scripts call python3, which must be the project's environment
WITH_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all venv gmid delay test ramp plots signoff sim layout layout_png crossings logic logic_test flow clean

all: gmid test

# project environment: numpy, spicelib, matplotlib and pytest, with the project itself
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

# gm/id tables at tt 27 C, ss -40 C and ff 105 C, for every length in circuits/
gmid: build/gmid/ff/sg13_hv_pmos.csv

build/gmid/ff/sg13_hv_pmos.csv: scripts/gmid.py $(wildcard circuits/*.spice) | venv
	$(VPY) scripts/gmid.py --out build/gmid

# delay and output slew against load for the logic cells of lvl and cmp, at the same corners
delay: build/delay/ff.csv

build/delay/ff.csv: scripts/delay.py scripts/gmid.py circuits/lvl.spice circuits/cmp.spice | venv
	$(VPY) scripts/delay.py --out build/delay

test: venv
	$(VPY) -m pytest -q tests

# sequencer for d_cosim in the ramp benches, with its one-vector wrapper
logic:
	mkdir -p build/logic
	iverilog -g2012 -Wall -s ss_seq_cosim -o build/logic/ss_seq_cosim.vvp rtl/ss_seq.sv benches/ss_seq_cosim.sv

# whole-circuit ramp at typical, with its figures and a plot of VSO and SS_DONE
ramp: venv logic
	$(WITH_VENV) signoff sim $(CONFIG) ramp_r0 --corner tt
	$(VPY) scripts/plot_ramp.py build/signoff/himslope.sim.ramp_r0/spec/ramp_r0/tt/ramp.raw doc/ramp_r0_tt.png

# one bench at one corner: make sim BENCH=final CORNER=slow
BENCH ?= ramp_r0
CORNER ?= tt
sim: venv logic
	$(WITH_VENV) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ramp core drawn from circuits/ramp.spice with the kit's PCells
layout: venv
	$(VPY) scripts/ramp_layout.py --out build/gds/ramp.gds

layout_png: venv
	$(VPY) scripts/ramp_layout.py --out build/gds/ramp.gds --png doc/ramp_layout.png

signoff: venv layout logic
	$(WITH_VENV) signoff run $(CONFIG)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := bias_dc vti_loop buf_loop cmp_dc ramp_r0 disable done_edges powerup_fast powerup_vddl
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_hot_low,sf,fs,ss_bcs,ff_wcs
# the table is written even when a run stops, and the target then fails
crossings: venv logic
	$(WITH_VENV) signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 --out build/crossings; status=$$?; \
	$(VPY) scripts/crossings_table.py benches/crossings.toml build/crossings/spec \
		> build/crossings/table.md && cat build/crossings/table.md && exit $$status

# sequencer testbench in Icarus
logic_test:
	SIGNOFF_DIR=build/logic scripts/logic_bench.sh

# sequencer through the stock OpenROAD flow, under build/flow
flow:
	scripts/flow.sh

clean:
	rm -rf build
