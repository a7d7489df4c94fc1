..
   ---------------------------------------------------------------------
   crossings.rst    Figures of puf_sa at the corner crossings
   ---------------------------------------------------------------------

================================
puf_sa figures at the crossings
================================

-------------------------------------------------------------------------------
1 Purpose
-------------------------------------------------------------------------------

The specification of puf_sa holds from 1.60 V to 1.95 V and from -40 C to
125 C. CI runs three corners from the locked limits file, and each corner ties
one process to one supply and one set of passives. The decision-time and
idle-current rows run each corner at -40 C and at 125 C, while the offset and
power-up rows run each corner at its own temperature only. The corners that
CI runs are given in the table below.

.. list-table:: Corners of the CI configuration
   :header-rows: 1
   :widths: 14 14 14 30 28

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C, and -40 C and 125 C for decision and idle
     - typical
   * - ss
     - ss
     - 1.60 V
     - 125 C, and -40 C for decision and idle
     - high R, high C
   * - ff
     - ff
     - 1.95 V
     - -40 C, and 125 C for decision and idle
     - low R, low C

The ranges of the specification also allow combinations that no CI corner
holds. These crossings are run once outside CI, and the corners count as
closed only after they have been run (architecture Section 1.6). This report
gives the offset, decision-time, idle-current and power-up figures of the
extracted puf_sa at each crossing. The offset, decision-time and idle-current
figures are given with the wiring at its extracted value and with the wiring
scaled to the kit's corner of the crossing.

-------------------------------------------------------------------------------
2 Design and benches
-------------------------------------------------------------------------------

2.1 Design under test
=====================

The design is puf_sa at project commit f9f6552, the two-half layout with the
input pair M1 and M2 at 0.25 um of the layout report (puf_sa compact layout
and sizing, Section 5). Its layout, schematic and bench sources are those of
that commit. Every run simulates the netlist that signoff extracts from
build/gds/puf_sa.gds with Magic, and signoff checks that netlist against the
xschem netlist with netgen. The digest that signoff recorded for
build/gds/puf_sa.gds begins cf58a00fb79c, and the sign-off run of the CI
configuration in the same build recorded the same digest.

2.2 Benches
===========

The four deck benches are benches/offset.sp, benches/decision.sp,
benches/idle.sp and benches/powerup.sp, unchanged from CI. Their methods are
those of architecture Section 3.2. The offset bench bisects over +-320 mV in
nine steps at common modes of 0.04 V and 0.2 V, after a held 1 and a held 0,
and prints the value of largest magnitude. The decision bench prints the
larger of SAE to Q at +10 mV and at -10 mV. The idle bench prints the larger
mean supply current over 100 ns from 1 us after a read of a 1 and of a 0.
The power-up bench prints the time from the start of the supply ramp to the
first evaluation's latch output at half the supply.

signoff applies the res and cap settings of a corner only by selecting the
kit's model files, which leave the fixed wiring capacitors of the extracted
netlist as they are. The command bench benches/decision_wiring.tcl therefore
scales them itself. It reads the side of the wiring corner from the kit's
rescap file that the corner header includes, and scales every wiring
capacitor by per-net factors at the high side when that file says cap high,
at the low side when it says cap low, and by 1.0 when it says cap typical.
The factors come from check/wiring_factors.tcl, which weights the ratios of
the kit's OpenRCX max and min rule files to the nominal file by the layers of
each net (layout report, Section 6.2). A coupling capacitor takes the larger
factor of its two nets at the high side and the smaller at the low side.

Without an option the command bench runs the decision deck on the scaled
copy. With ``-deck FILE`` it runs the named deck there instead, so that one
command serves the offset and idle decks too. The bench takes the figures
that the deck prints with ``print`` in its control block and passes each one
through as printed. When the deck echoes its own notice in place of a figure,
such as a wrong bit held, the bench passes that line through and prints no
figure, so the row fails for want of a value. The bench fails when ngspice
reports an error, when a figure is printed twice or is no number, and when
neither a figure nor a notice appears. Besides the deck's figures it prints
the total wiring capacitance as extracted and after scaling as wiring_fF and
wiring_scaled_fF, and their ratio as wiring_ratio. The three command benches
of the crossings are given in the table below.

.. list-table:: Command benches on the scaled wiring
   :header-rows: 1
   :widths: 22 44 34

   * - Bench
     - Command
     - Figure
   * - decision_wiring
     - tclsh benches/decision_wiring.tcl
     - decision_ns
   * - offset_wiring
     - tclsh benches/decision_wiring.tcl -deck benches/offset.sp
     - offset_mv
   * - idle_wiring
     - tclsh benches/decision_wiring.tcl -deck benches/idle.sp
     - idle_na

