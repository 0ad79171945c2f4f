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
with one pfet, ``precharge``. Both inputs of the latch reach its input pair
through isolation devices that turn off as the latch fires, so the latch
decides on the levels that RBL and VREF had at that moment. The latch is two
bitcell pitches wide (7.74 um), so two latches are stacked for each pair of
columns. The precharge cell is one pitch wide and stacks under its column.
Both cells are drawn by the package from Magic's generator devices (``radiant
cell sa_latch``, ``radiant cell precharge``) and have xschem schematics drawn
apart, ``xschem/sa_latch.sch`` and ``xschem/precharge.sch``. Figures in this
document come from run N of the gc16x16 run log unless another run is named.

2 Sense amplifier
=================

2.1 Operation
-------------

While SAE is low, the isolation devices, a pfet_01v8_lvt on each input,
connect RBL to the RBL side's gates (node FA) and VREF to the VREF side's
gates (node FB), and four reset pfets hold both latch outputs (OUTA, OUTB) and
both inner nodes (DA, DB) at VDD. When SAE rises, the isolation devices turn
off and FA and FB hold their levels. Two inverters delay SAE to SAED, which
turns the tail device on and the reset devices off, so that no input is
connected while the input pair draws current. The side whose frozen gate is
higher then discharges its inner node and its output faster, and the
cross-coupled inverters regenerate the difference until one output is at 0 V.
Q is OUTB through one inverter, and QB is OUTA through a matching one. Q is
therefore low in reset and rises when RBL was below VREF, which is the case
when the cell holds '1' (design review log, finding 17).

Without the isolation devices, firing the latch pulled a floating RBL down by
90 to 130 mV and a '0' that kept discharging RBL crossed VREF while the latch
resolved (design review log, findings 23 and 24). Run Q shows the same on the
sampling bench of section 6: at tt, 27 C, 1.2 V and at ss, 85 C, 1.08 V the
latch without isolation read the '0' as '1', and the isolated latch read it as
'0'.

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
     - high freezes the inputs and fires the latch, low resets it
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
     - VDD rail at the bottom edge, VSS rail on the input pair's ring

The inner nets DA, DB, OUTA, OUTB, TAIL, FA, FB and SAED are labelled in the
top cell, so that benches reach them by name in any extraction.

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
   * - isolation, side A
     - pfet_01v8_lvt
     - 1.0 / 0.35
     - 4
     - FA, SAE, RBL
   * - isolation, side B
     - pfet_01v8_lvt
     - 1.0 / 0.35
     - 4
     - FB, SAE, VREF
   * - isolation dummies
     - pfet_01v8_lvt
     - 1.0 / 0.35
     - 2
     - RBL, VDD, RBL
   * - SAE delay
     - pfet_01v8_lvt and nfet_01v8_lvt
     - 2.0 / 0.35 and 1.0 / 0.35
     - 2 each
     - SAEB from SAE, SAED from SAEB
   * - input pair, side A
     - nfet_01v8_lvt
     - 1.0 / 0.5
     - 4
     - DA, FA, TAIL
   * - input pair, side B
     - nfet_01v8_lvt
     - 1.0 / 0.5
     - 4
     - DB, FB, TAIL
   * - pair dummies
     - nfet_01v8_lvt
     - 1.0 / 0.5
     - 2
     - TAIL, VSS, TAIL
   * - tail
     - nfet_01v8_lvt
     - 1.0 / 0.35
     - 1
     - TAIL, SAED, VSS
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
     - OUTA, OUTB, DA and DB from VDD, gates on SAED
   * - output inverters
     - pfet_01v8_lvt and nfet_01v8_lvt
     - 1.0 / 0.35 and 0.5 / 0.15
     - 2 each
     - Q from OUTB, QB from OUTA

