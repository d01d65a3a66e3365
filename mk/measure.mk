# Known-answer tests of the benches' measurements, and the datasheet's plots

PLOT_DIR ?= $(BUILD)/plots
PLOT_PYTHON = MPLCONFIGDIR=$(CURDIR)/$(VENV)/mpl $(VENV)/bin/python
OFFSET_VALUES ?= $(BUILD)/signoff/coetherm/spec/values.csv
OFFSET_RUN ?= signoff run in $(dir $(OFFSET_VALUES))

.PHONY: test-measures plots offset-plot settling-plot noise-plot core-plot

MEASURE_OUT ?= $(BUILD)/test-measures

# ngspice on synthetic waveforms only, no signoff
test-measures:
	MEASURE_OUT=$(MEASURE_OUT) tclsh tests/measure/measure.test

plots: offset-plot settling-plot noise-plot core-plot

# Reads the figures that a sign-off run left; the last whole run's folder may have been emptied
# since, so a missing file stops here with its name.
offset-plot: venv
	@test -s $(OFFSET_VALUES) || { echo "$(OFFSET_VALUES) is missing: run signoff, or set OFFSET_VALUES"; exit 1; }
	$(PLOT_PYTHON) benches/plot/offset.py $(OFFSET_VALUES) doc/offset.png "$(OFFSET_RUN)"

# cells.spice names each block's netlist, which the titles repeat
CORE_SOURCE = $$(grep -q '^\* ota, extracted' $(1)/cells.spice && echo "extracted core" || echo "schematic core")

settling-plot: venv
	@mkdir -p $(PLOT_DIR)
	set -o pipefail; signoff sim $(SIGNOFF_CONFIG) settle --corner tt --out $(PLOT_DIR)/settle | tee $(PLOT_DIR)/settle.log
	run=$(PLOT_DIR)/settle/spec/settle/tt; \
	$(PLOT_PYTHON) benches/plot/settling.py $$run/settle_wave.txt $$run/run.log doc/settling.png \
	    "Settle bench, 100 mV input step at tt, $(call CORE_SOURCE,$$run); signoff sim in $$run"

noise-plot: venv
	@mkdir -p $(PLOT_DIR)
	set -o pipefail; signoff sim $(SIGNOFF_CONFIG) noise --corner tt --out $(PLOT_DIR)/noise | tee $(PLOT_DIR)/noise.log
	run=$(PLOT_DIR)/noise/spec/noise; \
	$(PLOT_PYTHON) benches/plot/noise.py doc/noise.png \
	    "Noise bench, amplify phase at tt, $(call CORE_SOURCE,$$run/tt_temp_27); signoff sim in $$run" \
	    $$run/tt_temp_27/noise_spectrum.txt "27 C" $$run/tt_temp_125/noise_spectrum.txt "125 C"

core-plot: venv
	@for cell in $(LAYOUT_CELLS); do \
	    test -s $(LAYOUT_DIR)/$$cell.gds || { echo "$(LAYOUT_DIR)/$$cell.gds is missing: run make layout"; exit 1; }; \
	done
	$(PLOT_PYTHON) benches/plot/core_blocks.py $(PLOT_DIR)/core $(foreach cell,$(LAYOUT_CELLS),$(LAYOUT_DIR)/$(cell).gds)
	$(PLOT_PYTHON) benches/plot/core.py $(PLOT_DIR)/core/blocks.json doc/core.png \
	    "Drawn core, no corner: OTA, trim DAC and capacitor array from make layout in $(LAYOUT_DIR)"
