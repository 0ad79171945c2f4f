.. ------------------------------------------------------------------------------
.. design_review.rst    design-review findings and their coverage
.. ------------------------------------------------------------------------------

=========================
gc16x16 design review log
=========================

1 Scope
=======

This log holds every finding of the project's design review and every
finding made while the blocks were built. The first round of the review read
the design before any layout, in three parts that each hunted one kind of
failure (ordinary operation, limits and mode changes, and the budgets), and a
second round ran schematic-level checks of single cells (section 2).
After the bitcell was built, a later reading of the write cycle and the read
path raised the cases R1 to R5 (section 3), and the extracted bitcell and a
fresh reader of the changed design gave findings 18 to 22 (section 4).
Section 5 holds what was found while the blocks were built. After the
primitives and the sense amplifier were built, the extracted latch and cells
were measured with review decks that the project does not hold, and a random
draw of planted faults was run (sections 6 and 7). Section 8 holds what was
found while the latch's inputs were isolated, and section 9 what was found
while the column was built and its read window measured. Section 10 holds the
second fault draw and a second new user's trial, section 11 the review's
findings 38 to 43 with what the latch's energy redesign showed, and section 12
what the kit's full KLayout deck found in the drawn cells.

Each entry gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. A finding whose covering part is not
built yet names the row of ``signoff/pending`` that holds it. A figure that a
review deck made is the review's own, and the project remeasures it where the
entry names a run of the gc16x16 run log.

Run A is ``signoff run signoff/gc16x16.toml`` on commit c21d9e3, made by
``.ci/run`` in a fresh clone on two cores. Run B is the same command on commit
cba0e73, and run C is ``make edges CLEARS=0.1n,0.2n,0.3n`` on commit 2eeb7a1,
both described in section 1 of the gc16x16 run log. Their figures are those
of the extracted ``gc3t1d``. The schematic-level figures come from
``signoff sim --schematic`` runs of the write and wake benches and from
single-point ngspice decks of the same cell, as each entry says.

2 Findings of the design review
===============================

Table 1 lists the findings of the first and second rounds of the design
review.

.. list-table:: Table 1. Design-review findings.
   :header-rows: 1
   :widths: 4 24 7 25 25 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 1
     - A '0' written with RWL low is boosted to 1.0 V by the read and reads
       as '1'.
     - high
     - Plate-high write.
     - Read-margin study (V_Smax at every corner) and pattern bench.
     - not yet built: ``studies:read_margin``,
       ``gc16x16:spec:pattern_errors``
   * - 2
     - A read boosts a stored '1' to 2.0 to 2.3 V, turns T1 on and
       overstresses T2.
     - high
     - Plate-high write, T1 at 0.42 um, project row ``storage_peak`` below
       1.8 V.
     - Read bench with the ``storage_peak`` row, pattern bench.
     - not yet built: ``gc16x16:spec:read_access_ss``
   * - 3
     - The write-access target 0.9 (VDD - VT) lies below a written '0', so
       the measure fails or reads zero.
     - high
     - The bench writes '1' into S = 0 V set by initial condition and stops
       with an error line when S crosses the target before WWL falls through
       VDD/2, or lies less than 50 mV below it then.
     - ``tests/test_write_bench.py`` with the cases of ``tests/cases/``: S
       starting at VDD, and S 3.5 mV past and 2.2 mV short of the 50 mV guard
       at the trigger (tt, 27 C, 1.2 V, schematic netlist); rows
       ``write_access_ss`` and ``write_access_full_ss`` in run A.
     - covered
   * - 4
     - A bitcell without taps has floating wells and fails LVS on its own.
     - high
     - Each bitcell holds an n-tap in its half of the n-well strip and a
       p-tap butted to the source of T2.
     - Run A: gc3t1d has no DRC error in the KLayout deck or in Magic's
       full rules, and LVS matches 4 devices and 6 ports.
     - covered for gc3t1d; gc16x16 not yet built
   * - 5
     - With the plate-low read, a '0' at sf, -40 C discharges RBL faster
       than a '1' at ss, 85 C.
     - high
     - Plate-high write, pfet_01v8_lvt precharge and latch devices.
     - Read-margin study and pattern bench.
     - not yet built: ``studies:read_margin``
   * - 6
     - A pfet_01v8 precharge leaves RBL at 0.55 V after a write at sf,
       1.08 V, -40 C.
     - high
     - pfet_01v8_lvt precharge, 2.0/0.35 to start.
     - Pattern bench at sf, 1.08 V, -40 C.
     - not yet built: ``gc16x16:spec:pattern_errors``
   * - 7
     - The first retention estimate, 10 fF x 0.4 V / 0.13 pA, was given as
       30 us, which is 30 ms, a factor of 1000 off.
     - medium
     - Retention budget rewritten; an own check compares C dV / I with the
       bench.
     - Retention estimate check within a factor of 2 of the bench.
     - not yet built: ``checks:retention_estimate``
   * - 8
     - A minimum gated diode may still hold for milliseconds and pass the
       10 us row.
     - medium
     - None to the design. The fault stays as a listed miss if not caught.
     - Fault entry ``gated_diode_minimum``.
     - not yet built: ``faults:gated_diode_minimum``
   * - 9
     - A systematic offset hides inside a 3 sigma taken about the mean.
     - medium
     - Project row ``sense_offset_every_sample``; the half-width fault names
       it.
     - Fault entry ``sense_pair_half_width`` (the RBL input device, its four
       fingers, at half width), caught by ``sense_offset_every_sample`` in
       run H; the offset estimate of ``make offset-estimate``.
     - covered
   * - 10
     - The offset budget was not closed.
     - medium
     - A budget of 26 mV in 3 sigma, inside the 30 mV row, of which at most
       8 mV is the share of the latch, the reset devices and unequal
       loading. Eight fingers, because the four-finger pair gave a 3 sigma
       of 29.7 mV on the schematic (run G). Cross-coupled nfets of 2.0 um by 0.3 um,
       which bring the latch's share inside the 8 mV budget (finding B7).
       Equal loading of RBL and VREF (findings B5 and B6).
     - ``sense_offset_3sigma`` and ``sense_offset_every_sample`` in run H;
       the budget against the Monte Carlo in the sense document, section 4.2.
     - covered
   * - 11
     - Widening D1 breaks the 10 um2 area row.
     - medium
     - The sizing study takes each area from the layout generator.
     - Sizing study; the generator gives 8.118 um2 for the nominal cell in
       run AF.
     - not yet built: ``studies:sizing``
   * - 12
     - The CI budget was miscounted.
     - medium
     - Budget kept in core-minutes; the first whole run is timed.
     - Run A, recorded in the gc16x16 run log.
     - covered for the rows built so far
   * - 13
     - A WWL pull-down in the substrate cannot reach VWLN = -0.6 V.
     - medium
     - The pull-down sits in a deep n-well with its p-well at VWLN.
     - The WWL drivers of ``benches/write.sp`` and ``benches/wake.sp`` tie
       the pull-down body to VWLN; section 2 of the datasheet states the
       requirement.
     - covered
   * - 14
     - With VT taken as T1's threshold the target is 43 mV and S crosses it
       before WWL falls, giving negative times.
     - high
     - VT is the threshold that the write device loses on a written '1',
       zero for a pfet, so the target is 0.9 VDD.
     - The case of finding 3, and ``write_access_ss`` at the 9 ss points of
       run A (0.344 to 0.677 ns).
     - covered
   * - 15
     - T1's drain junction charges S, so a '0' rising ends the retention.
     - high
     - Retention budget and estimate built on the rising '0'.
     - Retention estimate against the bench.
     - not yet built: ``gc16x16:spec:retention_ff_85c``
   * - 16
     - A '1' held near the end of its retention reads above 1.8 V.
     - high
     - Refresh interval of half the worst retention; ``storage_peak``
       judged on a '1' held that long.
     - ``storage_peak`` row of the read bench.
     - not yet built: ``gc16x16:spec:read_access_ss``
   * - 17
     - Two inverters after the latch leave Q high in reset, so Q never
       rises.
     - medium
     - Q taken through one inverter from the output that falls when RBL is
       below VREF.
     - ``sense_q_reset``, ``sense_q_fired`` and ``sense_qb_fired`` on the
       extracted sa_latch at 30 points in run H; the read bench at 9 points
       when the slice is built.
     - covered for the latch; ``gc16x16:spec:read_access_ss`` open

