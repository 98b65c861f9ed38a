SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
SIM := build/signoff

.PHONY: all rtl logic flow test signoff check lock tuning clean

all: rtl

# LOGIC
rtl: build/rtl/pll_logic.vvp

build/rtl/pll_logic.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s pll_logic $(RTL)

logic: rtl
	$(PYTHON) -m pytest -q tests/test_logic_rtl.py tests/test_logic_cosim.py
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# RECORDED RUNS
# The loop bench runs here outside signoff, with the corner header and cells that signoff writes
# for the model bench (the same cells), so that a run longer than the bench's 60 minutes still
# records its figures. The model bench's own rows are not judged here, so its exit status is not.
LOCK := build/lock
lock: all
	rm -rf $(LOCK) && mkdir -p $(LOCK)
	signoff sim signoff/pll.toml model --corner tt > $(LOCK)/model.log || true
	test -s $(SIM)/pll.sim.model/spec/model/tt/header.spice
	test -s $(SIM)/pll.sim.model/spec/model/tt/cells.spice
	SIGNOFF_HEADER=$(abspath $(SIM)/pll.sim.model/spec/model/tt/header.spice) \
	SIGNOFF_NETLIST=$(abspath $(SIM)/pll.sim.model/spec/model/tt/cells.spice) \
	SIGNOFF_DIR=$(abspath $(LOCK)) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
	  $(PYTHON) benches/loop.py 2>&1 | tee runs/lock_tt.log
	$(PYTHON) -m model.plots lock $(LOCK) doc/lock_transient.png \
	  "lock transient at tt, schematic, make lock"

tuning:
	for corner in tt ss ff; do signoff sim signoff/pll.toml dco --corner $$corner | tee runs/dco_$$corner.log || exit 1; \
	  cp $(SIM)/pll.sim.dco/spec/dco/$$corner/bands.csv build/bands_$$corner.csv || exit 1; done
	$(PYTHON) -m model.plots tuning build doc/tuning_curves.png \
	  "coarse bands at fine codes 0 and 64, schematic, make tuning"

clean:
	rm -rf build
