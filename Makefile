# ristrim: build, simulate and sign off.
#   make        the logic image that the channel bench runs in d_cosim (build/rtl/), the
#               core's layout (build/gds/ristrim_core.gds, from layout/ristrim_core.py) and the
#               model's runner that the model bench runs (build/model/)
#   make layout-png  the picture of the drawn core, doc/ristrim_core_layout.png
#   make sim    the whole channel at the typical corner: calibration and residual offset (builds
#               the logic image and the core's layout first)
#   make test   the measurement scripts' pytest tests and the logic's Icarus bench
#   make model  the real-number model's one-calibration runner, build/model/ristrim_model_cal.vvp
#   make check  make test, then `signoff run` on each configuration in signoff/, then the
#               pending list
#   make datasheet  outside CI: the overdrive and kickback benches at the three corners
#               (build/datasheet/), then doc/datasheet_plots.py draws the datasheet's curves into
#               doc/ from them, from `make record` (run first) and from the last `make check`
#               (build/signoff/ristrim) and `make mc`, without which it stops before its runs
#   make flow   the calibration logic through the stock OpenROAD flow on sky130hd (flow/run.sh,
#               under build/flow/, about 2 minutes on 2 threads): route and DRC violations and
#               the worst setup and hold slack at the slow and fast corners
#   make mc     outside CI: the offset and calgap benches with 100 fixed-seed mismatch samples
#               at each corner and calgap at slow_cold with vcm 1.1 V (build/mc/), then their
#               mean, sigma and worst (about 100 minutes on 2 cores)
#   make offset-groups  outside CI: the offset bench at OG_CORNER (slow_cold) with OG_SAMPLES (30)
#               fixed-seed samples, the core extracted, then again with one device group's
#               mismatch scaled to 1e-3 at a time (benches/study/offset_groups.py), each run under
#               build/offset_groups/CORNER_SAMPLES/ (OG_GROUPS: which groups); then each
#               group's share of the offset's variance
#   make trim-crossings  outside CI: the trim bench at the 24 crossings of the ranges (slow_cold,
#               tt, fast_hot; 1.62 or 1.98 V; -20 or 85 C; vcm 0.9 or 1.1 V), TX_JOBS (4) at a
#               time, each under build/trim_crossings/; then each crossing's least and greatest
#               trim step, the worst two and how many lie outside 0.6-1.4 mV (also in table.md)
# `signoff` is the project's sign-off tool (not part of this repository); only a last line
# SIGNOFF PASS is signed off.

# bash: the check target times each configuration with bash's time keyword
SHELL   := /bin/bash
PYTHON  ?= python3
# KLayout's Python (with the klayout module)
PYTHON_EXE ?=
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check pytest mc layout layout-png datasheet datasheet-inputs flow offset-groups \
        trim-crossings
.DEFAULT_GOAL := all

include rtl/rtl.mk
include model/model.mk

all: rtl layout model

layout: build/gds/ristrim_core.gds

