# Plots for the datasheet, outside all

GNUPLOT ?= gnuplot
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)

DROOP_RUN ?= $(BUILD)/signoff/sheet_droop
DROOP_LABEL ?= ff_hot, commit $(COMMIT)
MODEL_SAMPLE ?= $(BUILD)/signoff/sheet_model/spec/model/ss_cold_sample_1
MODEL_LABEL ?= ss_cold, $(notdir $(MODEL_SAMPLE)), commit $(COMMIT)

WAKE_RUN ?= $(BUILD)/signoff/sheet_dc_codes
WAKE_LABEL ?= tt, commit $(COMMIT)
POWER_RUN ?= $(BUILD)/signoff/sheet_power_tt
POWER_LABEL ?= tt, commit $(COMMIT)

DROOP_DATA := $(DROOP_RUN)/spec/droop/ff_hot/droop.txt
WAKE_DATA := $(WAKE_RUN)/spec/dc_codes/tt/dc_codes.txt
POWER_LOG := $(POWER_RUN)/spec/power/tt/post.log

.PHONY: plots plot-droop plot-model plot-wake plot-duty

plots: plot-droop plot-model plot-wake plot-duty

plot-droop: doc/droop_ff_hot.png

plot-model: doc/model_spectrum_ss_cold.png doc/model_linearity_ss_cold.png

# The droop run takes about a minute. The model's run folder must exist already.
$(DROOP_DATA): | all
	signoff sim signoff/sar9.toml droop --corner ff_hot --out $(DROOP_RUN)

doc/droop_ff_hot.png: doc/plots/droop.gp $(DROOP_DATA)
	$(GNUPLOT) -e "data='$(DROOP_DATA)'; output='$@'; run='$(DROOP_RUN)'; label='$(DROOP_LABEL)'" $<

doc/model_spectrum_ss_cold.png: doc/plots/spectrum.gp $(MODEL_SAMPLE)/spectrum.txt
	$(GNUPLOT) -e "data='$(MODEL_SAMPLE)/spectrum.txt'; output='$@'; run='$(MODEL_SAMPLE)'; label='$(MODEL_LABEL)'" $<

doc/model_linearity_ss_cold.png: doc/plots/linearity.gp $(MODEL_SAMPLE)/linearity.txt
	$(GNUPLOT) -e "data='$(MODEL_SAMPLE)/linearity.txt'; output='$@'; run='$(MODEL_SAMPLE)'; label='$(MODEL_LABEL)'" $<

# The dc_codes run takes about 11 minutes.
plot-wake: doc/wake_tt.png

$(WAKE_DATA): | all
	signoff sim signoff/sar9.toml dc_codes --corner tt --samples 0 --out $(WAKE_RUN)

doc/wake_tt.png: doc/plots/wake.gp $(WAKE_DATA)
	$(GNUPLOT) -e "data='$(WAKE_DATA)'; output='$@'; run='$(WAKE_RUN)'; label='$(WAKE_LABEL)'" $<

# The power run takes about 22 minutes.
plot-duty: doc/duty_power_tt.png

$(POWER_LOG): | all
	signoff sim signoff/sar9.toml power --corner tt --out $(POWER_RUN)

$(BUILD)/duty_curve.txt: tcl/duty_curve.tcl tcl/power_down.tcl $(POWER_LOG)
	tclsh tcl/duty_curve.tcl $(POWER_LOG) $@

doc/duty_power_tt.png: doc/plots/duty.gp $(BUILD)/duty_curve.txt
	$(GNUPLOT) -e "data='$(BUILD)/duty_curve.txt'; output='$@'; run='$(POWER_RUN)'; label='$(POWER_LABEL)'" $<
