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
PORTS_gc_tile4x4 := WWL_0 WWL_1 WWL_2 WWL_3 WBL_0 WBL_1 WBL_2 WBL_3 \
                    RWL_0 RWL_1 RWL_2 RWL_3 RBL_0 RBL_1 RBL_2 RBL_3 VDD VSS
PORTS_gc_column  := WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15 \
                    RWL_0 RWL_1 RWL_2 RWL_3 RWL_4 RWL_5 RWL_6 RWL_7 RWL_8 RWL_9 RWL_10 RWL_11 RWL_12 RWL_13 RWL_14 RWL_15 \
                    WBL RBL PRE_B SAE VREF Q QB VDD VSS

# cells to netlist
NETLIST_CELLS := gc3t1d sa_pair_gr pf_pair_gr sa_latch precharge gc_tile4x4 gc_column
NETLISTS      := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)

# cells whose schematics hold other cells, netlisted with them
SUBCELLS_gc_tile4x4 := gc3t1d
SUBCELLS_gc_column  := gc3t1d precharge sa_latch

$(NETLIST_DIR)/gc_tile4x4.spice: $(SUBCELLS_gc_tile4x4:%=$(XSCHEM_DIR)/%.sch)
$(NETLIST_DIR)/gc_column.spice:  $(SUBCELLS_gc_column:%=$(XSCHEM_DIR)/%.sch)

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
	@awk '/^\+ / { line = line " " substr($$0, 3); next } NR > 1 { print line } { line = $$0 } END { print line }' $@ | \
	    grep -qxF '.subckt $* $(PORTS_$*)' || \
	    { echo "netlist.mk: $@ lacks .subckt $* $(PORTS_$*)" >&2; rm -f $@; exit 1; }
