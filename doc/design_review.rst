..
   ---------------------------------------------------------------------
   design_review.rst    Findings against the read-path plan and their coverage
   ---------------------------------------------------------------------

==================================
mild-latch design review record
==================================

-------------------------------------------------------------------------------
1 Scope
-------------------------------------------------------------------------------

This document is the project's record of the findings raised against the
read-path plan, mild-latch architecture. Each finding is entered with the case
in which the design or its verification fails, its severity, the fix now in the
plan or the reason there is none, and the testbench or run that covers it. The
last column of each entry gives the state of that coverage at this revision of
the project.

Section 2 holds the findings R1 to R10 of the Design review of the read-path
plan. Section 3 holds the cases of a second review of the plan, which was filed
as an issue of the project. Section 4 holds the findings R11 to R19 of the
review of the first layout and of the review of the plan change that followed
it. Section 5 holds the findings R20 to R24 of the review of the plan for steps
5 to 9, which covers the model array, the release views, the scan chain, the
uniqueness study and the CI budget. The severities are those of the reviews
themselves. Figures of this project's benches name their run. Those of the
first layout come from the bench report, puf_sa bench report, first layout, and
those of the compact layout of step 3 from the layout report, puf_sa compact
layout and sizing, and from the CI run that closed step 3 (Section 4.1). Those
of the array bench of step 5 are given in the array report, puf_sa array read.

-------------------------------------------------------------------------------
2 Findings of the design review
-------------------------------------------------------------------------------

2.1 Basis of the findings
=========================

The review was held once, before design work, against the requirements and the
plan. It confirmed R3 by running the sign-off command on a skeleton
configuration and R2 by a DC sweep of the kit models at ss and -40 C. The
remaining findings rest on hand calculations, which the benches of step 2 of
the order of work are to confirm or refute.

After the fixes, the review simulated the starting sizes at schematic level,
without parasitics, on floating-bitline benches. Its figures are given in the
table below. They are the review's own results and not a run of this project.
The figures that this project's benches give on the extracted first layout
are in the state column of Section 2.2 and in the bench report, puf_sa bench
report, first layout.

.. list-table:: Schematic figures reported by the design review
   :header-rows: 1
   :widths: 26 44 30

   * - Figure
     - Condition
     - Reported value
   * - offset sigma
     - tt, 0.04 V common mode, 32 samples
     - 5.2 mV
   * - idle current
     - ff, 1.95 V, 125 C
     - 0.27 nA
   * - SAE to Q at 10 mV
     - ss, 1.60 V, at -40 C and at 125 C
     - 2.4 ns to 2.8 ns

The review judged R1, R2 and R9 to hold as fixed on these figures. It judged
that R10 does not yet hold, because the logic path leaves too little margin for
the delay that extraction adds, and it asked step 2 to make that path faster.

The review also found sound the cell-model currents, the bitline reset against
the strongest cell, the reset charge injection, the integration margin of the
weakest cell, the power-up, area and energy estimates, and both planted faults.
These items need no entry here.

2.2 Findings and coverage
=========================

The findings are listed in the table below. The fix column names the section
of mild-latch architecture that now carries the fix.

