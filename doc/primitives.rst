.. ------------------------------------------------------------------------------
.. primitives.rst    matched pairs, guard rings and the layout check
.. ------------------------------------------------------------------------------

=================================
Pair and guard-ring primitives
=================================

1 Description
=============

``pair()`` draws a matched pair of SKY130 MOS devices, A and B, in one row of
fingers with dummy fingers at both ends. ``guard_ring()`` closes a p-tap or
n-tap ring around any cell and ties the cell's body port to it. The sense
amplifier's input pair is drawn from these two. Every finger is a copy of one
single-finger device from Magic's sky130 generator. Copies one finger pitch
apart overlap exactly on the diffusion between their gates, so a run of them is
one unbroken diffusion. The package draws the gate buses, contacts and wiring
with klayout.db. The layout check (section 5) proves from the GDS alone that
every pair has a closed ring and a dummy finger at each end, because RC
extraction cannot see either.

2 Pair
======

2.1 Finger order
----------------

The pattern is given finger by finger. Neighbouring fingers share the
diffusion between them where their nets agree, and the diffusion breaks, with
the kit's diffusion spacing between the runs, where they do not. In ABBA every
finger turns its drain toward its one neighbour of the other side. The sources
then lie at both ends of the row and between the two fingers of one side, and
every drain diffusion is the end of a run, so DA and DB carry equal diffusion.
In ABAB, A and B share the source S, and the diffusion breaks where a drain of
B meets a drain of A. Table 1 gives the two patterns.

.. list-table:: Table 1. Patterns (four fingers, one dummy at each end).
   :header-rows: 1
   :widths: 10 22 34 34

   * - Pattern
     - Fingers
     - Row, left to right
     - Diffusions, left to right
   * - ABBA
     - a multiple of 4, so that each side has an even count
     - dummy A, break, B B, break, A dummy; A and B have one centroid
     - S S DA, DB S DB, DA S S
   * - ABAB
     - an even number of 2 or more
     - dummy A B, break, A B dummy; B's centroid lies one pitch right of A's
     - DA DA S DB, DA S DB DB

W is the width of one finger and L its gate length, so each side has
fingers / 2 gates of W by L. The finger pitch is the generator's, L plus
0.29 um.

2.2 Wiring
----------

The gates stand vertically and the row runs along x. A's gates are joined by a
poly bus above the row and B's by one below it. Each bus is contacted above or
below every finger of its side and spans every active finger, so both buses
have the same length. A finger whose contact is missing still reaches its bus
through poly, which neither DRC nor LVS reports, so
``test_every_active_finger_has_its_own_gate_contact`` requires each active
finger to have its own contact, and a planted deletion of one contact is its
failing case (design review log, finding D1). Each bus carries an li1 strap that leaves the row at both
ends for met1 pads. Every drain and source diffusion rises or falls on a met1
stripe to met2 tracks: DA and S above the row, DB and S below it. The wiring of
B is therefore the mirror image of the wiring of A.

2.3 Dummies
-----------

``dummies`` fingers stand at each end of the row on the same pitch and the same
diffusion. A dummy's gate rises and falls to poly heads outside the row, which
met2 tracks labelled B join above and below. Its other diffusion is tied to the
end diffusion that it shares, so its source and drain are shorted and it
carries no current. ``signoff`` merges parallel devices but keeps such a dummy
in its LVS, so the schematic lists the dummies as devices (section 6).

The pattern sets how much diffusion each drain carries. In sa_pair_gr (ABBA,
four fingers of 1.0 um by 0.5 um, one dummy at each end) DA and DB each have
0.58 um2 of diffusion (two run ends, each 0.29 um by 1.0 um), and S has
1.45 um2 (both row ends, both dummies' outer diffusions and the diffusion
between the B fingers). An ABAB row of four fingers gives DA and DB 0.87 um2
each. These are hand figures, and ``test_drain_diffusion_is_the_hand_figure``
measures them on the drawn layout in every test run. Equal drain diffusion
matters in the sense amplifier, where the drains are the latch's inner nodes
and unequal capacitance on them gives an input offset (design review log,
finding B5).

2.4 Ports
---------

Table 2 lists the ports of a pair. ``guard_ring()`` labels its ring with the
same B.

.. list-table:: Table 2. Pair ports.
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - GA, GB
     - met1
     - gates of A and B, pads at both ends of each bus
   * - DA, DB
     - met2
     - drains of A and B, tracks above and below the row
   * - S
     - met2
     - common source, tracks above and below the row
   * - B
     - met2
     - dummy gates, tracks above and below the row, both labelled; the body once ringed