Each sample of offset_wiring reads the mismatch of its seed from the signoff
header, as the offset bench does. At the typical side the scaled copy is the
netlist itself. Three samples of the offset and idle benches at tt, and one
run of the idle bench there without mismatch, made with ``signoff sim``
before the crossings run, gave the same figures from the deck bench and from
the command bench in every run.

-------------------------------------------------------------------------------
3 Crossings
-------------------------------------------------------------------------------

3.1 Conditions
==============

The crossings that were run are given in the table below. The names in the
first column are the corner names of signoff/crossings.toml (Section 3.2).
The command benches take their side from the C of the passives column.

.. list-table:: Crossings of process, supply, temperature and passives
   :header-rows: 1
   :widths: 24 14 12 14 16 20

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
     - Combination
   * - ss_cold
     - ss
     - 1.60 V
     - -40 C
     - high R, high C
     - slow and cold
   * - ff_low_supply_hot
     - ff
     - 1.60 V
     - 125 C
     - low R, low C
     - fast and hot at low supply
   * - ss_low_rc_cold
     - ss
     - 1.60 V
     - -40 C
     - low R, low C
     - slow transistors, fast passives
   * - ss_low_rc_hot
     - ss
     - 1.60 V
     - 125 C
     - low R, low C
     - slow transistors, fast passives
   * - ff_high_rc_cold
     - ff
     - 1.95 V
     - -40 C
     - high R, high C
     - fast transistors, slow passives
   * - ff_high_rc_hot
     - ff
     - 1.95 V
     - 125 C
     - high R, high C
     - fast transistors, slow passives

The slow and cold crossing has the conditions of the ss corner of the
decision and idle rows at -40 C, so CI already runs it for those rows. It is
listed here because the crossing applies to every row, and the offset and
power-up rows run ss at 125 C only.

3.2 Configuration
=================

The locked limits file cannot be edited, and ``signoff sim`` can override the
supply and the temperature of a corner but not its passives. The crossings are
therefore held in a separate configuration, signoff/crossings.toml, that CI
never runs. It is an analog configuration for the sky130 kit with the same
library paths and the same cell puf_sa as the CI configuration. Each crossing
and each temperature is a corner of its own, so each runs exactly once and no
row needs an ``at`` key. signoff refuses a configuration without a typical
corner, so the file also holds the tt corner of the locked file, and every row
names the six crossings in its corners list and leaves tt out. The rows are
given in the table below. Each carries the limit of the row of the same
figure in the locked limits file, and the offset rows take 40 fixed-seed
samples at each crossing as the CI rows do.

.. list-table:: Rows of the crossings configuration
   :header-rows: 1
   :widths: 26 30 22 22

   * - Row
     - Figure
     - Statistic
     - Limit
   * - offset_sigma
     - offset.offset_mv
     - sigma of 40 samples
     - at most 8 mV
   * - offset_3sigma
     - offset.offset_mv
     - mean +- 3 sigma of 40 samples
     - -24 mV to 24 mV
   * - decision_time
     - decision.decision_ns
     - one run
     - at most 3 ns
   * - idle_current
     - idle.idle_na
     - one run
     - at most 5 nA
   * - powerup
     - powerup.powerup_ns
     - one run
     - at most 100 ns
   * - offset_sigma_wiring
     - offset_wiring.offset_mv
     - sigma of 40 samples
     - at most 8 mV
   * - offset_3sigma_wiring
     - offset_wiring.offset_mv
     - mean +- 3 sigma of 40 samples
     - -24 mV to 24 mV
   * - decision_time_wiring
     - decision_wiring.decision_ns
     - one run
     - at most 3 ns
   * - idle_current_wiring
     - idle_wiring.idle_na
     - one run
     - at most 5 nA

The rows with the suffix _wiring are the project's own. Only
decision_time_wiring is also a row of the CI configuration, and offset_wiring
and idle_wiring stand in the crossings configuration alone. ``signoff
validate signoff/crossings.toml`` reports that the keys, types and limits are
valid.

3.3 Commands
============

The commands below were run in that order in the project working tree at
commit f9f6552, after the full build of that tree had ended, with PDK_ROOT set
to the folder that holds sky130A and OMP_NUM_THREADS set to 1.

