# dilate-mclk: benches, tests and sign-off.
#   make BENCH CORNER=tt   one bench at one corner, by hand (run folder build/run/BENCH-CORNER/)
#   make test              the project's own tests (what .ci/run calls)
#   make signoff           signoff run on every configuration in signoff/
#   make deps              the Python packages of requirements.txt (every target above runs it first)
CORNER ?= tt
PYTHON ?= python3
BENCHES := $(basename $(notdir $(wildcard benches/[a-z]*.py)))
BENCHES := $(filter-out spicerun measure loopdeck plots,$(BENCHES))

.PHONY: help test signoff spiceinit deps $(BENCHES)

help:
	@echo "benches: $(BENCHES)"; echo "make BENCH CORNER=tt|ss|ff; make test; make signoff"

# The packages are installed once a machine (the stamp in build/ marks it, renewed when the list changes).
DEPS := build/.deps-installed
deps: $(DEPS)
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p build && touch $@

$(BENCHES): $(DEPS)
	CORNER=$(CORNER) $(PYTHON) benches/$@.py

spiceinit:
	@$(PYTHON) benches/spicerun.py spiceinit

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run signoff/mdll.toml
