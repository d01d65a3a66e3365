# Main job, sign-off run and the bench measurement tests

SIGNOFF_CONFIG := signoff/coetherm.toml
JOBS ?= $(shell nproc)
VENV := $(BUILD)/venv
SIM_DIR := $(BUILD)/sim

.PHONY: venv test-figures test-benches test-planted signoff-run

test: test-rtl test-sizing test-figures test-measures test-merge test-benches test-planted signoff-run

# plotting and the layout picture only
venv: $(VENV)/done

$(VENV)/done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet matplotlib klayout
	touch $@

# whole channel at tt: every figure from the one channel run, and a plot
sim: rtl generated extract venv
	@mkdir -p $(SIM_DIR)
	set -o pipefail; signoff sim $(SIGNOFF_CONFIG) channel --corner tt --samples 0 --out $(SIM_DIR)/run | tee $(SIM_DIR)/sim.log
	@grep -Eq '^channel tt: .*ptat_mv=' $(SIM_DIR)/sim.log
	@echo
	@echo "From the channel bench at tt (extracted core, other blocks from their schematics), one run in $(SIM_DIR)/run:"
	@sed -n 's/^channel tt: .*\bcode=\([0-9.]*\).*/  calibration code held: \1/p' $(SIM_DIR)/sim.log
	@sed -n 's/^channel tt: .*\bzero_level_mv=\([-0-9.e]*\).*/  output at zero input, verify cycle: \1 mV from vcm/p' $(SIM_DIR)/sim.log
	@sed -n 's/^channel tt: .*\bptat_mv=\([-0-9.e]*\).*/  PTAT output above vcm: \1 mV/p' $(SIM_DIR)/sim.log
	@sed -n 's/^channel tt: .*\bptat_error_pct=\([-0-9.e]*\).*/  against 5 kT\/q ln 8: \1 %/p' $(SIM_DIR)/sim.log
	@sed -n 's/^channel tt: .*\bstartup_us=\([-0-9.e]*\).*/  enable to calibrated output: \1 us/p' $(SIM_DIR)/sim.log
	@sed -n 's/^channel tt: .*\bsupply_ua=\([-0-9.e]*\).*/  supply current: \1 uA/p' $(SIM_DIR)/sim.log
	MPLCONFIGDIR=$(CURDIR)/$(VENV)/mpl $(VENV)/bin/python benches/plot/channel_wave.py \
	    $(SIM_DIR)/run/spec/channel/tt/channel_wave.txt \
	    $(SIM_DIR)/channel_tt.png "Coetherm whole channel, extracted core, tt"
	@echo "plot: $(SIM_DIR)/channel_tt.png"

# measurement code of the command benches
test-figures:
	tclsh tests/calibration.test
	tclsh tests/drift.test

# benches that no row reads, at tt; each must print only "name=value" figures
BENCH_FIGURES := ^[a-z_]+ tt: [a-z0-9_]+=[-+0-9.eE]+(\.\.[-+0-9.eE]+)?(, [a-z0-9_]+=[-+0-9.eE]+(\.\.[-+0-9.eE]+)?)*( and [0-9]+ more)?$$
SHORT_BENCHES := pnp comparator phase_drivers

test-benches: rtl
	set -o pipefail; signoff sim $(SIGNOFF_CONFIG) $(SHORT_BENCHES) --corner tt --out $(BUILD)/test-benches \
	    | tee $(BUILD)/test-benches.log
	@for bench in $(SHORT_BENCHES); do \
	    grep -E "^$$bench tt: " $(BUILD)/test-benches.log | grep -Eq '$(BENCH_FIGURES)' \
	        || { echo "$$bench did not print its figures"; exit 1; }; \
	done

# deliberate test bugs, each applied to a copy, which their targets must catch
test-planted:
	bash tests/planted.sh

# The model's parameters are built first, beside the drawn blocks' configurations (three corners
# each), and the whole channel's run starts once they are there, since its rebuilt check compares
# them with the committed ones. The blocks' logs print when they end, and the whole channel's log
# follows to its verdict, the last line. Any FAIL or ERROR stops make.
BLOCK_CONFIGS := $(foreach cell,$(LAYOUT_CELLS),signoff/$(cell).toml)
SIGNOFF_LOGS := $(BUILD)/signoff-logs

signoff-run: rtl generated extract test-rtl test-sizing test-figures test-measures test-merge test-benches test-planted
	@echo "Pending (signoff/pending):"
	@cat signoff/pending
	@echo
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@$(MAKE) --no-print-directory model-params > $(SIGNOFF_LOGS)/model-params.log 2>&1 & params=$$!; \
	set --; \
	for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config -j 3 > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 & set -- "$$@" $$!; \
	done; \
	wait $$params; params_status=$$?; \
	echo "make model-params"; cat $(SIGNOFF_LOGS)/model-params.log; \
	channel=; \
	if test $$params_status = 0; then \
	    signoff run $(SIGNOFF_CONFIG) -j $(JOBS) > $(SIGNOFF_LOGS)/channel.log 2>&1 & channel=$$!; \
	fi; \
	failed=0; \
	for config in $(BLOCK_CONFIGS); do \
	    wait $$1 || failed=1; shift; \
	    echo "signoff run $$config -j 3"; cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	test -n "$$channel" || { echo "make model-params failed, so the whole channel was not run"; exit 1; }; \
	echo "signoff run $(SIGNOFF_CONFIG) -j $(JOBS)"; \
	tail --pid=$$channel -n +1 -f $(SIGNOFF_LOGS)/channel.log; \
	wait $$channel; status=$$?; \
	test $$failed = 0 && test $$status = 0

# README's results table from the last sign-off run
.PHONY: readme-table
readme-table:
	python3 doc/results_table.py $(BUILD)/signoff/coetherm/spec/table.md "$(RUN)"