The input pair has eight fingers, four on each side (2 um2 of gate a side),
because a four-finger pair gave a 3 sigma of 29.7 mV on the schematic (run G),
past the 26 mV target of section 4.2. The cross-coupled nfets are 2.0 um by
0.3 um, because at 1.0 um by 0.15 um their mismatch put the latch's share of
the offset past its budget (design review log, finding B7). The tail is 1.0 um
wide. With a 0.42 um tail, an earlier form of the isolated latch took longer
than the sense phase to decide inputs within a fraction of a millivolt of its
trip point, and offset runs of a sign-off at tt, -40 C and 85 C, 1.08 V failed
an undecided step (run O). On the schematic of that form a 30 mV input took
1.88 ns with the 0.42 um tail and 1.34 ns with the 1.0 um tail at tt, -40 C,
1.08 V (run O). No offset step of run N is undecided.

2.3 Sizing of the isolation devices
-----------------------------------

An isolation device and the capacitance of its frozen node form a low-pass
filter, so FA follows a falling RBL one time constant late. For RBL falling at
a constant rate the frozen level is that of RBL one time constant before the
device turns off, and the error against RBL at SAE 50% is the rate times that
time constant. Charge from the device's channel, which turns off as SAE rises,
lands on both FA and RBL and on FB and VREF. Wider devices lag less and inject
more. A hold capacitance on the frozen nodes keeps the input pair's gates from
falling when the tail fires, but lengthens the lag and loads the bit line
through the open device.

Table 3 compares four forms on the sampling bench of section 6 with the
schematic netlist at tt, 27 C, 1.2 V, a '1' falling at 6.28 V/ns and a '0' at
1.10 V/ns (run Q). The built form has no hold capacitance and four fingers a
side. With 2 um2 of MOS hold capacitance on each frozen node the '1' froze
above VREF and was read as '0'. Without it the frozen gates fall by 0.20 to
0.23 V when the tail fires (from 0.80 V at ss, 85 C and -40 C, 1.08 V, and
from 0.92 V at tt, 27 C, 1.2 V, with a 30 mV input, on the extracted latch,
run O), and the decisions still meet the sense rows of section 3 (run N), so
no hold capacitance is drawn.

.. list-table:: Table 3. Sampling error of four forms of the isolation (run Q, mV).
   :header-rows: 1

   * - Isolation a side
     - Hold capacitance a side
     - '1' read
     - '1' error
     - '0' error
     - VREF kick
   * - 2 um
     - 2 um2 of nfet_01v8_lvt gate
     - no
     - 321
     - 33
     - 42
   * - 2 um
     - none
     - yes
     - 211
     - 23
     - 46
   * - 4 um
     - 2 um2 of nfet_01v8_lvt gate
     - no
     - 153
     - 15
     - 80
   * - 4 um (built)
     - none
     - yes
     - 98
     - -10
     - 92

2.4 Layout
----------

The cell measures 7.74 um by 37.14 um (287.46 um2). From the bottom edge it
holds the VDD rail over an n-tap, two strips of four pfets in one n-well, a
routing channel, the row of nfets, the VSS rail, the input pair turned upright
in its p-tap ring, the SAE delay, and the isolation devices turned upright in
their n-tap ring. The input pair is drawn by ``pair()`` (ABBA, one dummy at
each end) and the isolation devices by ``pair()`` with split sources (ABBA,
one dummy at each end), each ringed by ``guard_ring()``, and ``make
layout-check`` checks both on every build. SAE runs on met1 over the full
width between the delay's nfets and pfets. SAED leaves the delay on met3 down
the middle of the cell to the channel, where a met1 track that stops inside
the cell reaches the tail and reset gates. VDD reaches the isolation ring on
two met3 columns beside it. FA and FB rise on met2 from the input pair's gate
pads to the isolation devices' drain tracks, and RBL and VREF leave the
isolation devices' source tracks on met2 at the top edge.

Both halves must load the latch equally, because half a femtofarad more on one
inner node gives tens of millivolts of offset (design review log, finding B5).
The cell is therefore its own mirror image in diffusion, tap, met2, wells and
implants, and below the input pair also in poly and contacts. The pair's ABBA
order gives DA and DB equal diffusion, and the isolation devices' ABBA order
gives FA and FB equal diffusion. In the channel, OUTA and OUTB are twisted at
the middle, so that each lies low on its own side and high on the other
(finding B6). Table 4 gives the extracted capacitance of the inner nets.

