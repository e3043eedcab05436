# dilate-mclk: benches, tests and sign-off.
#   make BENCH CORNER=tt   one bench at one corner, by hand (run folder build/run/BENCH-CORNER/)
#   make test              the project's own tests (what .ci/run calls)
#   make signoff           signoff run on every configuration in signoff/
#   make deps              the Python packages of requirements.txt (every target above runs it first)
CORNER ?= tt
PYTHON ?= python3
MODEL_BIN := build/model/mdll_model
LOGIC_BIN := build/model/mdll_logic_bench
BENCHES := $(basename $(notdir $(wildcard benches/[a-z]*.py)))
BENCHES := $(filter-out spicerun measure loopdeck presets plots wire2,$(BENCHES))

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

# the tests run the model's and the logic bench's executables: built first (a fresh clone has neither)
test: $(DEPS) $(MODEL_BIN) $(LOGIC_BIN)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run signoff/mdll.toml

# ---- The calibration and control logic (rtl/): lint, synthesis and the reset test ----
#   make rtl-lint     Verilator lint (-Wall) of rtl/*.sv, top mdll_ctrl; any warning fails
#   make rtl-synth    Yosys (read_slang, synth) of rtl/*.sv; fails on any latch or check problem; cell count
#   make reset-test   Icarus: tb/reset_tb.sv with rtl/*.sv; prints logic.unknown_outputs = N
#                     (the RTL has no delays and no timescale; the bench's 1 ns / 1 ps serves)
RTL_SV := $(sort $(wildcard rtl/*.sv))
RTL_RUN := build/run/rtl
# check -assert fails on any check problem; the select fails on any latch cell left after synth.
RTL_YOSYS := read_slang $(RTL_SV); synth -top mdll_ctrl; check -assert; \
  select -assert-none t:$$dlatch* t:$$adlatch* t:$$_DLATCH*; tee -o $(RTL_RUN)/stat.txt stat

.PHONY: rtl-lint rtl-synth reset-test

rtl-lint:
	verilator --lint-only -Wall --top-module mdll_ctrl $(RTL_SV)

rtl-synth:
	@mkdir -p $(RTL_RUN)
	TMPDIR=/tmp yosys -q -l $(RTL_RUN)/synth.log -p '$(RTL_YOSYS)'
	@awk '/^ +[0-9]+ +cells$$/ && n == "" {n = $$1} END {if (n == "") {print "rtl-synth: no cell count"; \
	  exit 1} print "rtl-synth: " n " cells, no latch, check clean"}' $(RTL_RUN)/stat.txt

reset-test:
	@mkdir -p $(RTL_RUN)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_RUN)/reset_tb.vvp -s reset_tb tb/reset_tb.sv $(RTL_SV)
	vvp -n $(RTL_RUN)/reset_tb.vvp

# ---- the loop model: C++17 around the Verilated logic (verilator --cc of rtl/, g++ -O2)
#   make model-bin   build/model/mdll_model (the model bench's executable)
#   make logic-bin   build/model/mdll_logic_bench (the logic bench's executable, tb/)
MODEL_SRC := model/loop.cpp model/params.cpp
MODEL_HDR := $(wildcard model/*.h)
# g++ -O2 for the model's sources and the Verilated logic alike (Verilator's own makefile would add -Os)
VERILATE := verilator --cc --exe --build -j 2 -O2 --top-module mdll_ctrl -CFLAGS "-O2 -std=c++17 -I$(CURDIR)/model" \
  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

.PHONY: model-bin logic-bin
model-bin: $(MODEL_BIN)
logic-bin: $(LOGIC_BIN)

$(MODEL_BIN): $(MODEL_SRC) model/main.cpp $(MODEL_HDR) $(RTL_SV)
	@mkdir -p build/model
	$(VERILATE) --Mdir build/model/obj_model -o mdll_model $(abspath $(MODEL_SRC) model/main.cpp) $(RTL_SV)
	cp build/model/obj_model/mdll_model $@

$(LOGIC_BIN): $(MODEL_SRC) tb/logic_bench.cpp $(MODEL_HDR) $(RTL_SV)
	@mkdir -p build/model
	$(VERILATE) --Mdir build/model/obj_logic -o mdll_logic_bench $(abspath $(MODEL_SRC) tb/logic_bench.cpp) $(RTL_SV)
	cp build/model/obj_logic/mdll_logic_bench $@

model loop ripple mismatch settle: $(MODEL_BIN)

# every bench that gates a transistor row (model, ring, window, ldo, loop, ripple) at tt, ss and ff with every
# local net's wire load doubled (signoff sim --at wire=2), and doc/wire_doubling.md from it: WIRE1 names a
# sign-off run's spec/values.csv for the wire = 1 column (WIRE1_RUN says which run it was); without it the
# same benches run at wire = 1 too. About 280 CPU minutes at wire = 2 (the spec part of CI), twice without WIRE1
.PHONY: wire2
wire2: $(DEPS) $(MODEL_BIN)
	WIRE1="$(WIRE1)" WIRE1_RUN="$(WIRE1_RUN)" $(PYTHON) benches/wire2.py run

# the full transistor lock runs (N = 16 with the 20 ps step, N = 10, from a 30 ps phase error): longer than
# the specification's 30 minutes a corner, so CI judges lock by the two-run form and this target records them
.PHONY: lock-full
lock-full: $(DEPS) $(MODEL_BIN)
	CORNER=$(CORNER) $(PYTHON) benches/loop.py --full

# the ripple bench's settled form (100 + 40 cycles, ripple at N = 16 and 10, quiet at 16; figures also in
# build/run/settled-CORNER/figures.txt for `benches/ripple.py report`): a hand run, not CI, about 45 CPU
# minutes for each of its three transistor runs; MDLL_PARAMS_DIR, where set, passes through
.PHONY: settled
settled: $(DEPS) $(MODEL_BIN)
	$(if $(MDLL_PARAMS_DIR),MDLL_PARAMS_DIR="$(MDLL_PARAMS_DIR)" )CORNER=$(CORNER) $(PYTHON) benches/ripple.py --settled

# the logic inside the whole-loop deck through ngspice's d_cosim: tb/cosim/mdll_cosim.sv around rtl/,
# built by ngspice's vlnggen (Verilator); `make cosim` runs a lock deck with it and without it side by side
COSIM_SO := build/cosim/mdll_cosim.so
.PHONY: cosim-so
cosim-so: $(COSIM_SO)
$(COSIM_SO): tb/cosim/mdll_cosim.sv $(RTL_SV)
	$(PYTHON) benches/cosim.py build
cosim: $(MODEL_BIN) $(COSIM_SO)

# the model's own tests (its blocks and jitter measurement; no Verilator)
.PHONY: model-test
model-test: build/model/test_model
	build/model/test_model
build/model/test_model: model/test_model.cpp model/params.cpp $(MODEL_HDR)
	@mkdir -p build/model
	g++ -O2 -std=c++17 -Wall -Wextra -o $@ model/test_model.cpp model/params.cpp
