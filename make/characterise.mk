# ==============================================================================
#  characterise.mk   corner and mismatch runs outside CI
# ==============================================================================

characterise_saved_goal := $(.DEFAULT_GOAL)

MC_SAMPLES ?= 100
MC_CORNERS ?= tt,ss_cold
SIM_JOBS   ?= $(shell nproc)

.PHONY: corners mc

# Every row at every locked corner and sweep point, nominal, on the
# extracted netlist.
corners: wake_drv extract
	signoff sim signoff/wake_drv.toml pulse idle --samples 0 -j $(SIM_JOBS) --out build/characterise/corners

# More mismatch seeds than the sign-off's 40, at the rows' mismatch corners.
mc: wake_drv extract
	signoff sim signoff/wake_drv.toml pulse --corner $(MC_CORNERS) --samples $(MC_SAMPLES) \
	    -j $(SIM_JOBS) --out build/characterise/mc

.DEFAULT_GOAL := $(characterise_saved_goal)
