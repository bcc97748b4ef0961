# ==============================================================================
#  crossings.mk   pulse bench at the crossings of the ranges
# ==============================================================================

crossings_saved_goal := $(.DEFAULT_GOAL)

CROSSINGS_OUT  ?= build/characterise/crossings
CROSSINGS_JOBS ?= 2

.PHONY: crossings

# Runs on build/pex/wake_drv.spice as it stands and fails when it is missing;
# it does not depend on extract, which would rebuild the layout first.
crossings: | $(VENV)
	$(PY) benches/crossings.py --out $(CROSSINGS_OUT) --jobs $(CROSSINGS_JOBS)

.DEFAULT_GOAL := $(crossings_saved_goal)
