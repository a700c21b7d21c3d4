# Sequencer: Icarus image for d_cosim and kit-cell netlist for the power-down bench

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SEQUENCER_RTL := rtl/sequencer.sv
SEQUENCER_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# The gate-level netlist leaves out lpflow cells, which have extra supply
# pins, and probe cells, which have no use in logic.
SEQUENCER_YOSYS := \
	read_liberty -lib $(SEQUENCER_LIBERTY); \
	read_slang $(SEQUENCER_RTL); \
	hierarchy -check -top sequencer; \
	synth -top sequencer -flatten; \
	dfflibmap -liberty $(SEQUENCER_LIBERTY); \
	abc -liberty $(SEQUENCER_LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*; \
	opt_clean -purge; \
	setundef -zero; \
	insbuf -buf sky130_fd_sc_hd__buf_1 A X; \
	opt_clean -purge; \
	check -assert; \
	stat -liberty $(SEQUENCER_LIBERTY); \
	write_verilog -noattr -noexpr -nohex -nodec build/sequencer_cells.v

.PHONY: sequencer
sequencer: build/sequencer.vvp build/sequencer_cells.spice

build/sequencer.vvp: $(SEQUENCER_RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer -o $@ $(SEQUENCER_RTL)

# abc can hang when TMPDIR is long and TERM is unset or dumb, so TMPDIR is
# pinned to /tmp.
build/sequencer_cells.v: $(SEQUENCER_RTL) rtl/sequencer.mk
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sequencer_yosys.log -p '$(SEQUENCER_YOSYS)'

build/sequencer_cells.spice: build/sequencer_cells.v scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py build/sequencer_cells.v $@ \
		--kit $(SEQUENCER_KIT_SPICE) --liberty $(SEQUENCER_LIBERTY) --top sequencer \
		--power vddd --ground vssd

build/sequencer_smoke.vvp: $(SEQUENCER_RTL) rtl/sequencer_smoke_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer_smoke_tb -o $@ $(SEQUENCER_RTL) rtl/sequencer_smoke_tb.sv

.PHONY: sequencer-smoke
sequencer-smoke: build/sequencer_smoke.vvp
	vvp -n build/sequencer_smoke.vvp | tee build/sequencer_smoke.log
	@grep -q '^failures = 0$$' build/sequencer_smoke.log

# Block benches, run by hand
# The decks name files under $ROOT, so they run from copies with the project
# root written in.
SEQUENCER_RUN := build/blocks/sequencer

.PHONY: sequencer-benches
sequencer-benches: build/sequencer.vvp build/sequencer_cells.spice
	@mkdir -p $(SEQUENCER_RUN)
	sed 's|\$$ROOT|$(CURDIR)|g' bench/sequencer_cosim.spice > $(SEQUENCER_RUN)/sequencer_cosim.spice
	sed -e 's|\$$ROOT/bench/sequencer_cosim.spice|sequencer_cosim.spice|' -e 's|\$$ROOT|$(CURDIR)|g' \
		bench/blocks/sequencer_cosim_tb.sp > $(SEQUENCER_RUN)/sequencer_cosim_tb.sp
	sed 's|\$$ROOT|$(CURDIR)|g' bench/blocks/sequencer_cells_tb.sp > $(SEQUENCER_RUN)/sequencer_cells_tb.sp
	cd $(SEQUENCER_RUN) && ngspice -b sequencer_cosim_tb.sp > sequencer_cosim_tb.log 2>&1
	cd $(SEQUENCER_RUN) && ngspice -b sequencer_cells_tb.sp > sequencer_cells_tb.log 2>&1
	@grep -h -E '^(pass|done|clear|strobe|ref_sel|screen|current|active|gated)[a-z_]* *=' \
		$(SEQUENCER_RUN)/sequencer_cosim_tb.log $(SEQUENCER_RUN)/sequencer_cells_tb.log

# Icarus benches around the model, the same runs as the sign-off's sequencer
# bench
SEQUENCER_BENCH_RUN := build/sequencer_bench

.PHONY: sequencer-bench
sequencer-bench:
	@rm -rf $(SEQUENCER_BENCH_RUN)
	@mkdir -p $(SEQUENCER_BENCH_RUN)
	SIGNOFF_DIR=$(SEQUENCER_BENCH_RUN) $(PYTHON) -m bagwick.sequencer_bench
