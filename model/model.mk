# Real-number model of the channel around the calibration logic (Icarus).
# Included by the top Makefile; paths are from the repository root.
#   make model   build/model/ristrim_model_cal.vvp: one calibration, prints model_code,
#                model_cycles and model_residual_mv (vvp build/model/ristrim_model_cal.vvp
#                +offset_mv=... +w0_mv=... +w5_mv=... +gap_mv=... +noise_uv=... +delay_ns=...
#                +seed=... +vin_mv=...)
#   make record  outside CI: RECORD_RUNS seeded noisy calibrations of the model at each corner
#                (build/record/CORNER.txt), each with the noiseless search of the same die, then
#                benches/model_record.py's table of the residual offset

# this fragment sets no default goal of its own
MODEL_MK_GOAL := $(.DEFAULT_GOAL)

MODEL_SRC  := model/ristrim_model.sv
MODEL_VVP  := build/model/ristrim_model_cal.vvp
RECORD_VVP := build/model/ristrim_model_record.vvp
RECORD_DIR := build/record
RECORD_RUNS ?= 2000

# corner:first seed:offset mean:offset sigma:gap mean:gap sigma (mV):noise (uV):step (mV):delay (ns)
#   offset: `make mc` offset record; gap: `make mc` calgap record, mean -(record mean + step/2),
#   sigma the record's less the quantisation's, step^2/12 (0 where the record's is under it;
#   both with the drawn core extracted); noise: noise bench; step: trim bench, middle of its
#   average and major carries; delay: delay bench (extracted core)
RECORD_CORNERS := \
  tt:100000:0.140:2.493:-0.186:0.000:178:0.927:0.976 \
  slow_cold:200000:-0.627:5.517:-0.110:0.137:139:0.653:1.377 \
  fast_hot:300000:0.115:2.518:-0.175:0.000:229:1.098:0.801

.PHONY: model record

model: $(MODEL_VVP)

$(MODEL_VVP): $(RTL_SRC) $(MODEL_SRC) model/ristrim_model_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL_SRC) $(MODEL_SRC) model/ristrim_model_cal.sv

$(RECORD_VVP): $(RTL_SRC) $(MODEL_SRC) model/ristrim_model_record.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL_SRC) $(MODEL_SRC) model/ristrim_model_record.sv

record: $(RECORD_VVP)
	@mkdir -p $(RECORD_DIR)
	@start=$$(date +%s); set -e; for c in $(RECORD_CORNERS); do \
	  set -- $$(echo $$c | tr ':' ' '); \
	  w=$$(awk -v s=$$8 'BEGIN { for (i = 0; i < 6; i++) printf "+w%d_mv=%.4f ", i, s * 2 ^ i }'); \
	  cmd="$(VVP) -n $(RECORD_VVP) +label=$$1 +runs=$(RECORD_RUNS) +first_seed=$$2 +offset_mean_mv=$$3 +offset_sigma_mv=$$4 +gap_mean_mv=$$5 +gap_sigma_mv=$$6 +noise_uv=$$7 +delay_ns=$$9 $$w"; \
	  echo "== $$cmd > $(RECORD_DIR)/$$1.txt"; \
	  $$cmd > $(RECORD_DIR)/$$1.txt; \
	done; \
	$(PYTHON) benches/model_record.py $(RECORD_DIR)/tt.txt $(RECORD_DIR)/slow_cold.txt $(RECORD_DIR)/fast_hot.txt; \
	echo "== make record: $$(( $$(date +%s) - start )) s wall"

.DEFAULT_GOAL := $(MODEL_MK_GOAL)
