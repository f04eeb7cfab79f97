# Touwave: typical benches, tests and sign-off

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := ac noise power function startup psr stability p1db bias_ref inductor device
SIM_DIR := build/signoff/touwave.sim
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: deps sim test check pending stage1 device crossings psr300 startup300 results layout layout-png devices

# Python packages the post scripts and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest, klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy klayout

# every bench of the main configuration once at typical
sim: deps layout
	@for bench in $(TYPICAL_BENCHES); do \
	  $(SIGNOFF) sim signoff/touwave.toml $$bench --corner tt || exit 1; \
	done

test: deps
	$(PYTHON) -m pytest -q tests

check: test layout
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || exit 1; \
	  echo "== $$config: $$(( $$(date +%s) - start )) s wall"; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# stage-1 sizing sweep at tt and ss_hot, one line a point
stage1: deps layout
	@for corner in tt ss_hot; do \
	  $(SIGNOFF) sim signoff/touwave.toml stage1 --corner $$corner >/dev/null || exit 1; \
	  echo "== stage1 $$corner: width, current, M1 mA, power mW, S11 dB, gain dB, NF dB"; \
	  awk '/^point/ {printf "%s %s", $$2, $$3} \
	       /^(m1_ma|power_mw|s11_max|gain_d1) =/ {printf " %.2f", $$3} \
	       /^nf_max =/ {printf " %.2f\n", $$3}' $(SIM_DIR).stage1/spec/stage1/$$corner/run.log; \
	done

# M1 at its core bias: ft, gm/Id and NF_min
device: layout
	$(SIGNOFF) sim signoff/touwave.toml device --corner tt

# records outside CI, written to doc/records
crossings psr300 startup300 results: deps layout
	$(PYTHON) benches/record.py $@

# the drawn core, build/gds/touwave_core.gds
layout:
	$(KLAYOUT) -r layout/touwave_core.py

layout-png: layout
	$(KLAYOUT) -r layout/picture.py

# extracted transistors against the schematic's fingers and rfmode
devices: layout
	$(SIGNOFF) extract signoff/touwave_core.toml touwave_core
	$(PYTHON) layout/devices.py