::

    signoff validate signoff/crossings.toml
    signoff sim -j 3 signoff/crossings.toml idle idle_wiring offset offset_wiring \
        --corner tt --samples 3 --out /tmp/work_crossings/sim_tt
    signoff run signoff/crossings.toml -j 3

The ``signoff sim`` command is the tt comparison of Section 2.2. The
``signoff run`` command ran every check of the configuration and every row at
all six crossings, and wrote its logs to build/signoff/crossings. Each
simulation used one ngspice thread, and signoff ran at most three at once.

-------------------------------------------------------------------------------
4 Results
-------------------------------------------------------------------------------

4.1 Verdict and run time
========================

Every figure of this section comes from the ``signoff run`` of Section 3.3.
Its DRC, LVS and extraction of puf_sa passed, and its verdict was SIGNOFF FAIL,
because the spec check met 8 of its 10 items and missed offset_3sigma and
offset_3sigma_wiring at ff_high_rc_hot (Section 4.2). The run made 510
simulations, of which 480 were offset samples. The spec check took 1120 s,
and the whole run took 18 minutes 41 seconds of wall time and 3348 CPU
seconds on three cores, so an offset sample took under 7 CPU seconds on
average. The extraction for the wiring factors, which every run of a command
bench at the high or the low side repeats, took 0.7 s when it was timed
alone.

Every run of both decision benches read the right bit in all three reads,
every run of both idle benches held the right bit, every power-up run gave
the expected bit in both columns, and every offset sample set its held bit in
all 36 comparisons. Every run of a command bench at the high side scaled the
156.52 fF of extracted wiring to 210.17 fF, a ratio of 1.3428, and every run
at the low side to 137.10 fF, a ratio of 0.8759.

4.2 Offset
==========

The offset figures at the extracted wiring, from the offset bench, are given
in the table below. The mean and both ends of mean +- 3 sigma follow from the
values that signoff reported for the offset_3sigma row.

.. list-table:: Offset over 40 samples, extracted wiring
   :header-rows: 1
   :widths: 24 14 12 16 16 18

   * - Crossing
     - Sigma, mV
     - Mean, mV
     - Mean - 3 sigma, mV
     - Mean + 3 sigma, mV
     - Against 8 mV and +-24 mV
   * - ss_cold
     - 5.939
     - 1.625
     - -16.192
     - 19.442
     - pass
   * - ff_low_supply_hot
     - 5.957
     - 1.344
     - -16.528
     - 19.215
     - pass
   * - ss_low_rc_cold
     - 5.939
     - 1.625
     - -16.192
     - 19.442
     - pass
   * - ss_low_rc_hot
     - 6.042
     - 1.688
     - -16.438
     - 19.813
     - pass
   * - ff_high_rc_cold
     - 5.886
     - 1.469
     - -16.190
     - 19.127
     - pass
   * - ff_high_rc_hot
     - 7.564
     - 1.313
     - -21.378
     - 24.003
     - miss of offset_3sigma

The offset figures with the wiring scaled, from the offset_wiring bench, are
given in the table below.

.. list-table:: Offset over 40 samples, scaled wiring
   :header-rows: 1
   :widths: 24 14 12 16 16 18

   * - Crossing
     - Sigma, mV
     - Mean, mV
     - Mean - 3 sigma, mV
     - Mean + 3 sigma, mV
     - Against 8 mV and +-24 mV
   * - ss_cold
     - 6.150
     - 1.813
     - -16.636
     - 20.261
     - pass
   * - ff_low_supply_hot
     - 5.936
     - 1.375
     - -16.434
     - 19.184
     - pass
   * - ss_low_rc_cold
     - 5.939
     - 1.625
     - -16.192
     - 19.442
     - pass
   * - ss_low_rc_hot
     - 6.002
     - 1.688
     - -16.318
     - 19.693
     - pass
   * - ff_high_rc_cold
     - 6.028
     - 1.438
     - -16.648
     - 19.523
     - pass
   * - ff_high_rc_hot
     - 7.892
     - 1.469
     - -22.209
     - 25.146
     - miss of offset_3sigma_wiring

Both offset_sigma rows are met at every crossing, with a worst of 7.564 mV at
the extracted wiring and 7.892 mV at the scaled wiring, both at
ff_high_rc_hot. Both offset_3sigma rows miss at ff_high_rc_hot, by 0.003 mV
at the extracted wiring and by 1.146 mV at the scaled wiring. Section 5.1
discusses the miss.

4.3 Decision time
=================

