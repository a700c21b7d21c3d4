# Bagwick: build, benches and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
export TMPDIR := /tmp

.PHONY: all install build layout layout-plot refs macro wake wake-record test pytest signoff sizing clean

all: install build macro

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

include rtl/sequencer.mk
include bench/records.mk
include flow/flow.mk

build: build/sequencer.vvp build/sequencer_cells.spice layout

# the drawn core and M1's gate resistance, which the macro reads; drawn afresh every time, in seconds
layout:
	$(PYTHON) layout/core.py

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/bagwick_core.gds doc/img/core.png

# tester references, searched at tt on the netlist that signoff simulates
# The sim's verdict is ignored because a drift from the old references is the reason to remake them.
# The run folder is cleared first, so a failed search leaves no refs.inc and the copy fails.
REFS_RUN := build/signoff/refs

refs: build/sequencer.vvp layout
	rm -rf $(REFS_RUN)
	-signoff sim signoff/bagwick.toml refs --corner tt --out $(REFS_RUN)
	cp $(REFS_RUN)/spec/refs/tt/refs.inc bench/refs.inc

# the whole macro at the typical corner
macro: build
	signoff sim signoff/bagwick.toml chip --corner tt

# the wake-up screen at every corner; CI runs it at ss_cold alone
WAKE_RUN := build/signoff/wake
wake: build
	rm -rf $(WAKE_RUN)
	-signoff sim signoff/bagwick.toml wake_chip --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out $(WAKE_RUN) -j $(JOBS)
	$(MAKE) wake-record COMMIT="$(COMMIT)"

# the record of the last make wake, from its run folder
wake-record:
	mkdir -p doc/runs
	{ echo "# wake_chip at every corner"; echo; \
	  echo "Written by \`make wake\` (\`signoff sim signoff/bagwick.toml wake_chip\` at the five corners, extracted core) from the run's spec/table.md, run on commit $(COMMIT). CI runs the row at ss_cold alone."; \
	  echo; cat $(WAKE_RUN)/spec/table.md; echo; echo '```'; cat $(WAKE_RUN)/spec/values.csv; echo '```'; } > doc/runs/wake_chip.md

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/bagwick_core.toml -j $(JOBS)
	signoff run signoff/bagwick.toml -j $(JOBS)

# Latin hypercube sweep, kriging fit, swarm and corner check; writes build/sizing/
sizing:
	$(PYTHON) -m bagwick.sizing sweep --jobs $(JOBS)
	$(PYTHON) -m bagwick.sizing fit
	$(PYTHON) -m bagwick.sizing check --jobs $(JOBS)

clean:
	rm -rf build
