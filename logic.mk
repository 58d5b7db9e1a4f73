# Sequencer logic benches and the OpenROAD flow

.PHONY: sequencer-bench sequencer-reset flow routed

sequencer-bench:
	tclsh tcl/sequencer_bench.tcl

sequencer-reset: synth
	tclsh tcl/sequencer_reset.tcl

# One thread, about a minute and a half
flow:
	tclsh flow/run.tcl

# Routed sequencer for the power bench
# The flow bench starts by clearing build/flow, so the power bench reads a copy of the netlist
# taken here, from the same flow.
ROUTED_VERILOG := $(BUILD)/flow/results/sky130hd/sar_sequencer/base/6_final.v
ROUTED_SPEF := $(BUILD)/flow/results/sky130hd/sar_sequencer/base/6_final.spef

routed: $(BUILD)/routed/sar_sequencer.spice

$(BUILD)/routed/sar_sequencer.spice: rtl/sar_sequencer.sv flow/config.mk flow/constraint.sdc \
  flow/pre_floorplan.tcl flow/post_cts.tcl flow/run.tcl synth/spice_netlist.tcl
	@mkdir -p $(@D)
	tclsh flow/run.tcl > $(@D)/flow.log 2>&1 || { tail -20 $(@D)/flow.log; exit 1; }
	tclsh synth/spice_netlist.tcl $(ROUTED_VERILOG) $(KIT_CELLS_SPICE) $@ $(ROUTED_SPEF)