.. list-table:: Table 4. Extracted wiring and junction capacitance (fF).
   :header-rows: 1

   * - Net
     - Total
     - Net
     - Total
   * - DA
     - 5.60
     - DB
     - 5.60
   * - OUTA
     - 3.29
     - OUTB
     - 3.27
   * - FA
     - 8.59
     - FB
     - 8.55
   * - RBL
     - 4.34
     - VREF
     - 3.62
   * - TAIL
     - 11.41
     - SAED
     - 8.06

RBL carries more than VREF because the isolation devices' dummies share its
end diffusion. RBL and VREF are driven nets, so the difference does not reach
the frozen nodes.

3 Sense bench
=============

``benches/sense.sp`` holds RBL 30 mV below VREF, with VREF at VDD - 0.25 V,
and raises SAE at 0.5 ns. It prints Q just before SAE rises, and Q as a
fraction of VDD and QB at the end of the sense phase. The read cycle ends the
sense phase 5 ns after RWL rises, and SAE fires up to 0.9 ns after RWL at ss,
so every bench that reads a decision reads it 4.1 ns after SAE crosses 50%,
and fails a run in which neither output, or both, has passed 90% of VDD by
then. The bench also prints the delay from SAE at 50% to Q at 90% for RBL
30 mV and 5 mV below VREF. Table 5 gives the worst figures of each corner over
-40, 27 and 85 C and 1.08 and 1.32 V. Every row is met at every point.

.. list-table:: Table 5. Sense bench on the extracted sa_latch.
   :header-rows: 1

   * - Corner
     - Q in reset (mV), row at most 100
     - Q fired / VDD, row at least 0.9
     - QB fired (mV), row at most 100
     - SAE to Q, 30 mV (ns)
     - SAE to Q, 5 mV (ns)
   * - tt
     - 0.7
     - 1.0000
     - 0.15
     - 0.81 to 1.80
     - 0.92 to 2.01
   * - ss
     - 0.6
     - 0.9983
     - 0.03
     - 1.01 to 2.86
     - 1.15 to 3.21
   * - ff
     - 1.4
     - 1.0000
     - 0.80
     - 0.68 to 1.31
     - 0.77 to 1.50
   * - sf
     - 0.6
     - 1.0000
     - 0.00
     - 0.84 to 1.98
     - 0.96 to 2.27
   * - fs
     - 3.2
     - 0.9999
     - 2.65
     - 0.83 to 1.78
     - 0.93 to 1.99

At ss, 85 C, 1.08 V the latch decides 30 mV in 2.07 ns and 5 mV in 2.33 ns,
against 2.31 ns for 30 mV before its inputs were isolated. The slowest
decision, 3.21 ns for 5 mV at ss, -40 C, 1.08 V, with the 0.9 ns that SAE may
take after RWL, keeps RWL 50% to Q 90% at 4.1 ns, inside the 5 ns of the read
access row.

4 Offset
========

4.1 Bench
---------

``benches/offset.sp`` drives both inputs, VREF at VDD - 0.25 V and RBL at
VREF + vd, and bisects vd over +-128 mV in eight transient steps inside one
ngspice process. Each step fires the latch and compares Q with QB at the end
of the sense phase, 4.1 ns after SAE crosses 50%. A 1 mV input brings Q and QB
half a supply apart 2.5 ns after SAE at ss, 85 C, 1.08 V on the schematic
(run O). A step in which neither output, or both, has passed 90% of VDD fails
the run, which then prints no figure. The figure ``offset_mv`` is the middle
of the last 1 mV interval. A positive offset means that the latch reads RBL as
below VREF until RBL is that far above it. Both inputs pass through the
isolation devices, so the frozen nodes' fall when the tail fires and the
devices' unequal charge are part of the offset.

4.2 Budget and Monte Carlo
--------------------------

The offset budget is 26 mV in 3 sigma, inside the 30 mV of the offset rows,
of which at most 8 mV is the share of the latch, the reset and isolation
devices and unequal loading (design review log, finding 10). Table 6 sets it
beside the Monte Carlo of run N: 40 mismatch samples at tt at each of the four
points of the offset rows. The pair's share is the 3 sigma of the DC estimate
(section 5), which sees the pair alone. The latch's share is three times the
rms difference between the bisection and the estimate over the same samples.

