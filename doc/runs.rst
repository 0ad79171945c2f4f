.. ------------------------------------------------------------------------------
.. runs.rst    runs that the documents quote, and their cost
.. ------------------------------------------------------------------------------

=================
gc16x16 run log
=================

This log describes every run whose figures the documents quote, with its
commit, what it ran and what it cost, and holds the sign-off's cost against its
budget (section 2). The other documents name a run by its letter.

1 Recorded runs
===============

Run A is ``bash .ci/run`` on commit c21d9e3, in a fresh clone with an empty
HOME, pinned to two cores of an eight-core machine with ``taskset -c 0,1``. It
ran the tests, built the layout and netlist of gc3t1d from source and ran
``signoff run signoff/gc16x16.toml`` whole, which ended ``SIGNOFF OPEN``.
Table 1 gives its parts. Core-minutes are cores times wall time.

.. list-table:: Table 1. Run A, two cores.
   :header-rows: 1

   * - Part
     - Runs
     - Wall time (s)
     - Core-minutes
   * - Package install, tests (82 in 138 s), layout, netlist and the
       rest of the sign-off
     -
     - 146
     - 4.9
   * - DRC, LVS and extraction of gc3t1d
     - 1 cell
     - 7.6
     - 0.3
   * - Write bench (9 ss points, and 12 more for ``write_oxide_stress``)
     - 21
     - 110 (with the wake bench)
     - 3.7 (with the wake bench)
   * - Wake bench (``wake_oxide_stress``, ``wake_storage_peak``)
     - 15
     -
     -
   * - Whole ``.ci/run``
     -
     - 264
     - 8.8

Each bench run costs about 6 core-seconds, most of it spent loading the kit's
models. The tests run 14 more ngspice decks on the schematic netlist.

Run B is ``signoff run signoff/gc16x16.toml -v`` on commit cba0e73, on all
eight cores. It ran the write and wake benches in their driver and sharp
forms, 66 runs in all, and ended ``SIGNOFF OPEN`` after 22 s of wall time and
2.6 core-minutes of processor time. Its figures are those of the datasheet,
section 5.1.

Run C is ``make edges CLEARS=0.1n,0.2n,0.3n`` on commit 2eeb7a1, on all eight
cores, outside CI. It ran the sharp forms of the write and wake benches at
four edges, three clears, five corners and three temperatures, 360 runs in
92 s of wall time and 11.8 core-minutes of processor time. Its figures are
those of the datasheet, section 5.2. Rows fail in it by design, at clears
shorter than the datasheet allows.

Run D is ``bash .ci/run`` on commit 7f8b2dd, in a fresh clone with an empty
HOME and ``CI=true``, pinned to two cores with ``taskset -c 0,1``. Table 2
gives its parts.

.. list-table:: Table 2. Run D, two cores.
   :header-rows: 1

   * - Part
     - Runs
     - Wall time (s)
     - Core-minutes
   * - Tests (98)
     - 17 ngspice decks
     - 79
     - 2.6
   * - Benches: write (21), wake (15), write_sharp (15), wake_sharp (15)
     - 66
     - 79
     - 2.6
   * - DRC, LVS and extraction of gc3t1d
     - 1 cell
     - 3
     - 0.1
   * - Whole ``.ci/run``, with package installs, layout and netlist
     -
     - 169
     - 5.6

Each bench run cost about 2.4 core-seconds in run D.

Run E is ``make pair-sweep`` on commit 7920a80, on all eight cores, outside
CI. It drew 22 ringed pairs and ran ``signoff run --only drc,lvs`` and the
layout check on them in 6 s of wall time and 0.3 core-minutes of processor
time. Every cell passed. Run L replaced its table in the primitives document.

Run F is ``bash .ci/run`` on commit 761d15e, in a fresh clone with an empty
HOME and ``CI=true``, pinned to two cores with ``taskset -c 0,1``. It ran 186
tests in 100 s, built gc3t1d, sa_pair_gr and pf_pair_gr, passed the layout
check, and ran the sign-off, in which the three cells were clean in DRC and LVS
and the planted fault ``guard_ring_deleted`` was caught. The whole run took
181 s, 6.0 core-minutes, and ended ``SIGNOFF OPEN``.

