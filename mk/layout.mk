# CORE LAYOUT
LAYOUT_DIR := build/layout
LAYOUT_SOURCES := layout/core.tcl circuits/slew_sensor.spice circuits/ground_sensor.spice \
	circuits/schmitt.spice circuits/vco.spice circuits/vco_stage.spice
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

build: layout

layout: $(LAYOUT_DIR)/core.gds

# Magic exits 0 after a Tcl error in batch mode, so the log's last line is the verdict.
$(LAYOUT_DIR)/core.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	@grep -q '^core box: ' $(LAYOUT_DIR)/magic.log && test -s $@ \
		|| { tail -n 20 $(LAYOUT_DIR)/magic.log; echo "layout: Magic did not write $@"; exit 1; }

# PICTURE
layout-png: $(LAYOUT_DIR)/core.gds
	$(PYTHON_EXE) layout/png.py $< doc/core_layout.png
