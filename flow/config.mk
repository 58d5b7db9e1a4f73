# Sequencer on the stock OpenROAD flow, sky130hd
SEQUENCER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sar_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc

# Slow and fast corners
# The kit has no view at the converter's ss_cold and ff_hot corners. We take the ss view at
# 1.60 V and -40 C, slower than the one at 100 C, and the ff view at 1.95 V and -40 C, faster
# than the one at 100 C. No ff view goes above 1.95 V, 30 mV short of ff_hot's supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Ports
# Every input comes from a static inverter of the core and every output enters the core through
# its own kit buffer, so the flow's port buffers add only power. They put a delay buffer on each
# of the 39 ports and added about 27 nW to the converter at tt in the power bench.
export DONT_BUFFER_PORTS = 1

# Clock tree
# The default list built the 100 kHz tree of clkbuf_16, whose power in report_power at tt was
# about twice that of all the flops, so any tree gets the smallest clock buffer only.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1

# Without port buffers the tree builder balanced one leaf with a bufinv_16 as a dummy load, and
# the power bench rose to 402.32 nW. These are the flow's own tree arguments with dummy loads
# turned off.
#
# The tree is built on the reset synchroniser's clock alone, which runs only from an assertion
# of rst_n to the second edge after its release. The gated clock needs none. The clock gate
# drives the core's clock buffer, and one clock buffer in the RTL drives the sequencer's
# thirteen sinks, where the tree that the builder made on the gated clock took six buffers on
# every edge, about 14 nW at tt. On clk
# the builder balanced the synchroniser flops against the gated flops with a chain of 11 delay
# buffers and a tree of 6 more, all of which ran through sleep, so clk drives the pd
# synchroniser and both clock gates directly, and hold repair delays the synchronised reset and
# pd instead, which switch only at a reset or a pd edge.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -clk_nets reset_clk -buf_list {$(CTS_BUF_LIST)}

# The register buffer between the clock gate and the sequencer's own flops stays through the
# flow's buffer removal.
export PRE_FLOORPLAN_TCL = $(SEQUENCER_ROOT)/flow/pre_floorplan.tcl

# Timing repair
# The flow's own repair after the clock tree is skipped, and post_cts.tcl repairs against the
# SDC read again with the built tree, so port budgets count from the mean clock arrival.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SEQUENCER_ROOT)/flow/constraint.sdc
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# Hold repair
# The kit's continuous model gives pfet_01v8_hvt of W 0.42 and L 0.50 to 0.52 a threshold near
# zero at the ss corner, so two dlygate4sd3_1 hold buffers, the library's only cell with that
# device, drew 75 nA at ss_cold with the clock stopped (design notes, "Cold static current of
# the sequencer").
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1
