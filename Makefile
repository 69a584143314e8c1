# =============================================================================
# Makefile                  Torcol build, demonstration and sign-off
# =============================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD    := build/rtl
RTL      := rtl/torcol_sar.sv rtl/torcol_sar_cosim.sv

export TMPDIR ?= /tmp

.PHONY: all rtl layout channel check crossings test clean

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

channel: rtl layout
	$(SIGNOFF) sim signoff/torcol.toml convert --corner typical
	@grep '^conversion ' build/signoff/torcol.sim.convert/spec/convert/typical/run.log

# -----------------------------------------------------------------------------
# Measurement scripts
# -----------------------------------------------------------------------------

check:
	@passed=0; failed=0; for script in tests/test_*.py; do \
	  if python3 $$script; then passed=$$((passed+1)); else failed=$$((failed+1)); fi; \
	done; echo "$$passed passed, $$failed failed"; [ $$failed -eq 0 ]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# Run outside CI. Each block's shortest bench at the corners of
# crossings/torcol_crossings.toml, one run at a time.
CROSSINGS := fast_low slow_bcs fast_wcs
CROSSING_BENCHES := startup stability switches convert model

crossings: rtl layout
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/torcol_crossings.toml $$bench --corner $$corner \
	    --out build/crossings/$$bench.$$corner || true; \
	done; done

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

# Every configuration runs at once, each into its own log, so the drawn
# blocks' sign-off shares the cores with the channel's rather than waiting
# for it. The logs are printed whole once all have ended.
test: rtl layout check
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/signoff.$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff.$$name.log; \
	done; exit $$status

clean:
	rm -rf build
