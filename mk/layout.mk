# Oscillator core layout
.PHONY: layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPT := $(wildcard layout/vco_core.tcl)

# Draw the core from its Magic script into build/layout
layout: $(BUILD)/layout/vco_core.gds

# Start from an empty folder, because Magic exits 0 after a script error and a stale file would pass,
# and because it would read an old vco_core.mag in place of a new cell.
# stdin is /dev/null so that Magic quits at the script's end even without a quit of its own.
$(BUILD)/layout/vco_core.gds: layout/vco_core.tcl layout/extblock.py
	rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 $(dir $@)magic.log; rm -f $@; exit 1; }
	$(PYTHON) layout/extblock.py $@

# Build the layout with everything else once its script exists
setup: $(if $(LAYOUT_SCRIPT),layout)

# Extract the drawn core and merge its fingers into multi-finger devices
# Magic writes one instance a finger, about 760 in all, which ran the tuning sweep 2.5 times as long.
.PHONY: extracted
extracted: $(BUILD)/extracted/vco_core_merged.spice

$(BUILD)/extracted/vco_core_merged.spice: $(BUILD)/layout/vco_core.gds $(BUILD)/cells/vco_core.spice scripts/merge_fingers.py
	signoff extract signoff/vco_core.toml -D core_extracted= vco_core
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/vco_core.spice $@ --schematic $(BUILD)/cells/vco_core.spice

setup: $(if $(LAYOUT_SCRIPT),extracted)

# Picture of the drawn core for the notes
.PHONY: layout-plot
layout-plot: $(BUILD)/layout/vco_core.gds
	$(PYTHON) layout/plot.py $< doc/img/vco_core_layout.png
