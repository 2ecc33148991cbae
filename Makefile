# shuquad: simulation, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
OSC_RUN = build/signoff/shuquad.sim.osc/spec/osc/$(CORNER)

.PHONY: sim test pytest signoff margin reenable crossings ripple-mc clean

# osc bench at one corner, with its figures and the datasheet plot
sim:
	$(SIGNOFF) sim signoff/shuquad.toml osc --corner $(CORNER) --samples 0
	$(PYTHON) -m shuquad.plots osc $(OSC_RUN)/osc.raw doc/osc_$(CORNER).png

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

# outside CI: the ripple rows at the eight mismatch samples, about 100 CPU-minutes
ripple-mc: layout
	$(SIGNOFF) run records/ripple.toml

# outside CI: block decks, trim search and T1 window at the crossings, then the tables of doc/crossings.md
# (it exits 1, after writing the tables, when a block or osc run failed or a trim missed 1 %)
CROSSING_JOBS ?= 2
crossings: layout
	$(PYTHON) -m shuquad.crossings run --drawn --jobs $(CROSSING_JOBS) --signoff $(SIGNOFF); status=$$?; \
	$(PYTHON) -m shuquad.crossings doc && exit $$status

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
