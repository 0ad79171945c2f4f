# ------------------------------------------------------------------------------
# Makefile    layouts, netlists and sign-off of the gain-cell slice
# ------------------------------------------------------------------------------

PYTHON  ?= python3
RADIANT ?= $(PYTHON) -m radiant_cells.cli
CONFIG  ?= signoff/gc16x16.toml

CELLS    := gc3t1d
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all layout netlist signoff test clean

all: layout netlist

include xschem/netlist.mk

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

build/gds/gc3t1d.gds: $(wildcard radiant_cells/*.py radiant_cells/cells/*.py)
	@mkdir -p $(@D)
	$(RADIANT) cell 3t1d --write pfet_01v8 --read nfet_01v8_lvt --diode nfet_01v8 -o $@

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# With CORNER set, one bench (BENCH, default write) at that corner through signoff sim.
BENCH ?= write

signoff: layout netlist
ifeq ($(CORNER),)
	signoff run $(CONFIG)
else
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
endif

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