.. list-table:: Findings R1 to R10
   :header-rows: 1
   :widths: 5 30 7 28 17 13

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - At ff, 1.95 V and 125 C the minimum-length NMOS that hold the supply
       at rest, together with a short hvt tail switch, leak 3.5 nA to 6 nA
       in total against the 5 nA idle limit. One of these devices sits in an
       SAE inverter that the plan needed but did not list.
     - high
     - Every device that holds the supply at rest is an NMOS of at least
       0.5 um length, a pfet_01v8_hvt of at least 0.35 um, or a stack of two
       devices. MT is 8/0.5, the SAE inverter is listed, and the idle budget
       is 0.5 nA (Sections 1.3 and 1.5).
     - The idle bench and the idle_current row, at -40 C and 125 C at every
       corner, after a read of a 1 and after a read of a 0.
     - Measured, met. On the compact layout the idle bench gives at most
       3.64 nA, at ff and 125 C, over 100 ns from 1 us after a read (layout
       report Section 4.1). The devices that hold the supply at rest follow
       the leakage budget of the plan rather than the old rule, with the
       tail switch at 12/0.35 hvt (R11).
   * - R2
     - With hvt latch PMOS the sum of the latch thresholds at ss and -40 C
       is 1.83 V, above the supply, so regeneration stalls and the decision
       takes 3.5 ns to 5 ns. CI ran the slow corner only hot and would not
       have seen it.
     - high
     - The latch PMOS are pfet_01v8_lvt, for a threshold sum of 1.29 V, and
       the plan requires the sum to stay below 1.45 V when cold
       (Section 1.3). The locked decision_time row runs at -40 C and 125 C
       at every corner (Section 1.6).
     - The decision bench and the decision_time row.
     - Measured, met. The latch PMOS are pfet_01v8_lvt and the row runs
       at both temperatures. The compact layout gives 2.57 ns at ss and
       -40 C and 2.10 ns at 125 C (layout report Section 4.1).
   * - R3
     - A separate sign-off configuration for the primitives has no
       bench-measured row, and the sign-off command stops on an analog
       configuration without a [[spec]] row, so it could never pass.
     - high
     - The primitive instances are [[cell]] entries of signoff/puf_sa.toml,
       and the primitives' own locked limits file was removed (Section 2.1).
     - The drc and lvs items of the cells prim_diffpair, prim_diffpair_rows2,
       prim_guardring, prim_mirror, prim_mirror_ratio4, prim_tile_1x2 and
       prim_tile_2x4 in signoff/puf_sa.toml, and those of the bank
       puf_sa_bank, which the tile primitive places.
     - Covered, run by CI.
   * - R4
     - A bench that holds the tiled bank fails every row bound to puf_sa. A
       supply row read at the puf_sa pins has no margin at ss, so any rail
       drop fails it, while an ideal source makes it pass without meaning.
     - high
     - The array bench holds 16 instances of puf_sa, and supply_v is the
       supply applied at the port that feeds them, so a bench not fed from
       {vdd} fails. Rail drop across the bank is the project's own goal of at
       most 3% of the supply, on the bank extracted with resistance
       (Section 3.2).
     - The supply and array_read rows of the array bench, and the bank rail
       bench.
     - Step 5. The array bench is the xschem testbench xschem/array_tb.sch,
       which signoff runs as the bench named array, and the supply and
       array_read rows are built on it. Their figures at every corner are in
       the array report, puf_sa array read, Section 4. The rail drop across
       the bank is the bank_rail bench on the bank extracted with
       resistance, held at 3% by the project row bank_rail_drop and met at
       every corner (array report Section 7).
   * - R5
     - Bisection by alterparam and reset parses the kit models again at every
       step, 2,880 times with the half-width fault, for an estimated
       80 minutes to 140 minutes of CI on 2 cores against the 60 minute
       limit.
     - high
     - Each bisection step changes the bench sources with alter in one
       ngspice session per sample, and a step is one 10 ns comparison. The
       CI budget for 2 and 8 cores is in the plan, and a fault is built by a
       layout-only target (Section 4).
     - The timing of one offset sample in step 2, and the CI duration
       recorded with the core count of the machine.
     - Measured. One offset sample of four bisections takes 6.4 s to 6.9 s
       of one thread, and CI ends within 60 minutes on 2 cores (bench report
       Section 9).
   * - R6
     - When the hold latch already holds the bit, Q never moves and a bench
       that times Q finds no crossing or a false one. This happens at
       power-up, where the NOR2 latch settles before the first read, and in
       the decision bench, where a symmetric operating point can leave Q
       near mid-supply.
     - medium
     - Power-up is timed on the latch output of the first evaluation and is
       printed only when Q holds the expected bit after that read. The
       decision bench reads the opposite bit first (Sections 1.4 and 3.2).
     - The powerup and decision_time rows, each for both bit values.
     - Measured, met. The decision bench reads a large 0 first and times
       both signs. On the compact layout the power-up bench gives 34.70 ns at
       tt, 35.05 ns at ss and 34.51 ns at ff (layout report Section 4.1). On
       the first layout it gave no figure at ss.
   * - R7
     - The gate capacitance of the input pair, about 26 fF, exceeds that of
       the bitline, so the rise of SAE lifts both floating bitlines by about
       0.5 V and halves the overdrive of the pair. Benches driven from ideal
       sources never see this operating point.
     - medium
     - The offset and decision benches drive the comparator through 17 fF
       floating bitlines, set by bench switches that open 1 ns before SAE
       (Sections 1.3 and 3.2).
     - The offset and decision benches, and the array bench with its real
       bitlines.
     - Measured. In the decision bench at tt and -40 C both floating
       bitlines rise from 0.04 V to about 0.33 V within 1 ns of SAE. The array
       bench of step 5 reads the model array through its real floating
       bitlines at every corner, with the figures in the array report,
       puf_sa array read, Section 4.
   * - R8
     - The offset was to be measured at 0.2 V common mode only, but hard
       cells strobe near 0.04 V, where the overdrive of the input pair is
       higher and the offset can differ. The leakage figure quoted for 1.8 V
       was the 1.95 V value.
     - medium
     - The bisection runs at 0.04 V and at 0.2 V and prints the value of
       larger magnitude with its sign. The model figures are corrected
       (Sections 1.2 and 3.2).
     - The offset_sigma and offset_3sigma rows.
     - Measured. At tt the thresholds at 0.04 V common mode are -10.6 mV
       and -11.9 mV and those at 0.2 V are -1.9 mV and -3.1 mV, so the lower
       common mode sets the figure.
   * - R9
     - With the kit's voff mismatch and a gain of only 3.4 to 4 before
       regeneration, the latch pairs take the offset sigma to 6 mV to
       10.5 mV. No budget line covered the systematic mean, to which a 1%
       imbalance of the drain capacitances alone adds about 2.5 mV.
     - medium
     - The budget uses the kit slopes with voff, the latch pairs start at
       2/0.5, the target sigma is 5.1 mV, and a symmetric layout of the
       drain and output nodes holds the mean within 2 mV (Section 1.5).
     - The offset_sigma and offset_3sigma rows on the extracted netlist.
     - Measured, met. On the compact layout sigma over the 40 CI seeds is
       5.20 mV at tt, 5.25 mV at ss and 5.74 mV at ff, and the offset
       without mismatch is one half step of the bisection (0.625 mV) at every
       corner (layout report Section 4.1). The first layout's wiring gave
       -11.9 mV at tt (R12, R17).
   * - R10
     - The hold latch and buffer take 0.8 ns to 1.2 ns at ss rather than the
       0.5 ns budgeted, and the SAE inverter had no line in the decision
       budget.
     - medium
     - The hold latch and buffer are budgeted at 0.8 ns with a 1.68/0.35
       PMOS stack and the SAE inverter at 0.1 ns, for 2.1 ns planned against
       the 3 ns limit (Section 1.5).
     - The decision_time row.
     - Measured, met. At ss and -40 C the hold latch and the buffer took
       1.16 ns of the 2.78 ns from SAE to a falling Q at the starting sizes of
       the compact layout (layout report Section 4.2). Wider NOR2 pull-ups
       on the LA and LB side and a faster SAE inverter bring the row to
       2.57 ns there.

