PYTHON ?= python3
CONFIG := signoff/himslope.toml

.PHONY: all gmid test ramp plots signoff sim clean

all: gmid test

gmid: build/gmid/sg13_hv_nmos.csv

build/gmid/sg13_hv_nmos.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

# whole-circuit ramp at typical, with its figures and a plot of VSO and SS_DONE
ramp:
	signoff sim $(CONFIG) ramp_r0 --corner tt
	$(PYTHON) scripts/plot_ramp.py build/signoff/himslope.sim.ramp_r0/spec/ramp_r0/tt/ramp.raw doc/ramp_r0_tt.png

# one bench at one corner: make sim BENCH=final CORNER=slow
BENCH ?= ramp_r0
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
