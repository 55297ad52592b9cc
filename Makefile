# Pegarx build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 2

.PHONY: all conversion lna psrr compression model test pytest layout signoff sizing blocks psrr-step psrr-residual \
	psrr-whole psrr-compare settle-check crossed op-table trim if-response docs clean

all: conversion

# Run one bench at one corner and print its figures
conversion lna psrr compression model:
	$(SIGNOFF) sim signoff/pegarx.toml $@ --corner $(CORNER) -j $(JOBS)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Run every configuration whole; only SIGNOFF PASS is signed off
signoff: layout
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# Regenerate the npn13G2 sizing tables
sizing:
	$(PYTHON) sizing/hbt_tables.py --jobs 2

# Draw the LNA core layout and its picture
layout:
	$(PYTHON) layout/lna_core.py

# Block benches at CORNER, each in its own folder
blocks:
	$(PYTHON) -m pegarx.blocks --corner $(CORNER) benches/blocks/*.sp

# Supply rejection at 0.4 ps and reltol 1e-4 against the bench's own 0.8 ps and 1e-3
psrr-step:
	PEGARX_PSRR_STEP=0.4e-12 PEGARX_PSRR_RELTOL=1e-4 $(SIGNOFF) sim signoff/pegarx.toml psrr --corner tt --samples 2 \
	  -j $(JOBS)

# What the IF holds at the tone frequencies with the supply tones off. It prints no
# supply rejection, so signoff reports its rows as not measured.
psrr-residual:
	PEGARX_PSRR_TONE=0 $(SIGNOFF) sim signoff/pegarx.toml psrr --corner tt --samples 8 -j $(JOBS) \
	  --out build/signoff/psrr_residual

# Supply rejection from Fourier terms over whole periods of every tone in 100 ns
psrr-whole:
	PEGARX_PSRR_WHOLE=1 $(SIGNOFF) sim signoff/pegarx.toml psrr --corner tt --samples 8 -j $(JOBS) \
	  --out build/signoff/psrr_whole

# The bench's fit against whole periods on the same waveforms, and against the tones off
psrr-compare: psrr-whole psrr-residual
	$(PYTHON) -m pegarx.psrr build/signoff/psrr_whole --off build/signoff/psrr_residual

# Conversion gain 38 ns after a start from the operating point's temperatures
settle-check:
	PEGARX_COLD=1 PEGARX_SETTLE=38e-9 $(SIGNOFF) sim signoff/pegarx.toml conversion --corner tt

# The receiver's benches at corners that cross the specification's
CROSSED := fast_hot_low,hbt_slow_passives_fast,hbt_fast_passives_slow
crossed:
	-$(SIGNOFF) sim benches/crossed.toml conversion --corner $(CROSSED) -j $(JOBS)
	-$(SIGNOFF) sim benches/crossed.toml lna --corner $(CROSSED) -j $(JOBS)
	-$(SIGNOFF) sim benches/crossed.toml psrr --corner $(CROSSED) --samples 0 -j $(JOBS)

# Operating point of every npn13G2 and bias output at the headroom corners
op-table:
	$(SIGNOFF) sim signoff/pegarx.toml op_table --corner fast_cold,slow_cold -j $(JOBS)

# Production trim at each corner of CORNER, its code and measured residual written into the datasheet
COMMIT = commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- cells pegarx benches || echo ' with changes')
comma := ,
trim:
	$(SIGNOFF) sim signoff/pegarx.toml trim --corner $(CORNER) -j $(JOBS)
	@set -e; for corner in $(subst $(comma), ,$(CORNER)); do \
	  $(PYTHON) -m pegarx.datasheet build/signoff/pegarx.sim.trim --trim $$corner --label "make trim at $(COMMIT)"; \
	done

# Conversion gain at IF 0.5, 1 and 1.5 GHz after trim at each corner of CORNER, written into
# the datasheet's IF response table
if-response:
	$(SIGNOFF) sim signoff/pegarx.toml if_response --corner $(CORNER) -j $(JOBS)
	@set -e; for corner in $(subst $(comma), ,$(CORNER)); do \
	  $(PYTHON) -m pegarx.datasheet build/signoff/pegarx.sim.if_response --if-response $$corner \
	    --label "make if-response at $(COMMIT)"; \
	done

# Datasheet tables and plots from a whole signoff run, named by LABEL
RUN ?= build/signoff/pegarx
docs:
	@test -n "$(LABEL)" || { echo "set LABEL to the run's name"; exit 1; }
	$(PYTHON) -m pegarx.datasheet $(RUN) --label "$(LABEL)"
	$(PYTHON) -m pegarx.plots $(RUN) --label "$(LABEL)"

clean:
	rm -rf build
