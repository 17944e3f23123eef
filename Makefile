# westhermsense: build and test entry points (run from the repository's root).
#   make          the whole-circuit conversion at tt (bench system through signoff): prints the
#                 count, the time to the first result and the conversion power
#   make test     what CI runs: the Python tests, then `signoff run` of the configuration (which runs
#                 every bench, the logic's Verilator bench among them), then the pending list
#   make netlist  the leaf cells' SPICE netlists from their xschem schematics, into build/xschem/
#   make cosim    the logic's d_cosim library, build/cosim/wts_ctrl_cosim.so
SHELL  := /bin/bash
PYTHON ?= python3
BUILD  := build
CONFIG := signoff/westhermsense.toml

.PHONY: all conversion test pytest signoff views

all: conversion

# The views every bench needs: leaf netlists and the logic's co-simulation library.
views: netlist cosim

# signoff sim prints a bench's figures on one line, `system tt: name=value, ...`.
conversion: views
	@set -o pipefail; signoff sim $(CONFIG) system --corner tt > $(BUILD)/conversion.log; \
	  grep -E '^system tt:' $(BUILD)/conversion.log | sed 's/^system tt: *//' | tr ',' '\n' | sed 's/^ *//' \
	  | grep -E '^(result_[123]|count_wave_[123]|t_valid_us|p_conv_mw)=' \
	  || { echo "the system bench printed no figures; see $(BUILD)/conversion.log"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run $(CONFIG)

test: pytest signoff
	@echo "--- signoff/pending: what is not met or not built yet"; cat signoff/pending

# The logic: Verilator bench, lint, synthesis check and the d_cosim library (tb/logic.mk).
include tb/logic.mk
# The leaf cells' netlists from xschem (xschem/netlist.mk).
include xschem/netlist.mk

include benches/crossings.mk
