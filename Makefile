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

# CI RECORD
# After `make check` in a clean clone, what each bench printed in that sign-off run, its table,
# and each run's start and wall time from its folder's files, so that every figure the README
# quotes from CI has its log under runs/ci/. Wall times are whole minutes.
CI_RUN := build/signoff/pll/spec
.PHONY: ci-record
ci-record:
	test -f $(CI_RUN)/table.md
	commit="$(RECORD_COMMIT)"; \
	rm -rf runs/ci && mkdir -p runs/ci; \
	first=$$(stat -c %Y $(CI_RUN)/*/*/command.log.cmd | sort -n | head -n 1); \
	echo "bench,point,start_min,wall_min,cpu_min" > runs/ci/times.csv; \
	for log in $(CI_RUN)/*/*/command.log; do \
	  point=$${log#$(CI_RUN)/}; point=$${point%/command.log}; \
	  { echo "command: signoff run signoff/pll.toml, bench $${point%%/*} at $${point#*/}"; \
	    echo "commit: $$commit"; \
	    sed -e 's|$(CURDIR)/||g' -e 's|$(CURDIR)|.|g' "$$log"; } > runs/ci/$${point//\//_}.log; \
	  start=$$(stat -c %Y $$log.cmd); end=$$(stat -c %Y $$log); \
	  cpu=$$(sed -n 's/^cpu_min = //p' $$log | tail -n 1); \
	  echo "$${point%%/*},$${point#*/},$$(( (start - first) / 60 )),$$(( (end - start + 30) / 60 )),$$cpu" >> runs/ci/times.csv; \
	done
	{ echo "Written by \`signoff run signoff/pll.toml\` (spec/table.md) in the clean-clone CI run of commit $$(git rev-parse --short HEAD), recorded by \`make ci-record\`."; \
	  echo; cat $(CI_RUN)/table.md; } > runs/ci/table.md

# PLANTED SLIPS
# Each patch in tests/slips/ goes on its own copy of the tree, where the suite must fail.
.PHONY: slips
slips:
	commit="$(RECORD_COMMIT)"; \
	{ echo "command: make slips (tests/slips/run.sh)"; echo "commit: $$commit"; \
	  status=0; bash tests/slips/run.sh || status=$$?; \
	  echo "exit status: $$status"; } > runs/slips.log
	cat runs/slips.log
	grep -q '^exit status: 0$$' runs/slips.log

# RECORDED RUNS
# Each record takes git's status before its log is opened, because the redirect truncates the
# tracked log and would mark every tree as changed.
# The loop bench runs through signoff, in signoff's own ngspice setup and within the bench's
# minutes, as CI runs it. The record keeps what the bench printed and signoff's exit status.
# The record names the commit and drops the checkout's own path.
LOCK_RUN := $(SIM)/pll.sim.loop/spec/loop/tt
lock: all
	rm -rf $(SIM)/pll.sim.loop && mkdir -p build
	commit="$(RECORD_COMMIT)"; \
	status=0; \
	signoff sim signoff/pll.toml loop --corner tt > build/lock.log 2>&1 || status=$$?; \
	{ echo "command: signoff sim signoff/pll.toml loop --corner tt"; \
	  echo "commit: $$commit"; \
	  cat $(LOCK_RUN)/command.log 2>&1 || status=1; \
	  echo "exit status: $$status"; } | sed -e 's|$(CURDIR)/||g' -e 's|$(CURDIR)|.|g' > runs/lock_tt.log
	cat runs/lock_tt.log
	grep -q '^exit status: 0$$' runs/lock_tt.log
	$(PYTHON) -m model.plots lock $(LOCK_RUN) doc/lock_transient.png \
	  "lock transient at tt, schematic, make lock through signoff"

# The converter bench's 25 ps step, with its breakpoints, against a 10 ps step: the white error
# referred to TIN of one 32-sample record, with the quantization removed by the ideal converter on
# the same ring phases. The bench runs through signoff sim in signoff's own setup, on the make
# targets' configuration, and the record keeps what it printed.
STEP_RUN := $(SIM)/records.sim.tdc_step/spec/tdc_step/tt
.PHONY: tdc-step
tdc-step: all
	rm -rf $(SIM)/records.sim.tdc_step
	commit="$(RECORD_COMMIT)"; \
	{ echo "command: make tdc-step (signoff sim benches/records.toml tdc_step --corner tt)"; \
	  echo "commit: $$commit"; \
	  status=0; signoff sim benches/records.toml tdc_step --corner tt 2>&1 || status=$$?; \
	  cat $(STEP_RUN)/command.log 2>&1 || status=1; \
	  echo "exit status: $$status"; } | sed -e 's|$(CURDIR)/||g' -e 's|$(CURDIR)|.|g' > runs/tdc_step.log
	cat runs/tdc_step.log
	grep -q '^exit status: 0$$' runs/tdc_step.log

# Each corner at its own temperature, ff at 105 C, where the top of the range is lowest, and ss
# with the kit's low resistors and caps, where the bottom is highest (corner:conditions:record).
# Without --at temp and low_passives, signoff sim also runs the rows at 105 C and with low
# resistors and caps at every corner, several benches at once.
# signoff sim fails a point where any row misses there, so every point runs and is recorded first.
TUNING_POINTS := tt:temp=27,low_passives=0:tt ss:temp=105,low_passives=0:ss ff:temp=-40,low_passives=0:ff ff:temp=105,low_passives=0:ff_hot ss:temp=105,low_passives=1:ss_low_passives
DCO_RUN := $(SIM)/pll.sim.dco/spec/dco
tuning:
	mkdir -p build
	commit="$(RECORD_COMMIT)"; failed=0; \
	for point in $(TUNING_POINTS); do \
	  corner=$${point%%:*}; rest=$${point#*:}; at=$${rest%%:*}; name=$${rest#*:}; \
	  command="signoff sim signoff/pll.toml dco --corner $$corner --at $${at//,/ --at }"; \
	  { echo "command: make tuning ($$command)"; echo "commit: $$commit"; } > runs/dco_$$name.log; \
	  status=0; $$command > build/dco_$$name.out 2>&1 || status=$$?; \
	  tee -a runs/dco_$$name.log < build/dco_$$name.out; \
	  echo "exit status: $$status" | tee -a runs/dco_$$name.log; \
	  test $$status -eq 0 || failed=1; \
	  test $$(ls -d $(DCO_RUN)/*/ | wc -l) -eq 1 || exit 1; \
	  cp $(DCO_RUN)/*/bands.csv build/bands_$$name.csv || exit 1; done; \
	$(PYTHON) -m model.plots tuning build doc/tuning_curves.png \
	  "coarse bands at fine codes 0 and 64, schematic, make tuning"; \
	exit $$failed

clean:
	rm -rf build

# OSCILLATOR DRIFT
# Two held-code wakes of 600 ns take 10 to 20 minutes each, so they run through the records
# configuration, which CI does not pick up. They are judged in 10 ns windows from 40 ns after en
# rises, against the fine step at 3.2 GHz that the bench measures beside them. signoff prints the
# figures alone, so the record adds the bench's own output.
DRIFT_RUN := $(SIM)/records.sim.drift/spec/drift/tt
.PHONY: drift
drift: all
	rm -rf $(SIM)/records.sim.drift
	commit="$(RECORD_COMMIT)"; \
	{ echo "command: make drift (signoff sim benches/records.toml drift --corner tt)"; \
	  echo "commit: $$commit"; \
	  status=0; signoff sim benches/records.toml drift --corner tt 2>&1 || status=$$?; \
	  echo "bench output:"; cat $(DRIFT_RUN)/command.log 2>&1 || true; \
	  echo "exit status: $$status"; } | sed -e 's|$(CURDIR)/||g' -e 's|$(CURDIR)|.|g' > runs/dco_drift_tt.log
	cat runs/dco_drift_tt.log
	grep -q '^exit status: 0$$' runs/dco_drift_tt.log
