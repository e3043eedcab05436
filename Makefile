# dilate-mclk: benches, tests and sign-off.
#   make BENCH CORNER=tt   one bench at one corner, by hand (run folder build/run/BENCH-CORNER/)
#   make test              the project's own tests (what .ci/run calls)
#   make signoff           signoff run on every configuration in signoff/
CORNER ?= tt
PYTHON ?= python3
BENCHES := $(basename $(notdir $(wildcard benches/[a-z]*.py)))
BENCHES := $(filter-out spicerun measure loopdeck plots,$(BENCHES))

.PHONY: help test signoff spiceinit $(BENCHES)

help:
	@echo "benches: $(BENCHES)"; echo "make BENCH CORNER=tt|ss|ff; make test; make signoff"

$(BENCHES):
	CORNER=$(CORNER) $(PYTHON) benches/$@.py

spiceinit:
	@$(PYTHON) benches/spicerun.py spiceinit

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/mdll.toml