3 Cases of the review of the write cycle
========================================

Table 2 lists the five cases of the later review of the write cycle and the
read path. Each was checked with the shortest run that shows it.

.. list-table:: Table 2. Write-cycle review cases.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - R1
     - Rewriting a '1' with RWL raised first: the plate lifts a '1' held at
       0.82 V to 1.90 V, and as WWL falls T1's gate-to-S voltage reaches
       2.017 V (sf, 85 C, 1.32 V, schematic netlist), 37 mV above the 1.98 V
       rating. A fresh '1' at 0.68 V peaks at 1.926 V. Run J remeasured the
       write without its clear with 20 ps edges at 1.32 V: the lift reached
       1.910 V and T1's gate-to-S voltage 2.167 V on the schematic netlist,
       and 1.804 V and 2.051 V on the extracted cell (both at sf, 85 C).
     - high
     - Each write opens with a clear pulse: WWL at VWLN for 0.3 ns with RWL
       low and every WBL at 0 V, which pulls the row down to 0.65 to 0.77 V
       before the plate rises. The datasheet's write cycle (section 3.1)
       opens with this clear.
     - Project row ``write_oxide_stress`` (write bench, five corners, three
       temperatures, 1.32 V): at most 1.940 V in runs A and B, and 1.920 V in
       the sharp form (finding 19).
     - fixed
   * - R2
     - After power-up every S charges to VDD through T1's drain junction,
       and the first RWL rise boosts it to 2.27 V with 2.29 V across T1's
       gate (ff, -40 C, 1.32 V, schematic netlist). In run J a row at VDD
       written with neither clear reached 2.33 to 2.39 V, and up to 2.53 V
       across T1's gate (sf, -40 C), on the extracted cell at 1.32 V.
     - high
     - After power-up or a lapsed refresh every row is cleared (RWL low,
       every WBL at 0 V, WWL at VWLN for 1 ns) before any RWL rises. The
       datasheet states the sequence.
     - ``benches/wake.sp`` from S = VDD, project rows ``wake_oxide_stress``
       (at most 1.940 V) and ``wake_storage_peak`` (at most 1.653 V against
       1.8 V) in run A.
     - fixed
   * - R3
     - The offset row would need 800 runs if its samples ran at every
       corner.
     - none
     - The case is wrong. ``signoff`` draws mismatch samples at the typical
       corner only. A dry run with a two-sample row at four points and three
       corners made eight runs, all at tt. The offset row needs 160 runs and
       the pair fault 160 more, as the budget table counts.
     - The dry run; the offset bench's cost is recorded when it is built.
     - wrong
   * - R4
     - Sixteen latches kick VREF together, and a high-impedance reference
       dips about 0.3 V, enough to read a '1' as '0'.
     - high
     - The datasheet will give VREF a maximum source impedance and a minimum
       decoupling capacitance, and the read-margin, read and pattern benches
       will drive VREF through that weakest source.
     - Read-margin study, read and pattern benches.
     - not yet built: ``studies:read_margin``,
       ``gc16x16:spec:pattern_errors``
   * - R5
     - A cell that starts its hold outside its limit never crosses it and is
       reported as long retention.
     - high
     - The retention bench checks every cell against the limit of its
       written value at the start of the hold and prints 0 if any starts
       outside it; '0's are timed against V_Smax and '1's against V_Smin.
     - Retention bench.
     - not yet built: ``gc16x16:spec:retention_ff_85c``

4 Findings of the third round
=============================

Table 3 lists the findings that were made on the extracted bitcell under the
write cycle with its clear pulse, and by a reviewer who read the changed
design.

