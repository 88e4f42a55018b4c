# Real-number model of the channel around the calibration logic (Icarus).
# Included by the top Makefile; paths are from the repository root.
#   make model   build/model/ristrim_model_cal.vvp: one calibration, prints model_code,
#                model_cycles and model_residual_mv (vvp build/model/ristrim_model_cal.vvp
#                +offset_mv=... +w0_mv=... +w5_mv=... +gap_mv=... +noise_uv=... +delay_ns=...
#                +seed=... +vin_mv=...)

# this fragment sets no default goal of its own
MODEL_MK_GOAL := $(.DEFAULT_GOAL)

MODEL_SRC := model/ristrim_model.sv
MODEL_VVP := build/model/ristrim_model_cal.vvp

.PHONY: model

model: $(MODEL_VVP)

$(MODEL_VVP): $(RTL_SRC) $(MODEL_SRC) model/ristrim_model_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL_SRC) $(MODEL_SRC) model/ristrim_model_cal.sv

.DEFAULT_GOAL := $(MODEL_MK_GOAL)
