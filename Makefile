# Bagwick: build, benches and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
export TMPDIR := /tmp

.PHONY: all install build refs macro test pytest signoff sizing clean

all: install build macro

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

include rtl/sequencer.mk

build: build/sequencer.vvp build/sequencer_cells.spice refs

# tester references from the chip bench's own netlist, at tt
refs: build/refs.inc

build/refs.inc: bench/chip.sp bench/board.spice build/sequencer.vvp $(wildcard spice/*.spice) bagwick/refs.py
	$(PYTHON) -m bagwick.refs --out $@

# the whole macro at the typical corner
macro: build
	signoff sim signoff/bagwick.toml chip --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/bagwick.toml -j $(JOBS)

# Latin hypercube sweep, kriging fit, swarm and corner check; writes build/sizing/
sizing:
	$(PYTHON) -m bagwick.sizing sweep --jobs $(JOBS)
	$(PYTHON) -m bagwick.sizing fit
	$(PYTHON) -m bagwick.sizing check --jobs $(JOBS)

clean:
	rm -rf build