2.3 Coverage by step
====================

The benches of step 2 of the order of work, the offset, decision, idle and
power-up benches on the extracted netlist, measure R1, R2 and R5 to R10. On the
first layout only R1 was met, because that layout with the first sizes was both
slow and offset by its wiring. The compact layout of step 3, drawn as one half
and its point image, meets them all at every corner. Step 5 brings the
16x16 model array bench and the bank rail bench. It also gives each planted fault a build that makes only the layouts its
check reads, and it records the 2-core wall time of its closing CI run. In the
same step the project README states the rule for tagging a release. The
findings of Section 5 that fall to steps 6 and 7 are planned and not built yet.
The table below groups the findings by the step that brings or completes their
coverage.

.. list-table:: Findings by step of the order of work
   :header-rows: 1
   :widths: 12 50 38

   * - Step
     - Covering items
     - Findings and cases
   * - 1
     - drc and lvs of the primitive instances
     - R3
   * - 2
     - offset, decision, idle and power-up benches, timing of one offset
       sample
     - R1, R5, R6, R7, R8, R14, R15, R18, cases 1 and 2 of Section 3
   * - 3
     - the same benches on the compact layout at the starting sizes, the
       pair-balance check
     - R2, R9, R10, R11, R12, R13, R16, R17
   * - 5
     - array bench, bank rail bench, fault builds of only the layouts that
       each check reads, 2-core wall time of the closing CI run, the release
       rule and plan of the project README
     - R4, R7, R20, R23, case 1 of Section 3
   * - 5, repair
     - command bench of the decision deck at the kit's wiring extremes and
       its row decision_time_wiring, the shorter input pair
     - R22
   * - 6
     - release views with the lef, rebuilt and datasheet checks
     - R21
   * - 6, repair
     - the row decision_time_sae_edge, which holds the decision time at ss and
       -40 C with SAE rising 1.0 ns from 10% to 90%, the edge that the
       datasheet states
     - R11, R22
   * - 7
     - device-by-device budget of the scan cell, scan and scan_idle rows of
       the chain
     - R24

