# ==============================================================================
#  study.mk   shifter candidate comparison and power-up runs
# ==============================================================================

study_saved_goal := $(.DEFAULT_GOAL)

NETLIST_DIR    ?= build/netlist
STUDY_PYTHON   ?= $(or $(PY),python3)
STUDY_JOBS     ?= 4
COMPARE_SEEDS  ?= 40
COMPARE_OUT    ?= build/study/compare
POWER_OUT      ?= build/study/power
VDDL_LOSS_OUT  ?= build/vddl_loss/runs
LOSS_SEEDS     ?= 40
COMPARE_CELLS  := a b bd

.PHONY: compare ls-power ls-ramp vddl-loss

# Candidates A, B and B with delay in wake_drv, on the pulse and idle benches
compare: $(COMPARE_CELLS:%=$(NETLIST_DIR)/study/%.spice) | $(VENV)
	$(STUDY_PYTHON) benches/study/compare.py --seeds $(COMPARE_SEEDS) --out $(COMPARE_OUT) --jobs $(STUDY_JOBS)

# OUT of candidate B with VDDL off, from both starting states
ls-power: $(NETLIST_DIR)/wake_lsb.spice | $(VENV)
	$(STUDY_PYTHON) benches/ls_sizing.py --group power --cell wake_lsb --netlist $< \
	    --out $(POWER_OUT)/wake_lsb --jobs $(STUDY_JOBS)

# VDDH ramped up from 0 V with VDDL off, candidates A and B; both run even
# when the first one fails, and the target fails when either does.
ls-ramp: $(NETLIST_DIR)/wake_ls.spice $(NETLIST_DIR)/wake_lsb.spice | $(VENV)
	status=0; \
	for cell in wake_ls wake_lsb; do \
	    $(STUDY_PYTHON) benches/ls_sizing.py --group ramp --cell $$cell --netlist $(NETLIST_DIR)/$$cell.spice \
	        --out $(POWER_OUT)/$$cell --jobs $(STUDY_JOBS) || status=1; \
	done; \
	exit $$status

# VDDL lost during a pulse, VDDL up after VDDH, and the VDDL below which the
# reset acts, on the schematic of the kept block
vddl-loss: $(NETLIST_DIR)/wake_drv.spice | $(VENV)
	$(STUDY_PYTHON) benches/vddl_loss.py --netlist $< --seeds $(LOSS_SEEDS) \
	    --out $(VDDL_LOSS_OUT) --jobs $(STUDY_JOBS)

.DEFAULT_GOAL := $(study_saved_goal)
