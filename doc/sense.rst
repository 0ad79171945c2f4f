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
bitcell pitches wide (7.75 um in run AF), so two latches are stacked for each
pair of columns. The precharge cell is one pitch wide and stacks under its
column. Both cells are drawn by the package from Magic's generator devices
(``radiant cell sa_latch``, ``radiant cell precharge``) and have xschem
schematics drawn apart, ``xschem/sa_latch.sch`` and ``xschem/precharge.sch``.
Figures in this document come from run AB of the gc16x16 run log unless another
run is named. Run N measured the earlier form of the latch, with its SAE delay,
and the figures of sections 2.3, 5 and 6 are still that form's where run N or
an earlier run is named.

2 Sense amplifier
=================

2.1 Operation
-------------

While SAE is low, the isolation devices, a pfet_01v8_lvt on each input,
connect RBL to the RBL side's gates (node FA) and VREF to the VREF side's
gates (node FB), and four reset pfets hold both latch outputs (OUTA, OUTB) and
both inner nodes (DA, DB) at VDD. SAE drives the isolation devices, the reset
devices and the tail directly. As SAE rises, the isolation devices turn off
and FA and FB hold their levels, the tail turns on, and the reset devices let
go of the outputs. The side whose frozen gate is higher then discharges its
inner node and its output faster, and the cross-coupled inverters regenerate
the difference until one output is at 0 V. Q is OUTB through one inverter, and
QB is OUTA through a matching one. Q is therefore low in reset and rises when
RBL was below VREF, which is the case when the cell holds '1' (design review
log, finding 17).

The latch has no SAE delay of its own. The earlier form delayed SAE through
two inverters to a node SAED that drove the tail and the reset devices, so
that the tail turned on only after the isolation devices were off. Those
inverters and the SAED net took 42% of the latch's energy (section 7), and
the form without them is the one built. Section 7.3 records what the delay
bought and what its removal costs: the tail now turns on while the isolation
devices are still turning off, which is why the tail keeps its 0.35 um length.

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

The inner nets DA, DB, OUTA, OUTB, TAIL, FA and FB are labelled in the top
cell, so that benches reach them by name in any extraction.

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
   * - input pair, side A
     - nfet_01v8_lvt
     - 1.5 / 0.5
     - 2
     - DA, FA, TAIL
   * - input pair, side B
     - nfet_01v8_lvt
     - 1.5 / 0.5
     - 2
     - DB, FB, TAIL
   * - pair dummies
     - nfet_01v8_lvt
     - 1.5 / 0.5
     - 2
     - TAIL, VSS, TAIL
   * - tail
     - nfet_01v8_lvt
     - 1.0 / 0.35
     - 1
     - TAIL, SAE, VSS
   * - cross-coupled nfets
     - nfet_01v8_lvt
     - 1.5 / 0.3
     - 2
     - OUTA, OUTB, DA and OUTB, OUTA, DB
   * - cross-coupled pfets
     - pfet_01v8_lvt
     - 0.8 / 0.35
     - 2
     - OUTA, OUTB, VDD and OUTB, OUTA, VDD
   * - reset pfets
     - pfet_01v8_lvt
     - 0.8 / 0.35
     - 4
     - OUTA, OUTB, DA and DB from VDD, gates on SAE
   * - output inverters
     - pfet_01v8_lvt and nfet_01v8_lvt
     - 0.8 / 0.35 and 0.5 / 0.15
     - 2 each
     - Q from OUTB, QB from OUTA

The input pair has four fingers, two on each side, of 1.5 um by 0.5 um
(1.5 um2 of gate a side). Section 7.4 gives the trade of the pair's area
against the offset rows and the energy. The cross-coupled nfets are 1.5 um by
0.3 um. At 1.0 um by 0.15 um their mismatch put the latch's share of the
offset past its budget (design review log, finding B7), and with 0.6 um pfets
a latch whose nfets were 2.5 times wider than its pfets left a near-trip input
at tt, -40 C, 1.08 V with both outputs low at the end of the sense phase
(section 7.3). The tail is 1.0 um by 0.35 um. With a 0.15 um tail the latch
read a '1' of the sampling bench as '0' at ff, 85 C, 1.32 V, because the tail
drew current while the isolation devices were still on.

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

