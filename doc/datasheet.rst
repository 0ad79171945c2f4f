.. ------------------------------------------------------------------------------
.. datasheet.rst    gc16x16 gain-cell slice and its bitcell
.. ------------------------------------------------------------------------------

==================================
gc16x16 3T1D gain-cell eDRAM slice
==================================

1 Description
=============

gc16x16 is a 16x16 gain-cell eDRAM slice in SKY130 for a single 1.2 V supply
(1.08 to 1.32 V). Its bitcell gc3t1d is a 3T1D cell of the mixed
configuration: a pfet_01v8 write device T1, a gated diode D1 of nfet_01v8, and
an nfet_01v8_lvt read stack of T2 and T3. The cell is written with RWL high and
holds with RWL low. The bitcell, the column's sense amplifier sa_latch and
precharge device, the column gc_column (sixteen bitcells with their precharge
device and latch), and the pair, guard-ring and tiler primitives are built so
far, and each is clean in DRC and LVS in every sign-off run. The sense
amplifier and the precharge device are described in the sense document, the
column in the column document, and the primitives in the primitives
document. The slice itself, its replica column and its read, energy, retention
and pattern benches are not built yet, and ``signoff/pending`` lists them with
every row that they serve. The sign-off ends ``SIGNOFF OPEN`` today, which is
not a sign-off. The README gives the rows met and the run that shows them.

2 Pins
======

Table 1 gives the levels that the planned slice will expect at its pins. The
slice is not built yet, so these are the pins that it is designed to have,
not pins of a layout. The column's own pins are given in the column
document.

.. list-table:: Table 1. Pin levels of the planned slice.
   :header-rows: 1

   * - Pin
     - Idle
     - Active
     - Note
   * - WWL[15:0]
     - VDD
     - VWLN = -0.6 V
     - active low, underdriven
   * - WBL[15:0]
     - 0 V
     - 0 V or VDD
     - changes only while WWL is at VDD
   * - RWL[15:0]
     - 0 V
     - VDD
     - high for a read and for a write of its row
   * - PRE_B
     - 0 V
     - VDD
     - low precharges every RBL to VDD, high in a write
   * - SAE
     - 0 V
     - VDD
     - rising edge freezes the inputs of all 16 latches and fires them
   * - VREF
     - VDD - 0.25 V
     -
     - level of the present benches, which the read-margin study replaces
       for the slice. Source resistance at most 10 kOhm, decoupling at least
       5 pF
   * - Q[15:0]
     -
     -
     - latch outputs, valid while SAE is high
   * - VDD, VSS
     - 1.2 V, 0 V
     -
     -

VWLN is an input of the slice. A WWL driver that reaches VWLN must have its
pull-down nfet in a deep n-well with its p-well at VWLN, because an nfet in
the substrate with its source at -0.6 V forward-biases its source junction.
The testbench drivers model that device with its body at VWLN.

VREF feeds the sixteen latches, whose isolation devices lift it at each SAE
edge. With 5 pF of decoupling the lift stays under 25 mV, and VREF's share of
a latch's sampling error is about 3 mV at ff, 85 C, 1.32 V (the sense
document, section 6.2). The source must restore VREF between reads.

Table 2 gives the limits that the periphery must meet at every cell of a row,
the farthest included. An edge is counted from rail to rail. WWL counts as at
VWLN while it is within 10% of its swing of VWLN.

.. list-table:: Table 2. Edge and clear limits at the cell.
   :header-rows: 1

   * - Quantity
     - Limit
     - Note
   * - Edge of WWL, RWL and WBL
     - at least 20 ps
     - 16 ps from 10% to 90%
   * - Clear before each write, WWL at VWLN
     - at least 0.3 ns
     - RWL low, every WBL at 0 V (section 3.1)
   * - Clear after power-up or a lapsed refresh, WWL at VWLN
     - at least 1 ns
     - RWL low, every WBL at 0 V (section 3.2)
   * - Rise of SAE at the farthest latch
     - at most 350 ps
     - from 10% to 90% of VDD (section 5.3)

3 Operation
===========

3.1 Write
---------

