# Touwave: typical benches, tests and sign-off

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := ac noise power function startup psr stability p1db bias_ref inductor device model model_crossing lg_ac off wakeup gain_switch flow logic
SIM_DIR := build/signoff/touwave.sim
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= 2
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath logic/config.mk) \
  WORK_HOME=$(abspath build/flow) NUM_CORES=$(FLOW_CORES)
# The kit's PCell library writes its preprocessed modules into the temporary
# folder under fixed names and deletes them after the import, so each KLayout
# run gets a folder of its own (fault builds run side by side).
KLAYOUT = tmp=$$(mktemp -d) && { KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$tmp \
  klayout -zz -r $(1); status=$$?; rm -rf $$tmp; exit $$status; }

.PHONY: deps sim test check pending flow synth params logic-test timing model-test model-test-verilator model-sweep stage1 device crossings psr300 startup300 results supply headroom plots layout layout-png devices returns gainswitch wakeup-matrix wakeup-mismatch wakeup-off

# Python packages the post scripts and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest, klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy klayout

# every bench of the main configuration once at typical
sim: deps layout flow
	@for bench in $(TYPICAL_BENCHES); do \
	  $(SIGNOFF) sim signoff/touwave.toml $$bench --corner tt || exit 1; \
	done

test: deps
	$(PYTHON) -m pytest -q tests

# the model's parameters fitted to the extracted core, into build/model/params
# (signoff compares them with model/params): tt, and every crossing of the
# supply and temperature ends for tt, ss and ff, which holds the ss_hot,
# ss_cold and ff_cold corners
PARAMS_CROSSINGS := --corner tt,ss_hot,ff_cold --at vdd=1.08,1.32 --at temp=-20,85
params: deps layout
	@$(SIGNOFF) sim signoff/touwave.toml params --corner tt --out build/signoff/touwave.sim.params_tt & \
	typical=$$!; \
	$(SIGNOFF) sim signoff/touwave.toml params $(PARAMS_CROSSINGS); crossings=$$?; \
	wait $$typical && exit $$crossings

# the model's known-answer testbench in Icarus
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_touwave.vvp model/touwave.sv model/tb_touwave.sv
	vvp -n build/model/tb_touwave.vvp

# the same testbench in Verilator, outside CI (about 25 s to build)
model-test-verilator:
	@mkdir -p build/model
	verilator --binary --timing -j 1 --top-module tb_touwave -Mdir build/model/verilator \
	  model/touwave.sv model/tb_touwave.sv >build/model/verilator_build.log
	build/model/verilator/Vtb_touwave

# the control block's testbench around the model, on the RTL and the flow's
# synthesised netlist (the signoff bench `logic`)
logic-test:
	$(PYTHON) logic/bench.py

# the datasheet's timing diagram: a directed run of the control block and the
# model at ss_hot, into doc/plots/ctrl_timing.png
timing:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@mkdir -p build/logic
	iverilog -g2012 -s tb_timing -o build/logic/timing.vvp logic/tb_clocks.sv model/touwave.sv \
	  logic/touwave_ctrl.sv logic/tb_timing.sv
	vvp -n build/logic/timing.vvp
	$(PYTHON) logic/timing_plot.py

# model ICP and IIP3 across the band at every corner, into doc/records
model-sweep: deps
	$(PYTHON) model/sweep.py

# Every configuration runs and the pending list is printed even when one
# fails, or when a step before them fails, and the failure is then passed on.
check:
	@status=0; \
	if $(MAKE) --no-print-directory test model-test params flow; then \
	  for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    start=$$(date +%s); \
	    $(SIGNOFF) run $$config || status=1; \
	    echo "== $$config: $$(( $$(date +%s) - start )) s wall"; \
	  done; \
	else \
	  echo "== make check: a step before the configurations failed"; status=1; \
	fi; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the control block through the kit's stock OpenROAD flow, RTL to a routed
# block in build/flow, whose reports the flow bench reads. The folder is
# emptied first because a step that fails still leaves its log, and the
# flow's make then takes the step as done.
flow:
	rm -rf build/flow
	$(ORFS) finish

# synthesis alone, into the same folder, from a fresh start
synth:
	$(ORFS) clean_synth
	$(ORFS) synth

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
crossings psr300 startup300 results supply gainswitch wakeup-matrix wakeup-mismatch wakeup-off: deps layout
	$(PYTHON) benches/record.py $@

# operating points on a fresh extraction of the core
headroom: deps layout
	$(SIGNOFF) extract signoff/touwave_core.toml touwave_core
	$(PYTHON) benches/record.py $@

# each stage's estimated source return in series on a copy of the extraction
returns: deps layout
	$(SIGNOFF) extract signoff/touwave_core.toml touwave_core
	$(PYTHON) benches/record.py $@

# datasheet plots from the last whole signoff run, into doc/plots
plots: deps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py

# the drawn core, build/gds/touwave_core.gds
layout:
	@$(call KLAYOUT,layout/touwave_core.py)

layout-png: layout
	@$(call KLAYOUT,layout/picture.py)

# extracted transistors against the schematic's fingers and rfmode
devices: layout
	$(SIGNOFF) extract signoff/touwave_core.toml touwave_core
	$(PYTHON) layout/devices.py