In run AF the cell measures 7.75 um by 28.36 um (219.8 um2; the earlier latch
with its SAE delay measured 7.74 um by 37.14 um). From the bottom edge it holds
the VDD rail over an n-tap, two strips of four pfets in one n-well, a routing
channel, the row of nfets, the VSS rail, the input pair turned upright in its
p-tap ring, the SAE rail, and the isolation devices turned upright in their
n-tap ring. The input pair is drawn by ``pair()`` (ABBA, one dummy at each
end) and the isolation devices by ``pair()`` with split sources (ABBA, one
dummy at each end), each ringed by ``guard_ring()``, and ``make
layout-check`` checks both on every build. SAE runs on met1 over the full
width between the two rings, and FA and FB jog on met2 below it. SAE reaches
the channel on met3 down the middle of the cell, where a met1 track that
stops inside the cell reaches the tail and reset gates. VDD reaches the
isolation ring on two met3 columns halfway between the SAE column and the
input columns. FA and FB rise on met2 from the input pair's gate pads to the
isolation devices' drain tracks, and RBL and VREF leave the isolation
devices' source tracks on met2 at the top edge.

The latch is two bitcell pitches wide and 28.36 um tall. It does not fit one
bitcell pitch (3.875 um), so two latches stack for each pair of columns.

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
     - 4.05
     - DB
     - 4.05
   * - OUTA
     - 3.19
     - OUTB
     - 3.16
   * - FA
     - 6.59
     - FB
     - 6.55
   * - RBL
     - 4.37
     - VREF
     - 3.65
   * - TAIL
     - 8.11
     - SAE
     - 12.24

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
-40, 27 and 85 C and 1.08 and 1.32 V from run AB (at tt also 1.2 V, for the
energy row). Every row is met at every point.

.. list-table:: Table 5. Sense bench on the extracted sa_latch.
   :header-rows: 1

   * - Corner
     - Q in reset (mV), row at most 100
     - Q fired / VDD, row at least 0.9
     - QB fired (mV), row at most 100
     - SAE to Q, 30 mV (ns)
     - SAE to Q, 5 mV (ns)
   * - tt
     - 6.6
     - 1.0000
     - 0.13
     - 0.52 to 1.19
     - 0.65 to 1.40
   * - ss
     - 6.5
     - 0.9999
     - 0.02
     - 0.64 to 1.95
     - 0.81 to 2.28
   * - ff
     - 7.2
     - 1.0000
     - 0.74
     - 0.43 to 0.83
     - 0.54 to 1.02
   * - sf
     - 6.1
     - 1.0000
     - 0.00
     - 0.52 to 1.34
     - 0.66 to 1.64
   * - fs
     - 9.3
     - 1.0000
     - 2.47
     - 0.54 to 1.13
     - 0.65 to 1.32

At ss, 85 C, 1.08 V the latch decides 30 mV in 1.38 ns and 5 mV in 1.64 ns.
The slowest decision, 2.28 ns for 5 mV at ss, -40 C, 1.08 V (3.21 ns for the
earlier latch in run N), with the 0.9 ns that SAE may take after RWL, keeps
RWL 50% to Q 90% at 3.2 ns, inside the 5 ns of the read access row. Q in
reset is 6 to 9 mV, against under 1.5 mV for the earlier latch, inside the
100 mV row.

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
beside the Monte Carlo of run AB: 40 mismatch samples at tt at each of the four
points of the offset rows. The pair's share is the 3 sigma of the DC estimate
(section 5), which sees the pair alone. The latch's share is three times the
rms difference between the bisection and the estimate over the same samples.

The pair's hand figure is Pelgrom's. The kit gives nfet_01v8_lvt a threshold
mismatch of 5.456 mV um for one device
(``sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt`` in its models), and
each side has 1.5 um2 of gate, so each side's threshold has a sigma of
5.456 / sqrt(1.5) = 4.45 mV and the difference of the two sides
4.45 x sqrt(2) = 6.30 mV, 18.9 mV in 3 sigma (design review log, finding 26).

