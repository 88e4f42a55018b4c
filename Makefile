# ristrim: build, simulate and sign off.
#   make        the logic image that the channel bench runs in d_cosim (build/rtl/) and the
#               core's layout (build/gds/ristrim_core.gds, from layout/ristrim_core.py)
#   make layout-png  the picture of the drawn core, doc/ristrim_core_layout.png
#   make sim    the whole channel at the typical corner: calibration and residual offset
#   make test   the measurement scripts' pytest tests and the logic's Icarus bench
#   make check  make test, then `signoff run` on each configuration in signoff/, then the
#               pending list
# `signoff` is the project's sign-off tool (not part of this repository); only a last line
# SIGNOFF PASS is signed off.

PYTHON  ?= python3
# KLayout's Python (with the klayout module)
PYTHON_EXE ?=
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check pytest layout layout-png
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
