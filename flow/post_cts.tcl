# Repair against the port budgets of the built tree
# The flow has dropped SDC_FILE by this step, so the SDC comes under its own name.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