.. list-table:: Table 6. Offset budget against the Monte Carlo (mV, 3 sigma).
   :header-rows: 1

   * - Part
     - Budget
     - -40 C, 1.08 V
     - -40 C, 1.32 V
     - 85 C, 1.08 V
     - 85 C, 1.32 V
   * - input pair
     - 18.9 (hand)
     - 20.3
     - 20.4
     - 20.2
     - 20.3
   * - latch, reset and isolation devices, loading
     - at most 8
     - 12.7
     - 13.9
     - 13.5
     - 15.7
   * - whole latch, about the mean
     - 26 (target), 30 (row)
     - 17.2
     - 19.5
     - 18.4
     - 21.7
   * - mean
     -
     - 0.60
     - 0.72
     - 0.90
     - 0.80
   * - worst of the 40 samples
     - 30 (project row)
     - -16.5
     - -19.5
     - -18.5
     - -21.5

The pair measures 7% above the hand figure, inside two standard errors: the
four points share the 40 seeds, so they are one draw, and the 3 sigma of 40
samples has a standard error of about 11% (1 / sqrt(2 x 39)). The latch's
share is 12.7 to 15.7 mV, past its 8 mV budget, because the frozen gates take
charge from the pair as it decides (section 4.3) and the DC estimate does not
see that. The whole latch is smaller than the sum of the parts, because the
frozen gates also shrink the pair's share, and it stays inside the 26 mV
target. The locked row ``sense_offset_3sigma`` holds the mean plus and minus
3 sigma inside 30 mV, and its worst is 22.47 mV (85 C, 1.32 V). The project
row ``sense_offset_every_sample`` holds each of the 160 samples inside 30 mV,
and its worst is -21.5 mV. The earlier latch, with 2 um2 a side and its SAE
delay, measured 18.94 and 13.5 mV in run N.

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
compared alone: sample 28 of the stand-in latch reads -9.5 mV in the
bisection and -12.4 mV in the estimate (-3.5 and -0.41 mV on the earlier
latch), and its test is listed as a miss in
``signoff/pending``. In run N the slope was 0.969 with a correlation of 0.64,
and for the built latch in run AC 0.770 with a correlation of 0.72, near the
band's lower edge, because the frozen gates narrow the bisection against the
estimate (section 4.3).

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

The figure ``sample_error_mv`` is the difference of FA and FB as SAE reaches
90% of VDD (the isolation devices are off; on the earlier latch it was taken
as SAED started to rise, before its tail drew current), less RBL - VREF at
SAE 50%, the worst of the four transients with its sign. A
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
SAE's edge, at the 20 points of the row ``sense_sample_error`` (run AB). The
latch under test read its data in every transient. The row holds the error
inside 10 mV and is missed at every point: its worst is 251.0 mV (sf, -40 C,
1.08 V), against 208.4 mV for the earlier latch (run S).

.. list-table:: Table 7. Sampling error on the extracted latch, other latches reading the opposite data (mV).
   :header-rows: 1

   * - Point
     - '1', SAE 50%
     - '0', SAE 50%
     - '1', edge start
     - '0', edge start
     - VREF kick, worst
   * - tt, -40 C, 1.08 V
     - 127
     - -10
     - 98
     - 70
     - 6
   * - tt, -40 C, 1.32 V
     - 13
     - -52
     - 50
     - 71
     - 13
   * - tt, 85 C, 1.08 V
     - 67
     - -44
     - 82
     - 49
     - 11
   * - tt, 85 C, 1.32 V
     - -7
     - -82
     - 58
     - 39
     - 17
   * - ss, -40 C, 1.08 V
     - 210
     - 15
     - 157
     - 69
     - 4
   * - ss, -40 C, 1.32 V
     - 55
     - -37
     - 62
     - 72
     - 10
   * - ss, 85 C, 1.08 V
     - 114
     - -21
     - 108
     - 65
     - 9
   * - ss, 85 C, 1.32 V
     - 21
     - -66
     - 69
     - 51
     - 15
   * - ff, -40 C, 1.08 V
     - 69
     - -29
     - 68
     - 67
     - 9
   * - ff, -40 C, 1.32 V
     - -13
     - -73
     - 47
     - 59
     - 16
   * - ff, 85 C, 1.08 V
     - 31
     - -60
     - 66
     - 36
     - 14
   * - ff, 85 C, 1.32 V
     - -24
     - -89
     - 52
     - 33
     - 20
   * - sf, -40 C, 1.08 V
     - 251
     - 27
     - 189
     - 63
     - 3
   * - sf, -40 C, 1.32 V
     - 75
     - -32
     - 65
     - 68
     - 8
   * - sf, 85 C, 1.08 V
     - 131
     - -13
     - 113
     - 66
     - 8
   * - sf, 85 C, 1.32 V
     - 29
     - -60
     - 68
     - 56
     - 13
   * - fs, -40 C, 1.08 V
     - 56
     - -39
     - 68
     - 61
     - 11
   * - fs, -40 C, 1.32 V
     - -17
     - -84
     - 50
     - 49
     - 18
   * - fs, 85 C, 1.08 V
     - 25
     - -62
     - 66
     - 32
     - 15
   * - fs, 85 C, 1.32 V
     - -25
     - -87
     - 53
     - 30
     - 21