Run G is the set of design runs of the sense amplifier, made on working files
that no commit holds, before commit 87f81fc. It holds ``signoff sim`` runs of
the offset and sense benches on hand-written and xschem netlists of the latch
at schematic level (40 samples at each of the offset rows' four points, about
1 core-second a run), the first extracted layouts of sa_latch, and ngspice runs
of the offset bisection on the extracted netlist with chosen capacitors set
equal. The figures that the documents take from it are named there as run G.

Run H is ``bash .ci/run`` on commit 9e81e45, in a fresh clone with an empty
HOME and ``CI=true``, pinned to two cores with ``taskset -c 0,1``. Table 3
gives its parts. It ended ``SIGNOFF OPEN``, and the offset estimate passed.

.. list-table:: Table 3. Run H, two cores.
   :header-rows: 1

   * - Part
     - Runs
     - Wall time (s)
     - Core-minutes
   * - Tests (284)
     -
     - 149
     - 5.0
   * - Package install, layout, netlist, layout check, DRC, LVS and
       extraction of five cells, and the estimate
     -
     - 14
     - 0.5
   * - Benches of the rows: write, wake and their sharp forms (66), offset
       (160), sense (30), precharge (5)
     - 261
     - 197
     - 6.6
   * - Planted faults: ``guard_ring_deleted`` and ``sense_pair_half_width``
       (160 offset runs)
     - 160
     - 234
     - 7.8
   * - Whole ``.ci/run``
     -
     - 594
     - 19.8

Run I is ``make offset-corners`` on the tree of commit 9e81e45 with that
target added, pinned to six cores with ``taskset -c 2-7``, outside CI. It ran
the offset bench with the rows' 40 seeds at ss, ff, sf and fs at the rows'
four points, 640 runs in 151 s of wall time and 13.2 core-minutes of processor
time. Its figures are those of the sense document, section 4.2.

Run J is a set of ``signoff sim`` runs on commit 5d57f62, outside CI, pinned to
three cores with ``taskset -c 5-7``, on working copies of the sharp-form write
and wake benches that no commit holds, listed as benches of a scratch
configuration with the same cells and options as ``signoff/gc16x16.toml``.
Every deck used 20 ps edges at 1.32 V, at the five corners and at -40, 27 and
85 C, on the schematic netlist (``--schematic``) and on the extracted cell.
Table 4 lists its decks. The 120 runs took 91 s of wall time and
4.1 core-minutes of processor time. Its figures are those of the datasheet,
sections 3.1 and 3.2, and of the design review log, cases R1 and R2 and
finding B9.

.. list-table:: Table 4. Decks of run J.
   :header-rows: 1

   * - Deck
     - Change from the committed bench
     - Figures
   * - write with the clear
     - ``write_sharp.sp`` unchanged, with two measures added
     - the long-held '1' (0.82 V at the start) at the moment RWL starts to
       rise, and ``t1_oxide_peak_v``
   * - write without the clear
     - WWL held at VDD through the clear phase
     - the highest long-held '1' between the plate's rise and WWL's fall,
       and its highest T1 gate-to-S voltage
   * - wake with neither clear
     - ``wake_sharp.sp`` with WWL held at VDD through the 1 ns wake clear and
       the write's clear, so the row meets the plate at VDD
     - the highest S after the plate's rise, and the highest T1 gate-to-S
       voltage
   * - wake without the wake clear
     - ``wake_sharp.sp`` without the 1 ns wake clear, the write's 0.3 ns clear
       kept
     - the same figures; not quoted, because the write's clear first lowers
       the row to 0.81 to 1.01 V

