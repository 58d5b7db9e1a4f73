# Sequencer logic benches and the OpenROAD flow

.PHONY: sequencer-bench sequencer-reset flow

sequencer-bench:
	tclsh tcl/sequencer_bench.tcl

sequencer-reset: synth
	tclsh tcl/sequencer_reset.tcl

# One thread, about a minute and a half
flow:
	tclsh flow/run.tcl