.. list-table:: Table 3. Third-round findings.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 18
     - No fixed sense time serves every corner: a '0' written at sf, -40 C
       reads at up to 0.76 V, and its RBL fall comes within 150 mV of the
       slowest '1'.
     - high
     - A replica column times SAE, and VREF sits near VDD - 0.15 V.
     - The read-window study on the extracted column (run V) confirms it at
       the 20 points: the widest fixed window is -18.1 mV, 650 ps after RWL
       rises (the '0' of sf, -40 C, 1.32 V against the '1' of fs, 85 C,
       1.08 V), and -40 C alone gives 43.4 mV near a fall of 0.45 V. The
       read-margin study with the replica column covers the fix.
     - confirmed; fix not yet built: ``studies:read_margin``
   * - 19
     - The clear pulse protects T1 only as far as the word-line edges allow.
       On the schematic cell with ideal 50 ps edges T1 saw 2.005 V (sf, 85 C,
       1.32 V).
     - medium
     - The datasheet sets the clear before a write at 0.3 ns or more with WWL
       at VWLN at every cell, and the edges of WWL, RWL and WBL at 20 ps or
       slower (its Table 2). The write and wake benches run in a sharp form
       at exactly those limits as well as with the testbench drivers.
     - Rows ``write_oxide_stress_sharp`` (1.920 V), ``wake_oxide_stress_sharp``
       (1.920 V) and ``wake_storage_peak_sharp`` (1.696 V) in run B beside
       the driver rows (1.940, 1.940 and 1.653 V). Run C: 1.934 V at 5 ps with
       the 0.3 ns clear, and 2.000 V at 10 ps with a 0.1 ns clear.
       ``test_sharp_clear_is_the_least_clear`` and
       ``test_sharp_clears_are_the_least_clears`` hold the clears of the sharp
       form at 0.3 and 1 ns.
     - fixed
   * - 20
     - Latch kickback pulls a floating RBL down by about 150 mV while a stiff
       VREF does not move, so a latch read '1' with RBL 75 mV above VREF.
     - high
     - VREF reaches each latch through a node loaded like RBL, or the
       read-margin study runs VREF at both ends of its permitted source.
     - Read-margin study with the replica column.
     - not yet built: ``studies:read_margin``
   * - 21
     - A '1' read late inside its retention reads near 1.9 to 2.0 V, above
       ``storage_peak``.
     - medium
     - Retention also ends when a '1' rises through V_S1max, and
       ``storage_peak`` is judged on a '1' at V_S1max.
     - Retention and read benches.
     - not yet built: ``gc16x16:spec:retention_ff_85c``,
       ``gc16x16:spec:read_access_ss``
   * - 22
     - The run budget cannot close by cutting short forms, because some 764
       runs pay about 6 core-seconds of model load each.
     - medium
     - Each planted fault names a project row at one point, and the first
       retention and offset runs are timed before more benches are built.
     - The recorded cost per run of runs A and B, and the fault entries.
     - partly covered; fault entries not yet built: ``faults:*``

5 Findings made while building
==============================

Table 4 lists what was found while the bitcell, its benches, the pair and
guard-ring primitives and the sense amplifier were built.

.. list-table:: Table 4. Findings made while building.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - B1
     - At sf, -40 C a '0' written over a '1' bottoms out at 0.600 to
       0.617 V, so it never reaches the 0.6 V target of the full write time
       (schematic netlist, every cycle order tried). The write rows judge ss
       only and are met.
     - medium
     - None yet. The read-margin study must show that such a '0' still reads
       as '0'; otherwise VWLN or T1 changes.
     - Read-margin study at sf, -40 C.
     - open: ``studies:read_margin``
   * - B2
     - After extraction the '1' write at ss, -40 C, 1.08 V takes 0.677 ns,
       against 0.406 ns on the schematic netlist. In hand ngspice runs of the
       write bench at that point the extracted cell gave 0.661 ns, and
       0.404 ns with all its wiring capacitors removed. Removing only those
       on S, WWL or WBL gave 0.550, 0.573 and 0.563 ns, so the three share
       the delay.
     - low
     - None needed: the row allows 2 ns.
     - ``write_access_ss`` in run A.
     - met
   * - B3
     - The write bench printed ``wat_full_ns`` from the '1' time alone when
       the cell written with '0' started below 0.6 V and its time could not
       be measured.
     - medium
     - The bench voids the run, as it does for the '1', when that cell
       starts less than 50 mV above 0.6 V at the trigger.
     - ``test_zero_starting_below_target_voids_the_run`` in
       ``tests/test_write_bench.py``.
     - fixed
   * - B4
     - The testbench drivers hold WWL at VWLN for only 0.159 to 0.238 ns of
       the 0.3 ns clear before a write, and for 0.861 to 0.924 ns of the 1 ns
       wake clear (run B).
     - low
     - None to the drivers, whose shorter clear is the harsher test. The
       sharp form runs the write and wake benches at exactly the datasheet's
       least clears, and the datasheet states the clears at the cell.
     - ``test_driver_clear_is_shorter_than_the_least`` and
       ``test_driver_clears_are_shorter_than_the_least``, and the sharp rows
       in run B.
     - covered
   * - B5
     - In the first sa_pair_gr (ABBA, four fingers of 1.0 um by 0.5 um, one
       shorted dummy at each end) A's drain carried 1.16 um2 of diffusion and
       B's 0.29 um2, because ABBA put both end diffusions on DA. On the
       schematic latch without junction areas, 0.5 fF more on DA than on DB
       moved the offset by 44 mV (run G).
     - high
     - ABBA now turns every finger's drain to its one neighbour of the other
       side, so every drain diffusion is the end of a run and DA and DB carry
       0.58 um2 each. The row breaks twice more.
     - ``test_drain_diffusion_is_the_hand_figure`` in
       ``tests/test_05_primitives.py``; in run H the extracted sa_latch
       carries 5.17 fF on DA and on DB.
     - fixed
   * - B6
     - The first extracted sa_latch read with a systematic offset of
       -7.9 mV without mismatch (tt, 27 C, 1.2 V, run G). SAE's track ran
       beside OUTB's and far from OUTA's (0.48 against 0.23 fF), and the
       DA and DB junctions lay beside OUTA's track alone. Setting those
       capacitors equal in the extracted netlist removed the offset.
     - medium
     - OUTA and OUTB are twisted at the middle of the channel, so that each
       lies low on its own side and high on the other, and SAE runs over the
       full width above both. The offset without mismatch fell to -0.4 mV.
     - ``test_layer_is_its_own_mirror_image`` and
       ``test_layer_below_the_pair_is_its_own_mirror_image`` in
       ``tests/test_11_sa_latch.py``; the offset rows in run H.
     - fixed
   * - B7
     - With cross-coupled nfets of 1.0 um by 0.15 um, the bisection
       scattered about the pair's DC estimate by 3.3 to 5.2 mV rms over the
       four offset points of the extracted latch (run G), so the latch's own
       share was 10 to 16 mV in 3 sigma, against its budget of 8 mV
       (finding 10).
     - medium
     - Cross-coupled nfets of 2.0 um by 0.3 um. The scatter fell to 1.6 to
       2.6 mV rms (run H). The latch decides 0.13 ns later at ss, 1.08 V
       than with the smaller nfets (run G).
     - The offset estimate of ``make offset-estimate`` and the budget table
       of the sense document, section 4.2, from run H.
     - fixed
   * - B8
     - One finger of the eight at half width moves the offset by 2 to 3 mV
       on the schematic (run G), so no row catches it.
     - low
     - None. The offset rows bound the latch as drawn, and the layout and
       its schematic are compared finger by finger in LVS, so a finger
       drawn narrow in both is the only way to reach it. The planted fault
       narrows the whole RBL device, the error that finding 9 names.
     - None; stated in the sense document, section 6.
     - open, not caught
   * - B9
     - On the schematic netlist the sharp form of the write bench puts
       1.978 V from T1's gate to S at sf, -40 C, 1.32 V (1.963 V at 27 C and
       1.946 V at 85 C), 2 mV inside the 1.98 V rating, against 1.920 V at
       every point on the extracted cell (run J).
     - low
     - None. The rows judge the extracted cell, which is what is built. The
       schematic's margin is named here so that a change of the bitcell's
       wiring that moves the extracted cell toward the schematic is read
       against it.
     - ``write_oxide_stress_sharp`` on the extracted cell in every sign-off;
       run J for the schematic figure.
     - open, no row on the schematic