Against the start of SAE's edge every error is positive: the frozen difference
is larger than RBL - VREF, so a '1' looks weaker and a '0' stronger. For the
'1' that is the lag of section 2.3, largest at 1.08 V and in the slow-pfet
corners, where the isolation devices are weakest (189 mV at sf, -40 C,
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
frozen node's 4.09 fF, plus the lag of FA behind RBL (the bit line's slope
times the devices' on-resistance and FA's capacitance, about 8 mV). The count
gives 231 mV and the bench 33.1 mV, the same sign but a factor of 7 apart
(206 mV and 49.6 mV, a factor of 4, on the earlier latch), so the test fails
and is listed as a miss in ``signoff/pending``. Runs of the
stand-in alone showed why (run Q): FA charges through about 2 kOhm in about 10 ps,
short against SAE's 50 ps edge, so most of the channel charge returns to RBL
and VREF instead of half of it landing on each frozen node, and the floating
RBL itself rises by about 0.11 V under the edge, which the count leaves out.
No second method for the sampling error yet agrees with the bench within a
factor of 2.

7 Energy
========

7.1 Figures
-----------

The sense bench prints three energies of one firing and its reset, over one
20 ns period with RBL 30 mV below VREF: ``firing_energy_fj``, drawn from VDD;
``sae_energy_fj``, the charge that SAE's source delivers as SAE rises times
VDD, which is what SAE's driver draws from its supply; and
``sense_energy_fj``, their sum. The project row ``sense_firing_energy`` holds
the sum within 69 fJ at tt, 27 and 85 C, 1.2 and 1.32 V, the latch's share of
the read energy row at its worst point (architecture, section 6.6). Table 8
gives the built latch's figures from run AB of the gc16x16 run log. The row is
not met, and it stays open in ``signoff/pending``.

.. list-table:: Table 8. Energy of one firing of the extracted latch at tt, run AB (fJ).
   :header-rows: 1

   * - Point
     - Sum
     - Row
   * - 27 C, 1.2 V
     - 105.0
     - 69
   * - 85 C, 1.32 V
     - 144.7, of which 79.7 from VDD and 65.0 from SAE
     - 69

Both figures are compared with a hand count on the stand-in latch at tt,
27 C, 1.2 V in ``tests/test_10_sense_bench.py``. For VDD the count is C V
over the nodes that VDD charges again after each firing (DA, DB, OUTB and Q
fully, OUTA by its 0.2 V dip, TAIL by the 0.51 V it regains), each node's
capacitance read from the devices' BSIM4 capacitances, times VDD: 37.0 fJ
against 38.5 fJ from the bench, within the test's 0.6 to 1.6. For SAE the
count is the gate capacitance on SAE, eight isolation fingers, four reset
pfets and the tail, 21.1 fF as the mean of a reading in reset and one fired,
times VDD squared: 30.4 fJ against 29.7 fJ, within the test's 0.75 to 1.33.
The extracted latch draws more than the stand-in, because its wiring adds
about a third to the inner nodes and to SAE.

7.2 Where the energy goes
-------------------------

On the earlier latch, with its SAE delay, the pfets' sources were split onto
one supply for each group in run Z. At tt, 85 C, 1.32 V the reset pfets drew
75.1 fJ, recharging DA, DB, OUTA, OUTB and, through the pair, TAIL; the two
SAE delay inverters 69.0 fJ, charging SAEB and SAED with the four reset
gates, the tail's gate and the SAED wire; the cross-coupled pfets 11.0 fJ and
the output inverters 7.9 fJ, 163.2 fJ in all from VDD. SAE took 52.1 fJ more.
At 27 C, 1.2 V the same split gave 55.7, 52.2, 7.1 and 3.5 fJ, and 38.8 fJ from
SAE.

