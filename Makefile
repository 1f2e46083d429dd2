# ==============================================================================
# Makefile                  Lofkel build and test targets
# ==============================================================================

SHELL  := /bin/bash
PYTHON ?= python3

BUILD     := build
RTL_BUILD := $(BUILD)/rtl

PDK_ROOT  ?= /opt/pdk
CELLS_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

CTRL_RTL     := rtl/lofkel_ctrl.sv
COSIM_RTL    := $(CTRL_RTL) rtl/lofkel_ctrl_cosim.sv
COSIM_HALVES := 128 32 16 4
CELLS_HALF   := 4

COSIM_VVP  := $(foreach half,$(COSIM_HALVES),$(RTL_BUILD)/ctrl_h$(half).vvp)
CELLS_JSON := $(RTL_BUILD)/ctrl_cells.json
CELLS_SP   := $(RTL_BUILD)/ctrl_cells.sp

.PHONY: all rtl test-logic test test-unit convert waveforms clean
.DELETE_ON_ERROR:

all: rtl

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# The d_cosim decks load ctrl_h128.vvp for full conversions, ctrl_h16.vvp for
# the offset and supply benches and ctrl_h32.vvp for the settling bench. The
# iq bench simulates the kit cells of a HALF = 4 build, with wire loads from
# the default wire-load model of the typical Liberty.

rtl: $(COSIM_VVP) $(CELLS_SP)

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/ctrl_h%.vvp: $(COSIM_RTL) | $(RTL_BUILD)
	iverilog -g2012 -P lofkel_ctrl_cosim.HALF=$* -o $@ $(COSIM_RTL)

# Yosys writes ctrl_cells.v and ctrl_cells_stat.txt beside the JSON
$(CELLS_JSON): $(CTRL_RTL) scripts/synth_ctrl.tcl | $(RTL_BUILD)
	CTRL_HALF=$(CELLS_HALF) yosys -q -l $(RTL_BUILD)/synth_ctrl.log -c scripts/synth_ctrl.tcl

$(CELLS_SP): $(CELLS_JSON) scripts/ctrl_spice.py
	$(PYTHON) -B scripts/ctrl_spice.py --json $< --half $(CELLS_HALF) --liberty $(CELLS_LIB) --out $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The Kelvin matrix GDS, drawn from the kit's PCells. It takes seconds, so it
# is always redrawn.

.PHONY: layout kit-rules

layout:
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_kelvin_matrix.py -rd out=$(BUILD)/layout/kelvin_matrix.gds

# LU.b and the wide-line spacing, measured by the project's own script
kit-rules: layout
	$(PYTHON) -B scripts/check_kit_rules.py $(BUILD)/layout/kelvin_matrix.gds

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# The sequencer through the stock OpenROAD flow into build/flow (about two
# minutes on two cores), then the PNG of its routed layout.

.PHONY: flow

FLOW_HOME    ?= /opt/orfs/flow
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/lofkel_ctrl/base

flow:
	bash scripts/run_flow.sh
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd out=doc/ctrl_layout.png

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# make model runs the model bench at typical, which converts cell 7 on
# transistors too (35 to 60 CPU minutes). make model-sweep takes the header
# and netlist that make model left and writes doc/model_sweep.txt and
# doc/model_codes_temp.txt (about 15 minutes on two cores).

MODEL_OUT := $(BUILD)/model
MODEL_RUN := $(MODEL_OUT)/signoff/spec/model/tt

.PHONY: model model-sweep

model: rtl layout
	bash tests/model/run.sh
	signoff sim signoff/lofkel.toml model --corner tt --out $(MODEL_OUT)/signoff

model-sweep:
	$(PYTHON) -B scripts/model_bench.py sweep --header $(MODEL_RUN)/header.spice --netlist $(MODEL_RUN)/cells.spice --out $(MODEL_OUT)/sweep
	$(PYTHON) -B scripts/model_bench.py temperature --header $(MODEL_RUN)/header.spice --netlist $(MODEL_RUN)/cells.spice --out $(MODEL_OUT)/temperature --jobs 2

# ------------------------------------------------------------------------------
# Cell R(T)
# ------------------------------------------------------------------------------
# The kit's R(T) of Rref and the cells at typical, then the fit of the
# model's code plus residue over temperature into doc/cells_rt.png.

RT_RUN   := $(BUILD)/rt_sweep
RT_CODES ?= doc/model_codes_temp.txt

.PHONY: rt-fit

rt-fit:
	$(PYTHON) -B scripts/fit_rt.py sweep --out $(RT_RUN)
	$(PYTHON) -B scripts/fit_rt.py fit $(RT_CODES) $(RT_RUN)/rt_kit.txt --plot doc/cells_rt.png

# ------------------------------------------------------------------------------
# Logic tests
# ------------------------------------------------------------------------------

test-logic:
	bash tests/ctrl/run.sh
	bash tests/model/run.sh
	$(PYTHON) -B tests/ctrl/test_ctrl_spice.py
	$(PYTHON) -B tests/ctrl/test_iq_measure.py

# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
# One conversion of cell 7 at typical, the code printed against the true ratio.
# The deck leaves its waveforms in the run folder for doc/conversion.png.

CONVERT_RUN := $(BUILD)/signoff/lofkel.sim.convert/spec/convert

convert: rtl
	signoff sim signoff/lofkel.toml convert --corner tt --at cell=7

waveforms:
	$(PYTHON) -B scripts/plot_conversion.py $(wildcard $(CONVERT_RUN)/tt_cell_7*/conversion.raw) doc/conversion.png

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The short benches at the crossings of benches/crossings.toml, outside CI,
# into doc/crossings.md. With two runs at a time it takes about half an hour.

.PHONY: crossings

crossings: rtl layout
	$(PYTHON) -B scripts/run_crossings.py --config benches/crossings.toml

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
# The unit and logic tests, then signoff run on every configuration in
# signoff/, and the open items last. signoff's own verdict sets the status.
# The converter's configuration prints as it runs, and the others run beside
# it into logs that are printed at the end, so that they do not wait for it.
# The converter runs twenty simulations at a time on the 8 cores. With ten
# at a time the ten whole conversions filled every slot, the short runs
# queued behind them, and the iq run was left alone at the end for 20
# minutes. With sixteen the short runs share the cores with the
# conversions, and the cores stay busy to the end. After the clock
# generator of doc/failures.md, entry 28, made each conversion cheaper, a
# model of the queue (the runs in the order of the rows, each run's CPU time
# from the CI run of 8912245 scaled by entry 28, the cores shared evenly,
# 0.4 % more CPU a run for each run beyond eight) put twenty at a time 7 %
# ahead of sixteen, because the iq run, whose row comes late, then starts
# sooner; sixty-four at a time matched the measured 7516 s of that run.
# With twenty, the CI run of 4468c49 took 7009 s for the spec rows; sixteen
# was not run on the same commit, so the 7 % is the model's, not measured.

CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG  := signoff/lofkel.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

test-unit:
	$(PYTHON) -B -m unittest discover -s tests/unit

test: rtl layout kit-rules test-unit test-logic
	@mkdir -p $(BUILD)/logs; \
	status=0; \
	pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	signoff run -j 20 $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
	  cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Cleaning
# ------------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
