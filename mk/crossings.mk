# Short benches at the crossings of the specification's ranges, and the calibration with no
# clock gap; outside CI, each recorded in doc/crossings.rst

CROSSINGS_CONFIG := benches/crossings/crossings.toml
CROSSING_CORNERS := ss_res_high,ss_res_low,ff_res_high,ff_res_low,tt_res_high
CROSSING_BENCHES := bias_start gain settle loop trim comparator

.PHONY: crossings zero-gap headroom noise-shares

# A row missed at a crossing is recorded too; the target still fails on it afterwards.
crossings: rtl
	set -o pipefail; status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --at vdd=1.62,1.98 --at temp=-40,125 --samples 0 --out $(BUILD)/crossings | tee $(BUILD)/crossings.log \
	    || status=$$?; \
	python3 doc/crossings_table.py crossings $(BUILD)/crossings/spec/table.md "make crossings" && exit $$status

zero-gap: rtl
	set -o pipefail; signoff sim $(CROSSINGS_CONFIG) calibration_zero_gap --corner tt,ss_cold,ff_hot \
	    --samples 0 --out $(BUILD)/zero-gap | tee $(BUILD)/zero-gap.log
	python3 doc/crossings_table.py zero-gap $(BUILD)/zero-gap.log "make zero-gap"

# OTA operating point at the three corners and the crossings, schematic only
headroom:
	set -o pipefail; signoff sim $(CROSSINGS_CONFIG) headroom --schematic --corner tt,ss_cold,ff_hot,$(CROSSING_CORNERS) \
	    --out $(BUILD)/headroom | tee $(BUILD)/headroom.log

# each device group's share of the amplify-phase noise, schematic only
noise-shares:
	set -o pipefail; signoff sim $(CROSSINGS_CONFIG) noise_shares --schematic --corner tt \
	    --out $(BUILD)/noise-shares | tee $(BUILD)/noise-shares.log
