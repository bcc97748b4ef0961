# ==============================================================================
#  netcap.mk   shifter net parasitics and fresh-seed width error
# ==============================================================================

netcap_saved_goal := $(.DEFAULT_GOAL)

NETCAP_PYTHON  ?= $(or $(PY),build/venv/bin/python)
NETCAP_NETLIST ?= build/pex/wake_drv.spice
NETCAP_OUT     ?= build/netcap
NETCAP_JOBS    ?= 2
NETCAP_SEED    ?= 1001
NETCAP_SAMPLES ?= 40

# Width-critical points of the width_mc row, VDDL 0.7 V
NETCAP_CORNERS      := ss_cold fs_cold
NETCAP_VDD_ss_cold  := 1.08
NETCAP_VDD_fs_cold  := 1.32

.PHONY: shifter-nets width-stats

# Reads build/pex/wake_drv.spice as it stands and fails when it is missing;
# it does not depend on extract, which would rebuild the layout first.
shifter-nets: | $(VENV)
	$(NETCAP_PYTHON) benches/shifter_nets.py $(NETCAP_NETLIST)

# Pulse run at one corner's point on one netlist (schematic or extracted)
netcap_run = signoff sim signoff/wake_drv.toml pulse --corner $(1) --at vdd=$(NETCAP_VDD_$(1)) --at vddl=0.7 \
    --samples $(NETCAP_SAMPLES) --seed $(NETCAP_SEED) $(if $(filter schematic,$(2)),--schematic) \
    -j $(NETCAP_JOBS) --out $(NETCAP_OUT)/$(1)_$(2) > $(NETCAP_OUT)/$(1)_$(2).log 2>&1 \
    || echo "netcap: signoff sim exit $$?, see $(NETCAP_OUT)/$(1)_$(2).log" >&2;

NETCAP_VALUES := $(foreach corner,$(NETCAP_CORNERS),$(foreach netlist,schematic extracted,\
                   $(NETCAP_OUT)/$(corner)_$(netlist)/spec/values.csv))

# Every run is made afresh, because a kept values file would outlive a change
# of the layout. The four runs take about 10 minutes on two cores.
# signoff sim exits 1 when a row misses, which is a result here, so its exit
# is printed and not acted on. width_stats.py fails on a missing values file
# and on a point that lacks any of its samples.
width-stats: | $(VENV)
	mkdir -p $(NETCAP_OUT)
	$(foreach corner,$(NETCAP_CORNERS),$(foreach netlist,schematic extracted,$(call netcap_run,$(corner),$(netlist))))
	$(NETCAP_PYTHON) benches/width_stats.py --samples $(NETCAP_SAMPLES) $(NETCAP_VALUES)

.DEFAULT_GOAL := $(netcap_saved_goal)