The pair's hand figure is Pelgrom's. The kit gives nfet_01v8_lvt a threshold
mismatch of 5.456 mV um for one device
(``sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt`` in its models), and
each side has 2 um2 of gate, so each side's threshold has a sigma of
5.456 / sqrt(2) = 3.86 mV and the difference of the two sides
3.86 x sqrt(2) = 5.46 mV, 16.4 mV in 3 sigma (design review log, finding 26).

.. list-table:: Table 6. Offset budget against the Monte Carlo (mV, 3 sigma).
   :header-rows: 1

   * - Part
     - Budget
     - -40 C, 1.08 V
     - -40 C, 1.32 V
     - 85 C, 1.08 V
     - 85 C, 1.32 V
   * - input pair
     - 16.4 (hand)
     - 12.2
     - 12.3
     - 12.3
     - 12.3
   * - latch, reset and isolation devices, loading
     - at most 8
     - 11.2
     - 12.6
     - 12.0
     - 14.7
   * - whole latch, about the mean
     - 26 (target), 30 (row)
     - 12.4
     - 14.8
     - 14.5
     - 18.6
   * - mean
     -
     - 0.50
     - 0.50
     - 0.50
     - 0.33
   * - worst of the 40 samples
     - 30 (project row)
     - 8.5
     - 10.5
     - 9.5
     - 13.5

The pair measures 25% below the hand figure. The four points share the 40
seeds, so they are one draw, and the 3 sigma of 40 samples has a standard
error of about 11% (1 / sqrt(2 x 39)), so the difference is about two
standard errors. The latch's share is 11.2 to 14.7 mV, past its 8 mV budget,
because the frozen gates take charge from the pair as it decides (section
4.3) and the DC estimate does not see that, so the difference between the
bisection and the estimate grows. The whole latch stays inside the 26 mV
target. The locked row ``sense_offset_3sigma`` holds the mean plus and minus
3 sigma inside 30 mV, and its worst is 18.94 mV (85 C, 1.32 V). The project
row ``sense_offset_every_sample`` holds each of the 160 samples inside 30 mV,
and its worst is 13.5 mV.

4.3 Frozen gates during the decision
------------------------------------

The frozen nodes float while the latch decides, so the drain of the side that
pulls down first couples its own gate down and narrows the difference that the
latch is resolving. A 20 mV shift placed between FA and the RBL side's gates
of the stand-in latch moves the bisection by 13.5 mV, not by 20 mV, at tt,
27 C, 1.2 V, while the DC estimate, which forces both gates, reads 20.0 mV.
The shift of a threshold of the input pair therefore reaches the offset at
about two thirds of its size. The test of the bench that expects the full
shift within 1 mV is listed as a miss in ``signoff/pending``, with this
figure.

5 Offset estimate
=================

After the bisection, the offset bench raises SAE, ties DA and DB to VDD - 0.5
V, and FA and FB to RBL and VREF, through resistors that stand at 1 Tohm
during the transients, and sweeps vd. A post script, ``python3 -m
radiant_cells.estimates sweep``, reads the sweep and prints ``offset_dc_mv``,
the input difference at which the two drain currents are equal. It fails on a
missing or garbled sweep, on currents that do not cross once, and on a
crossing in the wrong sense, which means swapped inputs or drains.

``make offset-estimate`` reads the 40 samples of one point of the last
sign-off (tt, 85 C, 1.32 V) and fits the slope of ``offset_mv`` on
``offset_dc_mv``. The slope must lie between 0.7 and 1.4. An estimate at
twice, half or minus the bisection moves the slope by a factor of 0.5, 2 or
-1, outside that band. The estimate does not see the cross-coupled devices,
the isolation devices or the frozen gates' coupling, so a single sample is not
compared alone: sample 28 of the stand-in latch reads -3.5 mV in the
bisection and -0.41 mV in the estimate, and its test is listed as a miss in
``signoff/pending``. In run N the slope was 0.969 with a correlation of 0.64.

