# Drawn blocks: Magic layouts into build/layout, and their extraction

LAYOUT_DIR := $(BUILD)/layout
LAYOUT_CELLS := cap_array trim_dac ota
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout extract test-merge

layout: $(foreach cell,$(LAYOUT_CELLS),$(LAYOUT_DIR)/$(cell).gds)

# the OTA's script reads its device sizes from the schematic
$(LAYOUT_DIR)/ota.gds: circuit/ota.spice

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) $< > $(LAYOUT_DIR)/$*.log 2>&1
	@test -s $@ || { tail -n 20 $(LAYOUT_DIR)/$*.log; exit 1; }

# Magic's extraction, with fingers merged as the schematic draws them (signoff/coetherm.toml)
MERGED := ota trim_dac

# Magic's netlist comes from a copy of each block's configuration without its `extracted` line,
# since signoff extract copies that file where it is set; the block's own configuration and
# signoff/coetherm.toml then name the merged netlist.
EXTRACT_CONFIGS := $(BUILD)/extract-configs

extract: layout
	@mkdir -p $(EXTRACT_CONFIGS)
	for cell in $(LAYOUT_CELLS); do \
	    grep -v '^extracted = ' signoff/$$cell.toml > $(EXTRACT_CONFIGS)/$$cell.toml && \
	    signoff extract $(EXTRACT_CONFIGS)/$$cell.toml $$cell || exit 1; \
	done
	for cell in $(MERGED); do \
	    python3 layout/merge_fingers.py circuit/$$cell.spice $(BUILD)/extracted/$$cell.spice \
	        $(BUILD)/extracted/$$cell.merged.spice || exit 1; \
	done

# junction areas of the merge against a hand-drawn case
test-merge:
	python3 tests/merge/merge_test.py