7.3 Forms tried
---------------

Table 8a lists the forms of the latch measured on the extracted layout by
``make latch-forms`` (``studies/latch_forms.py``), run AA of the run log: the
energy at tt, 85 C, 1.32 V, the offset rows' figures over the rows' 40 seeds
at their four points, the offset runs left undecided, the RBL input with SAE
low, and the 5 mV decision at ss, -40 C, 1.08 V. The study draws each form
with ``radiant cell sa_latch --size``, and ``--size delay=true`` draws the
earlier form with its SAE delay.

.. include:: latch_forms.inc

The forms fall into four groups.

- The earlier latch and its pair areas keep the SAE delay. The delay and the
  reset devices it drives cost most of the energy, and no pair area brings
  the sum below 200 fJ.
- ``shrunk`` keeps the delay with small devices, and ``lean`` drops the
  delay as well, with 0.42 um isolation devices and a 0.15 um tail. Both draw
  far less, but their frozen gates droop when the tail fires: the isolation
  devices' channel charge lifts FA and FB by about 0.3 V as SAE rises and the
  tail's fall pulls them back, and with small isolation devices the pair is
  left with too little overdrive at ss, -40 C, 1.08 V. Offset runs are left
  undecided at tt, -40 C, 1.08 V, the 5 mV decision at ss comes at 3.98 ns or
  not at all, and ``lean``'s 3 sigma passes 30 mV (design review log,
  finding F4).
  ``lean_wide_isolation`` restores the decision with 1.0 um isolation
  devices, which raises SAE's charge, and still misses the 3 sigma row.
- ``no_delay`` and ``no_delay_short_tail`` drop the delay with the earlier
  isolation devices. Without the delay the tail draws current while the
  isolation devices are still on. With a 0.15 um tail the sampling bench's
  '1' was read as '0' at ff, 85 C, 1.32 V in run Z, and the latch read it
  correctly with a 100 ps delay on the tail's gate, so the tail keeps 0.35 um
  (finding F1). With the earlier 2.0 um nfets and 1.0 um pfets, or with
  1.5 um nfets and 0.6 um pfets, near-trip steps at tt, -40 C, 1.08 V ended
  with both outputs low in run Z (finding F2).
- ``chosen`` is the built latch, and the three forms after it trade its pair
  area (section 7.4).

None of the forms reaches 69 fJ while it keeps the offset rows, the decision
at ss, -40 C, 1.08 V and the half-width fault. The built latch draws 144.7 fJ
against the earlier 215.2 fJ, and the row stays open with that figure. The
next form to try is a first stage that senses current and keeps RBL near VDD
(architecture, section 6.6).

7.4 Input pair area
-------------------

The last four forms of Table 8a hold the built latch with a pair of 2.0, 1.5
and 1.0 um2 a side, the last with three pfet widths. A smaller pair lowers the
inner nodes', the RBL input's and the frozen gates' capacitance, and raises
the offset: 150.2, 144.7 and 139.1 fJ, and 16.9, 22.5 and 26.1 mV for mean and
3 sigma. At 1.0 um2 the offset rows pass with 0.6 and 0.8 um pfets and the 3
sigma reaches 31.0 mV with 1.0 um pfets. With 0.6 and 0.8 um pfets, though,
the half-width fault leaves an offset step at tt, -40 C, 1.08 V undecided
with both outputs low, so the fault's row gives no value and the fault is not
caught (run Z, finding F2). At 1.5 um2 a side the offset holds with 7.5 mV to
spare, every run decides with and without the fault (run AB), and the energy
is 5.6 fJ above the 1.0 um2 form's, so the built pair is 1.5 um2 a side in
four fingers of 1.5 um by 0.5 um. Its RBL input is 30.4 fF with SAE low,
against 33.2 fF for the earlier latch.

7.5 Budget of a 16-bit read
---------------------------

Table 8b gives a 16-bit read of sixteen '1's at tt, 85 C, 1.32 V, the read
energy row's worst point, with the latch measured here and the other parts as
the architecture gives them (section 6.6, Table 8a, measured there on the
earlier latch).

