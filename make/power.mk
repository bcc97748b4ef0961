# ==============================================================================
#  power.mk   power-up states of wake_drv outside CI
# ==============================================================================

power_saved_goal := $(.DEFAULT_GOAL)

POWER_STATES_PYTHON ?= $(or $(PY),python3)
POWER_STATES_JOBS   ?= 3
POWER_STATES_OUT    ?= build/characterise/power/runs

.PHONY: power-states

# Both power-up orders and the first pulse, at tt, ss_cold and ff_hot over
# seeds 1 to 40. The run takes build/pex/wake_drv.spice as it stands and
# never extracts it again, so run make extract first after a layout change.
power-states: | $(VENV)
	$(POWER_STATES_PYTHON) benches/power_states.py --jobs $(POWER_STATES_JOBS) --out $(POWER_STATES_OUT)

.DEFAULT_GOAL := $(power_saved_goal)
