SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
SIM := build/signoff
# Commit named in a run's record, marked when the tree differs from it
RECORD_COMMIT = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo ' with uncommitted changes')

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
# Each record takes git's status before its log is opened, because the redirect truncates the
# tracked log and would mark every tree as changed.
# The loop bench runs here outside signoff, with the corner header and cells that signoff writes
# for the model bench (the same cells), so that a run longer than the bench's 60 minutes still
# records its figures. The model bench's own rows are not judged here, so its exit status is not.
# The record names the commit and drops the checkout's own path.
LOCK := build/lock
LOCK_CORNER := $(SIM)/pll.sim.model/spec/model/tt
lock: all
	rm -rf $(LOCK) && mkdir -p $(LOCK)
	signoff sim signoff/pll.toml model --corner tt > $(LOCK)/model.log || true
	test -s $(LOCK_CORNER)/header.spice
	test -s $(LOCK_CORNER)/cells.spice
	commit="$(RECORD_COMMIT)"; \
	{ echo "command: make lock (python3 benches/loop.py at tt with the model bench's header and cells)"; \
	  echo "commit: $$commit"; \
	  status=0; \
	  SIGNOFF_HEADER=$(abspath $(LOCK_CORNER)/header.spice) SIGNOFF_NETLIST=$(abspath $(LOCK_CORNER)/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(LOCK)) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
	    $(PYTHON) benches/loop.py 2>&1 || status=$$?; \
	  echo "exit status: $$status"; } | sed -e 's|$(CURDIR)/||g' -e 's|$(CURDIR)|.|g' > runs/lock_tt.log
	cat runs/lock_tt.log
	grep -q '^exit status: 0$$' runs/lock_tt.log
	$(PYTHON) -m model.plots lock $(LOCK) doc/lock_transient.png \
	  "lock transient at tt, schematic, make lock"

# The converter bench's 25 ps step against a 10 ps step: words of the same 32-sample record.
# The runs take the corner header and cells that signoff writes for the nominal mismatch bench.
STEP_CORNER := $(SIM)/pll.sim.tdc_match/spec/tdc_match/tt
.PHONY: tdc-step
tdc-step: all
	rm -rf build/tdc_step && mkdir -p build/tdc_step
	signoff sim signoff/pll.toml tdc_match --corner tt --samples 0 > build/tdc_step/corner.log || true
	test -s $(STEP_CORNER)/header.spice
	test -s $(STEP_CORNER)/cells.spice
	commit="$(RECORD_COMMIT)"; \
	{ echo "command: make tdc-step (TDC_STEP_CHECK=1 python3 benches/tdc.py at tt with the tdc_match bench's header and cells)"; \
	  echo "commit: $$commit"; \
	  status=0; \
	  TDC_STEP_CHECK=1 SIGNOFF_HEADER=$(abspath $(STEP_CORNER)/header.spice) SIGNOFF_NETLIST=$(abspath $(STEP_CORNER)/cells.spice) \
	  SIGNOFF_DIR=$(abspath build/tdc_step) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
	    $(PYTHON) benches/tdc.py 2>&1 || status=$$?; \
	  echo "exit status: $$status"; } | sed -e 's|$(CURDIR)/||g' -e 's|$(CURDIR)|.|g' > runs/tdc_step.log
	cat runs/tdc_step.log
	grep -q '^exit status: 0$$' runs/tdc_step.log

tuning:
	mkdir -p build
	commit="$(RECORD_COMMIT)"; \
	for corner in tt ss ff; do \
	  { echo "command: make tuning (signoff sim signoff/pll.toml dco --corner $$corner)"; echo "commit: $$commit"; } \
	    > runs/dco_$$corner.log; \
	  status=0; signoff sim signoff/pll.toml dco --corner $$corner > build/dco_$$corner.out 2>&1 || status=$$?; \
	  tee -a runs/dco_$$corner.log < build/dco_$$corner.out; \
	  test $$status -eq 0 || exit 1; \
	  cp $(SIM)/pll.sim.dco/spec/dco/$$corner/bands.csv build/bands_$$corner.csv || exit 1; done
	$(PYTHON) -m model.plots tuning build doc/tuning_curves.png \
	  "coarse bands at fine codes 0 and 64, schematic, make tuning"

clean:
	rm -rf build

# OSCILLATOR DRIFT
# Two held-code wakes of 600 ns take 10 to 20 minutes each, so they stay out of signoff. They
# are judged in 10 ns windows from 40 ns after en rises. The dco bench at tt runs first: it
# leaves the corner header and cells, and the fine step that the drift is judged by. Its own
# rows are not judged here, so its exit status is not.
DRIFT := build/drift
.PHONY: drift
drift: all
	rm -rf $(DRIFT) && mkdir -p $(DRIFT)
	commit="$(RECORD_COMMIT)"; \
	{ echo "command: make drift"; echo "commit: $$commit"; } > runs/dco_drift_tt.log
	signoff sim signoff/pll.toml dco --corner tt 2>&1 | tee -a runs/dco_drift_tt.log || true
	test -s $(SIM)/pll.sim.dco/spec/dco/tt/bands.csv
	SIGNOFF_HEADER=$(abspath $(SIM)/pll.sim.dco/spec/dco/tt/header.spice) \
	SIGNOFF_NETLIST=$(abspath $(SIM)/pll.sim.dco/spec/dco/tt/cells.spice) \
	SIGNOFF_DIR=$(abspath $(DRIFT)) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
	  $(PYTHON) benches/dco.py --drift $(abspath $(SIM)/pll.sim.dco/spec/dco/tt/bands.csv) 2>&1 | tee -a runs/dco_drift_tt.log
