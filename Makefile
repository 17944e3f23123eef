# westhermsense build and test

SHELL  := /bin/bash
PYTHON ?= python3
BUILD  := build
CONFIG := signoff/westhermsense.toml

.PHONY: all conversion test pytest signoff views flow datasheet

all: conversion

# Views every bench needs
views: netlist cosim layout

# Whole-circuit conversion at tt
conversion: views
	@set -o pipefail; signoff sim $(CONFIG) system --corner tt > $(BUILD)/conversion.log; \
	  grep -E '^system tt:' $(BUILD)/conversion.log | sed 's/^system tt: *//' | tr ',' '\n' | sed 's/^ *//' \
	  | grep -E '^(result_[123]|count_wave_[123]|t_valid_us|p_conv_mw)=' \
	  || { echo "the system bench printed no figures; see $(BUILD)/conversion.log"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/wts_sense.toml
	signoff run signoff/wts_vcobias.toml
	signoff run signoff/wts_vco.toml
	signoff run signoff/wts_vcoout.toml
	signoff run signoff/wts_lshift.toml
	signoff run $(CONFIG)

# Logic through the stock OpenROAD flow, from a clean build/flow
flow:
	flow/run.sh

# Datasheet from a finished signoff run; the run's inputs are checked against the commit
DATASHEET_RUN    ?= $(BUILD)/signoff/westhermsense
DATASHEET_COMMIT ?= $(shell git rev-parse --short HEAD)
DATASHEET_NAME   ?= signoff run of $(DATASHEET_COMMIT)

datasheet:
	$(PYTHON) -m westhermsense.datasheet --config $(CONFIG) --run $(DATASHEET_RUN) \
	  --commit $(DATASHEET_COMMIT) --name "$(DATASHEET_NAME)" --out doc/datasheet.md --plots doc/datasheet

test: pytest signoff
	@echo "--- signoff/pending: what is not met or not built yet"; cat signoff/pending

include tb/logic.mk
include xschem/netlist.mk
include layout/layout.mk
include benches/records.mk
include benches/crossings.mk
