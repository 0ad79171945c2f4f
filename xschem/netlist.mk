# ----------------------------------------------------------------------
# netlist.mk - xschem schematics to SPICE subcircuit netlists
# ----------------------------------------------------------------------

# ======================================================================
# settings
# ======================================================================

# folder of this file
XSCHEM_DIR  := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
XSCHEM      ?= xschem
XSCHEM_RC   ?= $(XSCHEM_DIR)/xschemrc
NETLIST_DIR ?= build/netlist
XSCHEM_HOME ?= build/xschem-home

# subckt port order
PORTS_gc3t1d     := WWL WBL RWL RBL VDD VSS
PORTS_sa_pair_gr := GA GB DA DB S B
PORTS_pf_pair_gr := GA GB DA DB S B
PORTS_sa_latch   := RBL VREF SAE Q QB VDD VSS
PORTS_precharge  := RBL PRE_B VDD

# cells to netlist
NETLIST_CELLS := gc3t1d sa_pair_gr pf_pair_gr sa_latch precharge
NETLISTS      := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)

# ======================================================================
# netlist rule
# ======================================================================

# Each cell gets its own empty HOME and an in-memory undo buffer, because
# xschem can exit 1 without a netlist when ~/.xschem is missing or shared
# by runs started together.
$(NETLIST_DIR)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym $(XSCHEM_RC)
	@test -n "$(PDK_ROOT)" || { echo "netlist.mk: PDK_ROOT is not set" >&2; exit 1; }
	@test -n "$(PORTS_$*)" || { echo "netlist.mk: no PORTS_$* port list" >&2; exit 1; }

	@rm -rf $@ $(XSCHEM_HOME)/$*
	@mkdir -p $(@D) $(XSCHEM_HOME)/$*

	HOME=$(abspath $(XSCHEM_HOME)/$*) $(XSCHEM) -n -s -q -x \
	    --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(@D) -N $(@F) $<

	@test -f $@ || { echo "netlist.mk: xschem wrote no $@" >&2; exit 1; }
	@grep -qxF '.subckt $* $(PORTS_$*)' $@ || \
	    { echo "netlist.mk: $@ lacks .subckt $* $(PORTS_$*)" >&2; rm -f $@; exit 1; }
