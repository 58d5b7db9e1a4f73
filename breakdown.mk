# Power breakdown: each block's share of the power row, outside CI

.PHONY: power-breakdown

# The copies follow the upper levels and the power deck as they are when this runs.
power-breakdown: all
	tclsh tcl/power_breakdown.tcl
	signoff sim benches/power_breakdown.toml power_breakdown --corner tt --out $(BUILD)/signoff/power_breakdown \
	  > $(BUILD)/power_breakdown.log 2>&1; status=$$?; cat $(BUILD)/power_breakdown.log; exit $$status
