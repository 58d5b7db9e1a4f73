# DAC array layout

PDK_ROOT ?= /opt/pdk
BUILD ?= build
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(BUILD)/layout/dac_array.mag

# The script writes the .mag and the .gds together
$(BUILD)/layout/dac_array.mag $(BUILD)/layout/dac_array.gds &: layout/dac_array.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl > $(BUILD)/layout/dac_array.log 2>&1
	@test -s $(BUILD)/layout/dac_array.mag && test -s $(BUILD)/layout/dac_array.gds

# Picture for the documentation, outside all
layout-png: $(BUILD)/layout/dac_array.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $< doc/dac_array_layout.png
