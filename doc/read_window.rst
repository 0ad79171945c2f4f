.. ------------------------------------------------------------------------------
.. read_window.rst    bitcell column and its read window
.. ------------------------------------------------------------------------------

===================================
Bitcell column and its read window
===================================

1 Description
=============

``gc_column`` is one column of the slice: sixteen ``gc3t1d`` bitcells tiled by
``tile()``, one ``precharge`` cell and one ``sa_latch``, drawn whole by
``radiant cell gc_column``. Its xschem schematic, ``xschem/gc_column.sch``, is
drawn apart from the layout. The column that run AF drew is 8.18 um wide and
64.995 um high. It is clean in DRC and LVS in every ``signoff run``, and its
extracted netlist carries the read-window study of section 3. DRC and LVS are
two checks of the sign-off, not a sign-off, which only a last line of
``SIGNOFF PASS`` gives.

This document gives the column's layout and ports, the read-window bench and
the study's results. Figures come from run V of the gc16x16 run log unless
another run is named.

2 Layout
========

2.1 Floor plan
--------------

From the bottom, the column holds the sense amplifier (two bitcell pitches
wide), the precharge cell and the sixteen bitcells, whose rows are mirrored
about their shared rails, row 0 at the bottom. The precharge cell and the
bitcells are one pitch wide and stand on the left half of the sense
amplifier. The column's origin is its lower-left corner, the left edge of the
VSS strap and its via pads, so the sense amplifier, the precharge cell and
the bitcells start 0.43 um to the right of it.

RBL runs on met2 through the bitcells and the precharge cell and jogs at the
top edge of the sense amplifier to its RBL input. VSS rises on a met2 strap
left of the column and VDD on a met2 strap right of it. Every rail end of the
bitcells, the precharge cell's VDD rail and the sense amplifier's VSS rail
meet their strap through a via, so every rail of the column is joined in
metal. The VDD strap starts on the met2 pad that feeds the isolation ring of
the sense amplifier. The precharge cell's n-well is joined to the isolation
ring's n-well under it, and the sense amplifier's implants are carried up to
the precharge cell's edge.

2.2 Ports
---------

Table 1 gives the column's ports.

.. list-table:: Table 1. Column ports.
   :header-rows: 1

   * - Port
     - Layer
     - Note
   * - WWL_0 to WWL_15, RWL_0 to RWL_15
     - met3
     - word lines of rows 0 to 15, across the bitcells
   * - WBL
     - met2
     - write bit line, through the bitcells
   * - RBL
     - met2
     - read bit line, labelled on the bitcells
   * - PRE_B
     - met3
     - precharge gate, across the precharge cell
   * - SAE, VREF, Q, QB
     - met1, met2
     - the sense amplifier's pins
   * - VDD, VSS
     - met2
     - the two straps

2.3 Tiler
---------

``tile(cell, rows, cols, mirror="both")`` abuts copies of a cell and mirrors
odd columns about their vertical edge and odd rows about their horizontal
edge. Ports that span the cell's width are named with their row index
(``WWL_3``), ports that span its height with their column index (``RBL_2``),
and rails along the cell's edge keep their own names on every piece. The
sample ``gc_tile4x4``, a 4x4 tile of the bitcell built by ``radiant tile``, is
clean in DRC and LVS in every run, with the pieces of its VDD and VSS rails
taken as joined by the level above. A port that spans neither the cell's
width nor its height takes both indices (``SAE_0_1``), and ``radiant tile``
lists such ports in its output (the primitives document, section 4).

3 Read window
=============

3.1 Bench
---------