A write rewrites the whole row. Table 3 gives the write cycle. It opens with a
clear pulse, which pulls every storage node of the row toward 0 V through T1
before the plate rises. In run J of the gc16x16 run log (the extracted cell,
20 ps edges, 1.32 V, five corners at -40, 27 and 85 C) the 0.3 ns clear
leaves a '1' held at 0.82 V at 0.66 to 0.78 V when the plate starts to rise.
Without the clear, the plate
lifts that '1' to as much as 1.80 V, and T1's gate sees up to 2.05 V when WWL
falls (sf, 85 C), past its 1.98 V rating. The schematic netlist gives 0.63 to
0.77 V, 1.91 V and 2.17 V in the same run. How far the clear protects T1
depends on its length and on the word-line edges, so Table 2 sets a least
clear of 0.3 ns and a sharpest edge of 20 ps, and section 5.2 gives the margin
of each.

.. list-table:: Table 3. Write cycle (times from the start of the cycle).
   :header-rows: 1

   * - Phase
     - Start
     - End
     - Action
   * - clear
     - 0 ns
     - 0.3 ns
     - WWL at VWLN, RWL low, every WBL at 0 V
   * - plate up
     - 0.5 ns
     - 0.85 ns
     - WWL at VDD, RWL high, WBL driven with the data
   * - write
     - 0.85 ns
     - 2.3 ns
     - WWL at VWLN
   * - close
     - 2.3 ns
     - 2.6 ns
     - WWL back to VDD
   * - plate down
     - 2.6 ns
     - 3 ns
     - RWL low, the cell holds

3.2 Power-up and lapsed refresh
-------------------------------

In hold, T1's drain junction charges every storage node toward VDD. After
power-up, or after a row has gone unrefreshed for longer than its retention,
a storage node may therefore sit at VDD with RWL low. A plate rise would then
boost it to 2.33 to 2.39 V, and T1's gate would see up to 2.53 V (run J, the
extracted cell at 1.32 V, a row at VDD written with neither clear). Before any
RWL of such a row rises, the row must be cleared for 1 ns with RWL low, every
WBL at 0 V and WWL at VWLN. The first write follows the cycle of Table 3.

4 Bitcell
=========

Table 4 lists the devices of gc3t1d. S is the storage node.

.. list-table:: Table 4. Bitcell devices.
   :header-rows: 1

   * - Device
     - Model
     - Terminals (d g s b)
     - W/L (um)
   * - T1
     - pfet_01v8
     - S WWL WBL VDD
     - 0.42 / 0.5
   * - D1
     - nfet_01v8
     - RWL S RWL VSS
     - 1.0 / 1.0
   * - T2
     - nfet_01v8_lvt
     - X S VSS VSS
     - 0.42 / 0.15
   * - T3
     - nfet_01v8_lvt
     - RBL RWL X VSS
     - 0.42 / 0.15

In run AF the cell is 3.875 um wide and 2.095 um high (8.118 um2). Its n-well
strip lies on the left edge and holds T1 and an n-tap. A p-tap is butted to the
source of T2, so the cell passes LVS on its own with its wells tied inside.
T1's drain on S is cut back from the generator's 0.29 um to the least that its
contact allows (0.055 um from the gate, a 0.17 um contact and 0.04 um of
enclosure), so it measures 0.42 um by 0.265 um: 0.111 um2 and 1.37 um of
perimeter, 9% less area than the generator draws, because this junction sets
the retention.

Columns are mirrored about their vertical edges, so two neighbouring columns
share one n-well strip, and rows are mirrored about their horizontal edges, so
neighbouring rows share the VDD and VSS rails. In run J a 4x4 tile of the
layout of commit 5d57f62, mirrored in this way, had no error in Magic's full
rules or in the kit's KLayout deck, run through ``signoff`` on a scratch
configuration that listed the tile alone. The same tile with its last column
moved 50 nm to the right failed both decks, so both saw the abutments. The
tiler's sample ``gc_tile4x4``, the same 4x4 tile drawn by ``tile()``, now
carries this check into every ``signoff run``, in DRC and LVS (Bitcell column
and its read window, section 2.3).

The planted fault ``storage_node_short`` of ``signoff/gc16x16.toml`` joins S
to RBL in the bitcell's layout generator, by a met1 path from a new contact
on S's li1 to the met1 pad of T3's drain contact, which keeps the met1 rules.
The sign-off builds the cell from the patched generator in a copy of the
project and requires LVS to fail. In run X of the run log it failed, because
S and RBL extracted as one net with S's three devices on it.