build/gds/ristrim_core.gds: layout/ristrim_core.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (KLayout's Python) is not set"; exit 1; }
	mkdir -p build/gds
	$(PYTHON_EXE) layout/ristrim_core.py $@

layout-png: build/gds/ristrim_core.gds
	$(PYTHON_EXE) layout/ristrim_core_png.py $< doc/ristrim_core_layout.png

sim: rtl layout
	$(SIGNOFF) sim signoff/ristrim.toml channel --corner tt --samples 0

flow:
	flow/run.sh

pytest:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

test: pytest test-logic

check: rtl layout model test
	@status=0; cpu=0; TIMEFORMAT="%R %U %S"; for c in $(CONFIGS); do \
	  n=build/$$(basename $$c .toml); \
	  { time $(SIGNOFF) run $$c > $$n.signoff.log 2>&1; } 2> $$n.time; rc=$$?; \
	  cat $$n.signoff.log; \
	  read wall user sys < $$n.time; \
	  c_cpu=$$(awk -v u=$$user -v s=$$sys 'BEGIN { printf "%.0f", u + s }'); \
	  cpu=$$((cpu + c_cpu)); \
	  echo "== $$c: exit $$rc, $${wall%.*} s wall, $$c_cpu s CPU, verdict: $$(tail -n 1 $$n.signoff.log)"; \
	  [ $$rc -eq 0 ] || status=1; \
	done; \
	echo "== signoff, all configurations: $$cpu s CPU ($$(awk -v c=$$cpu 'BEGIN { printf "%.2f", c / 3600 }') CPU-hours)"; \
	echo "== signoff/pending (open items):"; cat signoff/pending; \
	exit $$status

# mismatch records outside CI: one --out folder a run under build/mc/
MC_SAMPLES ?= 100
MC_JOBS    ?= 3
MC_DIR     := build/mc
# trim step of each run's corner (trim bench, drawn core extracted, over the range; slow_cold
# at vcm 1.1 V from `--at vcm=1.1`): the quantisation share of calgap. The design notes' earlier
# record, on the schematic core, used 0.96 / 0.73 / 1.20 / 1.12 mV.
MC_STEPS   := --step tt=0.93 --step slow_cold=0.65 --step fast_hot=1.10 --step slow_cold_vcm1.1=0.99

mc: layout
	@mkdir -p $(MC_DIR)
	@set -e; for b in offset calgap; do for c in tt slow_cold fast_hot; do \
	  echo "== $$b $$c, $(MC_SAMPLES) samples"; \
	  $(SIGNOFF) sim signoff/ristrim.toml $$b --corner $$c --samples $(MC_SAMPLES) -j $(MC_JOBS) \
	    --out $(MC_DIR)/$${b}_$$c > $(MC_DIR)/$${b}_$$c.log 2>&1; \
	done; done
	@echo "== calgap slow_cold vcm 1.1 V, $(MC_SAMPLES) samples"
	@$(SIGNOFF) sim signoff/ristrim.toml calgap --corner slow_cold --samples $(MC_SAMPLES) -j $(MC_JOBS) \
	  --at vcm=1.1 --out $(MC_DIR)/calgap_slow_cold_vcm1.1 > $(MC_DIR)/calgap_slow_cold_vcm1.1.log 2>&1
	$(PYTHON) benches/mc_summary.py --samples $(MC_SAMPLES) $(MC_STEPS) \
	  $(MC_DIR)/offset_tt $(MC_DIR)/offset_slow_cold $(MC_DIR)/offset_fast_hot \
	  $(MC_DIR)/calgap_tt $(MC_DIR)/calgap_slow_cold $(MC_DIR)/calgap_fast_hot \
	  $(MC_DIR)/calgap_slow_cold_vcm1.1

# the datasheet's curves, outside CI: one --out folder a run under build/datasheet/
DS_DIR     := build/datasheet
DS_JOBS    ?= 3

# the curves also read the last `make check` and `make mc`, too long to run from here: their
# folders are checked before the runs; `make record` (25 s) runs first
DS_INPUTS  := build/signoff/ristrim $(MC_DIR)

datasheet-inputs:
	@for d in $(DS_INPUTS); do test -d $$d || { echo "datasheet: $$d is missing (make check, make mc)"; exit 1; }; done

datasheet: datasheet-inputs layout record
	@mkdir -p $(DS_DIR)
	@for b in overdrive kickback; do for c in tt slow_cold fast_hot; do echo "$$b $$c"; done; done | \
	  xargs -P $(DS_JOBS) -L 1 sh -c 'echo "== $$0 $$1"; $(SIGNOFF) sim signoff/ristrim.toml $$0 \
	    --corner $$1 --samples 0 --out $(DS_DIR)/$${0}_$$1 > $(DS_DIR)/$${0}_$$1.log 2>&1 || \
	    { echo "$$0 $$1 failed: $(DS_DIR)/$${0}_$$1.log"; exit 1; }'
	@grep -h "kickback:" $(DS_DIR)/kickback_*/spec/kickback/*/run.log
	$(PYTHON) doc/datasheet_plots.py --signoff build/signoff/ristrim --overdrive $(DS_DIR) \
	  --mc $(MC_DIR) --record $(RECORD_DIR) --out doc

# the untrimmed offset's contributors, outside CI: one --out folder a run under OG_DIR
OG_CORNER  ?= slow_cold
OG_SAMPLES ?= 30
OG_JOBS    ?= 2
OG_DIR     := build/offset_groups/$(OG_CORNER)_$(OG_SAMPLES)
OG_GROUPS  ?= none pair switches tail precharge control latch_mr latch_mlmp latch_tail trim \
              frontend clkdrv srlatch

offset-groups: layout
	@mkdir -p $(OG_DIR)
	@start=$$(date +%s); set -e; run() { echo "== $$1: $(OG_SAMPLES) samples at $(OG_CORNER)"; \
	  $(SIGNOFF) sim $$2 offset --corner $(OG_CORNER) --samples $(OG_SAMPLES) -j $(OG_JOBS) \
	    --out $(OG_DIR)/offset_$$1 > $(OG_DIR)/offset_$$1.log 2>&1 || \
	    { echo "offset-groups: $$1 failed ($(OG_DIR)/offset_$$1.log)"; exit 1; }; }; \
	run all signoff/ristrim.toml; \
	$(PYTHON) benches/study/offset_groups.py prepare --out $(OG_DIR)/cells \
	  --netlist $(OG_DIR)/offset_all/spec/offset/$(OG_CORNER)_sample_1/cells.spice; \
	for g in $(OG_GROUPS); do run $$g $(OG_DIR)/cells/$$g.toml; done; \
	$(PYTHON) benches/study/offset_groups.py table --samples $(OG_SAMPLES) $(OG_DIR)/offset_all \
	  $(addprefix $(OG_DIR)/offset_,$(OG_GROUPS)); \
	echo "== make offset-groups: $$(( $$(date +%s) - start )) s wall"

# the trim step at the crossings of the ranges, outside CI: one --out folder a crossing under
# TX_DIR, named CORNER_vddV_tempT_vcmX (vddd = vdd; the corner sets the process and passives)
TX_DIR     := build/trim_crossings
TX_JOBS    ?= 4
TX_RUNS    := $(foreach c,slow_cold tt fast_hot,$(foreach v,1.62 1.98,$(foreach t,-20 85,$(foreach x,0.9 1.1,\
                $(c)_vdd$(v)_temp$(t)_vcm$(x)))))

trim-crossings: layout
	@mkdir -p $(TX_DIR)
	@start=$$(date +%s); \
	printf '%s\n' $(TX_RUNS) | sed 's/_vdd/ /; s/_temp/ /; s/_vcm/ /' | \
	  xargs -P $(TX_JOBS) -L 1 sh -c 'n=$${0}_vdd$${1}_temp$${2}_vcm$$3; echo "== trim $$n"; \
	    $(SIGNOFF) sim signoff/ristrim.toml trim --corner $$0 --samples 0 --at vdd=$$1 --at vddd=$$1 \
	      --at temp=$$2 --at vcm=$$3 --out $(TX_DIR)/$$n > $(TX_DIR)/$$n.log 2>&1 || \
	    { echo "trim-crossings: $$n failed, exit $$? ($(TX_DIR)/$$n.log):"; cat $(TX_DIR)/$$n.log; exit 1; }'; \
	runs=$$?; \
	$(PYTHON) benches/trim_crossings.py $(addprefix $(TX_DIR)/,$(TX_RUNS)) > $(TX_DIR)/table.md; table=$$?; \
	cat $(TX_DIR)/table.md; \
	[ $$runs -eq 0 ] || echo "trim-crossings: some signoff runs failed (above)"; \
	echo "== make trim-crossings: $$(( $$(date +%s) - start )) s wall"; \
	[ $$runs -eq 0 ] && [ $$table -eq 0 ]
