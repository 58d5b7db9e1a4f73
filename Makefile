# SAR9 build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAF_CELLS := ssi ssi_latch ssi_mux4 tswitch sampler comparator
NETLISTS := $(LEAF_CELLS:%=$(BUILD)/cells/%.spice) $(BUILD)/cells/dac_array.spice

.PHONY: all netlists test dc ripple-phases clean

all: netlists rtl synth routed layout

include rtl.mk
include layout.mk
include crossings.mk
include logic.mk
include plots.mk
include breakdown.mk

# Leaf netlists
netlists: $(NETLISTS)

# Parallel xschem runs need their own HOME folder and the memory undo buffer.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

$(BUILD)/cells/dac_array.spice: cells/dac_array.spice
	@mkdir -p $(@D)
	cp $< $@

cells/dac_array.spice: cells/dac_array.tcl
	tclsh $< > $@

# Measurement tests
test:
	tclsh tests/all.tcl

# Eight DC conversions at the typical corner, then the model on the same inputs
dc: all
	signoff sim signoff/sar9.toml dc_codes --corner tt --samples 0
	cat $(BUILD)/signoff/sar9.sim.dc_codes/spec/dc_codes/tt/command.log

# Ripple with edges on decisions 1 and 8, both polarities, one run folder a corner
RIPPLE_PHASES_CORNERS ?= tt ss_cold ff_hot

ripple-phases: $(RIPPLE_PHASES_CORNERS:%=ripple-phases-%)

ripple-phases-%: all
	signoff sim signoff/sar9.toml ripple_phases --corner $* --out $(BUILD)/signoff/ripple_phases_$* \
	  > $(BUILD)/ripple_phases_$*.log 2>&1; status=$$?; cat $(BUILD)/ripple_phases_$*.log; exit $$status

clean:
	rm -rf $(BUILD)
