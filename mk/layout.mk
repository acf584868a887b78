# Oscillator core layout
.PHONY: layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPT := $(wildcard layout/vco_core.tcl)

# Draw the core from its Magic script into build/layout
layout: $(BUILD)/layout/vco_core.gds

# Remove the old GDS first, because Magic exits 0 after a script error and a stale file would pass.
# stdin is /dev/null so that Magic quits at the script's end even without a quit of its own.
$(BUILD)/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco_core.tcl < /dev/null
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# Build the layout with everything else once its script exists
setup: $(if $(LAYOUT_SCRIPT),layout)