6 Findings of the fourth round
==============================

Table 5 lists the findings that were made on the extracted latch and cells,
after the primitives and the sense amplifier were built, with review decks
that the project does not hold, and by one fresh reviewer of the changed
design, who checked findings 27 to 30 with review decks of the extracted latch
with isolation devices added. The latch with isolated inputs and its
sampling bench now cover findings 23 and 27 to 30, and section 8 holds what
they showed.

.. list-table:: Table 5. Fourth-round findings.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 23
     - Kickback on a floating bit line. With RBL floating on 30 fF and VREF
       through 5 kOhm and 50 fF, firing SAE pulls RBL down 90 to 130 mV and
       VREF about 20 mV, and the latch reads '1' until RBL is 61 to 72 mV
       above VREF (ss, 85 C, 1.08 V; ss, -40 C, 1.08 V; tt, 27 C, 1.2 V). RBL
       30 mV above VREF read as '1' at all three points.
     - high
     - Each latch input reaches its gate through an isolation device that
       turns off as the latch fires, so the decision is frozen at SAE. A
       project row ``sense_sample_error`` holds the sampling error inside
       10 mV at 20 points.
     - The sampling bench on the extracted latch (run S) and its no-isolation
       form on the schematic (run Q): with isolation the '0' is read, without
       it the '0' is read as '1'.
     - fixed; the row itself is out of reach (finding 31)
   * - 24
     - A '0' at sf, -40 C reads as '1' with replica timing. On a column of
       extracted cells with four replica cells and VREF at VDD - 0.15 V
       shared by sixteen latches, the '0' (0.42 V in hold, 0.71 to 0.76 V in
       the read) had lowered RBL by 123 mV when SAE fired and kept
       discharging it while the latch resolved, at 1.08 and 1.32 V. Sixteen
       latches kicked VREF by 170 to 320 mV.
     - high
     - Inputs frozen at SAE, VREF near VDD - 0.25 V, VREF's decoupling
       sized against sixteen latches, and the sense phase widened to 5 ns
       after RWL rises.
     - The read-margin study at 20 points and a short transient at sf,
       -40 C.
     - not yet built: ``studies:read_margin``
   * - 25
     - The read cycle left 3 ns from RWL to the end of the sense phase, and
       the same column took 3.70 to 3.74 ns from RWL to Q at ss, 1.08 V.
     - medium
     - The sense phase ends 5 ns after RWL rises, the read access row's
       limit.
     - The read bench.
     - not yet built: ``gc16x16:spec:read_access_ss``
   * - 26
     - The offset hand figure took one device's sigma for the pair's
       difference. A Monte Carlo of the extracted latch over 100 seeds that
       the project does not use measured the pair's threshold difference at
       5.53 mV sigma and the latch at 18.2 to 18.3 mV in 3 sigma.
     - low
     - The hand figure is 16.4 mV in 3 sigma (the kit's 5.456 mV um for one
       nfet_01v8_lvt, 2 um2 a side, sqrt(2) for the difference). The sense
       document no longer ascribes the difference between its estimate and
       the hand figure to current-factor mismatch, which the kit does not
       model.
     - The offset budget of the sense document, section 4.2, against run H.
     - fixed
   * - 27
     - Frozen gate nodes fall when the tail fires. With isolation devices of
       1.0/0.35 or 4.0/0.35 um the frozen gates fell from 1.02 V to 0.64 V,
       and 30 mV took 4.56 ns to decide at ss, 85 C, 1.08 V (2.88 ns without
       isolation); with 1 um devices neither output moved within 8 ns.
     - high
     - Each frozen node carries a hold capacitance several times the pair's
       gate, or a double-tail latch is used. Every bench that reads a
       decision takes it at the end of the sense phase and fails a step in
       which neither output has passed 90% of VDD.
     - The sense bench's decision times for 30 mV and 5 mV at 30 points (run
       N), and the offset and sense benches' undecided-step cases in
       ``tests/test_09_offset.py`` and ``tests/test_10_sense_bench.py``.
     - fixed with a 1.0 um tail and no hold capacitance (findings 32, 33)
   * - 28
     - A bench that floats RBL at rest cannot see the isolation device's
       lag. With 1 um devices RBL was 235 mV below VREF at SAE, but only
       54 mV froze (ss, 85 C, 1.08 V), and 108 mV froze as 19 mV (fs,
       -40 C, 1.08 V). Sixteen 4 um devices lift VREF by 75 to 280 mV at
       each SAE edge.
     - high
     - The sampling bench drives RBL falling at the fastest '1' rate and at
       the sf, -40 C '0' rate, and ``sense_sample_error`` holds the frozen
       difference within 10 mV of RBL - VREF at SAE. Hold capacitance and
       device width are sized from that budget.
     - The sampling bench, ``sense_sample_error`` at 20 points (run S).
     - bench built; the row is missed at every point (finding 31)
   * - 29
     - Read energy about twice the estimate. Sixteen built latches with
       30 fF bit lines drew 1.94 pJ from VDD in an all-ones read cycle and
       1.33 pJ in an all-zeros one, 83 fJ a firing (tt, 27 C, 1.2 V), before
       the word line, the drivers and the replica, against the 2 pJ row.
     - high
     - The replica's fire signal is a slice output, FIRED, and the read
       cycle lowers RWL once it rises. The sense document carries the
       budget of a 16-bit read, and the latch's energy a firing is printed.
     - The sense bench's energy figure (run N, run R) and the energy bench.
     - energy a firing printed; the energy bench is not yet built, and the
       isolated latch needs more (finding 34): ``gc16x16:spec:read_energy_tt``
   * - 30
     - One 6 ns firing of sixteen extracted latches took 10.8 s on one
       thread, so an 8-step bisection at 20 points costs 15 to 27
       core-minutes, against the 4 counted for the sampling bench.
     - medium
     - The sampling bench is one run a point, not a bisection, and its cost
       is timed before its row lands.
     - The sampling bench's cost in section 2 of the gc16x16 run log.
     - fixed: 45.1 s a run on one thread, 20 runs

