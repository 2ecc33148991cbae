# shuquad: simulation, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
OSC_RUN = build/signoff/shuquad.sim.osc/spec/osc/$(CORNER)

.PHONY: sim test pytest signoff margin reenable clean

# osc bench at one corner, with its figures and the datasheet plot
sim:
	$(SIGNOFF) sim signoff/shuquad.toml osc --corner $(CORNER) --samples 0
	$(PYTHON) -m shuquad.plots osc $(OSC_RUN)/osc.raw doc/osc_$(CORNER).png

# what CI runs: unit tests, then sign-off of every configuration
test: pytest signoff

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

clean:
	rm -rf build .pytest_cache