-------------------------------------------------------------------------------
3 Cases of the second review
-------------------------------------------------------------------------------

3.1 Case 1, load on Q
=====================

The plan defines no load on Q. The decision bench could therefore meet the
3 ns limit with Q unloaded while the cell misses it in use. At ss, 1.60 V and
-40 C the pull-up of the output buffer, a pfet_01v8_hvt of 0.84/0.35, has about
0.49 V of overdrive. The case estimates that the input of a scan flip-flop and
its wire add about 10 fF, and that this load adds about 0.5 ns to the decision
time at that corner. Added to the upper end of the review's schematic figure,
that is more than the limit allows.

The port table of puf_sa in Section 4 of the project README now states this
load as the maximum on Q. The offset, decision, idle and power-up benches load
Q with 10 fF. With that load the first layout takes 3.59 ns at tt and -40 C and
6.80 ns at ss and 125 C from SAE to Q. The array bench of step 5 carries the
same load on each of its sixteen Q outputs, so the project row mildlatch:q_load
has left the pending list. The speed-up of the logic path that R10 asks for is
judged with this load in place.

3.2 Case 2, held bit in the offset bench
========================================

The offset bench of the plan leaves the hold latch in whatever state it comes
up in. If the offset shifts with the held bit, the bench sees only one of the
two offsets and the shift stays hidden. With a sigma of 6.5 mV and a shift of
6 mV between the held bits, for example, the bench reads a centred
0 +- 19.5 mV and passes the offset_3sigma bound of +-24 mV. In real reads,
where the held bit is the previous bit of the column, the offset reaches
25.5 mV.

The offset bench sets the hold latch with a large input before each
comparison, finds the offset once with a held 1 and once with a held 0 at each
common mode, and prints the value of larger magnitude with its sign. A sample
whose set read leaves the wrong bit prints no figure. On the first layout
without mismatch at tt the held bit moves the threshold by 1.25 mV, one step
of the bisection, at both common modes. The timing of one offset sample,
6.4 s to 6.9 s of one thread, was taken with the held-bit comparisons in place.
The case is closed, and the project row mildlatch:offset_held_bit was removed
from the pending list.

3.3 Pending rows
================

The states of the two cases on the pending list are given in the table below.

.. list-table:: Pending project rows from the second review
   :header-rows: 1
   :widths: 10 34 36 20

   * - Case
     - Project row
     - Benches
     - State
   * - 1
     - mildlatch:q_load
     - offset, decision, idle and power-up (step 2), array (step 5)
     - Closed, row removed. The array bench carries the load.
   * - 2
     - mildlatch:offset_held_bit
     - offset (step 2)
     - Closed, row removed.

-------------------------------------------------------------------------------
4 Findings of the review of the first layout and of the plan change
-------------------------------------------------------------------------------

4.1 Basis of the findings
=========================

The first whole layout of puf_sa (project commit fd5a69a) was simulated after
extraction with benches written outside the project. Findings R11 to R15 came
from that review. The plan that changed after it went to one more review
against the requirements, and findings R16 to R19 came from it. Both
reviews eased no requirement.

The benches of this project were then run on the same first layout, and later
on the compact layout of step 3. Their figures are entered in the last column
below, each with its run. CI of the first layout names the sign-off run inside
.ci/run on a clean clone of project commit 2d6611e, and the bench report is
puf_sa bench report, first layout. The compact layout's figures come from
signoff sim at project commit 82c3915 (layout report, puf_sa compact layout and
sizing) and from .ci/run on a clean clone of project commit d28b2cb, which
gave the same figures.

4.2 Findings and coverage
=========================

The findings are listed in the table below. The fix column names the section
of mild-latch architecture that now carries the fix.

