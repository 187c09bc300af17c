PYTHON ?= python3
CONFIG := signoff/himslope.toml
VENV := build/venv
VPY := $(VENV)/bin/python
# signoff's post scripts call python3, which must be the project's environment
WITH_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all venv gmid test ramp plots signoff sim clean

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

test: venv
	$(VPY) -m pytest -q tests

# whole-circuit ramp at typical, with its figures and a plot of VSO and SS_DONE
ramp: venv
	$(WITH_VENV) signoff sim $(CONFIG) ramp_r0 --corner tt
	$(VPY) scripts/plot_ramp.py build/signoff/himslope.sim.ramp_r0/spec/ramp_r0/tt/ramp.raw doc/ramp_r0_tt.png

# one bench at one corner: make sim BENCH=final CORNER=slow
BENCH ?= ramp_r0
CORNER ?= tt
sim: venv
	$(WITH_VENV) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv
	$(WITH_VENV) signoff run $(CONFIG)

clean:
	rm -rf build