The same reviewer's decks read the sf, -40 C '0' as '0' at 1.08 and 1.32 V
with about 190 mV frozen, and left VREF within 10 mV by the next SAE in
back-to-back reads.

7 Random fault draw and a new user's trial
==========================================

A random draw of eight planted faults (seed 20261223, one from each of eight
classes) was run on copies of the project, each fault alone, through the
build, the layout check, the tests, DRC and LVS, and the rows where the views
still matched. Seven were caught, three of them by LVS alone, and one
survived. The project was also tried as a new user would try it on a fresh
clone. Table 6 lists what the two found. The draw itself is a score, not a
gate, and it is not part of CI.

.. list-table:: Table 6. Findings of the fault draw and the new user's trial.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - D1
     - The surviving fault deletes one contact from the A gate bus of every
       pair. The finger still reaches its bus through poly, so the layout,
       the schematic, the rows and the offset estimate did not change in the
       draw.
     - medium
     - A primitives test requires every active finger to have its own
       contact on its gate bus.
     - ``test_every_active_finger_has_its_own_gate_contact`` and
       ``test_deleted_gate_contact_is_found`` in
       ``tests/test_05_primitives.py``, which applies the deletion
       (``tests/cases/gate_contact_deleted.patch``) to a copy of the package
       and finds the uncontacted finger in three pairs.
     - caught
   * - D2
     - The layout check accepted a pfet pair in a p+ ring and an nfet pair in
       an n+ ring. In the draw, DRC, LVS and a test caught such a fault only
       by other effects.
     - medium
     - The check reads each pair's kind from the implant over its diffusion
       and requires a ptap ring around an nfet pair and an ntap ring in
       n-well around a pfet pair. ``guard_ring()`` and ``radiant ring``
       refuse a ring of the wrong kind and a second ring around a pair.
     - ``test_ring_of_the_wrong_kind_fails`` (both kinds),
       ``test_wrong_ring_kind_raises_and_draws_nothing`` and
       ``test_second_ring_raises_and_draws_nothing``, and the command-line
       cases ``ptap_around_pfets``, ``ntap_around_nfets`` and
       ``second_ring`` in ``tests/test_04_cli.py``.
     - fixed
   * - D3
     - ``sa = pair(...)`` followed by ``sa.layout().write("x.gds")`` left the
       generator's device as a second top cell, and ``radiant ring --around
       x.gds`` refused the file.
     - medium
     - Generator devices are read into a layout of their own and copied
       from there, so a primitive's layout holds one top cell.
     - ``test_own_layout_holds_the_pair_alone``,
       ``test_shared_layout_gains_the_pair_alone`` and
       ``test_api_example_gives_one_top_cell_that_the_command_rings``.
     - fixed
   * - D4
     - ``radiant check`` on a pair without a ring printed "dummies 0 left
       and 0 right" although the dummies are drawn.
     - low
     - Without a ring the line says that no dummy is counted, because a
       dummy is a gate on the ring's net.
     - ``test_line_without_ring_counts_no_dummies`` and
       ``test_check_fails_the_bare_pair``.
     - fixed
   * - D5
     - Documents in ``doc/`` cited files that a clone does not hold, and the
       run log had two names.
     - low
     - Every document carries the facts it needs or cites this log, and the
       README lists every document.
     - ``tests/test_12_documents.py``: the README names every document, no
       document holds a path outside the repository, and every run that a
       document names is described in the run log.
     - fixed

8 Findings made while isolating the latch's inputs
==================================================

Table 7 lists the findings made while the latch's inputs were isolated and
its sampling bench was built, on the extracted latch and on schematic-level
forms of it.

