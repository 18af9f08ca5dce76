# welkin_biquad: one target per view and step. Every target exits non-zero on failure.
# PDK_ROOT comes from the environment (export PDK_ROOT=/path/holding/sky130A).
PDK_ROOT ?=
PDK ?= sky130A
export PDK_ROOT PDK

PY := .venv/bin/python
BUILD := build
SHORT ?= 0
export SHORT

.PHONY: all setup check-env analysis netlist sim datasheet test clean
.DEFAULT_GOAL := all

# Main job: characterise the block and write its datasheet.
all: datasheet

setup: .venv/.done
.venv/.done: requirements.txt
	python3.11 -m venv .venv || python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

check-env: setup
	@$(PY) -m welkin.check_env

# Milestone 1: hand analysis -> design file (design/) and report (docs/hand_analysis.md).
analysis: setup check-env
	$(PY) -m welkin.analysis.run

netlist: analysis
	$(PY) -m welkin.netlist

sim: netlist
	$(PY) -m welkin.runner

datasheet: analysis
	$(PY) -m welkin.datasheet

test: setup check-env
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