``benches/read_window.sp`` drives the extracted column with inverter drivers
built from kit devices. Row 15 holds a '1' at its long-hold level of 0.82 V
and is written '0' with the datasheet's write cycle (clear, plate up, write,
close, plate down). Row 14 holds a '0' at 0 V and is written '1' in the next
write cycle. The other fourteen rows hold '1' at 0.70 V. After 1 ns of hold,
the column reads row 15 and then row 14, each with the read cycle of the
datasheet: 2 ns of precharge with PRE_B low, then RWL high with PRE_B high.
SAE stays low, so the latch's input loads RBL through its isolation device
as it does before the latch fires. RWL stays high for 5.25 ns, so that the
record ends before its driver lowers it. VREF is held at VDD - 0.25 V.

The bench prints VDD - v(RBL), the fall of RBL below VDD, every 50 ps from the
moment RWL rises through VDD/2 to 5 ns later, for the '0' and for the '1'.
The fall is measured from VDD, because VREF is set as VDD - delta. The
precharge device's gate charge lifts RBL above VDD as PRE_B rises, so every
fall starts 22 to 43 mV below zero, and a '0' falls further below zero, by up
to 114 mV (fs, 85 C, 1.32 V), before it turns.

``studies/read_window.py`` (``make read-window``) runs the bench with
``signoff sim`` at the 20 points (tt, ss, ff, sf and fs, -40 and 85 C, 1.08 and
1.32 V) and reads the falls. From them it prints the widest window that one
fixed sense time and one VREF could have over all 20 points, and, for each
point, the '0' fall at the moment that point's own '1' has fallen by 0.2, 0.3
and 0.4 V. It writes Tables 2 and 3 below and the whole table of falls,
``doc/read_window.csv``.

3.2 One fixed sense time
------------------------

At every time after RWL rises, the largest '0' fall of the 20 points lies
above the smallest '1' fall. The widest window is -18.1 mV, 650 ps after RWL
rises, where the '0' of sf, -40 C, 1.32 V has fallen 215.5 mV and the '1' of
fs, 85 C, 1.08 V 197.4 mV. No VREF and sense time read every point, before
any latch offset or read-device mismatch is counted. A fixed window would need
192 mV: 30 mV of latch offset and 66 mV of read-device threshold mismatch
(3 sigma of nfet_01v8_lvt at 0.42/0.15) on each side.

The '0' of sf, -40 C reads at up to 0.78 V (1.32 V) and 0.72 V (1.08 V) from a
hold level of 0.44 V, so its read device conducts. 3 ns after RWL rises, its
bit line has fallen by 1.31 V at 1.32 V and by 0.83 V at 1.08 V. At -40 C alone, the widest window would be 43.4 mV at
1.1 ns and a fall near 0.45 V. At 85 C alone it would be 741.4 mV at 2.8 ns.

Table 3 gives the largest '0' fall and the smallest '1' fall every 250 ps.

3.3 Each point's own '1' as the clock
-------------------------------------

At the moment a point's own '1' has fallen by 0.3 V, its '0' has fallen by at
most 23.6 mV (sf, -40 C, 1.08 V, 358 ps after RWL rises), and by 7.3 mV and
38.4 mV at 0.2 V and 0.4 V at the same point. At 18 of the 20 points the '0'
still stands above VDD then, lifted by the precharge device's gate charge.
A replica of the '1' therefore separates the two by about 276 mV at 0.3 V of
fall at the worst point, before offset and mismatch. Table 2 gives every
point.

.. include:: read_window.inc

3.4 Cross-check
---------------

``tests/test_17_read_window_bench.py`` runs the bench on the schematic netlists
at tt, 27 C, 1.2 V and holds the '1' fall's slope through 0.2 V against the
read stack's current over RBL's capacitance, within 15%. In run W, a second deck,
``tests/cases/read_window_hand.sp``, gave 52.6 uA from T3 over T2 with S at
the '1' read level of 1.54 V and RBL at 1.0 V, and 29.8 fF on RBL from a
10 uA step with every row held and SAE low, so 1.765 V/ns, against 1.650 V/ns
from the bench. On the extracted column the same step gave 50.0 fF in run V,
20.2 fF more than on the schematic, from the wiring and the drawn junctions.
