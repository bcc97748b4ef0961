# ==============================================================================
#  pex.mk   klayout-pex environment and extracted netlists
# ==============================================================================

pex_saved_goal := $(.DEFAULT_GOAL)

# klayout-pex needs Python 3.12, which the machine keeps under pyenv, and lives
# in its own environment outside the project's sources.
KPEX_VERSION ?= 0.6.12
KPEX_HOME    ?= $(HOME)/.local/share/witrail/kpex
KPEX         := $(KPEX_HOME)/bin/kpex
PYTHON312    ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12 \
                  $(HOME)/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
PEX_DIR      := build/pex

.PHONY: kpex extract handcheck

kpex: $(KPEX)

$(KPEX):
	@test -n "$(PYTHON312)" || { echo "pex: no Python 3.12 found for klayout-pex" >&2; exit 1; }
	rm -rf $(KPEX_HOME)
	$(PYTHON312) -m venv $(KPEX_HOME)
	$(KPEX_HOME)/bin/pip install --quiet klayout-pex==$(KPEX_VERSION)
	$(KPEX) --version

extract: $(PEX_DIR)/wake_drv.spice

$(PEX_DIR)/%.spice: $(GDS)/%.gds $(NETLIST_DIR)/%.spice witrail/pex.py | $(KPEX)
	$(PY) -m witrail.pex --kpex $(KPEX) --gds $< --schematic $(NETLIST_DIR)/$*.spice --cell $* \
	    --out-dir $(PEX_DIR)/$* --output $@ --report $(PEX_DIR)/$*.report

# The driver's final input, one net compared with a hand estimate from the
# kit's layer stack; the run fails outside 0.67 to 1.5 times the estimate.
handcheck: $(PEX_DIR)/wake_drv.spice
	$(PY) -m witrail.handcap --gds $(GDS)/wake_drv.gds --cell wake_drv --net 2_S3 --extracted $<
	cat $(PEX_DIR)/wake_drv.report

.DEFAULT_GOAL := $(pex_saved_goal)
