# ==============================================================================
#  netlist.mk   subcircuit netlists from the xschem cells
# ==============================================================================

netlist_saved_goal := $(.DEFAULT_GOAL)

XSCHEM      ?= xschem
XSCHEMRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_MODELS  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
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
#  Cells placed below each cell
# ------------------------------------------------------------------------------

cell_parts = $(filter $(NETLIST_CELLS),$(shell sed -n 's/^C {\([^}]*\)\.sym}.*/\1/p' xschem/$(1).sch))
cell_tree  = $(foreach part,$(call cell_parts,$(1)),$(part) $(call cell_tree,$(part)))

$(foreach cell,$(NETLIST_CELLS),$(eval $(NETLIST_DIR)/$(cell).spice: \
    $(foreach part,$(sort $(call cell_tree,$(cell))),xschem/$(part).sch xschem/$(part).sym)))

# ------------------------------------------------------------------------------
#  One cell
# ------------------------------------------------------------------------------

# The top level is written as a .subckt whose ports follow the symbol, with the
# kit's X calls, which ngspice and the sign-off LVS reader both take. The cells
# placed below it follow in the same file as their own .subckt blocks, so the
# netlist stands alone. xschem exits 0 even when a symbol is missing, so its
# output is checked here.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym
	$(call netlist_recipe,$(CURDIR)/xschem,$*)

# ------------------------------------------------------------------------------
#  Study variants
# ------------------------------------------------------------------------------

# Each folder under xschem/study holds a wake_drv.sch and the cells that it
# changes. Its own folder comes first in the symbol path, so a cell drawn
# there replaces the one of the same name in xschem/.
STUDY_VARIANTS := $(notdir $(wildcard xschem/study/*))
STUDY_NETLISTS := $(STUDY_VARIANTS:%=$(NETLIST_DIR)/study/%.spice)

.PHONY: study-netlists
study-netlists: $(STUDY_NETLISTS)

.SECONDEXPANSION:
$(NETLIST_DIR)/study/%.spice: xschem/study/%/wake_drv.sch $$(wildcard xschem/study/%/*.sch xschem/study/%/*.sym) $(wildcard xschem/*.sch xschem/*.sym)
	$(call netlist_recipe,$(CURDIR)/xschem/study/$*:$(CURDIR)/xschem,wake_drv)

# ------------------------------------------------------------------------------
#  Recipe
# ------------------------------------------------------------------------------

# $(1) is the symbol path and $(2) the cell that the netlist must define.
define netlist_recipe
	@test -f "$(XSCHEMRC)" || { echo "netlist: no xschemrc at '$(XSCHEMRC)', is PDK_ROOT set?" >&2; exit 1; }
	@test -d "$(KIT_MODELS)" || { echo "netlist: no kit models at '$(KIT_MODELS)'" >&2; exit 1; }
	@test -d "$(HOME)/.xschem" || mkdir -p "$(HOME)/.xschem"
	@mkdir -p $(@D)
	@rm -f $@ $@.tmp
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH="$(1)" $(XSCHEM) -n -s -q -x --rcfile "$(XSCHEMRC)" \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o "$(CURDIR)/$(@D)" -N $(notdir $@).tmp $< > $@.xschem.log 2>&1 \
	    || { cat $@.xschem.log >&2; echo "netlist: xschem failed on $<" >&2; exit 1; }
	@test -s $@.tmp || { echo "netlist: xschem wrote no netlist for $<" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@.tmp >&2 || { echo "netlist: $< uses a symbol that was not found" >&2; exit 1; }
	@grep -q '^\.subckt $(2) ' $@.tmp || { echo "netlist: no '.subckt $(2)' line for $<" >&2; exit 1; }
	@! grep -n -i '^\.\(lib\|include\|inc\) ' $@.tmp >&2 || { echo "netlist: $< pulls in model files" >&2; exit 1; }
	@! grep -n -v '^\([*.+xX]\|[[:space:]]*$$\)' $@.tmp >&2 || { echo "netlist: $< holds an element that is not a subcircuit call" >&2; exit 1; }
	@for name in $$(awk 'toupper(substr($$1, 1, 1)) == "X" { for (i = NF; i > 1; i--) if ($$i !~ /=/) { print $$i; break } }' $@.tmp | sort -u); do \
	    grep -q -i -E "^\.subckt +$$name( |$$)" $@.tmp \
	    || grep -q -r -i -E "^\.subckt +$$name( |$$)" "$(KIT_MODELS)" \
	    || { echo "netlist: $< calls '$$name', which neither its netlist nor the kit defines" >&2; exit 1; }; \
	done
	@mv $@.tmp $@
	@grep '^\.subckt' $@
endef

.DEFAULT_GOAL := $(netlist_saved_goal)
