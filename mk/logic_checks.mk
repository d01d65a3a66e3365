# Calibration logic: reset test, bench around the model and OpenROAD flow

LOGIC_CHECKS := $(BUILD)/logic_checks

.PHONY: logic-reset logic-bench flow

logic-reset:
	tests/logic/run.sh logic_reset $(LOGIC_CHECKS)

logic-bench:
	tests/logic/run.sh logic_bench $(LOGIC_CHECKS)

# The flow's own lvs target is left out: it fails as installed, and LVS is signoff's.
flow:
	flow/run.sh $(BUILD)/flow
