# Sequencer RTL and gate netlist

KIT_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The sequencer instantiates the kit's clock gate, which Icarus takes from the kit's functional
# models with no delays.
KIT_MODELS := -DFUNCTIONAL -DUNIT_DELAY= $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: rtl synth

rtl: $(BUILD)/rtl/sar_sequencer.vvp

synth: $(BUILD)/synth/sar_sequencer.v $(BUILD)/synth/sar_sequencer.spice

$(BUILD)/rtl/sar_sequencer.vvp: rtl/sar_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sar_sequencer -o $@ $< $(KIT_MODELS)

# abc hangs where TERM is unset or TMPDIR is long
$(BUILD)/synth/sar_sequencer.v: rtl/sar_sequencer.sv synth/sar_sequencer.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm SYNTH_OUTPUT=$@ yosys -q -l $(@D)/sar_sequencer.log -c synth/sar_sequencer.tcl

$(BUILD)/synth/sar_sequencer.spice: $(BUILD)/synth/sar_sequencer.v synth/spice_netlist.tcl
	tclsh synth/spice_netlist.tcl $< $(KIT_CELLS_SPICE) $@
