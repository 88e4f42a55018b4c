# ristrim: build, simulate and sign off.
#   make        the logic image that the channel bench runs in d_cosim (build/rtl/) and the
#               core's layout (build/gds/ristrim_core.gds, from layout/ristrim_core.py)
#   make layout-png  the picture of the drawn core, doc/ristrim_core_layout.png
#   make sim    the whole channel at the typical corner: calibration and residual offset
#   make test   the measurement scripts' pytest tests and the logic's Icarus bench
#   make check  make test, then `signoff run` on each configuration in signoff/, then the
#               pending list
#   make flow   the calibration logic through the stock OpenROAD flow on sky130hd (flow/run.sh,
#               under build/flow/, about 2 minutes on 2 threads): route and DRC violations and
#               the worst setup and hold slack at the slow and fast corners
#   make mc     outside CI: the offset and calgap benches with 100 fixed-seed mismatch samples
#               at each corner and calgap at slow_cold with vcm 1.1 V (build/mc/), then their
#               mean, sigma and worst (about 50 minutes on 3 cores)
# `signoff` is the project's sign-off tool (not part of this repository); only a last line
# SIGNOFF PASS is signed off.

PYTHON  ?= python3
# KLayout's Python (with the klayout module)
PYTHON_EXE ?=
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check pytest mc layout layout-png flow
.DEFAULT_GOAL := all

include rtl/rtl.mk

all: rtl layout

layout: build/gds/ristrim_core.gds

build/gds/ristrim_core.gds: layout/ristrim_core.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (KLayout's Python) is not set"; exit 1; }
	mkdir -p build/gds
	$(PYTHON_EXE) layout/ristrim_core.py $@

layout-png: build/gds/ristrim_core.gds
	$(PYTHON_EXE) layout/ristrim_core_png.py $< doc/ristrim_core_layout.png

sim: rtl
	$(SIGNOFF) sim signoff/ristrim.toml channel --corner tt --samples 0

flow:
	flow/run.sh

pytest:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

test: pytest test-logic

check: rtl layout test
	@status=0; for c in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$c > build/$$(basename $$c .toml).signoff.log 2>&1; rc=$$?; \
	  end=$$(date +%s); \
	  cat build/$$(basename $$c .toml).signoff.log; \
	  echo "== $$c: exit $$rc, $$((end - start)) s, verdict: $$(tail -n 1 build/$$(basename $$c .toml).signoff.log)"; \
	  [ $$rc -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending (open items):"; cat signoff/pending; \
	exit $$status

# mismatch records outside CI: one --out folder a run under build/mc/
MC_SAMPLES ?= 100
MC_JOBS    ?= 3
MC_DIR     := build/mc
# trim step of each run's corner (trim bench, drawn core extracted, over the range; slow_cold
# at vcm 1.1 V from `--at vcm=1.1`): the quantisation share of calgap. The record in the
# design notes was made on the schematic core with 0.96 / 0.73 / 1.20 / 1.12 mV.
MC_STEPS   := --step tt=0.93 --step slow_cold=0.65 --step fast_hot=1.10 --step slow_cold_vcm1.1=0.99

mc: rtl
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