.. list-table:: Findings R11 to R19
   :header-rows: 1
   :widths: 5 28 7 24 16 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State and figures
   * - R11
     - After extraction SAE to Q at 10 mV takes 6.2 ns to 6.3 ns at ss,
       1.60 V, -40 C and 5.2 ns to 6.5 ns at 125 C against 3 ns. The kicked
       bitlines leave the input pair little overdrive, the latch spends
       1.6 ns in its common-mode phase, and the NOR2 and its PMOS stack add
       2.4 ns.
     - high
     - New starting sizes for the SAE inverter, tail, latch, input pair,
       hold latch and buffer, and a leakage budget in place of the old rule
       (Sections 1.3 and 1.5).
     - The decision_time row at -40 C and 125 C at every corner.
     - Met on the compact layout: 2.57 ns at ss, -40 C, 2.10 ns at ss,
       125 C and 1.39 ns at tt, -40 C (CI at d28b2cb). The first layout gave
       6.32 ns, 6.80 ns and 3.59 ns at ss, -40 C, ss, 125 C and tt, -40 C.
       The row holds with up to 30% more wiring capacitance than extracted
       at ss, -40 C (layout report Section 6).
   * - R12
     - The unequal wiring of the pairs gives a systematic offset of -10.5 mV
       at tt, and with mismatch the mean - 3 sigma falls near the -24 mV
       bound.
     - high
     - A mirror-symmetric layout of every matched pair of nets, with
       capacitances equal within 2%, and a compact latch core (Sections 1.3
       and 2.2).
     - The offset_3sigma row, the goal spec.offset_systematic and the
       capacitances of the pairs.
     - Met on the compact layout (CI at d28b2cb): the offset without
       mismatch is +-0.625 mV, one half step of the bisection, at every
       corner, and offset_3sigma runs from -17.62 mV to 16.81 mV at its worst
       corner, ff. The pair-balance check finds every capacitance, junction
       and coupling of the pairs equal to the last digit. The first layout
       gave -11.9 mV at tt and -13.1 mV at ff without mismatch.
   * - R13
     - An lvt input pair is the fastest variant but gives 10.8 mV of offset
       sigma.
     - medium
     - The input pair stays pfet_01v8, at 12/0.35 (Section 1.5).
     - The offset_sigma row.
     - Met. The compact layout draws the input pair as pfet_01v8 12/0.35,
       and offset_sigma is at most 5.74 mV, at ff (CI at d28b2cb).
   * - R14
     - Four bisections of 9 steps of an 18.5 ns transient would cost about
       26 s a sample, which 2 cores cannot afford with the rest of CI.
     - high
     - Two reads a comparison at a coarser time step, the held bit set by
       alter, and 12 CPU seconds a sample (Sections 3.2 and 4).
     - The timing of one offset sample and the CI duration.
     - Measured: a sample of 36 transients of 20.5 ns at a 50 ps maximum
       step takes 6.4 s to 6.9 s of one thread (bench report Section 9).
   * - R15
     - The rest current decays for microseconds after a read, so a window
       right after the read fails a design that meets the limit at rest.
     - medium
     - The window is 100 ns from 1 us after the read, stated in the
       datasheet (Section 3.2).
     - The idle_current row.
     - Measured in CI at d28b2cb: at most 3.64 nA at ff, 125 C, on the
       compact layout. On the first layout the same deck gave 1.10 nA, and
       with its window moved 5.09 nA at 0.1 us, 1.61 nA at 0.5 us and
       0.82 nA at 2 us (bench report Section 5).
   * - R16
     - A single ABBAABBA row with shared diffusion gives one side three drain
       strips and the other two, an imbalance that the extracted wiring does
       not show.
     - high
     - Device junctions on each pair net are compared as well, couplings to
       another pair are compared as mirror images, the pairs use two rows or
       separate diffusions, and the systematic offset is held within +-2 mV
       (Sections 1.3 and 3.2).
     - The project's pair-balance check and the goal
       spec.offset_systematic.
     - Met. The pair-balance check (check/pair_balance.tcl) runs in CI
       after signoff on the netlist that signoff extracts and compares 51
       items, among them the drain and source areas and perimeters of each
       pair net and the couplings to other pairs as images. All agree to the
       last digit on the compact layout, and the goal
       spec.offset_systematic is met at +-0.625 mV (CI at d28b2cb). On the
       first layout the goal was missed at -13.1 mV at ff.
   * - R17
     - The offset budget rested on 12-sample figures, and the first layout's
       40 samples gave a mean - 3 sigma of -27.6 mV.
     - medium
     - A budget of 5 mV sigma after extraction and a mean within 2 mV
       (Section 1.5).
     - The offset_sigma and offset_3sigma rows.
     - Met on the compact layout: 5.20 mV at tt, 5.25 mV at ss and 5.74 mV
       at ff over the 40 CI seeds (CI at d28b2cb), against 5 mV planned. On
       the first layout 160 samples at tt gave 5.56 mV. The printed figure
       has two branches, so its 40-sample sigma scatters more than 11%
       (bench report Section 5).
   * - R18
     - Four bisections at the first measured rate take about 17.6 s a
       sample, a 12 ns transient cannot hold the 5 ns windows, and the CI
       table left out installs, the fault's rebuild and the rail bench.
     - medium
     - The bench keeps the 5 ns windows, reads Q after the evaluate window
       and bisects over +-320 mV, and the CI table holds every part
       (Sections 3.2 and 4).
     - The timing of one offset sample and the CI duration.
     - Measured: 6.4 s to 6.9 s a sample on the first layout, and the CI
       duration on 2 and on 8 cores is in the bench report, Section 9. On
       the first layout the comparator did not resolve within the window at
       ss and the systematic figure ran to -319.4 mV as planned. The compact
       layout resolves at every corner.
   * - R19
     - The cross-coupled PMOS share no terminal, so a row with shared
       diffusion would merge DA with DB or LA with LB.
     - medium
     - Such a pair keeps every unit in its own diffusion (Section 2.1).
     - The LVS of puf_sa.
     - Covered in CI: lvs of puf_sa passes. In the compact layout M3 and M4
       are each two units in their own diffusion on their own half of the
       block, so no strip of one is shared with the other.

