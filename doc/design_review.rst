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
as an issue of the project. The severities are those of the reviews
themselves.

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
No bench of this project has yet produced a figure, and no extracted netlist
has yet been simulated.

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
     - Open, bench not built yet (step 2).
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
     - Open, bench not built yet (step 2).
   * - R3
     - A separate sign-off configuration for the primitives has no
       bench-measured row, and the sign-off command stops on an analog
       configuration without a [[spec]] row, so it could never pass.
     - high
     - The primitive instances are [[cell]] entries of signoff/puf_sa.toml,
       and the primitives' own locked limits file was removed (Section 2.1).
     - The drc and lvs items of the cells prim_diffpair, prim_diffpair_rows2
       and prim_guardring in signoff/puf_sa.toml. The mirror and tile instances join them in
       step 3.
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
     - Open, bench not built yet (step 3).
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
     - Open, bench not built yet (step 2).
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
     - Open, bench not built yet (step 2).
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
     - Open, bench not built yet (step 2 for offset and decision, step 3 for
       the array).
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
     - Open, bench not built yet (step 2).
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
     - Open, bench not built yet (step 2).
   * - R10
     - The hold latch and buffer take 0.8 ns to 1.2 ns at ss rather than the
       0.5 ns budgeted, and the SAE inverter had no line in the decision
       budget.
     - medium
     - The hold latch and buffer are budgeted at 0.8 ns with a 1.68/0.35
       PMOS stack and the SAE inverter at 0.1 ns, for 2.1 ns planned against
       the 3 ns limit (Section 1.5).
     - The decision_time row.
     - Open, bench not built yet (step 2).

2.3 Coverage by step
====================

Only R3 is covered today. Every other finding waits for a bench of step 2 or
step 3 of the order of work. The benches of step 2 are the offset, decision,
idle and power-up benches on the extracted netlist, tracked in the issue "Cell
model and the puf_sa benches". The benches of step 3 are the 16x16 model array
bench and the bank rail bench. The table below groups the findings by the step
that brings their coverage.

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
     - R1, R2, R5, R6, R7, R8, R9, R10, cases 1 and 2 of Section 3
   * - 3
     - array bench, bank rail bench
     - R4, R7, case 1 of Section 3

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

The port table of puf_sa in Section 4 of the mild-latch read-me now states this
load as the maximum on Q. The
decision, power-up and array benches must load Q with it. None of these benches
is built yet, so the case stands on the pending list as the project row
mildlatch:q_load. The decision and power-up benches come with step 2 and the
array bench with step 3. The speed-up of the logic path that R10 asks for must
be judged with this load in place.

3.2 Case 2, held bit in the offset bench
========================================

The offset bench of the plan leaves the hold latch in whatever state it comes
up in. If the offset shifts with the held bit, the bench sees only one of the
two offsets and the shift stays hidden. With a sigma of 6.5 mV and a shift of
6 mV between the held bits, for example, the bench reads a centred
0 +- 19.5 mV and passes the offset_3sigma bound of +-24 mV. In real reads,
where the held bit is the previous bit of the column, the offset reaches
25.5 mV.

The offset bench must set the hold latch to a known bit before each
comparison, find the offset once with a held 1 and once with a held 0, and
print the value of larger magnitude with its sign. The bench is not built yet,
so the case stands on the pending list as the project row
mildlatch:offset_held_bit. Measuring both held bits doubles the comparisons of
the offset bench and of the half-width fault, so the timing of one offset
sample in step 2 (R5) must be taken with the held-bit comparisons in place.

3.3 Pending rows
================

The two cases remain on the pending list under the project rows given in the
table below until their benches are built and pass.

.. list-table:: Pending project rows from the second review
   :header-rows: 1
   :widths: 10 34 36 20

   * - Case
     - Project row
     - Benches
     - State
   * - 1
     - mildlatch:q_load
     - decision and power-up (step 2), array (step 3)
     - Open, bench not built yet.
   * - 2
     - mildlatch:offset_held_bit
     - offset (step 2)
     - Open, bench not built yet.
