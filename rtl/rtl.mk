# Calibration logic: the d_cosim image and the self-checking Icarus bench.
# Included by the top Makefile; paths are from the repository root.
#   make rtl         build/rtl/ristrim_cal_cosim.vvp (d_cosim, simulation="ivlng")
#   make test-logic  build and run tests/logic/tb_ristrim_cal.sv around the model
#                    (model/ristrim_model.sv); fails on any failed check
#   make logic-figures  the same run for the sign-off's bench logic, which judges its figures:
#                    fails only when the bench does not reach its figures and summary

# this fragment sets no default goal of its own
RTL_MK_GOAL := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SRC   := rtl/ristrim_cal.sv
COSIM_VVP := build/rtl/ristrim_cal_cosim.vvp
LOGIC_TB  := tests/logic/tb_ristrim_cal.sv
LOGIC_VVP := build/logic/tb_ristrim_cal.vvp
LOGIC_LOG := build/logic/tb_ristrim_cal.log
LOGIC_REP := build/logic/tb_ristrim_cal_report.log

.PHONY: rtl test-logic logic-figures

rtl: $(COSIM_VVP)

$(COSIM_VVP): $(RTL_SRC) rtl/ristrim_cal_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL_SRC) rtl/ristrim_cal_cosim.sv

$(LOGIC_VVP): $(RTL_SRC) model/ristrim_model.sv $(LOGIC_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL_SRC) model/ristrim_model.sv $(LOGIC_TB)

# The bench exits 1 ($fatal) on a failed check; its last line must also read "N passed, 0 failed".
test-logic: $(LOGIC_VVP)
	@$(VVP) -n $(LOGIC_VVP) > $(LOGIC_LOG); rc=$$?; cat $(LOGIC_LOG); \
	  if [ $$rc -ne 0 ]; then echo "test-logic: bench exited $$rc"; exit 1; fi; \
	  tail -n 1 $(LOGIC_LOG) | grep -Eq '^[0-9]+ passed, 0 failed$$' || \
	    { echo "test-logic: no passing summary line"; exit 1; }

# With +report a failed check still ends the run plainly, with failures = N for the sign-off's
# row; a crash, a hang (the watchdog's $fatal) or a cut-short log exits 1.
logic-figures: $(LOGIC_VVP)
	@$(VVP) -n $(LOGIC_VVP) +report > $(LOGIC_REP) || { cat $(LOGIC_REP); echo "logic-figures: the bench did not end"; exit 1; }; \
	  cat $(LOGIC_REP); \
	  for f in failures unknown_outputs en_restart_edges; do \
	    grep -Eq "^$$f = [0-9]+$$" $(LOGIC_REP) || { echo "logic-figures: no $$f"; exit 1; }; \
	  done; \
	  tail -n 1 $(LOGIC_REP) | grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' || \
	    { echo "logic-figures: no summary line"; exit 1; }

.DEFAULT_GOAL := $(RTL_MK_GOAL)