The decision times are given in the table below. delay_rise, delay_fall and
decision_ns come from the decision bench, and the scaled figure comes from
the decision_wiring bench.

.. list-table:: Decision time at the crossings
   :header-rows: 1
   :widths: 22 13 13 14 12 14 12

   * - Crossing
     - delay_rise, ns
     - delay_fall, ns
     - decision_ns, ns
     - wiring_ratio
     - Scaled wiring, ns
     - Against 3 ns
   * - ss_cold
     - 1.9907
     - 2.2083
     - 2.2083
     - 1.3428
     - 2.5949
     - pass
   * - ff_low_supply_hot
     - 1.2934
     - 1.4354
     - 1.4354
     - 0.8759
     - 1.3689
     - pass
   * - ss_low_rc_cold
     - 1.9907
     - 2.2083
     - 2.2083
     - 0.8759
     - 2.0905
     - pass
   * - ss_low_rc_hot
     - 1.7593
     - 1.9585
     - 1.9585
     - 0.8759
     - 1.8677
     - pass
   * - ff_high_rc_cold
     - 0.79647
     - 0.87695
     - 0.87695
     - 1.3428
     - 1.0168
     - pass
   * - ff_high_rc_hot
     - 0.92155
     - 1.0214
     - 1.0214
     - 1.3428
     - 1.1783
     - pass

Both decision rows meet the limit at every crossing. The worst is 2.5949 ns at
ss_cold with the wiring scaled, and the -10 mV read, in which Q falls, is the
slower read at every crossing.

4.4 Idle current
================

The idle currents are given in the table below. The currents after a held 1
and a held 0 come from the idle bench, and the scaled figure from the
idle_wiring bench.

.. list-table:: Idle current at the crossings
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Crossing
     - After a 1, nA
     - After a 0, nA
     - idle_na, nA
     - Scaled wiring, nA
     - Against 5 nA
   * - ss_cold
     - 2.1513
     - 2.1332
     - 2.1513
     - 1.9627
     - pass
   * - ff_low_supply_hot
     - 3.5491
     - 3.5509
     - 3.5509
     - 3.4696
     - pass
   * - ss_low_rc_cold
     - 2.1513
     - 2.1332
     - 2.1513
     - 2.0725
     - pass
   * - ss_low_rc_hot
     - 3.3103
     - 3.3052
     - 3.3103
     - 3.2601
     - pass
   * - ff_high_rc_cold
     - 1.9049
     - 1.9044
     - 1.9049
     - 1.6803
     - pass
   * - ff_high_rc_hot
     - 3.6987
     - 3.7201
     - 3.7201
     - 3.7551
     - pass

Both idle rows meet the limit at every crossing. The worst is 3.7551 nA at
ff_high_rc_hot with the wiring scaled, 1.24 nA below the limit. The scaled
wiring lowers the figure at five crossings and raises it by 0.035 nA at
ff_high_rc_hot.

4.5 Power-up
============

The power-up times are given in the table below. The power-up bench runs the
whole read cycle on the model cells and has no counterpart on the scaled
wiring.

.. list-table:: Power-up to the first valid bit at the crossings
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - Column of a 1, ns
     - Column of a 0, ns
     - powerup_ns, ns
     - Against 100 ns
   * - ss_cold
     - 35.054
     - 34.995
     - 35.054
     - pass
   * - ff_low_supply_hot
     - 34.728
     - 34.726
     - 34.728
     - pass
   * - ss_low_rc_cold
     - 35.054
     - 34.995
     - 35.054
     - pass
   * - ss_low_rc_hot
     - 34.957
     - 34.952
     - 34.957
     - pass
   * - ff_high_rc_cold
     - 34.443
     - 34.443
     - 34.443
     - pass
   * - ff_high_rc_hot
     - 34.499
     - 34.500
     - 34.500
     - pass

The powerup row meets the limit at every crossing, with a worst of 35.054 ns
at ss_cold. The read starts at 9 ns and its evaluation at 34 ns, so the
figure is set by the read cycle and the decision time adds about 1 ns.

4.6 Worst figure of each row
============================

The worst figure of each row over the six crossings is given in the table
below.