6 Sampling error
================

6.1 Bench
---------

``benches/sense_sample.sp`` puts sixteen extracted latches on one VREF node,
fed from VDD - 0.25 V through 10 kOhm with 5 pF of decoupling, the largest
source resistance and the least decoupling that the datasheet allows. Each
latch reads its own bit line: 13.2 fF of cells and wire and the extracted
precharge cell, 14.5 fF in all, discharged by a current that lowers it at a
named rate without a latch. The rates are those of the extracted column of run
P: the fastest '1' at 6.28 V/ns (ff, -40 C, 1.32 V) and the '0' held at 0.42 V
at 1.10 V/ns (sf, -40 C, 1.32 V). SAE fires when the loaded bit line has
fallen 0.40 V for a '1' and 0.12 V for a '0' at tt, 27 C, 1.2 V. The latch
under test reads the '1' in one transient and the '0' in another, with the
fifteen others reading the opposite data and then the same data, four
transients in one ngspice process.

The figure ``sample_error_mv`` is the difference of FA and FB as SAED starts
to rise (the isolation devices are off and the tail draws no current yet),
less RBL - VREF at SAE 50%, the worst of the four transients with its sign. A
transient whose latch under test misreads its data by the end of the sense
phase prints no figure. The bench also prints the same difference taken
against RBL - VREF at the start of SAE's edge (``sample_error_from_start_mv``),
because SAE's edge kicks RBL and VREF through the isolation devices before it
reaches 50%, and VREF's largest departure from its source between SAE 50% and
the freeze (``vref_kick_mv``). One run took 45.1 s on one thread at tt, 27 C,
1.2 V, on the extracted latch (run S).

6.2 VREF source limits
----------------------

Sixteen isolation devices turning off lift VREF at each SAE edge. The
resistance of VREF's source hardly matters between 1 kOhm and 50 kOhm,
because the kick is over in about 50 ps, far shorter than the source's time
constant (run Q). The decoupling sets it. On the extracted latch at ff, 85 C,
1.32 V, VREF's share of the error from the start of SAE's edge, against VREF
held at its source, was about -33 mV with 500 fF, -17 mV with 1 pF, -9 mV with
2 pF and -3 mV with 5 pF (run S). The datasheet therefore sets VREF's
decoupling at 5 pF or more and its source resistance at 10 kOhm or less.
VREF's recovery between reads, which this bench does not run, is what bounds
the resistance.

6.3 Figures
-----------

Table 7 gives the errors of the '1' and the '0' with the other fifteen latches
reading the opposite data, against RBL - VREF at SAE 50% and at the start of
SAE's edge, at the 20 points of the row ``sense_sample_error`` (run S). The
latch under test read its data in every transient. The row holds the error
inside 10 mV and is missed at every point: its worst is 208.4 mV (sf, -40 C,
1.08 V).

.. list-table:: Table 7. Sampling error on the extracted latch, other latches reading the opposite data (mV).
   :header-rows: 1

   * - Point
     - '1', SAE 50%
     - '0', SAE 50%
     - '1', edge start
     - '0', edge start
     - VREF kick, worst
   * - tt, -40 C, 1.08 V
     - 86
     - -22
     - 58
     - 57
     - 6
   * - tt, -40 C, 1.32 V
     - -12
     - -54
     - 26
     - 67
     - 12
   * - tt, 85 C, 1.08 V
     - 19
     - -50
     - 37
     - 41
     - 12
   * - tt, 85 C, 1.32 V
     - -35
     - -89
     - 29
     - 28
     - 18
   * - ss, -40 C, 1.08 V
     - 164
     - 1
     - 113
     - 55
     - 4
   * - ss, -40 C, 1.32 V
     - 26
     - -47
     - 35
     - 62
     - 9
   * - ss, 85 C, 1.08 V
     - 58
     - -29
     - 54
     - 56
     - 9
   * - ss, 85 C, 1.32 V
     - -15
     - -64
     - 34
     - 51
     - 15
   * - ff, -40 C, 1.08 V
     - 35
     - -35
     - 36
     - 60
     - 9
   * - ff, -40 C, 1.32 V
     - -35
     - -60
     - 25
     - 67
     - 16
   * - ff, 85 C, 1.08 V
     - -9
     - -76
     - 27
     - 17
     - 14
   * - ff, 85 C, 1.32 V
     - -52
     - -104
     - 22
     - 13
     - 21
   * - sf, -40 C, 1.08 V
     - 208
     - 16
     - 148
     - 53
     - 3
   * - sf, -40 C, 1.32 V
     - 53
     - -40
     - 45
     - 59
     - 8
   * - sf, 85 C, 1.08 V
     - 85
     - -22
     - 69
     - 57
     - 7
   * - sf, 85 C, 1.32 V
     - 0
     - -56
     - 41
     - 57
     - 13
   * - fs, -40 C, 1.08 V
     - 8
     - -41
     - 22
     - 57
     - 11
   * - fs, -40 C, 1.32 V
     - -45
     - -75
     - 23
     - 53
     - 17
   * - fs, 85 C, 1.08 V
     - -30
     - -90
     - 12
     - 1
     - 16
   * - fs, 85 C, 1.32 V
     - -64
     - -109
     - 12
     - 4
     - 23

