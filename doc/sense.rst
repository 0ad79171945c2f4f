.. ------------------------------------------------------------------------------
.. sense.rst    sense amplifier and precharge device of a column
.. ------------------------------------------------------------------------------

==========================================
Sense amplifier sa_latch and precharge
==========================================

1 Description
=============

Each column of the slice reads its bit line RBL with one StrongARM latch,
``sa_latch``, against the reference VREF, and restores RBL to VDD between reads
with one pfet, ``precharge``. The latch is two bitcell pitches wide (7.74 um),
so two latches are stacked for each pair of columns. The precharge cell is one
pitch wide and stacks under its column. Both cells are drawn by the package
from Magic's generator devices (``radiant cell sa_latch``, ``radiant cell
precharge``) and have xschem schematics drawn apart, ``xschem/sa_latch.sch``
and ``xschem/precharge.sch``. Figures in this document come from run H of the
gc16x16 run log unless another run is named.

2 Sense amplifier
=================

2.1 Operation
-------------

While SAE is low, four reset pfets hold both latch outputs (OUTA, OUTB) and
both inner nodes (DA, DB) at VDD. When SAE rises, the tail device draws current
through the input pair, and the side whose input is higher discharges its inner
node and then its output faster. The cross-coupled inverters regenerate the
difference until one output is at 0 V. Q is OUTB through one inverter, and QB
is OUTA through a matching one. Q is therefore low in reset and rises when RBL
is below VREF, which is the case when the cell holds '1' (design review log,
finding 17).

Table 1 lists the ports.

.. list-table:: Table 1. sa_latch ports.
   :header-rows: 1

   * - Port
     - Layer
     - Direction
     - Meaning
   * - RBL
     - met2, top edge
     - input
     - read bit line of the column
   * - VREF
     - met2, top edge
     - input
     - sense reference
   * - SAE
     - met1, full width
     - input
     - high fires the latch, low resets it
   * - Q
     - met2, bottom edge
     - output
     - high when RBL was below VREF
   * - QB
     - met2, bottom edge
     - output
     - high when RBL was above VREF
   * - VDD, VSS
     - met1, full width
     - supply
     - VDD rail at the bottom edge, VSS rail on the pair's ring

The inner nets DA, DB, OUTA, OUTB and TAIL are labelled in the top cell, so
that benches reach them by name in any extraction.

2.2 Devices
-----------

Table 2 lists the devices of the schematic. All are low-threshold devices,
because a pfet_01v8 at 1.08 V and -40 C in the slow-pfet corners is too weak
for the latch. With its gate and drain 1.08 V below its source, a pfet_01v8 of
1.0 um by 0.15 um drives 11.3 uA per um at ss and 9.7 uA per um at sf, against
30.2 and 27.1 uA per um for a pfet_01v8_lvt of 1.0 um by 0.35 um (run K, -40 C).

.. list-table:: Table 2. sa_latch devices.
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Count
     - Drain, gate, source
   * - input pair, side A
     - nfet_01v8_lvt
     - 1.0 / 0.5
     - 4
     - DA, RBL, TAIL
   * - input pair, side B
     - nfet_01v8_lvt
     - 1.0 / 0.5
     - 4
     - DB, VREF, TAIL
   * - pair dummies
     - nfet_01v8_lvt
     - 1.0 / 0.5
     - 2
     - TAIL, VSS, TAIL
   * - tail
     - nfet_01v8_lvt
     - 0.42 / 0.35
     - 1
     - TAIL, SAE, VSS
   * - cross-coupled nfets
     - nfet_01v8_lvt
     - 2.0 / 0.3
     - 2
     - OUTA, OUTB, DA and OUTB, OUTA, DB
   * - cross-coupled pfets
     - pfet_01v8_lvt
     - 1.0 / 0.35
     - 2
     - OUTA, OUTB, VDD and OUTB, OUTA, VDD
   * - reset pfets
     - pfet_01v8_lvt
     - 1.0 / 0.35
     - 4
     - OUTA, OUTB, DA and DB from VDD, gates on SAE
   * - output inverters
     - pfet_01v8_lvt and nfet_01v8_lvt
     - 1.0 / 0.35 and 0.5 / 0.15
     - 2 each
     - Q from OUTB, QB from OUTA

The input pair has eight fingers, four on each side (2 um2 of gate a side),
because a four-finger pair gave a 3 sigma of 29.7 mV on the schematic (run G),
past the 26 mV target of section 4.2. The tail
is small and long, so that the pair's overdrive and with it the share of its
current-factor mismatch stay low: with a tail of 2.0 um by 0.15 um the
schematic's sigma was 13.7 mV, and with 0.42 um by 0.5 um 8.6 mV (run G,
four fingers, tt, 27 C, 1.2 V). The cross-coupled nfets are 2.0 um by
0.3 um, because at 1.0 um by 0.15 um their mismatch put the latch's share of
the offset past its budget (section 4, finding B7).