.. list-table:: Worst figure of each row at the crossings
   :header-rows: 1
   :widths: 28 18 26 14 14

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - offset_sigma
     - 7.564 mV
     - ff_high_rc_hot
     - 8 mV
     - pass
   * - offset_3sigma
     - 24.003 mV
     - ff_high_rc_hot
     - +-24 mV
     - miss
   * - decision_time
     - 2.2083 ns
     - ss_cold, ss_low_rc_cold
     - 3 ns
     - pass
   * - idle_current
     - 3.7201 nA
     - ff_high_rc_hot
     - 5 nA
     - pass
   * - powerup
     - 35.054 ns
     - ss_cold, ss_low_rc_cold
     - 100 ns
     - pass
   * - offset_sigma_wiring
     - 7.892 mV
     - ff_high_rc_hot
     - 8 mV
     - pass
   * - offset_3sigma_wiring
     - 25.146 mV
     - ff_high_rc_hot
     - +-24 mV
     - miss
   * - decision_time_wiring
     - 2.5949 ns
     - ss_cold
     - 3 ns
     - pass
   * - idle_current_wiring
     - 3.7551 nA
     - ff_high_rc_hot
     - 5 nA
     - pass

-------------------------------------------------------------------------------
5 Findings
-------------------------------------------------------------------------------

5.1 Offset at fast, hot and high supply
=======================================

The offset_3sigma row misses at ff_high_rc_hot, ff at 1.95 V and 125 C. Mean
+ 3 sigma is 24.003 mV at the extracted wiring and 25.146 mV with the wiring
at its high side, against the bound of 24 mV. The mean there, 1.313 mV and
1.469 mV, is no larger than at the other crossings, where it lies between
1.344 mV and 1.813 mV, so the miss comes from the spread. The
sigma there is 7.564 mV at the extracted wiring, against 5.886 mV for the
same process and supply at -40 C and 5.957 mV for ff at 1.60 V and 125 C, so
it is the high supply together with the high temperature that widens it. The
same seeds move together, and sample 9 gives 19.375 mV at 125 C against
15.625 mV at -40 C. The passives do not act at the extracted wiring
(Section 5.3), so the miss at the extracted wiring is that of ff, 1.95 V,
125 C with any passives.

CI does not see this miss. The locked offset rows run ff only at -40 C and
ss only at 125 C, so no CI run of the offset bench is fast, hot and at high
supply. A 40-sample sigma has about 11% standard error, so the extracted
figure lies within the error of the bound, but the row is missed as measured
and the miss stays listed here and on the pending list until a change of the
design meets it. The sigma row holds there with 0.108 mV of margin at the
scaled wiring.

5.2 Margin of the decision time at slow and cold
================================================

The slow and cold crossing with its wiring at the high side is the worst case
of the decision time, and its 2.5949 ns leaves 0.405 ns, or 13.5% of the
limit. The high-side wiring adds 0.387 ns to the 2.2083 ns of the extracted
wiring there. A change that adds capacitance to a latch or drain node, or
slows the hold latch or the buffer, should be judged at this crossing with
decision_wiring first.

5.3 Passives act only through the wiring factor
===============================================

The extracted netlist of puf_sa holds 145 wiring capacitors of fixed value
from Magic's capacitance extraction, no resistor, and no device of the kit's
resistor or capacitor models. The res and cap libraries of a corner therefore
change no element that the deck benches simulate. Accordingly ss_cold and
ss_low_rc_cold give the same figures in every deck bench. The passives
crossings also equal the CI corner of the same process, supply and
temperature. ss_low_rc_hot gives the figures of the ss corner at 125 C, and
ff_high_rc_cold those of the ff corner at -40 C, in the sign-off run of the
CI configuration in the same build, to every digit that signoff recorded.

The command benches separate the passives crossings from the CI corners
through the wiring factor alone. Slow transistors with low-side wiring are
faster than the ss corner, and fast transistors with high-side wiring are
slower than the ff corner but far inside every limit except the offset of
Section 5.1. No passives crossing sets a new worst case of the decision time,
which keeps slow transistors with high-side wiring.

-------------------------------------------------------------------------------
6 Scope
-------------------------------------------------------------------------------

The offset, decision, idle and power-up benches were run at the six crossings,
the first three also with the wiring scaled. The array and bank_rail benches
were not run at the crossings, and the power-up bench was not run with the
wiring scaled. The offset bench without mismatch, which gives the systematic
offset, was not run at the crossings. Of the other combinations that the
ranges allow, ff at 1.60 V and -40 C, ss at 1.95 V and tt at either end of
the supply were not run.

All runs used the extracted netlist and none used the schematic. The run was
made once by hand in the working tree of Section 3.3. Its figures come from
spec/values.csv and the run logs under build/signoff/crossings, which are not
kept, and copies of values.csv, table.md and report.json were taken from
them when the run ended.