Table 5 gives the layers of the ports.

.. list-table:: Table 5. Bitcell ports.
   :header-rows: 1

   * - Port
     - Layer
     - Direction
   * - WWL, RWL
     - met3
     - horizontal, across the cell
   * - WBL, RBL
     - met2
     - vertical, across the cell
   * - VDD
     - met1
     - rail on the top edge
   * - VSS
     - met1
     - rail on the bottom edge

5 Measured figures
==================

5.1 Write access and stress
---------------------------

The figures of this section come from run B of the gc16x16 run log
(section 1): ``signoff run signoff/gc16x16.toml`` on commit cba0e73, on the
netlist that Magic extracted from the gc3t1d layout. Table 6 gives the write
access time at the ss corner, from WWL falling through VDD/2 to S rising
through 0.9 VDD, with the '1' written into S = 0 V. The written cell shares its
WBL with 15 holding cells and its WWL and RWL with 15 row-mates, all extracted.

.. list-table:: Table 6. Write access time at ss (ns).
   :header-rows: 1

   * - Temperature
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - -40 C
     - 0.677
     - 0.407
     - 0.344
   * - 27 C
     - 0.483
     - 0.410
     - 0.358
   * - 85 C
     - 0.473
     - 0.410
     - 0.366

The write and wake benches run in two forms. The driver form drives WWL, RWL
and every WBL through inverters built from kit devices. The sharp form drives
them from ideal sources with the 20 ps edges and the least clears of Table 2.
The driver form's clears at the cell are shorter than Table 2 allows (0.159 to
0.238 ns before a write and 0.861 to 0.924 ns after power-up, in run B), so it
tests a harsher clear than the periphery may give, with the inverters' own
edges. Both forms join the 16 cells of the row at one WWL node and one RWL
node, so every cell sees the edge and the clear as driven. The resistance of
the slice's own word lines is not in these benches yet. Table 7 gives the other
rows of run B, but the bitcell area, which is run AF's. Each stress row is
judged at 1.32 V, at the five corners and at -40, 27 and 85 C.

.. list-table:: Table 7. Other rows.
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - bitcell area
     - at most 10 um2
     - 8.118 um2
     -
   * - bitcell area (stretch)
     - at most 7 um2
     - 8.118 um2, missed
     -
   * - write time, later of '1' to 0.9 VDD and '0' to 0.6 V (stretch)
     - at most 2 ns
     - 1.394 ns
     - ss, -40 C, 1.08 V
   * - T1 gate to S in a write, driver form
     - at most 1.98 V
     - 1.940 V
     - ss, -40 C
   * - T1 gate to S in a write, sharp form
     - at most 1.98 V
     - 1.920 V
     - every point
   * - T1 gate to S while a charged row is cleared and written, driver form
     - at most 1.98 V
     - 1.940 V
     - ss, -40 C
   * - T1 gate to S while a charged row is cleared and written, sharp form
     - at most 1.98 V
     - 1.920 V
     - every point
   * - S while a charged row is cleared and written, driver form
     - at most 1.8 V
     - 1.653 V
     - fs, 85 C
   * - S while a charged row is cleared and written, sharp form
     - at most 1.8 V
     - 1.696 V
     - fs, 85 C

In the sharp form the stress on T1 is 1.920 V at every point, which is VDD
less VWLN. Every cell written with '1' holds S at its WBL, at VDD, while WWL
sits at VWLN, and the boosted long-held '1' stays below that level when the
clear lasts 0.3 ns. The driver form adds about 20 mV to it.

5.2 Margin of the edge and clear limits
---------------------------------------

Run C of the gc16x16 run log (section 1) is ``make edges
CLEARS=0.1n,0.2n,0.3n`` on commit 2eeb7a1. It runs the sharp form of both
benches at edges of 5, 10, 20 and 50 ps and clears of 0.1, 0.2 and 0.3 ns
before the write, with the 1 ns wake clear, at the points of the stress rows.
Table 8 gives the highest voltage from T1's gate to S in a write, over the
five corners and three temperatures.