In the same run, a klayout.db script that no commit holds drew a 4x4 tile of
the gc3t1d layout of commit 5d57f62, neighbouring columns mirrored about their
shared edge and neighbouring rows about theirs, and ``signoff run --only drc``
on a scratch configuration that listed the tile alone found no error in the
kit's KLayout deck or in Magic's full rules, in 4.5 s. The same tile with its
last column moved 50 nm to the right failed both decks, with 33 and 202
markers along the gap. The bitcell's layout at commit 2915415 is the same
shape for shape, layer by layer, as at commit 5d57f62, checked by XOR with
klayout.db.

Run K is three ngspice runs of a one-device deck on the kit alone, outside CI:
a pfet_01v8 of 1.0 um by 0.15 um and a pfet_01v8_lvt of 1.0 um by 0.35 um,
source at 1.08 V, gate and drain at 0 V, at -40 C, at tt, ss and sf, with the
kit's combined models. It took 13 s of wall time on one core. Its figures are
those of the sense document, section 2.2. The pfet_01v8 drove 19.1, 11.3 and
9.7 uA per um at tt, ss and sf, and the pfet_01v8_lvt 42.3, 30.2 and
27.1 uA per um.

Run L is ``make pair-sweep`` on commit 2915415, outside CI, pinned to three
cores with ``taskset -c 5-7``. It drew the 22 ringed pairs of run E and ran
``signoff run --only drc,lvs`` and the layout check on them in 14 s of wall
time and 0.4 core-minutes of processor time. Every cell passed, with the same
areas as the sweep on commit 87f81fc. Its table is Table 5 of the primitives
document.

Run M is ``bash .ci/run`` on commit 490afe8, in a fresh clone with an empty
HOME, ``CI=true`` and a read-only copy of the locked specification beside it,
pinned to two cores with ``taskset -c 0,1``. It ran 327 tests in 186 s, built
the five cells, passed the layout check, and ran the sign-off, in which the
lock check passed, the five cells were clean in DRC and LVS, the spec rows
took 224 s and the two planted faults 266 s, and both faults were caught. The
offset estimate passed with a slope of 1.129. The whole run took 695 s,
23.2 core-minutes (15.4 of them processor time), and ended ``SIGNOFF OPEN``.

Run N is ``signoff run signoff/gc16x16.toml -v`` on commit b5969db, on all
eight cores, outside CI. It is the sign-off of the latch with isolated inputs,
and its figures are those of the sense document's sections 3, 4, 5, 7 and 9
and of its planted fault.

Run O is the set of design runs of the isolated latch, made on working files
between commits 31facc3 and 2fbe123, outside CI, one thread an ngspice run.
It holds single-point ngspice decks of schematic-level forms of the latch,
with ideal hold capacitors of 0 to 80 fF and isolation devices of 1 to 8 um
on a 30 fF bit line falling at up to 5 V/ns at the 20 points of the sampling
row; decision times of the schematic and of the extracted latch (Magic, by
``signoff extract``) at tt, ss, -40 and 85 C, 1.08 V, for inputs of 30 mV down
to 0.1 mV, with the 0.42 um and the 1.0 um tail; the frozen gates' fall on
the extracted built latch; a 1 mV input on its schematic at ss, 85 C, 1.08 V
(2.5 ns to half a supply apart); and one whole ``signoff run`` of the form
with 2 um2 hold capacitors, two isolation fingers a side and a 0.42 um tail,
in which 8 of the 160 offset runs had an undecided step and the precharge
missed its row by 56.7 mV at sf, -40 C, 1.08 V. After commit 7161eb6 it also
holds ``signoff sim signoff/gc16x16.toml precharge`` at -40 C, 1.08 V and the
five corners on the built latch with the precharge device drawn at 2.0 um, on
working files: 6.66 mV short of VDD at the end of the phase at sf.

