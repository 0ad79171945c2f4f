# radiant-cells

radiant-cells draws layout primitives for gain-cell memory on SKY130 at 1.2 V
and proves them on a 16x16 3T1D gain-cell eDRAM slice. Devices come from
Magic's sky130 generators, driven by Tcl that the package writes. The package
places and wires them with klayout.db and writes GDS and a JSON description of
what it placed. Schematics are xschem drawings, netlisted in the build, and
benches are ngspice decks.

The cells built so far are the bitcell `gc3t1d` (3.875 um x 2.095 um, 8.12 um2,
in run AF of the run log), the latch sense amplifier `sa_latch` with isolated
inputs (two bitcell pitches wide), the column's precharge device `precharge`
(one pitch wide) and the column `gc_column`, sixteen bitcells with their
precharge device and latch. The primitives built so far are matched pairs,
guard rings and the array tiler, with a layout check that proves every pair
ringed, flanked by dummy fingers and drawn at its own sizes, and every cell
holding the pairs that its description states. The slice, the mirror primitive
and the views are not built yet. `signoff/pending` lists everything that is
still open.

## Present verdict

The project is not signed off. The last whole run of `.ci/run`, run AD of
the run log (commit 03caf88, two cores), ended `SIGNOFF OPEN`: DRC, LVS and
extraction clean on all seven cells, the three planted faults caught, the
layout check passed, and 16 of the 27 spec items passed. The table below
gives the rows. Every failure is on the pending list, which is why the
verdict is OPEN and not FAIL, and only `SIGNOFF PASS` would be a sign-off.


| Rows met (15 binding and project rows) | Rows open, with their reason in `signoff/pending` |
|---|---|
| write_access_ss, sense_offset_3sigma, bitcell_area | retention_ff_85c (retention bench not built) |
| write_oxide_stress, write_oxide_stress_sharp | read_access_ss (slice and read bench not built) |
| wake_oxide_stress, wake_oxide_stress_sharp | read_energy_tt (missed by the built latches alone; slice and energy bench not built) |
| wake_storage_peak, wake_storage_peak_sharp | pattern_errors (slice and pattern bench not built) |
| sense_offset_every_sample, precharge_restore | sense_sample_error (unmet, -89 to +251 mV against 10 mV) |
| sense_q_reset, sense_q_fired, sense_qb_fired | sense_firing_energy (unmet, 144.7 fJ against 69 fJ) |
| sense_carry_over_tt | sense_flip_floating_tt, _ff, _fs (unmet, to -158 mV against 20 mV) |
| | sense_flip_floating_ss, sense_carry_over_ss (undecided steps at ss, -40 C, 1.08 V) |

The stretch row write_access_full_ss is met, bitcell_area_stretch is missed
(8.12 um2 against 7 um2), and retention_ff_125c and qcrit_half_vdd have no
bench yet.