2.3 Layout
----------

The cell measures 7.74 um by 20.97 um (162.31 um2). From the bottom edge it
holds the VDD rail over an n-tap, two strips of four pfets in one n-well, a
routing channel, the row of nfets, the VSS rail, and the input pair turned
upright in its p-tap ring. The pair is drawn by ``pair()`` (ABBA, one dummy at
each end) and ringed by ``guard_ring()``, and ``make layout-check`` checks it
on every build. Each pfet strip shares one diffusion: Q, VDD, OUTA, VDD and DA
on the left under gates OUTB, OUTB, SAE and SAE, and the mirror image on the
right.

Both halves must load the latch equally, because half a femtofarad more on one
inner node gives tens of millivolts of offset (finding B5). The cell is
therefore its own mirror image in diffusion, tap, met2, wells and implants,
and below the pair also in poly and contacts. The pair's ABBA order gives DA
and DB equal diffusion. In the channel, OUTA and OUTB are twisted at the
middle, so that each lies low on its own side and high on the other, and SAE
runs over the full width above them (finding B6). Table 3 gives the extracted
capacitance of the inner nets.

.. list-table:: Table 3. Extracted wiring and junction capacitance (fF).
   :header-rows: 1

   * - Net
     - Total
     - Net
     - Total
   * - DA
     - 5.27
     - DB
     - 5.27
   * - OUTA
     - 3.41
     - OUTB
     - 3.36
   * - RBL
     - 3.91
     - VREF
     - 3.84

3 Sense bench
=============

``benches/sense.sp`` holds RBL 30 mV below VREF (VREF at VDD - 0.15 V) and
raises SAE at 0.5 ns. It prints Q just before SAE rises, Q as a fraction of
VDD and QB 3 ns after SAE rises, and the delay from SAE at 50% to Q at 90%.
Table 4 gives the worst figures of each corner over -40, 27 and 85 C and 1.08
and 1.32 V. Every row is met at every point.

.. list-table:: Table 4. Sense bench on the extracted sa_latch.
   :header-rows: 1

   * - Corner
     - Q in reset (mV), row at most 100
     - Q fired / VDD, row at least 0.9
     - QB fired (mV), row at most 100
     - SAE to Q (ns)
   * - tt
     - 8.9
     - 0.9985
     - 0.2
     - 0.86 to 1.74
   * - ss
     - 8.9
     - 0.9963
     - 0.2
     - 1.12 to 2.31
   * - ff
     - 9.5
     - 0.9994
     - 0.8
     - 0.69 to 1.37
   * - sf
     - 8.2
     - 0.9991
     - 0.02
     - 0.80 to 1.52
   * - fs
     - 12.0
     - 0.9972
     - 3.5
     - 0.98 to 2.08

The slowest decision, 2.31 ns at ss, 85 C, 1.08 V for a 30 mV input, is part
of the read access time that the slice's read bench will measure.

4 Offset
========

4.1 Bench
---------

``benches/offset.sp`` drives both inputs, VREF at VDD - 0.15 V and RBL at
VREF + vd, and bisects vd over +-128 mV in eight transient steps inside one
ngspice process. Each step fires the latch and compares Q with QB 3 ns after
SAE rises, which leaves time for a 1 mV input to resolve at ss, 85 C, 1.08 V.
The figure ``offset_mv`` is the middle of the last 1 mV interval. A positive
offset means that the latch reads RBL as below VREF until RBL is that far above
it. The bench measures the static offset. The kickback on a floating RBL is the
read-margin study's (design review log, finding 20).

4.2 Budget and Monte Carlo
--------------------------

The offset budget is 26 mV in 3 sigma, inside the 30 mV of the offset rows,
of which at most 8 mV is the share of the latch, the reset devices and unequal
loading (design review log, finding 10). Table 5 sets it beside the Monte
Carlo of run H: 40 mismatch samples at tt at each of the four points of the
offset rows. The pair's share is the 3 sigma of the DC estimate (section 5),
which sees the pair alone. The latch's share is three times the rms
difference between the bisection and the estimate over the same samples.

The pair's hand figure is Pelgrom's. The kit gives nfet_01v8_lvt a threshold
mismatch of 5.456 mV um for one device
(``sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt`` in its models), and
each side has 2 um2 of gate, so each side's threshold has a sigma of
5.456 / sqrt(2) = 3.86 mV and the difference of the two sides
3.86 x sqrt(2) = 5.46 mV, 16.4 mV in 3 sigma (design review log, finding 26).