Against the start of SAE's edge every error is positive: the frozen difference
is larger than RBL - VREF, so a '1' looks weaker and a '0' stronger. For the
'1' that is the lag of section 2.3, largest at 1.08 V and in the slow-pfet
corners, where the isolation devices are weakest (148 mV at sf, -40 C,
1.08 V). For the '0', which moves slowly, it is mostly the charge of the
isolation devices: the RBL side's devices turn off from a higher source and
leave more charge on FA (section 6.4). Against SAE 50% the same edge has
already lifted the floating RBL by tens of millivolts, so the '0' errors turn
negative there. The row is out of reach for a latch that samples its inputs
through a device: at the '1''s slope, 10 mV is a few picoseconds of lag, and no
isolation device that Table 3 tried comes within a factor of ten of it. The
row stays in ``signoff/pending`` as unmet with its worst figure, and the
read-margin study takes the lag and the charge into the replica's timing and
VREF (design review log, finding 31).

6.4 Second method
-----------------

``tests/test_13_sense_sample.py`` compares the bench's
``sample_error_from_start_mv`` for the '0', with VREF held at its source, with
a hand count at tt, 27 C, 1.2 V on the stand-in latch: half the channel charge
of the isolation devices and their overlap onto FA and FB (with the kit's
parameters, 3.83 fC on the RBL side against 2.92 fC on the VREF side) over the
frozen node's 4.61 fF, plus the lag of FA behind RBL (the bit line's slope
times the devices' on-resistance and FA's capacitance, 8.0 mV). The count
gives 206 mV and the bench 49.6 mV, the same sign but a factor of 4 apart, so
the test fails and is listed as a miss in ``signoff/pending``. Runs of the
stand-in alone showed why (run Q): FA charges through about 2 kOhm in about 10 ps,
short against SAE's 50 ps edge, so most of the channel charge returns to RBL
and VREF instead of half of it landing on each frozen node, and the floating
RBL itself rises by about 0.11 V under the edge, which the count leaves out.
No second method for the sampling error yet agrees with the bench within a
factor of 2.

7 Energy
========

The sense bench prints ``firing_energy_fj``, the energy drawn from VDD over
one firing and its reset. The extracted latch drew 118.6 fJ at tt, 27 C, 1.2 V
(run R), and 79 to 248 fJ over the corners and supplies of run N. A hand count
of C V^2 over the switched nodes (SAEB, SAED, DA, DB, OUTA, OUTB, TAIL and Q,
with the gates they drive) is compared with the bench's figure on the stand-in
latch at tt, 27 C, 1.2 V in ``tests/test_10_sense_bench.py``, and must agree
within 0.6 to 1.6 times. There the hand count gives 88.5 fJ and the bench
84.3 fJ. SAED (13.4 fF), TAIL (14.2 fF, with a 0.51 V swing) and the two inner
nodes (8.8 and 9.4 fF), which the tail drains every firing, carry most of it.
FA and FB are charged from RBL and VREF, not from VDD.