These commands and targets are designed but not built yet, and `signoff/pending`
lists each: `radiant array` (the slice), `radiant mirror` and `mirror()` (the
mirror primitive), `make mc N=500` (the slice's mismatch run), `make sizing`,
`make views` and `make datasheet`.

## Set-up and run

On a fresh machine, from the repository root:

    python3 -m pip install -e ".[test]"
    bash .ci/run

The first command installs the package and its Python dependencies. The second
installs the Debian packages it needs, runs the tests (`python3 -m pytest -q`),
builds every layout and netlist from source (`make layout netlist`), runs the
layout check on every cell (`make layout-check`), runs the sign-off
(`signoff run signoff/gc16x16.toml`) and then the offset estimate on its offset
runs (`make offset-estimate`). Its last line is the sign-off's verdict again,
and it exits with the sign-off's status.

## Tools

| Tool          | Use                                        |
|---------------|--------------------------------------------|
| Magic 8.3     | device generators, DRC, extraction         |
| netgen        | LVS, through `signoff`                     |
| KLayout 0.30  | klayout.db in Python, the kit's DRC deck   |
| xschem 3.4    | schematics and their netlists              |
| ngspice 45    | benches                                    |
| signoff       | the project's sign-off command             |
| sky130A       | the process kit, found through PDK_ROOT    |

`signoff` is an installed command that the project needs and does not ship. It
runs the kit's DRC, netgen LVS, Magic RC extraction and the benches on the
extracted netlists, and holds every figure against `signoff/gc16x16.limits.toml`.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list, and it is not a sign-off.

Python 3.11 with klayout, numpy, scipy, pandas, spicelib and pytest, all from
PyPI.

## Command line

    radiant cell 3t1d --write pfet_01v8 --read nfet_01v8_lvt --diode nfet_01v8 -o build/gc3t1d.gds

This writes the GDS and `build/gc3t1d.json`, and creates `build/` and any
other missing folder of the output path. The device sizes are options
(`--write-w`, `--write-l`, `--diode-w`, `--diode-l`, `--read-w`, `--read-l`,
in um). An unknown device or kit, a size below the kit's minimum, or an output
that cannot be written (a path under an existing file, or an output that is an
existing folder) gives a one-line error and writes nothing, not even the
folders. Devices are cached under `build/devices/` below the current folder,
by a hash of their generator parameters. `--cache FOLDER`, given before the
command (`radiant --cache FOLDER cell ...`), moves the cache.

The precharge device and the column take no options, and the sense
amplifier takes its sizes one at a time by their names in `sa_latch.Sizes`:

    radiant cell sa_latch -o build/gds/sa_latch.gds
    radiant cell sa_latch --size fingers=8 --size pair_w=1.0 --size delay=true -o build/sa_latch_earlier.gds
    radiant cell precharge -o build/gds/precharge.gds
    radiant cell gc_column -o build/gds/gc_column.gds

`delay=true` draws the earlier form of the latch with its own SAE delay. The
bitcell's size options apply to `3t1d` alone and `--size` to `sa_latch`
alone, and either with another kind gives a one-line error, as do an unknown
size name, a value that is not of the size's type, and a size that the kit
or the pair refuses.

Pairs and guard rings:

    radiant pair --dev nfet_01v8_lvt --w 1.0 --l 0.5 --fingers 4 --pattern ABBA --dummies 1 -o build/sa_pair.gds
    radiant ring --kind ptap --around build/sa_pair.gds -o build/sa_pair_gr.gds
    radiant check build/sa_pair_gr.gds

`--w` is the width of one finger and `--fingers` counts the active fingers of
both sides. ABBA needs a multiple of 4 fingers and ABAB an even number.
`--dummies` dummy fingers stand at each end. `--sources split` (ABBA only)
gives each side a source of its own, ports `SA` and `SB` in place of `S`, for
two matched switches such as the sense amplifier's isolation devices.
`radiant ring` closes a `ptap` or `ntap` ring around the top cell of a GDS,
ties its met2 port `B` to the ring,
and names the new top cell after its output. Each writes a JSON description
beside the GDS, which states the pairs that the cell holds; `radiant ring`
takes them from the description beside its input, or from the layout where
there is none, and says which. Around a cell that holds no pair it says that
the ring guards no pair and stands on its own net `B`. Odd fingers, an unknown
pattern or ring kind, and a missing or unreadable GDS for `--around` give a
one-line error and write nothing. So do a ring of the wrong kind for a pair in
the cell (an nfet pair takes `ptap`, a pfet pair `ntap`) and a second ring
around a pair that has one.
`radiant check` exits 0 only when every pair in every file given has a closed
ring of its own kind (an ntap ring also in n-well), a dummy finger at each end
and every gate, dummies included, at the W and L that the pair was drawn
with, and when each file holds as many pairs as the JSON description beside it
states. It prints one line for each pair, with the kind of pair, its gates,
their W and L, its ring and the dummies it found on the ring's net, one line
for each file's count of pairs, and a last line with the total. A GDS without
its description fails, and a cell with no pair whose description states none
passes with one line that says so. The same from Python:

    from radiant_cells import pair, guard_ring
    sa = pair("nfet_01v8_lvt", w=1.0, l=0.5, pattern="ABBA")
    guard_ring(sa, kind="ptap")
    sa.layout().write("sa_pair_gr.gds")

`pair()` returns a klayout.db cell in a layout of its own, which holds that
cell alone, so the GDS written above has one top cell and `radiant ring
--around` and `radiant check` accept it. `pair()` also takes `layout=` to
draw into a layout of the caller's, and adds nothing to it but the pair's
cell. The API caches devices under `build/devices/` below the current
folder. `cache=FOLDER` on `pair()` moves it.

Arrays:

    radiant tile --of build/gds/gc3t1d.gds --rows 4 --cols 4 --mirror both -o build/gds/gc_tile4x4.gds

`radiant tile` abuts copies of the top cell of a GDS. With `--mirror both`,
odd columns are mirrored about their vertical edge and odd rows about their
horizontal edge (`rows`, `columns` and `none` mirror one way or neither). A
port that spans the cell's width is named with its row index (`WWL_3`), one
that spans its height with its column index (`WBL_2`), any other port with
both (`X_3_2`), and a rail along the cell's edge keeps its name on every
piece. The command prints one more line that lists the ports named with both
indices, since the user never gave those names. Zero rows or columns, an
unknown mirror mode, a cell that holds instances of other cells, a cell
without port labels or with a label on no metal, and an abutment that joins
two different ports (named with the cell's port and copy of each) give a
one-line error and write nothing. From Python,
`tile(cell, rows, cols, mirror="both")` returns the array's cell.

The column `gc_column` has its origin at its lower-left corner, the left edge
of its VSS strap.

## Make targets

| Target          | Action                                                  |
|-----------------|---------------------------------------------------------|
| `layout`        | GDS of every cell under `build/gds/`                    |
| `layout-check`  | the layout check on every cell of `layout`              |
| `offset-estimate` | the offset bisections of the last sign-off against their DC estimates |
| `offset-corners` | the offset bench with the rows' 40 seeds at ss, ff, sf and fs, outside CI |
| `netlist`       | xschem netlists under `build/netlist/`                  |
| `signoff`       | the whole sign-off run                                  |
| `signoff CORNER=ss` | every bench of the configuration at one corner through `signoff sim`, which prints each bench's figures; the first line names the benches |
| `signoff CORNER=ss BENCH="write sense"` | the benches named, at one corner                 |
| `edges`         | the sharp-edge write and wake benches over edge time (`EDGES=`, `CLEARS=`), outside CI |
| `pair-sweep`    | DRC and LVS of 22 ringed pairs, and the table in `doc/pair_sweep.inc`, outside CI |
| `read-window`   | the read-window study on the extracted column at 20 points, and `doc/read_window.inc` and `.csv`, outside CI |
| `latch-forms`   | the sense amplifier's recorded forms and pair areas on extracted layouts, and `doc/latch_forms.inc` and `.csv`, outside CI |
| `test`          | the tests                                               |

## Documents

Every document of the project is in `doc/`, and none of them relies on a file
outside the repository. The table below lists them.

| File                  | Title                                    | Contents                                                   |
|-----------------------|------------------------------------------|------------------------------------------------------------|
| `doc/datasheet.rst`   | gc16x16 3T1D gain-cell eDRAM slice       | pins, operation, the bitcell and its measured figures       |
| `doc/sense.rst`       | Sense amplifier sa_latch and precharge   | the latch, the precharge device, their benches, the offset budget and the sampling error |
| `doc/primitives.rst`  | Pair and guard-ring primitives           | the pair and ring primitives, the layout check and the pair sweep |
| `doc/read_window.rst` | Bitcell column and its read window       | the column, the tiler's sample and the read-window study     |
| `doc/read_window.inc` | (tables of the read-window document)     | the study's tables, written by `make read-window`           |
| `doc/read_window.csv` | (data of the read-window document)       | every RBL fall of the study, written by `make read-window`  |
| `doc/pair_sweep.inc`  | (table of the primitives document)       | the pair sweep's table, written by `make pair-sweep`        |
| `doc/latch_forms.inc` | (table of the sense document)            | the latch forms' table, written by `make latch-forms`       |
| `doc/latch_forms.csv` | (data of the sense document)             | every figure of the latch forms, written by `make latch-forms` |
| `doc/design_review.rst` | gc16x16 design review log              | every design-review finding, its fix and the test or run that covers it |
| `doc/runs.rst`        | gc16x16 run log                          | every run that a document quotes, with its commit and cost  |
