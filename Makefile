# horizonclock: netlists from the xschem leaf cells, the main job and the tests.
#   make run    the whole transistor loop at typical (bench lock_tt), printing its figures
#   make test   unit tests of the project's measurement code, then signoff run on each configuration
# Both make what they need first: the netlists and a Python virtual environment (build/venv, NumPy >= 2 and
# pytest from PyPI), which stands first on PATH so that the benches' python3 is its interpreter.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools venv netlist run unit test clean logic-lint logic-unit logic-bench logic-reset logic-sweep model-typical crossings margin-mismatch lock-long loop-lead loop-plain plots

all: netlist

tools:
	@for t in xschem ngspice signoff verilator iverilog yosys; do \
	  command -v $$t >/dev/null || { echo "error: '$$t' is not on PATH; .ci/run installs or names what the project needs" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || { echo "error: the kit ihp-sg13g2 is not under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no xschemrc at $(XSCHEMRC)" >&2; exit 1; }

venv: $(VENV)/ready

$(VENV)/ready:
	@mkdir -p build
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check 'numpy>=2' pytest
	@$(PYTHON) -c 'import numpy, sys; sys.exit(0 if int(numpy.__version__.split(".")[0]) >= 2 else 1)' || { echo "error: NumPy 2 or newer is needed" >&2; exit 1; }
	@touch $@

netlist: tools $(NETLISTS)

# Each leaf cell, with the unit cells it places, becomes one .subckt file; the top level is a subcircuit. Every
# netlist depends on every schematic, so an edit to a unit cell reaches the cells that place it.
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch) | tools
	@mkdir -p build/cells "$${HOME:-/root}/.xschem"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* from $<" >&2; cat build/cells/$*.log >&2; exit 1; }
	@echo "netlisted $< -> $@"

run: netlist venv
	signoff sim signoff/horizonclock.toml lock_tt --corner tt

unit: venv
	$(PYTHON) -m pytest -q tests

test: netlist venv unit
	@set -eo pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; log=build/signoff-$$(basename $$c .toml).log; \
	  signoff run $$c | tee $$log; \
	  last=$$(tail -n 1 $$log); case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "error: verdict: $$last" >&2; exit 1;; esac; \
	done

# ---- logic (rtl/): lint in the three readers, the unit bench around a toy plant, the signoff benches by hand
RTL := rtl/pll_regs.sv rtl/pll_ctrl.sv
LOGIC_OUT := build/logic

logic-lint:
	@mkdir -p $(LOGIC_OUT)
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)
	iverilog -g2012 -o $(LOGIC_OUT)/lint.vvp $(RTL)
	yosys -p "read_slang $(RTL) --top pll_ctrl; synth -top pll_ctrl; stat" >$(LOGIC_OUT)/synth.log && grep -E "^ +[0-9]+ +cells" $(LOGIC_OUT)/synth.log

logic-unit:
	@mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/unit.vvp tb/ctrl_unit_tb.sv $(RTL)
	vvp -n $(LOGIC_OUT)/unit.vvp

logic-bench:
	@mkdir -p $(LOGIC_OUT)
	SIGNOFF_DIR=$(abspath $(LOGIC_OUT)) bash tb/run_logic.sh

logic-reset:
	@mkdir -p $(LOGIC_OUT)
	SIGNOFF_DIR=$(abspath $(LOGIC_OUT)) bash tb/run_logic_reset.sh

# targets at all 32 bands and halfway between them, a cold start each (about 0.6 ms of model time)
logic-sweep:
	@mkdir -p $(LOGIC_OUT)
	SIGNOFF_DIR=$(abspath $(LOGIC_OUT)) bash tb/run_logic.sh --build-only
	$(LOGIC_OUT)/logic_build/obj/logic_tb +params=tests/cases/model_typical.params +case=sweep | tee $(LOGIC_OUT)/sweep.log

# ---- model (model/): the real-number model's scenarios on the hand-written typical set (not a corner)
MODEL_OUT := build/model

