# Drawn layouts, one Magic script a cell

PDK_ROOT ?= /opt/pdk
BUILD ?= build
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

LAYOUT_CELLS := dac_array tswitch comparator sampler

.PHONY: layout layout-png

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.mag)

# Each script writes its .mag and .gds together. Magic exits 0 after a script error, so the
# old outputs go first and the test below catches a script that stopped.
$(BUILD)/layout/%.mag $(BUILD)/layout/%.gds &: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $(BUILD)/layout/$*.mag $(BUILD)/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1
	@test -s $(BUILD)/layout/$*.mag && test -s $(BUILD)/layout/$*.gds

# Pictures for the documentation, outside all
layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: $(BUILD)/layout/%.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $< $@
