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
