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
holds with RWL low. Only the bitcell is built so far. The sense amplifier,
precharge and slice follow, and ``signoff/pending`` lists them.

2 Pins
======

Table 1 gives the levels that the slice expects at its pins.

.. list-table:: Table 1. Pin levels.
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
     - rising edge fires all 16 latches
   * - VREF
     - VDD - 0.2 V
     -
     - source impedance and decoupling to be specified with the sense
       amplifier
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

3 Operation
===========

3.1 Write
---------

A write rewrites the whole row. Table 2 gives the write cycle. It opens with a
clear pulse, which pulls every storage node of the row toward 0 V through T1
before the plate rises. On the schematic netlist a '1' held at 0.82 V falls to
0.65 to 0.77 V in the clear. Without the clear, the plate lifts that '1' to
1.9 V, and T1's gate sees up to 2.02 V when WWL falls.

.. list-table:: Table 2. Write cycle (times from the start of the cycle).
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
boost it to about 2.3 V. Before any RWL of such a row rises, the row must be
cleared for 1 ns with RWL low, every WBL at 0 V and WWL at VWLN. The first
write follows the cycle of Table 2.

4 Bitcell
=========

Table 3 lists the devices of gc3t1d. S is the storage node.

.. list-table:: Table 3. Bitcell devices.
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

The cell is 3.87 um wide and 2.095 um high (8.108 um2). Its n-well strip lies on
the left edge and holds T1 and an n-tap. A p-tap is butted to the source of
T2, so the cell passes LVS on its own with its wells tied inside. T1's drain on
S is cut back from the generator's 0.29 um to the least that its contact allows
(0.055 um from the gate, a 0.17 um contact and 0.04 um of enclosure), so it
measures 0.42 um by 0.265 um: 0.111 um2 and 1.37 um of perimeter, 9% less area
than the generator draws, because this junction sets the retention.

Columns are mirrored about their vertical edges, so two neighbouring columns
share one n-well strip, and rows are mirrored about their horizontal edges, so
neighbouring rows share the VDD and VSS rails. A 4x4 tile of the layout of
commit cd6430d, mirrored in this way, had no error in Magic's full rules or in
the kit's KLayout deck, run through ``signoff`` on a scratch configuration
that listed the tile alone. The tiler will carry this check into the sign-off.
Table 4 gives the layers of the ports.

.. list-table:: Table 4. Bitcell ports.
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

The figures below come from run A of ``doc/runs.rst``: ``signoff run
signoff/gc16x16.toml`` on commit c21d9e3, on the netlist that Magic extracted
from the gc3t1d layout. Table 5 gives the write access time at the ss corner,
from WWL falling through VDD/2 to S rising through 0.9 VDD, with the '1' written
into S = 0 V. The written cell shares its WBL with 15 holding cells and its WWL
and RWL with 15 row-mates, all extracted.

.. list-table:: Table 5. Write access time at ss (ns).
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

Table 6 gives the other rows of run A.

.. list-table:: Table 6. Other rows.
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - bitcell area
     - at most 10 um2
     - 8.108 um2
     -
   * - bitcell area (stretch)
     - at most 7 um2
     - 8.108 um2, missed
     -
   * - write time, later of '1' to 0.9 VDD and '0' to 0.6 V (stretch)
     - at most 2 ns
     - 1.394 ns
     - ss, -40 C, 1.08 V
   * - T1 gate to S in a write
     - at most 1.98 V
     - 1.940 V
     - ss, -40 C, 1.32 V
   * - T1 gate to S while a charged row is cleared and written
     - at most 1.98 V
     - 1.940 V
     - ss, -40 C, 1.32 V
   * - S while a charged row is cleared and written
     - at most 1.8 V
     - 1.653 V
     - fs, 85 C, 1.32 V
