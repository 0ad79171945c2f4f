.. ------------------------------------------------------------------------------
.. runs.rst    sign-off run times against the budget
.. ------------------------------------------------------------------------------

=====================
gc16x16 run budget
=====================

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
time. Its table is Table 5 of the primitives document.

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

2 Against the budget
====================

Table 12 of the radiant-cells architecture (section 13) allows 12 core-minutes
for 27 runs of the write, read and energy benches and 8 for DRC, LVS and
extraction of four cells. Run D spent 2.6 core-minutes on 66 bench runs, of
which the 15 wake runs, the 12 oxide-stress runs of the write bench and the
30 runs of the sharp forms are project rows that the table did not count, and
0.1 core-minutes on the one cell built then. The read, energy, retention,
offset, pattern and strike benches and three of the four planted faults are not
built yet, so the budget's total of about 130 core-minutes is not yet tested.
Run F, with the two sample pairs and the layout-check fault added, used 6.0 of
the 120 core-minutes that 60 minutes on two cores allow.

Table 12 allows 35 core-minutes for 320 offset runs, the rows' 160 and 160
more with the pair fault. In run H the fault's 160 runs took 7.8
core-minutes with its build, about 2.9 core-seconds a run with the post
script, so the 320 runs cost about 15 core-minutes. A run loads the kit's
models in well under the 5 s that the table assumed. With the sense and
precharge benches and both faults, run H used 19.8 of the 120 core-minutes.
