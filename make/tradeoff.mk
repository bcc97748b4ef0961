# ==============================================================================
#  tradeoff.mk   driver final-stage sweep and baseline shifter runs
# ==============================================================================

tradeoff_saved_goal := $(.DEFAULT_GOAL)

NETLIST_DIR     ?= build/netlist
TRADEOFF_PYTHON ?= $(or $(PY),python3)
TRADEOFF_JOBS   ?= 4
TRADEOFF_SWEEP  ?= d40 d48 d56 d64
BASELINE_PAIR   ?= a x

.PHONY: tradeoff baseline

# Idle, energy, edge and delay of each final stage, all with candidate A
tradeoff: $(TRADEOFF_SWEEP:%=$(NETLIST_DIR)/study/%.spice) | $(VENV)
	$(TRADEOFF_PYTHON) benches/study/tradeoff.py sweep --variants $(TRADEOFF_SWEEP) \
	    --out build/study/tradeoff --jobs $(TRADEOFF_JOBS)

# Cross-coupled baseline next to candidate A at 15 corners, VDDL 0.7 V
baseline: $(BASELINE_PAIR:%=$(NETLIST_DIR)/study/%.spice) | $(VENV)
	$(TRADEOFF_PYTHON) benches/study/tradeoff.py baseline --variants $(BASELINE_PAIR) \
	    --out build/study/baseline --jobs $(TRADEOFF_JOBS)

.DEFAULT_GOAL := $(tradeoff_saved_goal)