Run P is a set of ngspice runs on the extracted cells of commit 5808d1d
(``signoff extract signoff/gc16x16.toml gc3t1d precharge``; the tree held
uncommitted changes to the pair primitive and the latch's schematic, and the
two cells' GDS were byte for byte those of the commit), outside CI. A column
of 16 extracted bitcells and the extracted precharge cell, without a latch,
held a '1' at 0.70 V or a '0' at 0.42 V and read it with a 50 ps RWL edge.
The '1' lowered RBL between 0.1 and 0.4 V below VDD at 1.41 V/ns (fs, -40 C,
1.08 V) to 6.28 V/ns (ff, -40 C, 1.32 V) over the 20 points, and the '0' at
sf, -40 C at 0.59 V/ns (1.08 V) and 1.10 V/ns (1.32 V), averaged over its
first nanosecond. The bit line measured 14.50 fF by an AC analysis and
14.50 fF by a 10 uA charge step at tt, 27 C, 1.2 V, 13.16 fF of it in the
cells and wire.

Run Q is a set of ngspice runs of ``benches/sense_sample.sp`` on the
schematic netlist of forms of the latch, outside CI, one thread a run. At tt,
27 C, 1.2 V, with the bench of commit 2fbe123 (500 fF of decoupling), it
compared the latch of commit 0196cd9 (2 um2 hold capacitors, two isolation
fingers a side) and forms of it without the hold capacitors and with 4 um of
isolation a side (the sense document's Table 3), and the latch of commit
2fbe123 against the same latch with its isolation devices shorted, also at
ss, 85 C, 1.08 V: the shorted latch read the '0' as '1' at both points.
Runs of the stand-in latch of ``tests/cases`` at tt, 27 C, 1.2 V, with ideal
inputs and with RBL as its capacitor and the precharge cell, showed FA
charging through about 2 kOhm in about 10 ps and RBL rising by about 0.11 V
under SAE's edge. An earlier form of the
bench, with 30 fF bit lines, 5 V/ns and 0.3 V/ns and two isolation fingers a
side, swept VREF's resistance from 1 to 50 kOhm and its decoupling from 50 to
500 fF at five points.

Run R is ``signoff sim signoff/gc16x16.toml sense --corner tt --at temp=27
--at vdd=1.2`` on commit 2fbe123, which gave 118.6 fJ a firing, and an AC
analysis of the extracted latch of the same commit with SAE low, which gave
34.6 fF at RBL (tt, 27 C, 1.2 V, RBL at VDD - 0.2 V), outside CI.

Run S is a set of ``signoff sim signoff/gc16x16.toml sense_sample`` runs on
the tree of commit b5969db, outside CI: at ff and fs, 85 C, 1.32 V with VREF
through 1 ohm and through 10 kOhm at 500 fF, at ff, 85 C, 1.32 V with 1, 2
and 5 pF, and the bench as committed, with 5 pF, at the 20 points of the row
``sense_sample_error``. The 20 points took 57 s of wall time on eight cores.
Rerun after run T with the bench's decision that also needs the other output
low, the 20 points gave the same figures, and one point, tt, 27 C, 1.2 V, took
45.1 s alone on one thread with the extracted netlists of run N.

Run T is ``bash .ci/run`` on commit d4fba0f, in a fresh clone with an empty
HOME, ``CI=true`` and a read-only copy of the locked specification beside it,
pinned to two cores with ``taskset -c 0,1``. It ran 363 tests (4 of them the
listed misses, which failed as expected) in 302 s, built the five cells,
passed the layout check, and ran the sign-off, in which the lock check passed,
the five cells were clean in DRC and LVS, the spec rows took 454 s and the two
planted faults 364 s, and both faults were caught. The offset estimate passed
with a slope of 0.969. The whole run took 1135 s, 37.8 core-minutes (26.5 of
them processor time), and ended ``SIGNOFF OPEN``.

Run U is ``bash .ci/run`` on commit 0e22a84, in a fresh clone with an empty
HOME, on all eight cores. It ran the tests, built the cells and ran the
sign-off, which ended ``SIGNOFF OPEN``, in 575 s of wall time. Only that
time was recorded, beside the two-core run T of the same work, and no
document quotes other figures of it.

Run V is ``make read-window`` on commit 4607336, outside CI, on eight
cores: ``signoff sim signoff/gc16x16.toml read_window`` at the 20 points on
the extracted ``gc_column`` of that commit, which took 9.9 s of wall time and
58 s of processor time, about 3 s a point. Its falls are
``doc/read_window.csv`` and its tables ``doc/read_window.inc``, and the same
study on the working files just before that commit gave the same files byte
for byte. The windows at -40 C alone and at 85 C alone in the read-window
document come from the same falls, restricted to those points by the study's
own functions. ``tests/cases/read_window_hand.sp``, run with ngspice on the
extracted column of the same run, its storage nodes renamed to the extracted
nets, gave 50.0 fF on RBL at tt, 27 C, 1.2 V.

Run W is ngspice, through the helpers of
``tests/test_17_read_window_bench.py``, on the schematic netlists of commit
e4b86b1 at tt, 27 C, 1.2 V, outside CI and without the kit's start-up file:
``benches/read_window.sp`` and ``tests/cases/read_window_hand.sp``. The bench's
'1' read S at up to 1.542 V and fell through 0.2 V below VDD at 1.650 V/ns,
between its 0.1 V and 0.3 V crossings. The hand deck gave 52.60 uA from the
read stack with S at 1.54 V and RBL at 1.0 V, and 29.80 fF on RBL, so
1.765 V/ns.

Run X is ``bash .ci/run`` on commit 99dfa94, in a fresh clone with an empty
HOME, ``CI=true`` and a read-only copy of the locked specification beside it,
pinned to two cores with ``taskset -c 0,1``. It ran 525 tests in 473 s, of
which 520 passed and the 5 listed misses failed as expected, built the seven
cells, and passed the layout check on all of them (13 items). In the sign-off
the lock check passed, the seven cells were clean in DRC, LVS and
extraction, 15 of the 20 spec items passed in 519 s, with the five open rows
of ``signoff/pending`` failing, and the three planted faults were caught in
468 s, ``storage_node_short`` by LVS of gc3t1d. The offset estimate passed
with a slope of 0.969. The whole run took 1478 s, 49.3 core-minutes (33.4 of
them processor time), and ended ``SIGNOFF OPEN``.

Run Y is ``make signoff CORNER=ss`` on commit f28b890, outside CI, on eight
cores, after ``make layout netlist``. It ran ``signoff sim`` with all nine
benches of the configuration (write, wake, write_sharp, wake_sharp, offset,
sense, sense_sample, read_window and precharge) at ss on the extracted cells,
in 86 s of wall time and 7.7 minutes of processor time, and printed each
bench's figures and the 15 rows at ss. Twelve of the rows held at ss. The
offset bench stopped in all 40 samples at -40 C, 1.08 V, at a step between
0 and 6 mV that the latch left undecided 4.1 ns after SAE, so the two offset
rows were not measured (design review log, finding E8). The sampling error
was 163.6 mV at worst, against the 10 mV of its unmet row. The target exited
with the sim's failure.

Run Z is the set of design runs of the latch's energy redesign, made on
working files of commit 850bb41 outside CI, on eight cores. Each form was drawn
into a scratch copy of the project with its sizes changed and run through
``signoff sim`` with the sense bench at tt and ss, -40 and 85 C, 1.08 and
1.32 V, the offset bench with the rows' 40 seeds at their four points, and
for some forms the sampling, flip-point and carry-over benches and the
offset bench with the half-width fault planted. The energy of the extracted
earlier latch was split with a deck that feeds each group of pfet sources
from its own supply, at tt, 27 C, 1.2 V and at tt, 85 C, 1.32 V. One deck put
an ideal delay of 30 to 100 ps on the tail's gate of the extracted latch in
the sampling bench at ff, 85 C, 1.32 V. The RBL input of the earlier latch,
33.2 fF with SAE low at tt, 27 C, 1.2 V, was read with the 10 uA step of
``studies/latch_input_cap.sp``. The forms that the sense document quotes were
measured again in runs AA and AB.

Run AA is ``make latch-forms`` on the working files of the final commit of
the latch redesign, outside CI, on eight cores. It drew fourteen forms of the
latch and ran the sense bench at tt, 85 C, 1.32 V and ss, -40 C, 1.08 V, the
offset bench with the rows' 40 seeds at their four points, and the RBL input
deck, and wrote ``doc/latch_forms.inc`` and ``doc/latch_forms.csv``.

Run AB is ``signoff run signoff/gc16x16.toml`` on the working files of the
final commit of the latch redesign, in a scratch copy with the locked
specification beside it, on eight cores. DRC, LVS and extraction were clean
on all seven cells, the lock check passed, 16 of the 27 spec items passed,
and the three planted faults were caught in 205 s. The 11 rows that failed
are the five open rows of the earlier pending list and six new ones,
``sense_firing_energy`` (144.7 fJ), the four ``sense_flip_floating`` rows and
``sense_carry_over_ss``, which the pending list now holds. The run ended
``SIGNOFF FAIL`` because that list did not hold the six yet.
``sense_carry_over_tt`` was met at 0.6 mV. The run took 402 s of wall time.

Run AC is ``bash .ci/run`` on commit 373c918, in a fresh clone with an empty
HOME, ``CI=true`` and a read-only copy of the locked specification beside it,
on eight cores. It ran 612 tests in 547 s, of which 607 passed and the 5
listed misses failed as expected, built the seven cells, and passed the layout
check on all of them (13 items). In the sign-off the lock check passed, the
seven cells were clean in DRC, LVS and extraction, 16 of the 27 spec items
passed in 108 s, with the 11 open rows of ``signoff/pending`` failing, and the
three planted faults were caught in 179 s. The offset estimate passed with a
slope of 0.770 and a correlation of 0.72. The whole run took 853 s and ended
``SIGNOFF OPEN``.

Run AD is ``bash .ci/run`` on commit 03caf88, in a fresh clone with an empty
HOME, ``CI=true`` and a read-only copy of the locked specification beside it,
held to two cores with ``taskset -c 0,1``. The 612 tests ran in 545 s, 607
passing and the 5 listed misses failing as expected; the layout check passed
on 13 items. In the sign-off the lock check passed, the seven cells were clean
in DRC, LVS and extraction, 16 of the 27 spec items passed in 437 s with the
11 open rows of ``signoff/pending`` failing, and the three planted faults were
caught in 353 s. The offset estimate passed with a slope of 0.770 and a
correlation of 0.72. The whole run took 22 min 48 s of wall time and 30.2
core-minutes of user and system time, and ended ``SIGNOFF OPEN``.

Run AE is ``radiant cell gc_column -o build/gds/gc_column.gds`` on commit
b8b77dc, outside CI. It drew the column in 4.4 s of wall time and wrote its
JSON description, which gives a width of 8.17 um and a height of 64.995 um,
the same as the GDS's bounding box read with klayout.db.

Run AF is the kit's KLayout deck ``sky130A.lydrc``, its script run in batch
with FEOL switched on and one thread, on the seven signed-off layouts, first
as ``make layout`` built them from commit 679d1b3 in the working tree, then
on commit fac9197 in a fresh clone, outside CI. On commit 679d1b3 it found one
licon.15 marker in gc3t1d and sixteen in gc_column, and none in the other
five layouts. On commit fac9197 ``make layout netlist`` built the nine layouts
and the netlists in 8.5 s of wall time: the bitcell is 3.875 um by 2.095 um,
the latch 7.75 um by 28.36 um, the precharge cell 3.875 um by 3.025 um, the
4x4 tile 15.5 um by 8.38 um and the column 8.18 um by 64.995 um. The deck
then found no marker in any of its 381 rule categories on any of the seven
layouts, in 32 s in all, and ``signoff run signoff/gc16x16.toml --only
drc,lvs,pex`` passed DRC on 7 of 7 items, LVS on 14 of 14 and extraction on 7
of 7 in 5.8 s, and gave the areas gc3t1d 8.1181 um2, sa_latch 219.79 um2,
precharge 11.722 um2, gc_tile4x4 129.89 um2 and gc_column 531.66 um2.

2 Against the budget
====================

CI must end within 60 minutes on a machine that may have only two cores, so
the sign-off is budgeted in core-minutes. Table 5 gives the budget that was
set before the design work, from the runs that the locked rows and the faults
imply, with 5 s of model load taken for every ngspice run. Its total passes
the 120 core-minutes that 60 minutes on two cores allow, so the first whole
run of each bench is timed and recorded here. Where the total still passes 110
core-minutes, the benches' short forms are cut, never a row, a corner or a
sample count.

.. list-table:: Table 5. Sign-off run budget (estimates set before the design work).
   :header-rows: 1

   * - Item
     - Runs
     - Core-minutes
   * - DRC, LVS and extraction
     - gc3t1d, sa_latch, precharge, gc16x16
     - 8
   * - Retention
     - 3 supplies x 40 samples, again at 125 C (stretch), 240 runs
     - 30
   * - Retention fault
     - 3 supplies x 40 samples, 120 runs
     - 15
   * - Offset
     - 4 points x 40 samples, again with the pair fault, 320 runs
     - 35
   * - Sampling error
     - 20 points, 16 latches on one VREF, 20 runs
     - 4
   * - Write, read and energy
     - 27 runs, read and energy on the 16x16 slice
     - 12
   * - Pattern
     - 5 corners x 4 points, four rows each, 20 runs
     - 20
   * - Strike
     - 1 corner, 10-step bisection
     - 2
   * - LVS fault and layout check
     -
     - 4
   * - Tests and build
     -
     - 6
   * - Total
     -
     - about 130

The sampling error's 4 core-minutes are counted three to seven times low
(design review log, finding 30). Table 5 allows 12 core-minutes for 27 runs of
the write, read and energy benches and 8 for DRC, LVS and extraction of four
cells. Run D spent 2.6 core-minutes on 66 bench runs, of
which the 15 wake runs, the 12 oxide-stress runs of the write bench and the
30 runs of the sharp forms are project rows that the table did not count, and
0.1 core-minutes on the one cell built then. The read, energy, retention,
offset, pattern and strike benches and three of the four planted faults are not
built yet, so the budget's total of about 130 core-minutes is not yet tested.
Run F, with the two sample pairs and the layout-check fault added, used 6.0 of
the 120 core-minutes that 60 minutes on two cores allow.

Table 5 allows 35 core-minutes for 320 offset runs, the rows' 160 and 160
more with the pair fault. In run H the fault's 160 runs took 7.8
core-minutes with its build, about 2.9 core-seconds a run with the post
script, so the 320 runs cost about 15 core-minutes. A run loads the kit's
models in well under the 5 s that the table assumed. With the sense and
precharge benches and both faults, run H used 19.8 of the 120 core-minutes,
and run M, with more tests and the same benches, 23.2.

The sampling bench that Table 5 counted at 4 core-minutes runs sixteen
latches a point, four transients in one process, 45.1 s a run on one thread
(run S), so its 20 points cost about 15 core-minutes (design review log,
finding 30).
Each offset step now runs to the end of the sense phase, 4.6 ns against
3.5 ns, on a larger latch, so the two planted faults, most of it the pair
fault's 160 offset runs, took 364 s in run T against 266 s in run M. Run T used 37.8 of the 120
core-minutes, and the 19 minutes of wall time leave 41 minutes of the hour on
two cores.

Against run T, run X added the column, the tiler's sample, the third planted
fault, whose build and LVS are short, and 162 tests, among them one run of the
sampling bench on the stand-in latch and three latches drawn from patched
copies of the package. It used 49.3 of the
120 core-minutes, and its 25 minutes of wall time leave 35 minutes of the hour
on two cores.

Run AD, the first whole run on two cores after the latch's redesign, used
30.2 of the 120 core-minutes, and its 23 minutes of wall time leave 37 minutes
of the hour on two cores. The read, energy, retention, pattern and strike
benches of the slice are not built yet, so Table 5's total is still not tested.
