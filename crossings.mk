# Block benches at the crossings of the specification's ranges, outside CI

CROSSINGS := benches/crossings.toml
CROSSINGS_OUT := $(BUILD)/signoff/crossings
RANGE_CORNERS := ss_cold_low_supply,ss_cold_high_supply,ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low
SKEWED_CORNERS := sf_cold,sf_hot,fs_cold,fs_hot

.PHONY: crossings crossing-dc-codes

# Pass-gate blocks also run at the skewed corners. Three ngspice runs at a time.
crossings: netlists
	signoff sim $(CROSSINGS) ssi_block -j 3 --corner $(RANGE_CORNERS),$(SKEWED_CORNERS) --out $(CROSSINGS_OUT)/ssi_block
	signoff sim $(CROSSINGS) ssi_latch_block -j 3 --corner $(RANGE_CORNERS),$(SKEWED_CORNERS) --out $(CROSSINGS_OUT)/ssi_latch_block
	signoff sim $(CROSSINGS) ssi_mux4_block -j 3 --corner $(RANGE_CORNERS),$(SKEWED_CORNERS) --out $(CROSSINGS_OUT)/ssi_mux4_block
	signoff sim $(CROSSINGS) tswitch_block -j 3 --corner $(RANGE_CORNERS),$(SKEWED_CORNERS) --out $(CROSSINGS_OUT)/tswitch_block
	signoff sim $(CROSSINGS) sampler_block -j 3 --corner $(RANGE_CORNERS) --out $(CROSSINGS_OUT)/sampler_block
	signoff sim $(CROSSINGS) comparator_block -j 3 --corner $(RANGE_CORNERS) --out $(CROSSINGS_OUT)/comparator_block

# Eight DC conversions at ff_hot with the supply at its low end, then the model on the same inputs
crossing-dc-codes: all
	signoff sim signoff/sar9.toml dc_codes --corner ff_hot --at vdd=1.62 --samples 0 --out $(BUILD)/signoff/crossing_dc_codes
	cat $(BUILD)/signoff/crossing_dc_codes/spec/dc_codes/ff_hot_vdd_1.62/command.log
