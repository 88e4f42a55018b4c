# Calibration logic: the d_cosim image and the self-checking Icarus bench.
# Included by the top Makefile; paths are from the repository root.
#   make rtl         build/rtl/ristrim_cal_cosim.vvp (d_cosim, simulation="ivlng")
#   make test-logic  build and run tests/logic/tb_ristrim_cal.sv around the model
#                    (model/ristrim_model.sv); fails on any failed check

# this fragment sets no default goal of its own
RTL_MK_GOAL := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SRC   := rtl/ristrim_cal.sv
COSIM_VVP := build/rtl/ristrim_cal_cosim.vvp
LOGIC_TB  := tests/logic/tb_ristrim_cal.sv
LOGIC_VVP := build/logic/tb_ristrim_cal.vvp
LOGIC_LOG := build/logic/tb_ristrim_cal.log

.PHONY: rtl test-logic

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

.DEFAULT_GOAL := $(RTL_MK_GOAL)
