# shuquad: simulation, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
OSC_RUN = build/signoff/shuquad.sim.osc/spec/osc/$(CORNER)

.PHONY: sim test pytest signoff margin reenable crossings ripple-mc yield clean

# osc bench at one corner, with its figures and plot under build/
sim: layout
	$(SIGNOFF) sim signoff/shuquad.toml osc --corner $(CORNER) --samples 0
	$(PYTHON) -m shuquad.plots osc $(OSC_RUN)/osc.raw build/sim/osc_$(CORNER).png

# what CI runs: unit tests, then sign-off of every configuration
test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/shuquad.toml
	$(SIGNOFF) run signoff/ccii.toml

# while designing: small-signal excess at node A over the mismatch samples, and a repeated enable
margin:
	$(SIGNOFF) sim signoff/shuquad.toml margin --corner $(CORNER) --samples 8

reenable:
	$(SIGNOFF) sim signoff/shuquad.toml reenable --corner $(CORNER) --samples 0

# outside CI: the Monte Carlo record on the model (8 mismatch samples, 10000 parts), about 10 CPU-minutes
yield: layout
	$(SIGNOFF) sim signoff/shuquad.toml yield --corner tt --samples 0

# outside CI: the ripple rows at the eight mismatch samples, about 100 CPU-minutes
ripple-mc: layout
	$(SIGNOFF) run records/ripple.toml

# outside CI: block decks, trim search and T1 window at the crossings, then the tables of doc/crossings.md
# (it exits 1, after writing the tables, when a block or osc run failed or a trim missed 1 %)
CROSSING_JOBS ?= 2
crossings: layout
	$(PYTHON) -m shuquad.crossings run --drawn --jobs $(CROSSING_JOBS) --signoff $(SIGNOFF); status=$$?; \
	$(PYTHON) -m shuquad.crossings doc && exit $$status

# the datasheet: the stage and power-down benches at each corner, then doc/datasheet.md and doc/ds_*.png from
# them and the finished runs of make signoff (CI's own run serves)
DATASHEET_CORNERS = tt ss_hot ss_cold ff_cold
.PHONY: datasheet datasheet-runs
datasheet-runs: layout
	for corner in $(DATASHEET_CORNERS); do \
	  $(SIGNOFF) sim signoff/shuquad.toml stage --corner $$corner --schematic --samples 0 \
	    --out build/datasheet/stage/$$corner || exit 1; \
	  $(SIGNOFF) sim signoff/shuquad.toml powerdown --corner $$corner --samples 0 \
	    --out build/datasheet/powerdown/$$corner || exit 1; \
	done

datasheet:
	$(PYTHON) -m shuquad.datasheet

# the conveyor's layout from its Magic script, and its picture for the docs
.PHONY: layout layout-png
layout:
	rm -f build/layout/ccii.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ccii.tcl </dev/null
	test -s build/layout/ccii.gds

layout-png: layout
	$${PYTHON_EXE:-python3} layout/png.py build/layout/ccii.gds doc/ccii_layout.png

clean:
	rm -rf build .pytest_cache
