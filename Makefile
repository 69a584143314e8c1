# =============================================================================
# Makefile                  Torcol build, demonstration and sign-off
# =============================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD    := build/rtl
RTL      := rtl/torcol_sar.sv rtl/torcol_sar_cosim.sv

export TMPDIR ?= /tmp

.PHONY: all rtl layout channel test clean

all: rtl

# -----------------------------------------------------------------------------
# Sequencer
# -----------------------------------------------------------------------------

rtl: $(BUILD)/torcol_sar_cosim.vvp $(BUILD)/torcol_sequencer_cells.spice

$(BUILD)/torcol_sar_cosim.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(RTL)

$(BUILD)/torcol_sequencer_cells.spice: rtl/torcol_sar.sv flow/torcol_sar_synth.ys flow/torcol_spice_ports.py
	mkdir -p $(BUILD)
	yosys -q -s flow/torcol_sar_synth.ys
	python3 flow/torcol_spice_ports.py $(BUILD)/torcol_sar_mapped.spice $@

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------

PYTHON_EXE ?= python3
CORE_CELLS := cells/torcol_cds.spice cells/torcol_ota.spice cells/torcol_cmfb.spice cells/torcol_boost.spice

layout: build/gds/torcol_cds.gds

build/gds/torcol_cds.gds: layout/torcol_cds.py $(CORE_CELLS)
	$(PYTHON_EXE) layout/torcol_cds.py

# -----------------------------------------------------------------------------
# Typical conversion
# -----------------------------------------------------------------------------

channel: rtl
	$(SIGNOFF) sim signoff/torcol.toml convert --corner typical
	@grep '^conversion ' build/signoff/torcol.sim.convert/spec/convert/typical/run.log

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

test: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
