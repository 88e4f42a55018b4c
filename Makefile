# ristrim: build, simulate and sign off.
#   make        the logic image that the channel bench runs in d_cosim (build/rtl/)
#   make sim    the whole channel at the typical corner: calibration and residual offset
#   make test   the measurement scripts' pytest tests and the logic's Icarus bench
#   make check  make test, then `signoff run` on each configuration in signoff/, then the
#               pending list
# `signoff` is the project's sign-off tool (not part of this repository); only a last line
# SIGNOFF PASS is signed off.

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check pytest
.DEFAULT_GOAL := all

include rtl/rtl.mk

all: rtl

sim: rtl
	$(SIGNOFF) sim signoff/ristrim.toml channel --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

test: pytest test-logic

check: rtl test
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
