# ==============================================================================
#  sizing.mk   first-cut sizing runs of the level shifter
# ==============================================================================

sizing_saved_goal := $(.DEFAULT_GOAL)

NETLIST_DIR   ?= build/netlist
SIZING_PYTHON ?= $(or $(PY),python3)
SIZING_DIR    ?= build/ls_sizing
SIZING_JOBS   ?= 4

.PHONY: ls-sizing ls-power

# Conversion, delays, idle current and the trip-point ratio r
ls-sizing: $(NETLIST_DIR)/wake_ls.spice | $(VENV)
	$(SIZING_PYTHON) benches/ls_sizing.py --netlist $< --out $(SIZING_DIR) --jobs $(SIZING_JOBS)

# OUT with VDDL off, from both starting states
ls-power: $(NETLIST_DIR)/wake_ls.spice | $(VENV)
	$(SIZING_PYTHON) benches/ls_sizing.py --group power --netlist $< --out $(SIZING_DIR) --jobs $(SIZING_JOBS)

.DEFAULT_GOAL := $(sizing_saved_goal)
