IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff

RTL_BUILD := build/rtl
RUN := build/run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every kit transistor gets model cards of its own, so a whole-generator run holds about 3.3 GB and is
# bound by memory bandwidth. Four such runs at once cost about a fifth more CPU than two (318 against
# 267 CPU minutes for the same circuit), so signoff gets at most two jobs, one per 5.5 GB of free
# memory and never more than the cores. CI then costs the same CPU on any machine.
JOBS ?= $(shell cores=$$(nproc); memory=$$(awk '/MemAvailable/ {print int($$2 / 5500000)}' /proc/meminfo); \
	[ "$$memory" -ge 1 ] || memory=1; [ "$$memory" -lt "$$cores" ] && cores=$$memory; \
	[ "$$cores" -gt 2 ] && cores=2; echo $$cores)

.PHONY: all setup rtl layout extracted layout-plot flow unit test run waveforms jitter datasheet-plots clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: $(RTL_BUILD)/tc_ring_counter.vvp

$(RTL_BUILD)/tc_ring_counter.vvp: rtl/tc_ring_counter.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# drawn array, for signoff/tc_array.toml
layout: setup
	$(PYTHON) layout/tc_array.py

# Magic's extraction with each device's parallel fingers merged, which signoff/theta_comb.toml simulates
extracted: layout
	$(SIGNOFF) extract signoff/tc_array.toml tc_array
	$(PYTHON) layout/merge_fingers.py build/extracted/tc_array.spice build/extracted/tc_array_merged.spice

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/tc_array.gds doc/plots/tc_array_layout.png

# counter through the stock OpenROAD flow, for the flow and sta benches
flow:
	NUM_CORES=$(JOBS) bash flow/run.sh

# measurement scripts
unit: setup
	$(PYTHON) -m pytest -q tests

# unit tests, then every signoff configuration, whole
test: unit rtl extracted flow
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

# main bench at typical on the extracted array, with a plot of the far-end waveform
run: setup rtl extracted
	$(SIGNOFF) sim signoff/theta_comb.toml main --corner tt --out $(RUN)
	$(PYTHON) scripts/plot_far_end.py $(RUN)/spec/main/tt/main_far.txt $(RUN)/main_far_end.png \
	    "main bench, tt" --source extracted
	$(PYTHON) scripts/plot_far_end.py $(RUN)/spec/main/tt/main_far.txt $(RUN)/main_far_end_all_taps.png \
	    "main bench, tt, all four taps at 63" --source extracted --window 66.8 69.5
	@echo "far-end waveforms: $(RUN)/main_far_end.png $(RUN)/main_far_end_all_taps.png"

# model bench at typical, then waveforms synthesized from its parameters
WAVEFORMS := build/waveforms

waveforms: setup extracted
	$(SIGNOFF) sim signoff/theta_comb.toml model --corner tt --out $(WAVEFORMS)/run
	$(PYTHON) scripts/model_plots.py $(WAVEFORMS)/run/spec/model/tt $(WAVEFORMS) doc/plots

# datasheet curves from the last whole signoff run of signoff/theta_comb.toml
datasheet-plots: setup
	$(PYTHON) scripts/datasheet_plots.py build/signoff/theta_comb doc/plots
	$(PYTHON) scripts/model_plots.py build/signoff/theta_comb/spec/model/tt $(WAVEFORMS) doc/plots

# tap-delay jitter at the four corners, an estimate from .noise
JITTER := build/jitter

jitter:
	@for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim benches/jitter.toml jitter --corner $$corner --out $(JITTER)/$$corner || exit 1; \
	done

clean:
	rm -rf build
