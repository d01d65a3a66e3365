# Netlists typed out by scripts

GENERATED := $(BUILD)/generated

.PHONY: generated trim-dac

# built fresh for the sign-off's rebuilt check against the committed copies
generated: $(GENERATED)/trim_dac.spice

$(GENERATED)/trim_dac.spice: circuit/trim_dac.tcl
	@mkdir -p $(@D)
	tclsh $< > $@

# rewrites the committed netlist
trim-dac: $(GENERATED)/trim_dac.spice
	cp $< circuit/trim_dac.spice