.. list-table:: Table 8. T1 gate to S in a write, sharp form, 1.32 V (V).
   :header-rows: 1

   * - Clear
     - 5 ps
     - 10 ps
     - 20 ps
     - 50 ps
   * - 0.3 ns
     - 1.934
     - 1.920
     - 1.920
     - 1.920
   * - 0.2 ns
     - 1.965
     - 1.935
     - 1.920
     - 1.920
   * - 0.1 ns
     - 2.030
     - 2.000
     - 1.978
     - 1.951

Every value above 1.920 V is at sf, where T1 is slow to pull the long-held '1'
down, and at 85 C except for the 5 ps edge with the 0.3 ns clear (-40 C).
At the limits of Table 2 the row keeps 60 mV, and a 5 ps edge still keeps
46 mV. A clear of 0.1 ns passes the 1.98 V rating at 10 ps and sharper, and
comes within 3 mV of it at 20 ps.

In the same run the wake bench's stress on T1 stays at 1.920 V at every point
with clears of 0.3 ns, and reaches 1.959 V with a 5 ps edge and a 0.1 ns clear
(sf, -40 C). Its highest S is 1.707 V (5 ps, fs, 85 C), 1.696 V at 20 ps and
1.676 V at 50 ps, against the 1.8 V row, and it moves by less than 0.1 mV
with the clear before the write.

5.3 Sense amplifier and precharge
---------------------------------

Table 9 gives the column periphery's figures from run AB of the gc16x16 run
log, on the extracted sa_latch and precharge cells. The sense document
describes the cells, their benches and their budgets.

.. list-table:: Table 9. Sense amplifier and precharge figures.
   :header-rows: 1

   * - Figure
     - Worst over the row's points
     - Limit
   * - Offset, mean and 3 sigma of 40 samples at tt
     - 22.47 mV (85 C, 1.32 V)
     - 30 mV
   * - Offset, every one of 160 samples
     - 21.5 mV (85 C, 1.32 V)
     - 30 mV
   * - Q at the end of the sense phase, RBL 30 mV below VREF
     - 0.9999 VDD (ss, -40 C, 1.08 V)
     - at least 0.9 VDD
   * - SAE 50% to Q 90%, RBL 5 mV below VREF
     - 2.28 ns (ss, -40 C, 1.08 V)
     - 4.1 ns, the sense phase after SAE
   * - Sampling error, sixteen latches on VREF at 10 kOhm and 5 pF
     - 251.0 mV (sf, -40 C, 1.08 V)
     - 10 mV, not met
   * - RBL below VDD 2 ns into the precharge phase
     - 0.027 mV (ss, -40 C, 1.08 V)
     - 10 mV

The sampling error row is out of reach for a latch that samples its inputs
through a device, and stays open in ``signoff/pending`` (design review log,
finding 31).

SAE must rise from 10% to 90% of VDD within 350 ps at the farthest latch of
the slice (Table 2). The isolation devices turn off over SAE's edge, and while
they do, the edge lifts a floating RBL through them, so a slower edge moves
the latch's flip point against the '1'. With RBL floating on the column's
capacitance and VREF through 10 kOhm and 5 pF, the latch needs RBL 29.8 to
69.8 mV below VREF to read '1' with a 50 ps edge and 82.8 to 158.3 mV with
350 ps (run AB, tt, ff and fs corners), against the 20 mV of the project row
``sense_flip_floating``, which stays open. The SAE driver of the slice must
meet the bound, and the read-margin study takes the shift at the bound into
VREF. Table 9a gives the latch's energy and the guard rows added with it.

.. list-table:: Table 9a. Sense amplifier energy and guard rows, run AB.
   :header-rows: 1

   * - Figure
     - Worst over the row's points
     - Limit
   * - Energy of one firing and its reset, from VDD and SAE's driver
     - 144.7 fJ (tt, 85 C, 1.32 V)
     - 69 fJ, not met
   * - RBL - VREF at the flip, RBL floating, SAE rising in 50 ps and 350 ps
     - -158.3 mV (ff, 85 C, 1.32 V, 350 ps)
     - +-20 mV, not met
   * - Trip point's move after a decision and 2 ns of reset
     - 0.6 mV (tt, 27 C, 1.2 V)
     - 3 mV; not measured at ss, -40 C, 1.08 V