.. list-table:: Table 7. Findings made while isolating the latch's inputs.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 31
     - The sampling error of ``sense_sample_error`` cannot be held inside
       10 mV. An isolation device and its frozen node sample RBL one time
       constant late, so a '1' falling at its loaded slope gives an error of
       the slope times that lag, and the devices' charge lifts FA, FB, RBL
       and VREF as SAE rises. On the extracted latch the error lies from
       -109 to +208 mV against RBL - VREF at SAE 50%, and from +1 to +148 mV
       against the start of SAE's edge (sf, -40 C, 1.08 V is worst).
     - high
     - None within the row. Three forms were tried: isolation of 2 and 4 um a
       side, with and without 2 um2 of hold capacitance (run Q), and widths
       of 1 to 8 um with ideal hold capacitors of 0 to 80 fF on a 30 fF bit
       line at 5 V/ns (run O). The best, built, form leaves 98 mV for the '1'
       on the schematic at tt, 27 C, 1.2 V. The read-margin study must take
       the lag and the charge into the replica's timing and VREF.
     - ``sense_sample_error`` in every ``signoff run`` (run S).
     - unmet: ``gc16x16:spec:sense_sample_error``
   * - 32
     - Hold capacitance loads the bit line and misreads a fast '1'. With
       2 um2 of MOS hold capacitance on each frozen node, FA held about
       40 fF behind the open isolation devices: the precharge missed its row
       by 56.7 mV at sf, -40 C, 1.08 V, and a '1' at 6.28 V/ns froze above
       VREF and was read as '0' at tt, 27 C, 1.2 V.
     - high
     - No hold capacitance; four isolation fingers a side; a 4.0 um
       precharge device. The frozen gates then fall 0.20 to 0.23 V as the
       tail fires, and the decisions still meet the sense rows.
     - ``precharge_restore`` (run N, 0.074 mV at worst) and the sampling
       bench (run S, every transient read).
     - fixed
   * - 33
     - Offset steps left undecided. With a 0.42 um tail, 8 of the 160 offset
       runs of a sign-off at tt had a step in which neither output passed
       90% of VDD by the end of the sense phase, at inputs within a fraction
       of a millivolt of the trip point (-40 C and 85 C, 1.08 V).
     - high
     - A 1.0 um tail: 30 mV decides in 1.34 ns instead of 1.88 ns at tt,
       -40 C, 1.08 V on the schematic (run O).
     - The offset rows at 160 samples (run N, none undecided) and the
       undecided-step cases of ``tests/test_09_offset.py``.
     - fixed
   * - 34
     - The isolated latch draws 118.6 fJ a firing at tt, 27 C, 1.2 V (run R),
       so sixteen take 1.90 pJ, and a 16-bit read is estimated at 2.72 pJ
       against the 2 pJ row.
     - high
     - None yet. The latch's energy a firing must fall to about 80 fJ; the
       SAE delay and the tail's drain of both inner nodes carry most of it.
     - The sense bench's ``firing_energy_fj`` and its hand count in
       ``tests/test_10_sense_bench.py``; the energy bench.
     - open: ``gc16x16:spec:read_energy_tt``
   * - 35
     - The frozen gates take charge from the pair's drains as the latch
       decides. A 20 mV shift between FA and the RBL side's gates moves the
       bisection by 13.5 mV, the DC estimate of a single sample no longer
       lies within 70 to 100% of its bisection (-0.41 against -3.5 mV), and
       the latch's share of the offset is 11.2 to 14.7 mV against its 8 mV
       budget.
     - low
     - None: the whole latch stays inside the 26 mV target (18.94 mV at
       worst) and the slope of 40 samples inside its band (0.969).
     - The two tests of ``tests/test_09_offset.py`` that expect the old
       behaviour, kept as misses.
     - misses: ``offset_known_gate_shift``, ``offset_estimate_sample_28``
   * - 36
     - The latch's input loads RBL with 34.6 fF while SAE is low (tt, 27 C,
       1.2 V, extracted), so the bit line of a '1' is about 49 fF, not
       14.5 fF, and its fall is about three times slower.
     - medium
     - The replica column carries one latch input, as its bit line must
       match a data column's.
     - The read-margin study and the read bench.
     - not yet built: ``studies:read_margin``

9 Findings made while building the column
=========================================

Table 8 lists the findings made on the extracted column by the read-window
study.

.. list-table:: Table 8. Findings made while building the column.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 37
     - The precharge device's gate charge lifts RBL above VDD as PRE_B rises
       at the start of the develop phase: by 22 to 43 mV when RWL crosses
       VDD/2, and a '0' by up to 114 mV (fs, 85 C, 1.32 V) before it turns.
       A '1' reaches VDD - delta later by that lift over its slope, and a
       VREF set from VDD sees a bit line that starts high.
     - medium
     - None in the column. The replica bit line carries a precharge device
       of its own and sees the same lift, so the read-margin study takes it
       into the trip depth and VREF.
     - The read-window study (run V, Table 3 of the read-window document at
       0 ps) and the read-margin study.
     - open: ``studies:read_margin``

10 Second fault draw and a second new user's trial
===================================================

A second random draw of eight planted faults (seed 1223) was run on copies of
the project at commit a261f96, each fault alone, through the build, the
layout check, the tests, DRC and LVS, and the rows where the views still
matched. Seven were caught. The eighth exchanged the drain and source of the
latch's one-finger tail, which is the same circuit and no fault. The project
was also tried again as a new user would try it on a fresh clone, with 31
wrong inputs, each refused with one line and nothing written. Table 9 lists
the weaknesses that the two showed. The draw is a score, not a gate, and it
is not part of CI.