A pair drawn with ``sources="split"`` (``radiant pair --sources split``)
gives each side a source of its own. It is drawn in ABBA only, because there
every source diffusion lies between two fingers of one side or at a row's end,
and ABAB shares a source between the sides. A's sources rise to the track
above the row, labelled SA, and B's fall to the track below, labelled SB, in
place of the two S tracks, and the dummies are shorted on SA, the net of the
row's ends. The sense amplifier's isolation devices are such a pair: SA is
RBL, SB is VREF, DA and DB are the frozen gates FA and FB, and both gates are
on SAE (the sense document, section 2).

3 Guard ring
============

``guard_ring(cell, kind, port="B")`` draws, in the cell itself, a rectangular
tap ring 0.41 um wide with a row of contacts along its middle, li1 and met1
over them, and the implant of its kind. A ``ptap`` ring is p+ tap in the
substrate. An ``ntap`` ring is n+ tap in an n-well that also fills the inside
when the cell holds n-well, so that the cell's pfets share the ring's well. The
cell's met2 shapes labelled ``port`` are each tied to both sides of the ring by
a met2 strap and a via at each side, which puts the dummy gates of a pair on
the ring at both ends of every dummy. Where two such straps land closer than
the met1 spacing allows between their via pads, one met1 pad covers both, so
that no notch is left on the ring. A pair takes the ring of its body, a
``ptap`` ring around an nfet pair and an ``ntap`` ring around a pfet pair, so
``guard_ring()`` refuses the other kind for a cell that holds a pair. It also
refuses a cell whose pair already has a closed ring, so a pair is never ringed
twice. The kind of a pair is read from the implant over its diffusion, as the
layout check reads it (section 5).
Table 3 gives the least distance from each layer of the cell to the ring's
tap, which is the kit's spacing of that layer to the ring's own layers.

.. list-table:: Table 3. Clearance of the ring's tap (um).
   :header-rows: 1

   * - Layer of the cell
     - ptap
     - ntap
   * - diffusion and tap
     - 0.27
     - 0.27
   * - poly
     - 0.075
     - 0.075
   * - poly contact
     - 0.235
     - 0.235
   * - li1, met1
     - 0.05
     - 0.05
   * - implant of the other kind
     - 0.125
     - 0.125
   * - n-well
     - 0.34
     - inside the ring's well

4 Command line and Python
=========================

The README gives the commands. ``radiant pair`` writes the GDS, whose top cell
takes the file's name, and a JSON description beside it with the parameters,
outline, ports and the pairs that the cell holds. ``radiant ring --around``
reads a GDS with one top cell, rings that cell and renames it after its
output. Its description takes its pairs from the description beside the
input, or, where there is none, from the size records on the pairs' diffusion
(section 5), and its line of output then says so. Around a cell that holds no
pair, the ring guards nothing and stands on its own net ``B`` (or the net of
``--port``), and the line of output says that too. In Python, ``pair()``
returns a klayout.db cell and ``guard_ring()`` rings it in place::

    from radiant_cells import pair, guard_ring
    sa = pair("nfet_01v8_lvt", w=1.0, l=0.5, pattern="ABBA")
    guard_ring(sa, kind="ptap")
    sa.layout().write("sa_pair_gr.gds")

Without ``layout=``, ``pair()`` draws into a layout of its own, which holds the
pair's cell and nothing else, so a GDS written from it has one top cell. The
generator's device is read into a separate layout and its shapes are copied
into the pair, so it never becomes a cell of the caller's layout. Generator
devices are cached under ``build/devices/`` below the current folder, and
``cache=`` on ``pair()`` or ``--cache`` on the command line moves the cache.

Odd fingers, an ABBA count that is not a multiple of 4, an unknown pattern or
ring kind, a ring of the wrong kind for the pair, a second ring, a missing or
unreadable GDS for ``--around`` and a garbled description beside it each give
a one-line error, and nothing is written.

``radiant tile`` names each port of the tiled cell by how its metal lies in
the cell: a rail along an edge keeps its name (``shared``), a port across the
cell's width takes the row index (``row``), one along its height the column
index (``column``), and any other port both (``cell``, ``SAE_0_1`` for port
``SAE`` of row 0, column 1). The description records the kind of each port
under ``port_names``, and the command prints one line that lists the ports of
the last kind, because their names are new to the user. An abutment that
joins two different ports is refused with both names and the cell's port and
copy that each came from. The tiled description states the pairs of the cell
once for every copy.

5 Layout check
==============