.. list-table:: Table 8b. A 16-bit read at tt, 85 C, 1.32 V (pJ).
   :header-rows: 1

   * - Part
     - Energy
     - Basis
   * - sixteen latches from VDD
     - 1.28
     - 16 x 79.7 fJ, run AB
   * - sixteen latches' SAE inputs
     - 1.04
     - 16 x 65.0 fJ, run AB, before the SAE driver and its wire
   * - sixteen '1' bit lines, RWL stopped at SAE
     - 0.54
     - 16 x 48 fF x 0.53 V x 1.32 V: the column's 16.8 fF and the latch's
       input, a fall of 0.43 to 0.53 V at SAE 50% (architecture, section 6.6)
   * - precharge gates, read word line, replica column, VREF
     - 0.67
     - architecture, Table 8a
   * - total
     - 3.53
     - against the 2 pJ row

The latches alone take more than the whole row, and the SAE inputs of the
sixteen latches take half of the latches' share. The read energy row stays
open in ``signoff/pending``.

7.6 Guard rows
--------------

Two project rows guard a leaner latch. ``sense_carry_over``
(``benches/carry_over.sp``, post script ``radiant_cells.sense_checks``) makes
a decision at +50 or -50 mV, holds SAE low for the read cycle's least 2 ns,
and bisects the trip point, and must stay within 3 mV of a fresh trip point at
tt, 27 C, 1.2 V and ss, -40 C, 1.08 V. It also prints the move after 1 ns of
reset. The built latch moves 0.6 mV after 2 ns and 0.9 mV after 1 ns at tt
(run AB). At ss, -40 C, 1.08 V the fresh bisection stops at a step within
1 mV of the trip point that the latch leaves undecided, as the offset bench
does there (section 4), so that point is open.

``sense_flip_floating`` (``benches/flip_floating.sp``) floats RBL on 16.8 fF,
the extracted column's RBL without its latch (50.0 fF in run V, less the
earlier latch's 33.2 fF input in run Z), drives VREF at VDD - 0.17 V through
10 kOhm onto 5 pF, and bisects the RBL - VREF at which the decision flips, with
SAE rising in 50 ps and in 350 ps, the datasheet's bound at the farthest
latch. The row holds it within 20 mV at tt, 27 C, 1.2 V, ff, 85 C, 1.32 V,
fs, -40 C, 1.08 V and ss, -40 C, 1.08 V. SAE's edge lifts the floating RBL
through the isolation devices before they turn off, so the latch needs RBL
29.8 to 69.8 mV below VREF to read '1' with 50 ps and 82.8 to 158.3 mV with
350 ps (run AB). At ss, -40 C, 1.08 V the bisection stops at an undecided step.
All four rows stay open.

8 Planted fault
===============

The fault ``sense_pair_half_width`` draws the RBL input device, its two
fingers, at half width in the layout generator and the schematic, so that the
two still agree in LVS. It must fail ``sense_offset_every_sample``. In run AB
it did, at -39.5 mV (tt, -40 C, 1.08 V), with 11 of the 160 samples outside
30 mV; the earlier latch's four fingers gave -54.5 mV and 93 samples in run N.
The fault's DC offset reaches 148 mV on the four-finger pair, so the offset
bench's DC sweep runs over +-256 mV, where its estimate finds a crossing
(design review log, finding F3). The cut leaves poly touching diffusion beside
each narrowed channel, which Magic's DRC would report, so the fault is judged
on the offset row alone.

On the earlier eight-finger pair a single finger at half width moved the
offset by only 2 to 3 mV on the schematic (run G), which no row catches (design review log, finding
B8).

9 Precharge
===========

One pfet_01v8_lvt of 4.0 um by 0.35 um, in two fingers that share the RBL
drain, pulls RBL to VDD while PRE_B is low. In run AF the cell measures
3.875 um by 3.025 um (11.72 um2). RBL runs on met2 over the full height at the
bitcell's RBL position, PRE_B on met3 and VDD on met1 run over the full width,
and the cell holds its own n-well and n-tap. The device is twice as wide as it
was for the latch without isolation, because RBL now also charges FA through
the open isolation devices. With the 2.0 um device and the latch's 2 um2 hold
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
