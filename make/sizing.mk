# ==============================================================================
#  sizing.mk   sizing runs of the level shifter and the driver
# ==============================================================================

sizing_saved_goal := $(.DEFAULT_GOAL)

NETLIST_DIR   ?= build/netlist
SIZING_PYTHON ?= $(or $(PY),python3)
SIZING_DIR    ?= build/ls_sizing
SIZING_JOBS   ?= 4
CHAIN_DIR     ?= build/sizing

.PHONY: ls-sizing ls-power-a sizing slow-edge

# Conversion, delays, idle current and the trip-point ratio r
ls-sizing: $(NETLIST_DIR)/wake_ls.spice | $(VENV)
	$(SIZING_PYTHON) benches/ls_sizing.py --netlist $< --out $(SIZING_DIR) --jobs $(SIZING_JOBS)

# OUT with VDDL off, from both starting states
ls-power-a: $(NETLIST_DIR)/wake_ls.spice | $(VENV)
	$(SIZING_PYTHON) benches/ls_sizing.py --group power --netlist $< --out $(SIZING_DIR) --jobs $(SIZING_JOBS)

# Unit inverter fits, the driver taper and its chain runs
sizing: | $(VENV)
	$(SIZING_PYTHON) benches/sizing/chain_sizing.py --out $(CHAIN_DIR) --jobs $(SIZING_JOBS)

# Delay against input ramp at tt
slow-edge: | $(VENV)
	$(SIZING_PYTHON) benches/sizing/chain_sizing.py --study slow-edge --out $(CHAIN_DIR)/slow_edge --jobs $(SIZING_JOBS)

.DEFAULT_GOAL := $(sizing_saved_goal)
