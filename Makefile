PYTHON ?= python3
SPEC ?= specs/lpf3.yaml
JOBS ?= 7
RUN ?= build/signoff/lpf3

.PHONY: all build views unit rings signoff reports ripple mismatch thd mc parasitics test clean

all: build

build:
	$(PYTHON) -m cliffgm build $(SPEC) --jobs $(JOBS)

views: build
	for cell in gmcell_1out gmcell_2out nicdiv nicdiv1 actdiv vbdiv indiv cmfb bias; do mkdir -p views/$$cell; \
	    cp build/netlist/$$cell.spice build/layout/$$cell.lef views/$$cell/ || exit 1; done
	cp build/lpf3/sizing.md doc/reports/sizing.md
	cp build/lpf3/ladder.md doc/reports/ladder.md
	cp build/lpf3/cmstep.md doc/reports/cmstep.md
	cp build/lpf3/predict.md doc/reports/predict.md
	mkdir -p views/lpf3 && cp build/netlist/lpf3.spice build/layout/lpf3.floorplan.json views/lpf3/

unit:
	$(PYTHON) -m pytest -q -n $(JOBS) tests

signoff: build
	signoff run signoff/lpf3.toml

reports:
	$(PYTHON) -m cliffgm.report routpair --run $(RUN) --out doc/reports/routpair.md

# the ripple study, from the ac bench of `signoff sim signoff/lpf3.toml ac`; doc/reports/ripple.md is a copy
ripple:
	$(PYTHON) -m cliffgm.ripple --out build/lpf3/ripple.md
	cp build/lpf3/ripple.md doc/reports/ripple.md

# the device Monte Carlo of the cells, fed into the predictor's ladder model and set beside the mismatch samples of
# the extracted lpf3 in the folder of `signoff run signoff/lpf3.toml`; doc/reports/mismatch.md is a copy
mismatch:
	$(PYTHON) -m cliffgm.mismatch --out build/lpf3/mismatch.md
	cp build/lpf3/mismatch.md doc/reports/mismatch.md

# the full form of the thd bench, with the two-tone IM3, at every corner
thd:
	signoff sim signoff/lpf3.toml thd -D form=full --samples 0 -j $(JOBS) --out build/signoff/lpf3.thd

# the ac and thd benches over N mismatch samples at tt, seeds from a fixed base, on the extracted lpf3 (or on its
# schematic with SCHEMATIC=--schematic); doc/reports/mc.md is a copy
N ?= 200
SEED ?= 2000
SCHEMATIC ?=
mc:
	signoff sim signoff/lpf3.toml ac thd --corner tt --samples $(N) --seed $(SEED) $(SCHEMATIC) -j $(JOBS) --out build/signoff/lpf3.mc
	$(PYTHON) -m cliffgm.mc --run build/signoff/lpf3.mc --seed $(SEED) $(SCHEMATIC) --out build/lpf3/mc.md
	cp build/lpf3/mc.md doc/reports/mc.md

# the wiring capacitance of the extracted lpf3 against the capacitor table; doc/reports/parasitics.md is a copy
parasitics:
	signoff extract signoff/lpf3.toml lpf3
	$(PYTHON) -m cliffgm.parasitics --out build/lpf3/parasitics.md
	cp build/lpf3/parasitics.md doc/reports/parasitics.md

rings: build
	$(PYTHON) -m cliffgm.checks.rings $(patsubst %.guard.json,%.gds,$(wildcard build/layout/*.guard.json))

test: build unit rings
	signoff run signoff/lpf3.toml

clean:
	rm -rf build
