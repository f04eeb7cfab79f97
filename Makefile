# Touwave: typical benches, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := ac noise power function startup psr stability p1db bias_ref inductor device

.PHONY: sim test check pending

# every bench of the main configuration once at typical
sim:
	@for bench in $(TYPICAL_BENCHES); do \
	  $(SIGNOFF) sim signoff/touwave.toml $$bench --corner tt || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