.. list-table:: Table 5. Offset budget against the Monte Carlo (mV, 3 sigma).
   :header-rows: 1

   * - Part
     - Budget
     - -40 C, 1.08 V
     - -40 C, 1.32 V
     - 85 C, 1.08 V
     - 85 C, 1.32 V
   * - input pair
     - 16.4 (hand)
     - 14.3
     - 14.4
     - 14.3
     - 14.4
   * - latch, reset devices and loading
     - at most 8
     - 5.0
     - 5.9
     - 7.1
     - 7.7
   * - whole latch, about the mean
     - 26 (target), 30 (row)
     - 15.6
     - 15.9
     - 17.2
     - 17.9
   * - mean
     -
     - 0.25
     - 0.25
     - 0.33
     - 0.42
   * - worst of the 40 samples
     - 30 (project row)
     - 10.5
     - 10.5
     - 13.5
     - 14.5

The pair measures 12 to 13% below the hand figure. The four points share the
40 seeds, so they are one draw, and the 3 sigma of 40 samples has a standard
error of about 11% (1 / sqrt(2 x 39)), so the difference is about one standard
error. The latch's share lies inside its 8 mV, and the whole latch inside the
26 mV target. The locked row ``sense_offset_3sigma`` holds the mean plus and
minus 3 sigma inside 30 mV, and its worst is 18.31 mV (85 C, 1.32 V). The
project row ``sense_offset_every_sample`` holds each of the 160 samples inside
30 mV, and its worst is 14.5 mV.

Run I ran the bench with the same 40 seeds at ss, ff, sf and fs, outside CI
(``make offset-corners``). Its worst mean plus 3 sigma was 19.70 mV (ff, 85 C,
1.32 V), and its worst sample 14.5 mV (ff, 85 C, 1.08 V).

5 Offset estimate
=================

After the bisection, the offset bench raises SAE, ties DA and DB to VDD - 0.5
V (the level they pass through as the latch decides) through resistors that
stand at 1 Tohm during the transients, and sweeps vd. A post script,
``python3 -m radiant_cells.estimates sweep``, reads the sweep and prints
``offset_dc_mv``, the input difference at which the two drain currents are
equal. It fails on a missing or garbled sweep, on currents that do not cross
once, and on a crossing in the wrong sense, which means swapped inputs or
drains.

``make offset-estimate`` reads the 40 samples of one point of the last
sign-off (tt, 85 C, 1.32 V) and fits the slope of ``offset_mv`` on
``offset_dc_mv``. The slope must lie between 0.7 and 1.4. An estimate at
twice, half or minus the bisection moves the slope by a factor of 0.5, 2 or
-1, outside that band. The estimate does not see the cross-coupled devices,
so a single sample is not compared alone. In run H the slope was 1.129 with a
correlation of 0.91, and it lay between 1.03 and 1.13 at the four points.

6 Planted fault
===============

The fault ``sense_pair_half_width`` draws the RBL input device, its four
fingers, at half width in the layout generator and the schematic, so that the
two still agree in LVS. It must fail ``sense_offset_every_sample``. In run H
it did, at 70.5 mV (tt, 85 C, 1.32 V), with 136 of the 160 samples outside
30 mV. The cut leaves poly touching diffusion beside each narrowed channel,
which Magic's DRC would report, so the fault is judged on the offset row
alone.

A single finger of the eight at half width moved the offset by only 2 to
3 mV on the schematic (run G), which no row catches (design review log, finding
B8).

7 Precharge
===========

One pfet_01v8_lvt of 2.0 um by 0.35 um, in two fingers that share the RBL
drain, pulls RBL to VDD while PRE_B is low. The cell measures 3.87 um by
2.025 um (7.84 um2). RBL runs on met2 over the full height at the bitcell's RBL
position, PRE_B on met3 and VDD on met1 run over the full width, and the cell
holds its own n-well and n-tap.

``benches/precharge.sp`` loads RBL with 16 extracted bitcells holding '1' with
RWL low, one sa_latch input and the precharge cell, starts RBL at 0 V, and
drives PRE_B low through a testbench inverter that also drives the gates of
16 more precharge cells. The row ``precharge_restore`` holds RBL within 10 mV
of VDD 2 ns after PRE_B falls through VDD/2, at every corner at -40 C and
1.08 V. Table 6 gives its figures.

.. list-table:: Table 6. Precharge at -40 C and 1.08 V, RBL from 0 V.
   :header-rows: 1

   * - Corner
     - RBL below VDD at 2 ns (mV), row at most 10
     - Time to within 10 mV of VDD (ns)
   * - tt
     - 0.000
     - 0.77
   * - ss
     - 0.011
     - 1.01
   * - ff
     - 0.000
     - 0.62
   * - sf
     - 0.008
     - 0.98
   * - fs
     - 0.023
     - 0.68

The slowest restore, 1.01 ns at ss, leaves half the precharge phase unused.
The cell carries no WBL, so the write bit lines reach the column from its other
end.
