# SAR9 build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAF_CELLS := ssi ssi_latch ssi_mux4 tswitch sampler comparator
NETLISTS := $(LEAF_CELLS:%=$(BUILD)/cells/%.spice) $(BUILD)/cells/dac_array.spice

.PHONY: all netlists kit-cells test dc ripple-phases static-power power-corners duty-power clean

all: netlists rtl synth routed layout kit-cells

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

# Every kit cell that a netlist names is simulated from its extracted layout
KIT_CELL_NETLISTS = $(BUILD)/synth/sar_sequencer.spice $(BUILD)/routed/sar_sequencer.spice \
  $(wildcard spice/*.spice benches/*.sp benches/blocks/*.sp benches/model/*.sp)

kit-cells: synth routed
	tclsh tcl/kit_cells.tcl cells/kit_cells.toml $(KIT_CELL_NETLISTS)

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

# Static power with the clock stopped in mid-conversion, one run folder a corner
STATIC_POWER_CORNERS ?= tt ss_cold ff_hot

static-power: $(STATIC_POWER_CORNERS:%=static-power-%)

static-power-%: all
	signoff sim signoff/sar9.toml static_power --corner $* --out $(BUILD)/signoff/static_power_$* \
	  > $(BUILD)/static_power_$*.log 2>&1; status=$$?; cat $(BUILD)/static_power_$*.log; exit $$status

# Power bench at the slow and fast corners for the datasheet, about 15 minutes a run, outside CI
# The power row holds the typical corner alone, so signoff calls it missed at ff_hot. The target
# passes once the post has printed the figure, which it does only after checking the codes.
POWER_CORNERS ?= ss_cold ff_hot

power-corners: $(POWER_CORNERS:%=power-corner-%)

power-corner-%: all
	-signoff sim signoff/sar9.toml power --corner $* --out $(BUILD)/signoff/power_$* \
	  > $(BUILD)/power_$*.log 2>&1
	cat $(BUILD)/power_$*.log
	grep -q '^power $*: total_nw=' $(BUILD)/power_$*.log

# One conversion a millisecond with pd high between them, about half an hour at tt, outside CI
duty-power: all
	signoff sim benches/duty_power.toml duty_power --corner tt --out $(BUILD)/signoff/duty_power \
	  > $(BUILD)/duty_power.log 2>&1; status=$$?; cat $(BUILD)/duty_power.log; exit $$status

clean:
	rm -rf $(BUILD)