``radiant check GDS ...`` reads each GDS with klayout.db, flattens its one top
cell and finds every pair by the GDS properties that ``pair()`` sets on its
diffusion: attribute 1, ``radiant_cells pair``, and attribute 2, the record of
the pair's sizes (``nfet_01v8_lvt w=1 l=0.5 fingers=8 dummies=1``). Diffusion
of one pair that lies within the diffusion spacing of other diffusion of a
pair counts as one pair. It also reads the JSON description beside each GDS,
which states the pairs that the cell holds (``pairs``, each with its device,
W, L, fingers and dummies). The cell generators write that list from the sizes
that they draw with, so the description and the layout are written apart. For
each pair the check requires:

* one size record on all of its diffusion;
* as many gates in its row as the record's fingers and dummies make, and every
  gate, dummies included, a rectangle of the record's W and L (within half a
  database unit);
* a diffusion wholly under one implant, n+ for an nfet pair and p+ for a
  pfet pair, and for a pfet pair inside n-well;
* a tap polygon with a hole that holds the pair's diffusion and gates (a
  closed ring), of one implant, and for an n-tap ring inside n-well;
* a ring of the pair's own kind, ``ptap`` around an nfet pair and ``ntap``
  around a pfet pair;
* at least 0.27 um from the pair's diffusion to that ring at the closest
  point;
* at each end of the row, at least one gate whose poly is connected, through
  contacts, li1 and metal, to the ring's tap (a dummy finger).

For each cell it requires as many pairs as its description states, and the
same records. It prints one line for each pair, one for each cell's count of
pairs against its description, and a total, and exits 0 only when every line
passes. A pair's line gives its place, its kind, the gates of its row and
their W and L, then the ring's kind, its clearance and the dummies at each
end, or, for a pair without a closed ring, that no dummy was counted, because
a dummy is a gate on the ring's net. A cell that holds no pair and whose
description states none passes with one line that says so. A pair drawn by
other means than ``pair()`` carries no property and is not checked, and the
check does not look at how a dummy's diffusions are tied. A missing or
unreadable file, a file with more than one top cell, a missing or garbled
description and a missing or garbled size record each fail.

``make layout-check`` runs the check on every cell of the build, and the
planted fault ``guard_ring_deleted`` in ``signoff/gc16x16.toml`` builds
sa_pair_gr without its ring and requires the check to fail. The tests apply
three planted cases of ``tests/cases`` to a copy of the package and require
the check to fail the latch each draws: a dummy of the input pair widened by
half (W = 1.5 um), an active finger lengthened by half (L = 0.75 um), and the
isolation pair left out of the drawing (one pair against the two that the
description states).

6 Sample cells
==============

Table 4 lists the sample cells, which ``make layout`` draws with the commands
of the README and which ``signoff`` checks for DRC and LVS against the xschem
schematics ``xschem/sa_pair_gr.sch`` and ``xschem/pf_pair_gr.sch``. The sizes
are those of run H, whose sign-off gave the same areas.

.. list-table:: Table 4. Sample cells.
   :header-rows: 1

   * - Cell
     - Device
     - W / L (um)
     - Fingers, pattern, dummies
     - Ring
     - Size (um)
   * - sa_pair_gr
     - nfet_01v8_lvt
     - 1.0 / 0.5
     - 4, ABBA, 1
     - ptap
     - 8.98 x 6.51 (58.46 um2)
   * - pf_pair_gr
     - pfet_01v8_lvt
     - 1.0 / 0.5
     - 4, ABAB, 1
     - ntap
     - 8.535 x 6.62 (56.50 um2)

Each schematic holds one device for each side, of W = 2 um in two fingers, and
one device for each dummy, shorted on the net whose diffusion it shares (S in
ABBA, a drain in ABAB). Both cells were clean in DRC and LVS, and passed the
layout check, in run H of the gc16x16 run log. The sense amplifier's input
pair (the sense document) is a third sample, of four fingers.

7 Sweep
=======

``make pair-sweep`` draws 22 ringed pairs over W from 0.42 to 4 um, L from
0.15 to 1 um, 2 to 8 fingers, both patterns, one and two dummies, four device
models and both ring kinds (ptap around nfets, ntap around pfets). It writes
their schematics from the parameters alone (``primitives.netlist()``), runs
``signoff run build/sweep/pairs.toml --only drc,lvs`` on a configuration that
lists them, runs the layout check on each, and writes Table 5. Table 5 comes
from run L of the gc16x16 run log, the sweep on commit 2915415, with the ring
kinds checked and the generator devices copied from a layout of their own. In
it every cell was clean in DRC (the kit's KLayout deck and Magic's full rules)
and in LVS, and passed the layout check. Run E, the first sweep (commit
7920a80, before the ABBA order of section 2.1), gave the same verdicts. The
cells' names in the table are the sweep's own.

.. include:: pair_sweep.inc
