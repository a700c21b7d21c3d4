# Records kept by make targets, on the extracted core through bench/records.toml
# Each target clears its run folder first and writes what it found, failures too, into doc/runs/.

RECORDS := bench/records.toml
CROSSINGS := ss_hot_passives_low,ss_cold_passives_low,ff_hot_passives_high,ff_cold_passives_high,ff_hot_low_supply
CORNER_LIST := tt,ss_hot,ss_cold,ff_hot,ff_cold
RECORDS_RUN := build/signoff/records
# the tree the sims run on, taken when make starts; -dirty marks uncommitted changes
ifndef COMMIT
COMMIT := $(shell git describe --always --dirty)
endif

.PHONY: two-tone crossings touchstone datasheet

# IIP3 of a two-tone transient at tt and ff_cold beside the cubic fit of the model bench
TWO_TONE_CORNERS := tt,ff_cold

two-tone: build
	rm -rf $(RECORDS_RUN)/two_tone $(RECORDS_RUN)/model $(RECORDS_RUN)/model_tt
	-signoff sim $(RECORDS) two_tone --corner $(TWO_TONE_CORNERS) --at tone_dbm=-35,-30,-25 --out $(RECORDS_RUN)/two_tone -j 2
	-signoff sim $(RECORDS) model --corner $(TWO_TONE_CORNERS) --out $(RECORDS_RUN)/model -j 2
	mkdir -p doc/runs
	$(PYTHON) -m bagwick.records two-tone $(RECORDS_RUN) doc/runs/two_tone.md "$(COMMIT)"

# sparam, noise, the inner screen points and the screen's edges as receive gain where process meets the other
# end of the passives' spread
crossings: build
	rm -rf $(RECORDS_RUN)/crossings
	-signoff sim $(RECORDS) sparam --corner $(CROSSINGS) --out $(RECORDS_RUN)/crossings/sparam -j $(JOBS)
	-signoff sim $(RECORDS) noise --corner $(CROSSINGS) --out $(RECORDS_RUN)/crossings/noise -j $(JOBS)
	-signoff sim $(RECORDS) chip --corner $(CROSSINGS) --at out_dbm=-14,-12 --samples 0 --out $(RECORDS_RUN)/crossings/chip -j $(JOBS)
	-signoff sim $(RECORDS) model --corner $(CROSSINGS) --out $(RECORDS_RUN)/crossings/model -j $(JOBS)
	mkdir -p doc/runs
	$(PYTHON) -m bagwick.records crossings $(RECORDS_RUN)/crossings doc/runs/crossings.md "$(COMMIT)"

# Touchstone files of the receive path at every corner, into build/touchstone/
touchstone: build
	rm -rf $(RECORDS_RUN)/touchstone build/touchstone
	signoff sim signoff/bagwick.toml sparam --corner $(CORNER_LIST) --out $(RECORDS_RUN)/touchstone -j $(JOBS)
	mkdir -p build/touchstone
	for corner in $(subst $(comma), ,$(CORNER_LIST)); do \
	  cp $(RECORDS_RUN)/touchstone/spec/sparam/$$corner/sparam.s2p build/touchstone/bagwick_$$corner.s2p; done

comma := ,

# The datasheet's plots and table from a finished sign-off run; RUN names it
DATASHEET_FOLDER ?= build/signoff/bagwick
datasheet:
	$(PYTHON) -m bagwick.datasheet $(DATASHEET_FOLDER) --run "$(RUN)"
