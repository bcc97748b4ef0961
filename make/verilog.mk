# ==============================================================================
#  verilog.mk   self-check of the behavioural Verilog model
# ==============================================================================

verilog_saved_goal := $(.DEFAULT_GOAL)

IVERILOG      ?= iverilog
VVP           ?= vvp
VERILOG_OUT   ?= build/verilog
VERILOG_MODEL := verilog/wake_drv.v
VERILOG_BENCH := tests/cases/verilog/wake_drv_tb.v

# Testbench parameters of each case
verilog_case_up         :=
verilog_case_vddl_off   := -Pwake_drv_tb.VDDL_LEVEL='"0"'
verilog_case_vddh_off   := -Pwake_drv_tb.VDDH_LEVEL='"0"'
verilog_case_vss_high   := -Pwake_drv_tb.VSS_LEVEL='"1"'
verilog_case_vddl_lost  := -Pwake_drv_tb.VDDL_LEVEL='"0"' -Pwake_drv_tb.LOSS_AT=2000
verilog_case_in_unknown := -Pwake_drv_tb.HIGH_LEVEL='"x"'

VERILOG_CASES := up vddl_off vddh_off vss_high vddl_lost in_unknown

.PHONY: verilog-check $(VERILOG_CASES:%=verilog-check-%)

verilog-check: $(VERILOG_CASES:%=verilog-check-%)

# The testbench compares OUT with its own delayed copy of IN at every
# picosecond and prints PASS only when they agree throughout.
$(VERILOG_CASES:%=verilog-check-%): verilog-check-%: $(VERILOG_MODEL) $(VERILOG_BENCH)
	@mkdir -p $(VERILOG_OUT)
	$(IVERILOG) -g2005 -Wall $(verilog_case_$*) -o $(VERILOG_OUT)/$*.vvp $(VERILOG_MODEL) $(VERILOG_BENCH)
	$(VVP) -n $(VERILOG_OUT)/$*.vvp > $(VERILOG_OUT)/$*.log
	@grep -qx PASS $(VERILOG_OUT)/$*.log || { cat $(VERILOG_OUT)/$*.log; echo "verilog-check: case $* failed" >&2; exit 1; }

.DEFAULT_GOAL := $(verilog_saved_goal)
