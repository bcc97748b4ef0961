# ==============================================================================
#  datasheet.mk   datasheet of the gated wake driver
# ==============================================================================

datasheet_saved_goal := $(.DEFAULT_GOAL)

DATASHEET_PYTHON ?= $(or $(PY),build/venv/bin/python)
DATASHEET_DIR    ?= build/datasheet
DATASHEET_LIMITS ?= signoff/wake_drv.limits.toml
DATASHEET_RUN    ?= build/signoff/wake_drv
DATASHEET_REPORT ?= $(DATASHEET_RUN)/report.json

.PHONY: datasheet-static datasheet-figures

# Limits, ports and conditions only, stating that no sign-off run backs them
datasheet-static: $(DATASHEET_DIR)/wake_drv.rst

$(DATASHEET_DIR)/wake_drv.rst: benches/datasheet.py witrail/waves.py $(DATASHEET_LIMITS) | $(VENV)
	$(DATASHEET_PYTHON) benches/datasheet.py --limits $(DATASHEET_LIMITS) static --out $(DATASHEET_DIR)

# The whole sheet and its plots from the last sign-off run
datasheet-figures: | $(VENV)
	@test -f $(DATASHEET_REPORT) || { \
	    echo "datasheet-figures: $(DATASHEET_REPORT) is missing, run 'signoff run signoff/wake_drv.toml' first" >&2; \
	    exit 1; }
	$(DATASHEET_PYTHON) benches/datasheet.py --limits $(DATASHEET_LIMITS) figures \
	    --report $(DATASHEET_REPORT) --runs $(DATASHEET_RUN)/spec --out $(DATASHEET_DIR)

.DEFAULT_GOAL := $(datasheet_saved_goal)
