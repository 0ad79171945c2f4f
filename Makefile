# ------------------------------------------------------------------------------
# Makefile    layouts, netlists and sign-off of the gain-cell slice
# ------------------------------------------------------------------------------

PYTHON  ?= python3
RADIANT ?= $(PYTHON) -m radiant_cells.cli
CONFIG  ?= signoff/gc16x16.toml

CELLS    := gc3t1d sa_pair_gr pf_pair_gr sa_latch precharge gc_tile4x4 gc_column
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
SOURCES  := $(wildcard radiant_cells/*.py radiant_cells/cells/*.py)

.PHONY: all layout netlist layout-check offset-estimate offset-corners signoff edges pair-sweep read-window latch-forms test clean

all: layout netlist

include xschem/netlist.mk

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

build/gds/gc3t1d.gds: $(SOURCES)
	$(RADIANT) cell 3t1d --write pfet_01v8 --read nfet_01v8_lvt --diode nfet_01v8 -o $@

# tiler's sample: 4x4 bitcells, neighbours mirrored about their shared edges
build/gds/gc_tile4x4.gds: build/gds/gc3t1d.gds
	$(RADIANT) tile --of $< --rows 4 --cols 4 --mirror both -o $@

# sense amplifier and precharge device of a column
build/gds/sa_latch.gds: $(SOURCES)
	$(RADIANT) cell sa_latch -o $@

build/gds/precharge.gds: $(SOURCES)
	$(RADIANT) cell precharge -o $@

# one column: sixteen bitcells, precharge and sense amplifier
build/gds/gc_column.gds: $(SOURCES)
	$(RADIANT) cell gc_column -o $@

# sense-amplifier input pair in a p-tap ring
build/gds/sa_pair.gds: $(SOURCES)
	$(RADIANT) pair --dev nfet_01v8_lvt --w 1.0 --l 0.5 --fingers 4 --pattern ABBA --dummies 1 -o $@

build/gds/sa_pair_gr.gds: build/gds/sa_pair.gds
	$(RADIANT) ring --kind ptap --around $< -o $@

# pfet pair in an n-tap ring
build/gds/pf_pair.gds: $(SOURCES)
	$(RADIANT) pair --dev pfet_01v8_lvt --w 1.0 --l 0.5 --fingers 4 --pattern ABAB --dummies 1 -o $@

build/gds/pf_pair_gr.gds: build/gds/pf_pair.gds
	$(RADIANT) ring --kind ntap --around $< -o $@

# every pair ringed, flanked by dummies and of its own sizes, and every cell
# holding the pairs that its description states
layout-check: $(LAYOUTS)
	$(RADIANT) check $(LAYOUTS)

# offset bisections at tt, 85 C, 1.32 V against their DC estimates, after signoff run
OFFSET_RUNS ?= build/signoff/$(basename $(notdir $(CONFIG)))/spec/offset/tt_temp_85_vdd_1.32_sample_*

offset-estimate:
	$(PYTHON) -m radiant_cells.estimates compare $(OFFSET_RUNS)

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# With CORNER set, every bench of the configuration at that corner through
# signoff sim, or those that BENCH names (BENCH="write sense").
BENCHES = $(shell $(PYTHON) -c 'import sys, tomllib; print(" ".join(bench["name"] for bench in tomllib.load(open(sys.argv[1], "rb"))["bench"]))' $(CONFIG))
BENCH  ?= $(BENCHES)

signoff: layout netlist
ifeq ($(CORNER),)
	signoff run $(CONFIG)
else
	@test -n "$(strip $(BENCH))" || { echo "make signoff: no bench in $(CONFIG)" >&2; exit 1; }
	@echo "signoff sim at $(CORNER): $(strip $(BENCH))"
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
endif

# Sharp-edge benches over edge time at the oxide rows' points. CLEARS below the
# datasheet's 0.3 ns (CLEARS=0.1n,0.2n,0.3n) show its margin, and rows then fail.
EDGES  ?= 5p,10p,20p,50p
CLEARS ?= 0.3n

edges: layout netlist
	signoff sim $(CONFIG) write_sharp wake_sharp --corner tt,ss,ff,sf,fs \
	    --at sharpest_edge=$(EDGES) --at clear_least=$(CLEARS) --at temp=-40,27,85 --at vdd=1.32

# Offset bench with the offset rows' 40 seeds at the four other corners, outside CI.
offset-corners: layout netlist
	signoff sim $(CONFIG) offset --corner ss,ff,sf,fs

# DRC and LVS of pairs and rings over sizes, patterns and ring kinds, outside CI.
pair-sweep:
	$(PYTHON) studies/pair_sweep.py --table doc/pair_sweep.inc

# RBL's fall for a written '0' and '1' on the extracted column at the 20 points, outside CI.
read-window: layout netlist
	$(PYTHON) studies/read_window.py --table doc/read_window.inc --csv doc/read_window.csv

# Offset, energy, RBL load and 5 mV decision of seven latch forms, each extracted, outside CI.
latch-forms: layout netlist
	$(PYTHON) studies/latch_forms.py --table doc/latch_forms.inc --csv doc/latch_forms.csv

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
