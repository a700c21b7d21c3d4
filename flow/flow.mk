# The sequencer through the kit's OpenROAD flow (FLOW_HOME), figures on stdout, work in build/flow/

PYTHON ?= python3

.PHONY: flow
flow:
	$(PYTHON) -m bagwick.flow --work build/flow