-------------------------------------------------------------------------------
5 Findings of the review of the plan for steps 5 to 9
-------------------------------------------------------------------------------

5.1 Basis of the findings
=========================

The plan for the model array, the release views, the scan chain, the
uniqueness study and the CI budget went to one more review. Its one reviewer
saw the requirements, the whole plan, the earlier findings and the landed
project at project commit 97f6ada, and read for faults in ordinary operation,
at limits and mode changes, and against the budgets. The review reported five
findings, R20 to R24. Each was checked against the landed reports and the
kit's files, and the plan was fixed for each. The review eased no requirement.

The state column gives the coverage at this revision of the project, with
which step 5 closes and the array bench is built. Findings that fall to a
later step are planned there and have no bench or check yet.

5.2 Findings and coverage
=========================

The findings are listed in the table below. The fix column names the section
of mild-latch architecture that now carries the fix.

.. list-table:: Findings R20 to R24
   :header-rows: 1
   :widths: 5 28 7 24 16 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R20
     - The 2-core CI run at project commit 79d2db9 took 1782 s, of which the
       faults check took 1175 s (layout report Section 9). signoff gives each
       fault a share of the cores, so the 120 offset samples of the
       half-width fault run on one core. The plan's 40 minutes assumed both
       cores busy throughout and had no line for the short form of the
       uniqueness study. As first planned, that form read the whole key
       through SO, about 6 minutes a run and about 90 CPU minutes for three
       dies at five conditions.
     - high
     - The short form reads Q directly, at tt only, in three runs of about
       64 s. The CI budget has lines for it and for the wiring bench and
       comes to about 50 minutes on 2 cores. Each step from 5 on records the
       2-core wall time of its closing CI run, and step 5 gives each fault a
       build that makes only the layouts its check reads, in parallel
       (Sections 3.6 and 4).
     - The 2-core wall time of the closing CI run of each step from 5 on.
     - Step 5. The fault builds make only the layouts their checks read.
       The 2-core wall time of the closing CI run is recorded in the array
       report, puf_sa array read, Section 8.
   * - R21
     - A generated view that names the commit it was made from differs from
       the copy that CI builds again at the next commit. The [[rebuilt]]
       check and the datasheet comparison would then fail at every landing,
       and a gate would depend on the commit hash. A make target that writes
       straight into lef/ would let [[rebuilt]] compare a file with itself.
     - high
     - Views are built into build/ and compared with the committed copies.
       A view names its generator and a digest of its input files, never a
       commit, and a datasheet figure names its run by configuration, bench,
       corner and input digest. Commits are named only in CI logs and in
       prose reports (Section 3.5).
     - The lef and [[rebuilt]] checks and the datasheet comparison in CI,
       with the comparison's cases in tests/datasheet.test.
     - Step 6. layout/lef.tcl writes each LEF into build/lef/ with its
       generator and the sha256 of its inputs in its first lines, and the
       sign-off run compares it with the copy in lef/. doc/datasheet.py
       writes the specification table into build/datasheet/ with the
       configuration, the run folder and the design digest, and CI fails
       when it differs from the datasheet's table. A figure alone in its
       cell may differ by one unit of its last decimal, which the CI run
       of the release views showed ngspice to need (array report,
       Section 8).
   * - R22
     - At ss and -40 C the decision time is 2.569 ns at the extracted
       wiring, 2.958 ns with every wiring capacitor scaled by 1.3 and
       3.090 ns at 1.4 (layout report Section 6). The kit's OpenRCX max file
       gives 1.25 to 1.29 times the nominal ground capacitance on li1, met1
       and met2 and about 1.47 times on met3 and met4, so 1.3 is not the
       upper end. The review puts the decision time at about 3.2 ns for a
       factor of 1.48. The scaled run was made outside CI and only stated,
       so its miss gated nothing.
     - high
     - The wiring factors are taken from the kit's max and min files,
       weighted per net by layer from Magic's .ext files, or else the
       largest and smallest layer ratios, about 1.48 and 0.82. A command
       bench in CI scales the wiring capacitors of the signed-off netlist by
       the high factor at ss and the low factor at ff and runs the decision
       deck at both temperatures, judged by a project row held to the
       decision-time limit. puf_sa is sped up until that row holds. The
       'tool:' row stays, because signoff still applies no wiring corner
       (Section 1.6).
     - The project row of the command bench, and the resize of puf_sa that
       follows it.
     - Covered. The command bench decision_wiring scales each wiring
       capacitor by per-net factors from the kit's OpenRCX max and min files
       (1.25 to 1.44 at high C, 0.84 to 1.03 at low C) and its row
       decision_time_wiring runs in CI. The input pair is now 0.25 um long,
       and the row gives 2.595 ns at ss and -40 C, 13.5% below the limit
       (layout report Sections 5.3 and 6). The pending row
       mildlatch:wiring_corners stays with its 'tool:' reason.
   * - R23
     - The pending list holds the rows of release two and a 'tool:' row that
       no attempt can clear. Under the rule that no release is cut while the
       list holds a row, release one could never be tagged. The rule is the
       project's own and stays, and the list holds every unbuilt row of the
       specification, release two's included.
     - high
     - Release one is the content of steps 5 and 6. Its tag waits until the
       pending list is empty, or holds only rows that three recorded
       attempts show out of reach, and a row whose reason starts with
       'tool:' also holds it. The rival mirror-input sense amplifier is the
       project's own study and no part of the specification, so the plan in
       the project README names it instead of the pending list
       (Section 5).
     - The plan and release rule of the project README, and the pending
       list.
     - Covered. The rival mirror-input sense amplifier has moved from the
       pending list to the plan in the project README, which states that
       the tag of a release waits until the pending list is empty, or holds
       only rows that three recorded attempts show out of reach, and that a
       'tool:' row also holds it.
   * - R24
     - With CK low at least three PMOS of a static master-slave scan cell
       hold the supply whatever the stored bit. A pfet_01v8_hvt of 0.15 um
       length leaks 0.94 nA per um at ff, 125 C, so three 0.42 um devices
       alone take about 1.2 nA, over the 1 nA a cell that the plan sets, and
       the multiplexer, the SE inverter, the buffer and the NMOS add to
       that.
     - medium
     - Every PMOS that holds the supply at rest is a pfet_01v8_hvt of at
       least 0.35 um length or a stack of two devices, and every such NMOS
       is at least 0.25 um long. The cell gets a device-by-device budget of
       idle current and of CK to SO before it is drawn. The CK-to-SO goal is
       3 ns with 10 fF, which leaves 7 ns of the 10 ns shift period
       (Section 1.7).
     - The scan_idle and scan rows of the chain.
     - Planned for step 7. The scan cell's device-by-device budget comes
       before it is drawn. Not built yet.