Table 8 gives the budget of a 16-bit read at tt, 27 C, 1.2 V against the 2 pJ
of the read energy row, with RWL lowered once FIRED rises so that a '1' bit
line swings about 0.4 V. The bit line of a '1' holds its 14.5 fF and the
latch's input, 34.6 fF at RBL with SAE low at tt, 27 C, 1.2 V on the extracted
latch (run R), 49 fF in all. The figures other than the latches' are
estimates from the devices' sizes.

.. list-table:: Table 8. Energy of a 16-bit read at tt, 27 C, 1.2 V (pJ).
   :header-rows: 1

   * - Part
     - Energy
     - Basis
   * - sixteen latch firings
     - 1.90
     - 16 x 118.6 fJ, run R
   * - sixteen '1' bit lines
     - 0.38
     - 16 x 49 fF x 0.4 V x 1.2 V
   * - read word line
     - 0.18
     - 16 gated diodes of about 8 fF, 1.2 V swing
   * - precharge gates
     - 0.26
     - 16 gates of 4.0 um by 0.35 um, about 11.5 fF each, 1.2 V swing
   * - total, before the replica and VREF
     - 2.72
     - against the 2 pJ row

The latches alone take 95% of the row, so the slice misses the read energy
row unless the latch's energy a firing falls to about 80 fJ. That is recorded
as design review log, finding 34, and the row ``read_energy_tt`` stays in
``signoff/pending``.

8 Planted fault
===============

The fault ``sense_pair_half_width`` draws the RBL input device, its four
fingers, at half width in the layout generator and the schematic, so that the
two still agree in LVS. It must fail ``sense_offset_every_sample``. In run N
it did, at -54.5 mV (tt, 85 C, 1.08 V), with 93 of the 160 samples outside
30 mV. The cut leaves poly touching diffusion beside each narrowed channel,
which Magic's DRC would report, so the fault is judged on the offset row
alone.

A single finger of the eight at half width moved the offset by only 2 to
3 mV on the schematic (run G), which no row catches (design review log, finding
B8).

9 Precharge
===========

One pfet_01v8_lvt of 4.0 um by 0.35 um, in two fingers that share the RBL
drain, pulls RBL to VDD while PRE_B is low. The cell measures 3.87 um by
3.025 um (11.71 um2). RBL runs on met2 over the full height at the bitcell's
RBL position, PRE_B on met3 and VDD on met1 run over the full width, and the
cell holds its own n-well and n-tap. The device is twice as wide as it was
for the latch without isolation, because RBL now also charges FA through the
open isolation devices. With the 2.0 um device and the latch's 2 um2 hold
capacitors of Table 3, RBL was 56.7 mV short of VDD at the end of the phase
(sf, -40 C, 1.08 V). With the 2.0 um device and the built latch it was
6.66 mV short there, inside the row, but took 1.87 ns of the 2 ns phase to
come within 10 mV (run O), so the 4.0 um device is kept.

``benches/precharge.sp`` loads RBL with 16 extracted bitcells holding '1' with
RWL low, one sa_latch input and the precharge cell, starts RBL at 0 V, and
drives PRE_B low through a testbench inverter that also drives the gates of
16 more precharge cells. The row ``precharge_restore`` holds RBL within 10 mV
of VDD 2 ns after PRE_B falls through VDD/2, at every corner at -40 C and
1.08 V. Table 9 gives its figures.

.. list-table:: Table 9. Precharge at -40 C and 1.08 V, RBL from 0 V.
   :header-rows: 1

   * - Corner
     - RBL below VDD at 2 ns (mV), row at most 10
     - Time to within 10 mV of VDD (ns)
   * - tt
     - 0.005
     - 0.93
   * - ss
     - 0.073
     - 1.15
   * - ff
     - 0.000
     - 0.77
   * - sf
     - 0.074
     - 1.12
   * - fs
     - 0.011
     - 0.83

The slowest restore, 1.15 ns at ss, leaves 0.85 ns of the precharge phase
unused. The cell carries no WBL, so the write bit lines reach the column from
its other end.
