# ==============================================================================
#  characterise.mk   corner and mismatch runs outside CI
# ==============================================================================

characterise_saved_goal := $(.DEFAULT_GOAL)

CHARACTERISE_PYTHON  ?= $(or $(PY),build/venv/bin/python)
CHARACTERISE_NETLIST ?= extracted
EXTRACTED_NETLIST    := build/pex/wake_drv.spice
SIM_JOBS             ?= $(shell nproc)

# Seed 1212 numbers the samples 12120001 to 12120200, and each run seeds
# ngspice with its sample number, so no sample repeats the sign-off's 1 to 40.
MC_SEED     ?= 1212
MC_SAMPLES  ?= 200
MC_LOCKED   := 40
MC_CORNERS  ?= tt,ss_cold,fs_cold,sf_cold
MC_VDD      ?= 1.08,1.32
MC_VDDL     ?= 0.7
MC_OUT      ?= build/characterise/mc

WIDTH_SWEEP_OUT     ?= build/characterise/width_sweep
WIDTH_SWEEP_OPTIONS ?=

# CHARACTERISE_NETLIST=schematic runs mc and width-sweep on the schematic while
# the layout lags it.
characterise_schematic := $(if $(filter schematic,$(CHARACTERISE_NETLIST)),--schematic)

.PHONY: corners mc width-sweep

# Every row at every locked corner and sweep point, nominal, on the
# extracted netlist.
corners: wake_drv extract
	signoff sim signoff/wake_drv.toml pulse idle --samples 0 -j $(SIM_JOBS) --out build/characterise/corners

# ------------------------------------------------------------------------------
#  Fresh-seed score
# ------------------------------------------------------------------------------

# Reads build/pex/wake_drv.spice as it stands and fails when it is missing;
# it does not depend on extract, which would rebuild the layout first.
# signoff sim exits 1 when a row misses, which is a result here, so its exit
# is printed and not acted on. width_stats.py fails on a missing values file,
# point, sample or figure, and exits 0 with the points that miss the target.
mc: | $(VENV)
	$(if $(characterise_schematic),,@test -f $(EXTRACTED_NETLIST) || \
	    { echo "mc: $(EXTRACTED_NETLIST) is missing, run make extract" >&2; exit 1; })
	mkdir -p $(dir $(MC_OUT))
	signoff sim signoff/wake_drv.toml pulse --corner $(MC_CORNERS) --at vdd=$(MC_VDD) --at vddl=$(MC_VDDL) \
	    --samples $(MC_SAMPLES) --seed $(MC_SEED) $(characterise_schematic) -j $(SIM_JOBS) --out $(MC_OUT) \
	    > $(MC_OUT).log 2>&1 || echo "mc: signoff sim exit $$?, see $(MC_OUT).log" >&2
	$(CHARACTERISE_PYTHON) benches/width_stats.py --samples $(MC_SAMPLES) --locked $(MC_LOCKED) \
	    --corners $(MC_CORNERS) --vdd $(MC_VDD) --vddl $(MC_VDDL) $(MC_OUT)/spec/values.csv

# ------------------------------------------------------------------------------
#  Width against pulse length
# ------------------------------------------------------------------------------

# All 15 corners, VDDH 1.08 and 1.32 V, VDDL 0.7 and 1.2 V, nominal. The
# script fails on a missed target, a failed run or a missing figure, and when
# build/pex/wake_drv.spice is missing. WIDTH_SWEEP_OPTIONS may narrow the run,
# for example to "--corners ss_cold --widths 1,2.5".
width-sweep: | $(VENV)
	$(CHARACTERISE_PYTHON) benches/width_sweep.py $(characterise_schematic) --jobs $(SIM_JOBS) \
	    --out $(WIDTH_SWEEP_OUT) $(WIDTH_SWEEP_OPTIONS)

.DEFAULT_GOAL := $(characterise_saved_goal)
