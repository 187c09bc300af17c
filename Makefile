PYTHON ?= python3
CONFIG := signoff/himslope.toml
VENV := build/venv
VPY := $(VENV)/bin/python
GDS := build/gds/ramp.gds
# signoff's post scripts call python3, which must be the project's environment
WITH_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all venv gmid delay test ramp plots signoff sim layout layout_png crossings characterise logic logic_test flow model model_plots model_grid mismatch clean

all: gmid test

# project environment: numpy, spicelib, matplotlib, gdstk, klayout and pytest, with the project
# itself; pyproject.toml pins what the project imports and constraints.txt what those pull in
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --disable-pip-version-check -c constraints.txt -e ".[test]"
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
ramp: venv logic $(GDS)
	$(WITH_VENV) signoff sim $(CONFIG) ramp_r0 --corner tt
	$(VPY) scripts/plot_ramp.py build/signoff/himslope.sim.ramp_r0/spec/ramp_r0/tt/ramp.raw doc/ramp_r0_tt.png

# one bench at one corner: make sim BENCH=final CORNER=slow
BENCH ?= ramp_r0
CORNER ?= tt
sim: venv logic $(GDS)
	$(WITH_VENV) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ramp core drawn from circuits/ramp.spice with the kit's PCells; the configuration simulates its extraction
layout: $(GDS)

$(GDS): scripts/ramp_layout.py circuits/ramp.spice | venv
	$(VPY) scripts/ramp_layout.py --out $(GDS)

layout_png: venv
	$(VPY) scripts/ramp_layout.py --out build/gds/ramp.gds --png doc/ramp_layout.png

signoff: venv $(GDS) logic
	$(WITH_VENV) signoff run $(CONFIG)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := bias_dc vti_loop buf_loop cmp_dc ramp_r0 disable done_edges powerup_fast powerup_vddl
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_hot_low,sf,fs,ss_bcs,ff_wcs
# the table is written even when a run stops, and the target then fails
crossings: venv logic
	$(WITH_VENV) signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 -D ramp_layout= --out build/crossings; status=$$?; \
	$(VPY) scripts/crossings_table.py benches/crossings.toml build/crossings/spec \
		> build/crossings/table.md && cat build/crossings/table.md && exit $$status

# noise and supply rejection by device and block, loop gains: datasheet tables and plots, outside CI
characterise: venv
	$(WITH_VENV) $(VPY) scripts/characterise.py --out build/characterise

# sequencer testbench in Icarus
logic_test:
	SIGNOFF_DIR=build/logic scripts/logic_bench.sh

# sequencer through the stock OpenROAD flow, under build/flow
flow:
	scripts/flow.sh

# verilog-a model, compiled alone; the model bench compiles its own copy into each run folder
model:
	mkdir -p build/model
	openvaf model/himslope.va -o build/model/himslope.osdi

# model bench at typical with the extracted core, and the plots of its run; signoff sim exits
# non-zero while inductor_monotonic is missed, so the plots are drawn from whatever the run left
MODEL_RUN := build/model_tt
model_plots: venv $(GDS)
	-$(WITH_VENV) signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN)
	$(VPY) scripts/plot_model.py $(MODEL_RUN)/spec/model/tt --ramps doc/model_ramps.png --buck doc/model_buck.png

# the model alone over supply and temperature at typical process, with the buck's restarts;
# the table in doc/model_grid.md is written even when a point fails, and the target then fails
GRID_VDD := 3.0,3.3,3.6
GRID_TEMP := -40,27,105
GRID_COMMAND := signoff sim benches/model/grid.toml model_grid --corner tt --at vdd=$(GRID_VDD) --at temp=$(GRID_TEMP) -j 2 --out build/model_grid
model_grid: venv $(GDS)
	$(WITH_VENV) $(GRID_COMMAND); status=$$?; \
	$(VPY) scripts/model_grid_table.py build/model_grid/spec doc/model_grid.md --command "make model_grid ($(GRID_COMMAND))" \
		--vdd=$(GRID_VDD) --temp=$(GRID_TEMP) || status=1; \
	grep -q "Every point passed" doc/model_grid.md || status=1; exit $$status

# the mismatch benches at typical process and both temperature ends, outside CI, with the extracted
# core and as schematic; doc/mismatch.md keeps the rows of both runs and is written even when a
# row fails, and the target then fails
MISMATCH_COMMAND := signoff sim benches/mismatch.toml ramp_mc_r0 ramp_mc_r1 --corner tt -j 2
mismatch: venv $(GDS)
	$(WITH_VENV) $(MISMATCH_COMMAND) --out build/mismatch > build/mismatch.log 2>&1; status=$$?; \
	$(WITH_VENV) $(MISMATCH_COMMAND) -D ramp_layout= --out build/mismatch-schematic > build/mismatch-schematic.log 2>&1 || status=1; \
	{ echo "# Ramp time over mismatch at the temperature ends"; echo; \
	  echo "Written by \`make mismatch\` ($(MISMATCH_COMMAND), once with the extracted ramp core and once with -D ramp_layout=) on $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD). The rows are those of benches/mismatch.toml and the 27 C rows of the same benches, as signoff printed them."; echo; \
	  echo "## Extracted ramp core"; echo; grep -E '^(stretch )?row ' build/mismatch.log | sed 's/^/- /'; echo; \
	  echo "## Schematic"; echo; grep -E '^(stretch )?row ' build/mismatch-schematic.log | sed 's/^/- /'; } > doc/mismatch.md; \
	test "$$(grep -c '^- ' doc/mismatch.md)" -ge 28 || status=1; cat doc/mismatch.md; exit $$status

clean:
	rm -rf build