.. list-table:: Table 9. Findings of the second fault draw and the second new user's trial.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - E1
     - A dummy of the latch's input pair widened by half, or one active
       finger lengthened by half, passed the layout check and the pair
       tests. The offset rows caught the longer finger, and a mirror-symmetry
       test caught the wider dummy only by chance.
     - high
     - ``pair()`` records the pair's device, W, L, fingers and dummies on its
       diffusion, and the layout check requires every gate of the pair,
       dummies included, to be a rectangle of that W and L, and the row to
       hold as many gates as the record makes.
     - The planted cases ``sa_latch_dummy_widened.patch`` and
       ``sa_latch_finger_lengthened.patch`` in ``tests/cases``, applied to a
       copy of the package by ``test_planted_case_fails_the_latch``, and
       ``test_dummy_one_database_unit_wider_fails_at_its_size`` and
       ``test_finger_one_database_unit_longer_fails_at_its_size`` in
       ``tests/test_06_layout_check.py``.
     - fixed
   * - E2
     - With the isolation pair removed, the layout check passed the latch
       with one pair, because it did not know how many pairs a cell holds.
     - high
     - Every cell's JSON description states the pairs that it holds, written
       by its generator from the sizes that it draws with, and the check
       fails a cell with other pairs than its description states. A cell
       without pairs whose description states none passes with one line,
       and ``make layout-check`` runs the check on every cell of the build.
     - The planted case ``sa_latch_isolation_removed.patch`` in
       ``test_planted_case_fails_the_latch``, and
       ``test_pairs_other_than_the_description_states_fail`` and
       ``test_cell_without_pairs_fails_when_its_description_states_one``.
     - fixed
   * - E3
     - With the isolation pair removed, the sampling bench errored at all 20
       points, and the pending row of the unmet ``sense_sample_error``
       covered the error, so the verdict did not change.
     - high
     - Every bench behind a pending row runs once in the tests, on the
       stand-in netlists at tt, 27 C, 1.2 V, and must print its figure as a
       finite number with no error line. A pending row whose bench is not
       configured must say that the bench is not built, and no deck of that
       name may exist.
     - ``tests/test_18_pending_benches.py``, whose own tests feed it error
       lines, a missing figure and garbled values and pending lines.
     - fixed
   * - E4
     - The planted fault of a storage node shorted to RBL, named by the
       architecture, was not written, although the bitcell exists.
     - medium
     - The patch ``tests/faults/storage_node_short.patch`` joins S to RBL
       by a met1 path in the bitcell's layout generator, and the
       ``[[fault]]`` entry of that name requires LVS to fail. The
       schematic is left as it is.
     - The faults check of every ``signoff run``, which catches the fault in
       LVS of gc3t1d (S's three devices extract on RBL).
     - caught
   * - E5
     - Neither the README nor the datasheet said that the project ends
       ``SIGNOFF OPEN``, which rows are met, or which promised commands are
       not built. The column document called a DRC and LVS pass "signed
       off", the datasheet said that the column was still to come, and the
       run log skipped run U.
     - medium
     - The README states the verdict with its run and the rows met and
       open, and names the commands not built. The datasheet and the
       column document say what is built, and the pins of the slice are
       marked as planned. Run U is in the run log.
     - ``tests/test_12_documents.py`` for the run names, and a reading of
       the documents.
     - fixed
   * - E6
     - ``make signoff CORNER=ss`` ran only the write bench and ended "Not a
       sign-off."
     - low
     - With CORNER set the target runs every bench of the configuration at
       that corner and first prints their names. BENCH picks some.
     - Run Y of the run log.
     - fixed
   * - E7
     - ``radiant ring`` around a cell with no pair drew a ring on its own net
       ``B`` with no word. Tiling the column named a port ``SAE_0_0`` that
       the user never gave. The column's origin lay at x = -0.43 um, not at
       its lower-left corner.
     - low
     - The ring command says when the cell holds no pair. The tile command
       lists the ports named with both indices, and a refused abutment names
       each port's cell port and copy. The column's origin is its lower-left
       corner.
     - ``test_ring_around_a_cell_without_pairs_says_so``,
       ``test_command_takes_the_pairs_of_the_description_beside_its_cell``,
       ``test_joined_ports_are_named_with_the_cell_port_and_copies`` and
       ``test_origin_is_the_lower_left_corner``.
     - fixed
   * - E8
     - Found by run Y of the run log, which ran every bench at ss. At ss,
       -40 C, 1.08 V the latch leaves an input of a few mV undecided at the
       end of the sense phase, 4.1 ns after SAE, so the offset bench stops
       at that step. Every one of the rows' 40 samples on the extracted
       latch stopped at a step between 0 and 6 mV, and the nominal stand-in
       latch at its first step, 0 mV. The offset rows judge tt only, where
       they are met, and ``make offset-corners`` stops at this point.
     - medium
     - None yet. The latch's redesign for the read energy row sets its
       decision time at ss, -40 C, 1.08 V, and the bench's rule that a step
       must decide within the sense phase stays.
     - ``test_bisection_decides_every_step_at_ss_cold`` in
       ``tests/test_09_offset.py``, a listed miss.
     - open: ``misses:offset_undecided_ss_cold``

11 Findings of the latch energy redesign
========================================

After the column was built, the extracted latch and cells were measured again
with review decks that the project does not hold, and the review's findings
38 to 43 were raised against the read energy row and the latch's timing. The
latch was then redesigned for energy (the sense document, section 7), and the
redesign showed the weaknesses F1 to F4. Table 10 lists both.

.. list-table:: Table 10. Findings of the review after the column and of the latch redesign.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 38
     - With isolated inputs every read of both data was correct on two
       extracted columns with a replica, but a read of sixteen '1's drew
       4.54 pJ at tt, 27 C, 1.2 V against the 2 pJ row, and with VREF at
       VDD - 0.25 V the '1' at ss, -40 C, 1.08 V reached Q at 90% 5.08 ns
       after RWL.
     - high
     - The latch's energy a firing is a project row with SAE's charge
       counted, and the latch was redesigned to 144.7 fJ at tt, 85 C,
       1.32 V from 215.2 fJ. VREF near VDD - 0.17 V and the read path are
       left to the read-margin study and the slice.
     - ``sense_firing_energy`` in every ``signoff run`` and
       ``tests/test_10_sense_bench.py``; ``make latch-forms`` (run AA).
     - open: ``gc16x16:spec:sense_firing_energy``,
       ``gc16x16:spec:read_energy_tt``
   * - 39
     - The reset pfets and the SAE delay carry the latch's energy, and SAE's
       own charge was counted by no figure.
     - high
     - The sense bench prints ``sae_energy_fj`` and their sum. On the
       earlier latch at tt, 85 C, 1.32 V the reset devices drew 75.1 fJ and
       the delay 69.0 fJ of 163.2 fJ from VDD, and SAE took 52.1 fJ (run
       Z). The delay is gone and the reset, cross-coupled and output pfets
       are 0.8 um. Fourteen forms are recorded, with the carry-over and
       floating-RBL rows as guards.
     - ``test_firing_energy_is_near_the_hand_count`` and
       ``test_sae_energy_is_near_the_hand_count``; run AA.
     - open: ``gc16x16:spec:sense_firing_energy``
   * - 40
     - Back-to-back reads with SAE low for 0.5 ns repeated the previous
       decision, and the lean form's trip point moved by up to 47 mV after
       1 ns of reset.
     - high
     - The project row ``sense_carry_over`` bisects the trip point after a
       decision of +50 and -50 mV and 2 ns of SAE low, and prints the move
       after 1 ns too. The built latch moves 0.6 mV after 2 ns and 0.9 mV
       after 1 ns at tt, 27 C, 1.2 V (run AB). At ss, -40 C, 1.08 V the
       bisection stops at an undecided step.
     - ``sense_carry_over_tt`` and ``sense_carry_over_ss`` in every
       ``signoff run``; ``tests/test_19_flip_and_carry.py``. The read path's
       back-to-back case belongs to the slice.
     - open: ``gc16x16:spec:sense_carry_over_ss``
   * - 41
     - The read energy's worst point is 85 C, 1.32 V, and the energy grows
       1.35 times from 27 C, 1.2 V, not as C V^2.
     - medium
     - ``sense_firing_energy`` is judged at 27 and 85 C and 1.2 and 1.32 V.
       The built latch grows 1.38 times, from 105.0 to 144.7 fJ (run AB).
     - ``sense_firing_energy`` in every ``signoff run``. The energy bench
       belongs to the slice.
     - open: ``gc16x16:spec:read_energy_tt``
   * - 42
     - With RBL floating the latch's flip point moves against the '1' as
       SAE's edge slows: -1 to -24 mV at 50 ps, -6 to -79 mV at 330 ps and
       -13 to -107 mV at 800 ps on the review's deck.
     - high
     - The datasheet bounds SAE's rise at the farthest latch at 350 ps, and
       the project row ``sense_flip_floating`` measures the flip at 50 ps and
       at that bound at four points. The built latch gives -29.8 to -69.8 mV
       at 50 ps and -82.8 to -158.3 mV at 350 ps (run AB), on the column's
       16.8 fF without its latch.
     - ``sense_flip_floating_tt``, ``_ff``, ``_fs`` and ``_ss`` in every
       ``signoff run``; ``tests/test_19_flip_and_carry.py``.
     - open: the four ``gc16x16:spec:sense_flip_floating`` rows
   * - 43
     - The energy measures named so far come to about 3.9 pJ for a 16-bit
       read, not 2 pJ.
     - high
     - Every form tried is recorded with its figures (the sense document,
       section 7.3). The smallest pair that keeps the offset rows, one
       shared delay (here, none), and the read path's measures are counted
       in the 16-bit budget of section 7.5, which still misses the row.
     - Run AA and ``sense_firing_energy``.
     - open: ``gc16x16:spec:read_energy_tt``
   * - F1
     - Without the SAE delay the tail draws current while the isolation
       devices are still on. With a 0.15 um tail the sampling bench's '1'
       was read as '0' at ff, 85 C, 1.32 V, and the same latch read it
       correctly with an ideal 100 ps delay on the tail's gate (run Z).
     - high
     - The tail is 0.35 um long, which slows its pull on the inputs while
       they are connected. Every one of the sampling bench's 20 points reads
       its data in run AB.
     - ``sense_sample_error`` in every ``signoff run``, whose bench fails a
       point where x0 misreads.
     - fixed
   * - F2
     - At tt, -40 C, 1.08 V an offset step near the trip point ended the
       sense phase with both outputs low, so that Q and QB both read high,
       when the latch nfets outweighed its pfets: 1.5 um nfets with 0.6 or
       0.8 um pfets on a 1.0 um2 pair under the half-width fault (run Z), and
       the earlier sizes without the delay in two of the rows' own samples
       (run AA).
     - high
     - The pair is 1.5 um2 a side and the pfets 0.8 um. Every one of the
       160 offset runs decides with and without the half-width fault in run
       AB. How far that margin reaches over other seeds is not known.
     - The offset rows and the ``sense_pair_half_width`` fault in every
       ``signoff run``.
     - fixed for the rows' seeds
   * - F3
     - The offset bench's DC sweep ran over +-128 mV, and the half-width
       fault on a four-finger pair has a DC offset up to 148 mV (190 mV on
       1.0 um fingers in run Z), so the
       estimate's post script failed and the fault's row gave no value
       instead of failing.
     - medium
     - The sweep runs over +-256 mV.
     - The ``sense_pair_half_width`` fault in every ``signoff run``.
     - fixed
   * - F4
     - The isolation devices' channel charge lifts FA and FB by about
       0.3 V as SAE rises, and the tail's fall pulls them back. With
       0.42 um isolation devices the lift was too small, and the lean form
       left a 5 mV input undecided at ss, -40 C, 1.08 V (run AA).
     - medium
     - The isolation devices stay at eight fingers of 1.0 um, which costs
       SAE's charge.
     - The sense bench's 5 mV decision at every corner, and run AA.
     - fixed

12 Findings of the kit's full KLayout deck
==========================================

The kit's KLayout deck ``sky130A.lydrc`` with its FEOL rules on was run over
the seven signed-off layouts of commit 679d1b3 (run AF of the run log). Table
11 lists what it found.

.. list-table:: Table 11. Findings of the kit's full KLayout deck.
   :header-rows: 1
   :widths: 4 26 7 25 23 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - G1
     - T3's gate contact lay 0.095 um inside the bitcell's right edge, so
       the bitcell's own npc enclosed it by 0.095 um, not the kit's 0.1 um
       (licon.15). A mirrored neighbour carries the npc on, but the lone
       bitcell held one such contact and the column, whose bitcells have no
       neighbour on their right, sixteen. The DRC of ``signoff run`` passed
       both in run AD, whose layouts are built from the same sources as
       commit 679d1b3's.
     - high
     - The bitcell's width takes the contact's npc enclosure as well as
       half of each cut's spacing, so the pitch is 3.875 um, and the latch,
       the precharge cell and the column follow it.
     - ``test_npc_encloses_every_poly_contact_in_the_cell_alone`` in
       ``tests/test_03_gc3t1d.py``, ``test_npc_encloses_every_poly_contact``
       for the precharge cell, the latch and the column, and run AF.
     - fixed
