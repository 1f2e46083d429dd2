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
COSIM_HALVES := 128 32 4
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
# The d_cosim decks load ctrl_h128.vvp for full conversions and ctrl_h32.vvp
# for the short ones. The iq bench simulates the kit cells of a HALF = 4 build,
# with wire loads from the default wire-load model of the typical Liberty.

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
# Logic tests
# ------------------------------------------------------------------------------

test-logic:
	bash tests/ctrl/run.sh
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
# Tests
# ------------------------------------------------------------------------------
# The unit and logic tests, then signoff run on every configuration in
# signoff/, and the open items last. signoff's own verdict sets the status.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test-unit:
	$(PYTHON) -B -m unittest discover -s tests/unit

test: rtl layout kit-rules test-unit test-logic
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Cleaning
# ------------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