model-typical: venv
	$(PYTHON) model/runmodel.py $(MODEL_OUT) tests/cases/model_typical.params unit step cold relock \
	  relock:relock_case=vlo relock:relock_case=vhi relock:div_offset_s=-200e-12 relock:div_offset_s=200e-12 \
	  relock:relock_case=fine

# The crossing corners, once outside CI: each block's shortest bench at ss_cold, ff_hot, ss_bcs, ff_wcs and
# ss_cold_q10, and bench model at ff_hot_hv (benches/extra/extra.toml); each bench's rows are printed and recorded
# in the README.
CROSSING_BENCHES := bias refbuf cmpwin pfd cp pfd_margin lpf vco_fine vco vco_drift div2 div16 outbuf outbuf_6g osc_clock
CROSSING_CORNERS := ss_cold,ff_hot,ss_bcs,ff_wcs,ss_cold_q10
crossings: netlist venv
	fail=0; for b in $(CROSSING_BENCHES); do signoff sim benches/extra/extra.toml $$b -j 2 \
	  --corner $(CROSSING_CORNERS) --out build/crossings/$$b > build/crossings-$$b.txt 2>&1 || fail=1; \
	  grep -E '^row' build/crossings-$$b.txt; done; \
	signoff sim benches/extra/extra.toml model --corner ff_hot_hv --out build/crossings/model \
	  > build/crossings-model.txt 2>&1 || fail=1; grep -E '^row' build/crossings-model.txt; \
	if [ $$fail -ne 0 ]; then echo "crossings: a bench missed a row or gave no figure (build/crossings-*.txt)"; exit 1; fi

# The lock detector's margin with mismatch: bench pfd_margin on 20 fixed-seed samples at tt (about 50 CPU-minutes;
# not in CI). Its spread sets the margin row's limit, the ripple plus 3 sigma; the figures are recorded in the README.
margin-mismatch: netlist venv
	signoff sim signoff/horizonclock.toml pfd_margin --corner tt --samples 20 -j 8 --out build/margin-mismatch \
	  > build/margin-mismatch.txt 2>&1; status=$$?; grep -E '^(row|pfd_margin)' build/margin-mismatch.txt; exit $$status

# The whole transistor loop at tt run long enough to settle (170 reference cycles, about 80 minutes; not in CI,
# where bench lock_tt runs 60 cycles in its 40 minutes); its figures are recorded in the README.
lock-long: netlist venv
	LOCK_TT_CYCLES=170 signoff sim benches/extra/extra.toml lock_tt --corner tt --out build/lock-long \
	  > build/lock-long.txt 2>&1; status=$$?; cat build/lock-long.txt; exit $$status

# Bench loop with DIV leading by 120 ps at the start, at the three corners, once outside CI: the model's agreement
# and settled error on the other sign, recorded in the README.
loop-lead: netlist venv
	LOOP_START_PS=-120 signoff sim signoff/horizonclock.toml loop --corner tt,slow,fast -j 3 --out build/loop-lead \
	  > build/loop-lead.txt 2>&1; status=$$?; grep -E '^(row|loop)' build/loop-lead.txt; exit $$status

# Bench loop's plain step from the lock voltage (no fast-mode preset, 170 reference cycles), at the three corners,
# once outside CI; its figures are recorded in the README.
loop-plain: netlist venv
	LOOP_PLAIN_STEP=1 signoff sim signoff/horizonclock.toml loop --corner tt,slow,fast -j 3 --out build/loop-plain \
	  > build/loop-plain.txt 2>&1; status=$$?; grep -E '^(row|loop)' build/loop-plain.txt; exit $$status

# The plots in doc/ from a signoff run's folder: make plots RUN=build/signoff/horizonclock LABEL="what made it".
# Matplotlib goes into the virtual environment only for this target.
plots: venv
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	$(VENV)/bin/python doc/plots.py "$(RUN)" "$(LABEL)"

clean:
	rm -rf build
