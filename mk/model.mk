# Real-number model: parameters from block simulations, the model alone, its plots and tests

MODEL_CONFIG := signoff/coetherm.toml
MODEL_BUILD := $(BUILD)/model
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_CHANNEL := $(MODEL_BUILD)/channel_tt/spec/values.csv

.PHONY: model-params model-params-update model model-plots test-model

signoff-run: test-model

# three corners at once, each into its own folder
model-params:
	@mkdir -p $(MODEL_BUILD)/params
	@pids=""; \
	for corner in $(MODEL_CORNERS); do \
	    rm -f $(MODEL_BUILD)/params/$$corner.svh; \
	    signoff sim $(MODEL_CONFIG) model_params --corner $$corner --out $(MODEL_BUILD)/run_$$corner \
	        > $(MODEL_BUILD)/run_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	    cat $(MODEL_BUILD)/run_$$corner.log; \
	    cp $(MODEL_BUILD)/run_$$corner/spec/model_params/$$corner/params.svh $(MODEL_BUILD)/params/$$corner.svh \
	        || status=1; \
	done; \
	exit $$status

model-params-update: model-params
	cp $(foreach corner,$(MODEL_CORNERS),$(MODEL_BUILD)/params/$(corner).svh) model/params/

# the model alone with the committed parameters, no transistor run
model:
	tclsh model/table.tcl

# PTAT output and temperature error at tt; transistor points from the channel bench at three temperatures
$(MODEL_CHANNEL): benches/channel.sp
	set -o pipefail; signoff sim $(MODEL_CONFIG) channel --corner tt --at temp=-40,27,125 \
	    --out $(MODEL_BUILD)/channel_tt | tee $(MODEL_BUILD)/channel_tt.log

model-plots: venv $(MODEL_CHANNEL)
	tclsh model/table.tcl tt > $(MODEL_BUILD)/table.txt
	MPLCONFIGDIR=$(CURDIR)/$(VENV)/mpl $(VENV)/bin/python model/plot.py $(MODEL_BUILD)/table.txt \
	    $(MODEL_CHANNEL) doc/model_ptat.png doc/model_temperature_error.png

test-model:
	tclsh tests/model.test
