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

.PHONY: all tools venv netlist run unit test clean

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

# Each leaf cell, with the unit cells it places, becomes one .subckt file; the top level is a subcircuit.
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) | tools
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

clean:
	rm -rf build
