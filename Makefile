# ==============================================================================
#  Makefile   build, test and sign-off of witrail
# ==============================================================================

SHELL  := /bin/bash
PYTHON ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python
GDS    := build/gds

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: wake_drv layouts picture check test signoff venv clean

include make/netlist.mk
-include make/sizing.mk
include make/pex.mk
include make/lef.mk
include make/verilog.mk
include make/datasheet.mk
include make/characterise.mk
include make/power.mk
include make/crossings.mk
include make/netcap.mk
-include make/study.mk
-include make/tradeoff.mk

# ------------------------------------------------------------------------------
#  Main job
# ------------------------------------------------------------------------------

wake_drv: layouts netlist study-netlists lef datasheet-static

layouts: $(GDS)/sample_nmos.gds $(GDS)/wake_ls.gds $(GDS)/wake_drv.gds

$(GDS)/sample_nmos.gds: layout/primitives.py $(wildcard witrail/*.py) | $(VENV)
	$(PY) layout/primitives.py -o $(GDS)

$(GDS)/wake_ls.gds: layout/wake_ls.py $(wildcard witrail/*.py) | $(VENV)
	$(PY) layout/wake_ls.py -o $@

$(GDS)/wake_drv.gds: layout/block.py layout/wake_drv.py $(NETLIST_DIR)/wake_drv.spice $(wildcard witrail/*.py) | $(VENV)
	$(PY) layout/block.py wake_drv --netlist $(NETLIST_DIR)/wake_drv.spice -o $@

# The committed picture of the layout; not part of make wake_drv, so make
# picture writes it again when the layout changes.
picture: doc/wake_drv_layout.png

doc/wake_drv_layout.png: layout/picture.py $(GDS)/wake_drv.gds | $(VENV)
	$(PY) layout/picture.py $(GDS)/wake_drv.gds $@

# ------------------------------------------------------------------------------
#  Environment
# ------------------------------------------------------------------------------

venv: $(VENV)

$(VENV):
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $(VENV)

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff

test: wake_drv
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory verilog-check
	$(PY) -m witrail check-rings $(GDS)/wake_ls.gds
	$(PY) -m witrail check-rings $(GDS)/wake_drv.gds

# Both configurations run even when the first one fails, and the target fails
# when either verdict is FAIL or ERROR (exit 1 or 2). The datasheet's figures
# are rendered from the wake_drv report whatever its verdict, and a missing
# report fails the target.
signoff: wake_drv extract handcheck
	status=0; \
	for config in signoff/primitives.toml signoff/wake_drv.toml; do \
	    signoff run $$config || status=$$?; \
	done; \
	$(MAKE) --no-print-directory datasheet-figures || status=1; \
	exit $$status

clean:
	rm -rf build/gds build/netlist build/signoff
