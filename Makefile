# ------------------------------------------------------------------------------
# Makefile    layouts, netlists and sign-off of the gain-cell slice
# ------------------------------------------------------------------------------

PYTHON  ?= python3
RADIANT ?= $(PYTHON) -m radiant_cells.cli
CONFIG  ?= signoff/gc16x16.toml

CELLS    := gc3t1d
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all layout netlist signoff edges test clean

all: layout netlist

include xschem/netlist.mk

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

build/gds/gc3t1d.gds: $(wildcard radiant_cells/*.py radiant_cells/cells/*.py)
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

# Sharp-edge benches over edge time at the oxide rows' points. CLEARS below the
# datasheet's 0.3 ns (CLEARS=0.1n,0.2n,0.3n) show its margin, and rows then fail.
EDGES  ?= 5p,10p,20p,50p
CLEARS ?= 0.3n

edges: layout netlist
	signoff sim $(CONFIG) write_sharp wake_sharp --corner tt,ss,ff,sf,fs \
	    --at sharpest_edge=$(EDGES) --at clear_least=$(CLEARS) --at temp=-40,27,85 --at vdd=1.32

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
