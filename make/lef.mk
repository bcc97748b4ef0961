# ==============================================================================
#  lef.mk   LEF abstracts from the drawn layouts
# ==============================================================================

lef_saved_goal := $(.DEFAULT_GOAL)

LEF_DIR    ?= build/lef
LEF_POWER  ?= VDDL,VDDH
LEF_GROUND ?= VSS

.PHONY: lef

lef: $(LEF_DIR)/wake_drv.lef

# The committed copy in lef/ is written by the same command, and sign-off
# compares the two.
$(LEF_DIR)/%.lef: $(GDS)/%.gds xschem/%.sym witrail/lef.py witrail/cli.py witrail/tech.py | $(VENV)
	$(PY) -m witrail lef $< --cell $* --symbol xschem/$*.sym \
	    --power $(LEF_POWER) --ground $(LEF_GROUND) -o $@

.DEFAULT_GOAL := $(lef_saved_goal)
