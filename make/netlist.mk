# ==============================================================================
#  netlist.mk   subcircuit netlists from the xschem cells
# ==============================================================================

netlist_saved_goal := $(.DEFAULT_GOAL)

XSCHEM      ?= xschem
XSCHEMRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR ?= build/netlist

# ------------------------------------------------------------------------------
#  Cells that have a symbol
# ------------------------------------------------------------------------------

NETLIST_CELLS := $(sort $(notdir $(basename \
                   $(filter $(patsubst %.sym,%.sch,$(wildcard xschem/*.sym)),$(wildcard xschem/*.sch)))))
NETLISTS      := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlist netlists
netlist: $(NETLISTS)
netlists: netlist

# ------------------------------------------------------------------------------
#  One cell
# ------------------------------------------------------------------------------

# The top level is written as a .subckt whose ports follow the symbol, with the
# kit's X calls, which ngspice and the sign-off LVS reader both take. xschem
# exits 0 even when a symbol is missing, so its output is checked here.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym
	@test -f "$(XSCHEMRC)" || { echo "netlist: no xschemrc at '$(XSCHEMRC)', is PDK_ROOT set?" >&2; exit 1; }
	@test -d "$(HOME)/.xschem" || mkdir -p "$(HOME)/.xschem"
	@mkdir -p $(@D)
	@rm -f $@ $@.tmp
	PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x --rcfile "$(XSCHEMRC)" \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o "$(CURDIR)/$(@D)" -N $*.spice.tmp $< > $(@D)/$*.xschem.log 2>&1 \
	    || { cat $(@D)/$*.xschem.log >&2; echo "netlist: xschem failed on $<" >&2; exit 1; }
	@test -s $@.tmp || { echo "netlist: xschem wrote no netlist for $<" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@.tmp >&2 || { echo "netlist: $< uses a symbol that was not found" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@.tmp || { echo "netlist: no '.subckt $*' line for $<" >&2; exit 1; }
	@! grep -n -i '^\.\(lib\|include\|inc\) ' $@.tmp >&2 || { echo "netlist: $< pulls in model files" >&2; exit 1; }
	@mv $@.tmp $@
	@grep '^\.subckt' $@

.DEFAULT_GOAL := $(netlist_saved_goal)
