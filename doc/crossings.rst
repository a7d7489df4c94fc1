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
extracted puf_sa at each crossing, and the read of the model array and the
rail drop across the 16-column bank there. The offset, decision-time and
idle-current figures are given with the wiring at its extracted value and
with the wiring scaled to the kit's corner of the crossing. Section 5 analyses
the one miss, the offset of fast transistors at high supply and 125 C.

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

The array bench simulates sixteen of the same extracted puf_sa on the model
array. The bank_rail bench simulates the bank puf_sa_bank, which signoff
extracts from build/gds/puf_sa_bank.gds with wiring resistance. The sign-off
run of the CI configuration recorded digests beginning 3ca53f474ffc for
build/gds/puf_sa_bank.gds and 520b0a866a40 for build/bench/array_tb.spice,
and both files still had these digests when the array and bank_rail runs of
Section 3.3 were made.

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

The array bench is the netlist that make writes from xschem/array_tb.sch, and
the bank_rail bench is the command bench benches/bank_rail.tcl on cell
puf_sa_bank, both as in CI. The array bench reads the 16 rows of the 16x16
model array once with the read cycle of architecture Section 1.4. It prints
bit_errors, the bits that are wrong when SAE falls or that change before the
next SAE rises, supply_v, the supply at the port that feeds every puf_sa, and
energy_fj, the energy drawn from that port over the 16 reads divided by 256.
The bank_rail bench reads a 1 and then a 0 in all 16 columns at once. It
prints rail_drop_pct, the largest sum of the VDD drop and the VSS rise between
the pins and the rails of column 15, in percent of the supply, together with
its parts and the peak supply current. Neither bench has a counterpart on the
scaled wiring.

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
library paths and the same cells puf_sa and puf_sa_bank as the CI
configuration, the bank extracted with resistance as there. Each crossing
and each temperature is a corner of its own, so each runs exactly once and no
row needs an ``at`` key. signoff refuses a configuration without a typical
corner, so the file also holds the tt corner of the locked file, and every row
names the six crossings in its corners list and leaves tt out. The rows are
given in the table below. Each row but bank_rail_drop carries the limit of
the row of the same figure in the locked limits file, bank_rail_drop carries
the goal of the CI configuration, and the offset rows take 40 fixed-seed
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
   * - supply
     - array.supply_v
     - one run
     - 1.60 V to 1.95 V
   * - array_read
     - array.bit_errors
     - one run
     - at most 0
   * - energy_per_bit
     - array.energy_fj
     - one run
     - none, stretch row
   * - bank_rail_drop
     - bank_rail.rail_drop_pct
     - one run
     - at most 3%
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

The rows with the suffix _wiring and bank_rail_drop are the project's own.
Only decision_time_wiring and bank_rail_drop are also rows of the CI
configuration, and offset_wiring and idle_wiring stand in the crossings
configuration alone. energy_per_bit records the figure and gates nothing.
``signoff validate signoff/crossings.toml`` reports that the keys, types and
limits are valid.

3.3 Commands
============

The commands below were run in that order in the project working tree at
commit f9f6552, after the full build of that tree had ended, with PDK_ROOT set
to the folder that holds sky130A and OMP_NUM_THREADS set to 1. OUT stands
for a scratch folder outside the repository.

::

    signoff validate signoff/crossings.toml
    signoff sim -j 3 signoff/crossings.toml idle idle_wiring offset offset_wiring \
        --corner tt --samples 3 --out OUT/sim_tt
    signoff run signoff/crossings.toml -j 3

The ``signoff sim`` command is the tt comparison of Section 2.2. The
``signoff run`` command ran every check of the configuration and every row at
all six crossings, and wrote its logs to build/signoff/crossings. Each
simulation used one ngspice thread, and signoff ran at most three at once.

The array and bank_rail benches and their rows were added to
signoff/crossings.toml after that run. The commands below were then run in the
same working tree and build, without a second ``signoff run``. NAME stands for
each of the six crossings in turn, and at most three of the commands ran at
once.

::

    signoff validate signoff/crossings.toml
    signoff sim signoff/crossings.toml array --corner NAME \
        --out OUT/array_NAME
    signoff sim signoff/crossings.toml bank_rail --corner NAME \
        --out OUT/bank_rail_NAME

Each ``signoff sim`` run extracted its cell again and made one simulation on
one ngspice thread. An array run took 188 s to 267 s of wall time and a
bank_rail run 178 s to 214 s, extraction included.

-------------------------------------------------------------------------------
4 Results
-------------------------------------------------------------------------------

4.1 Verdict and run time
========================

Every figure of Sections 4.1 to 4.5 comes from the ``signoff run`` of Section
3.3, and every figure of Sections 4.6 and 4.7 from the ``signoff sim`` runs of
the array and bank_rail benches there. In the ``signoff run`` the DRC, LVS
and extraction of puf_sa passed, and the verdict was SIGNOFF FAIL, because
the spec check met 8 of its 10 items and missed offset_3sigma and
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
at the extracted wiring and by 1.146 mV at the scaled wiring. Section 5
analyses the miss.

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

4.6 Array read
==============

The figures of the array bench are given in the table below. The column of
the least hard cell gives the smallest magnitude of BL minus BLB of the four
planted hard cells when SAE starts to rise in their reads, which the bench
prints beside the figures of its rows.

.. list-table:: Read of the model array at the crossings
   :header-rows: 1
   :widths: 24 13 13 15 19 16

   * - Crossing
     - bit_errors
     - supply_v, V
     - energy_fj, fJ
     - Least hard cell, mV
     - Against the rows
   * - ss_cold
     - 0
     - 1.60
     - 504.13
     - 56.167
     - pass
   * - ff_low_supply_hot
     - 0
     - 1.60
     - 609.04
     - 57.113
     - pass
   * - ss_low_rc_cold
     - 0
     - 1.60
     - 504.13
     - 56.167
     - pass
   * - ss_low_rc_hot
     - 0
     - 1.60
     - 583.19
     - 57.859
     - pass
   * - ff_high_rc_cold
     - 0
     - 1.95
     - 791.86
     - 272.47
     - pass
   * - ff_high_rc_hot
     - 0
     - 1.95
     - 903.07
     - 274.74
     - pass

The array_read and supply rows are met at every crossing. Every bit of the 16
reads was right when SAE fell and held until the next SAE, and no Q sample
lay between the logic levels. The hard cells keep at least 56.167 mV at
1.60 V, more than twice the 24 mV bound of the offset. The energy per bit is
largest at ff_high_rc_hot, 903.07 fJ, and rises with the supply and the
temperature. ss_low_rc_hot and ff_high_rc_cold give the figures of the ss and
ff corners in the sign-off run of the CI configuration, to every digit that
signoff recorded, and every array run simulated an extracted netlist equal to
that of the CI run.

4.7 Rail drop across the bank
=============================

The figures of the bank_rail bench are given in the table below.
rail_drop_pct is the figure of the row, and the parts and the current are
printed beside it.

.. list-table:: Rail drop at the far column of the bank at the crossings
   :header-rows: 1
   :widths: 22 13 12 12 13 13 15

   * - Crossing
     - rail_drop_pct, %
     - vdd_drop_pct, %
     - vss_rise_pct, %
     - device_drop_pct, %
     - peak_current_ma, mA
     - Against 3%
   * - ss_cold
     - 0.5452
     - 0.1593
     - 0.4213
     - 2.2416
     - 5.0545
     - pass
   * - ff_low_supply_hot
     - 0.5471
     - 0.1584
     - 0.4339
     - 3.2561
     - 4.9764
     - pass
   * - ss_low_rc_cold
     - 0.5452
     - 0.1593
     - 0.4213
     - 2.2417
     - 5.0577
     - pass
   * - ss_low_rc_hot
     - 0.4372
     - 0.1266
     - 0.3505
     - 2.1765
     - 4.0008
     - pass
   * - ff_high_rc_cold
     - 0.8107
     - 0.2201
     - 0.6409
     - 4.4003
     - 9.0481
     - pass
   * - ff_high_rc_hot
     - 0.6484
     - 0.2245
     - 0.5128
     - 4.0532
     - 7.8116
     - pass

The bank_rail_drop row is met at every crossing, with a worst of 0.8107% at
ff_high_rc_cold, which gives the figure of the ff corner in CI. Of the
crossings that CI does not run, ff_high_rc_hot has the largest drop, 0.6484%.
Every run read the right bits in all 16 columns. device_drop_pct, which adds
the diffusion and contact of each device to the rails, lies above 3% at the
three ff crossings, as it does at tt and ff in CI. The row judges the rails
and not the devices (puf_sa array read, Section 7.5).

The wiring resistors of the bank keep their extracted values at every
crossing, so the res setting of a crossing does not act here either. Five of
the six runs extracted a bank netlist equal to that of the CI run. The
extraction of the ss_cold run wrote the same bank with other node names and
another order of devices, and its figures agree with those of ss_low_rc_cold
in every printed digit of the rail figures, within 0.0001% in
device_drop_pct and within 0.0032 mA in peak_current_ma.

4.8 Worst figure of each row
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
   * - supply
     - 1.60 V and 1.95 V
     - every crossing
     - 1.60 V to 1.95 V
     - pass
   * - array_read
     - 0
     - every crossing
     - 0
     - pass
   * - energy_per_bit
     - 903.07 fJ
     - ff_high_rc_hot
     - none
     - stretch
   * - bank_rail_drop
     - 0.8107%
     - ff_high_rc_cold
     - 3%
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

The two offset_3sigma rows at ff_high_rc_hot are the only misses.

-------------------------------------------------------------------------------
5 Findings
-------------------------------------------------------------------------------

5.1 Offset at fast, hot and high supply
=======================================

The offset_3sigma row misses at ff_high_rc_hot, ff at 1.95 V and 125 C. Mean
+ 3 sigma is 24.003 mV at the extracted wiring and 25.146 mV with the wiring
at its high side, against the bound of 24 mV. The mean there, 1.313 mV and
1.469 mV, is no larger than at the other crossings, where it lies between
1.344 mV and 1.813 mV, so the miss comes from the spread. The sigma there is
7.564 mV at the extracted wiring, against 5.886 mV for the same process and
supply at -40 C and 5.957 mV for ff at 1.60 V and 125 C, so it is the high
supply together with the high temperature that widens it. The passives do
not act at the extracted wiring (Section 5.6), so the miss at the extracted
wiring is that of ff, 1.95 V, 125 C with any passives.

CI does not see this miss. The locked offset rows run ff only at -40 C and
ss only at 125 C, so no CI run of the offset bench is fast, hot and at high
supply. A 40-sample sigma has about 11% standard error, so the extracted
figure lies within the error of the bound, but the row is missed as measured
and the miss stays listed here and on the pending list until a change of the
design meets it. The sigma row holds there with 0.108 mV of margin at the
scaled wiring. Sections 5.2 to 5.4 take the miss apart and give a resize
that would mend it. The design has not been changed.

5.2 The four bisections
=======================

Each offset sample prints the value of largest magnitude of its four
bisections, and its run log holds all four. The mean and sigma of each
bisection over the 40 samples are given in the table below. The ff -40 C
columns come from the offset runs of the sign-off run of the CI
configuration at its ff corner, which ff_high_rc_cold repeats to every
digit. The 125 C columns come from the offset and offset_wiring runs at
ff_high_rc_hot of the ``signoff run`` of Section 3.3.

.. list-table:: Bisections of the offset samples at ff and 1.95 V, in mV
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Bisection
     - -40 C mean
     - -40 C sigma
     - 125 C mean
     - 125 C sigma
     - 125 C scaled mean
     - 125 C scaled sigma
   * - 0.04 V after a held 1
     - 1.344
     - 5.532
     - -0.188
     - 6.557
     - -0.156
     - 6.868
   * - 0.04 V after a held 0
     - 1.531
     - 5.258
     - 2.844
     - 6.301
     - 2.969
     - 6.512
   * - 0.2 V after a held 1
     - 0.562
     - 5.250
     - -0.219
     - 5.940
     - -0.156
     - 6.082
   * - 0.2 V after a held 0
     - 1.969
     - 4.906
     - 2.719
     - 5.720
     - 2.750
     - 5.768
   * - printed figure
     - 1.469
     - 5.886
     - 1.313
     - 7.564
     - 1.469
     - 7.892

The number of samples whose printed figure each bisection set is given in
the table below. Where two bisections have the same magnitude, the bench
keeps the first in the order of the table.

.. list-table:: Samples whose figure each bisection set
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bisection
     - -40 C
     - 125 C
     - 125 C scaled
   * - 0.04 V after a held 1
     - 26
     - 20
     - 19
   * - 0.04 V after a held 0
     - 7
     - 18
     - 18
   * - 0.2 V after a held 1
     - 4
     - 1
     - 1
   * - 0.2 V after a held 0
     - 3
     - 1
     - 2

The bisection at 0.04 V after a held 1 sets the most figures at both
temperatures, and the 0.04 V common mode sets 38 of the 40 at 125 C. At
-40 C the held bit moves the mean of a sample's bisections by 0.19 mV at
0.04 V and by 1.41 mV at 0.2 V. At 125 C two things change. The sigma of each
bisection rises by 13% to 20%, to between 5.720 mV and 6.557 mV at the
extracted wiring. And the held bit splits the bisections, a held 0 giving
3.03 mV more than a held 1 at 0.04 V and 2.94 mV more at 0.2 V. The printed
figure takes the bisection furthest from zero, so the split pushes every
sample outward. All 20 negative figures at 125 C were set after a held 1,
and 19 of the 20 positive figures after a held 0. The sigma of the mean of
the four bisections of a sample is 6.072 mV at 125 C against 5.202 mV at
-40 C, 17% more, while the sigma of the printed figure is 28% more.

The split is systematic. The offset deck without mismatch, bisected in 16
steps in place of 9 (Section 5.3), gives -1.460 mV after a held 1 and
1.353 mV after a held 0 at 0.04 V and 125 C, and -0.063 mV and -0.005 mV at
-40 C. The reset between the two reads of a comparison clears the bitlines,
the drains and the latch, so only the hold latch and Q carry the held bit
into the comparison, through the load of the NOR2 inputs on LA and LB. In
the gate-shift runs of Section 5.3 a shift of the NOR2 inputs on LA weighs
0.043 on the offset after a held 1 and 0.003 after a held 0 at 125 C, so that
load does depend on the held bit. The split is not a matter of temperature
alone. At ss_cold it is 2.20 mV of the other sign, and it changes with the
strength of the latch pairs (Section 5.4). The largest magnitude of the four
bisections without mismatch is 1.460 mV at ff_high_rc_hot, 1.108 mV at
ss_cold, 0.757 mV at ss_low_rc_hot, 0.620 mV at ff_high_rc_cold and 0.581 mV
at ff_low_supply_hot, all within the +-2 mV goal of the systematic offset.

5.3 Device groups
=================

To find which mismatch grows at 125 C, the 40 samples at ff_high_rc_hot and
at ff_high_rc_cold were run again with the mismatch of one device group
alone. These group runs are ngspice 45 runs of copies of the offset decks of
those samples from the ``signoff run`` of Section 3.3, with signoff's ngspice
start-up file. In each copy of the extracted netlist every device outside the
group carries mult=1e12. The kit's models use mult only to divide the
threshold mismatch of a device, so this removes the mismatch of those devices
and leaves every draw of the group as in the sign-off run. A copy with
mult=1e12 on every device gave the figures of the deck without mismatch.

The sigma of the bisection at 0.04 V after a held 1, which sets the most
figures, is given for each group in the table below. The weight is the slope
of the group's offset over the 40 samples against the difference of the
kit's threshold draws between the two sides of the group. An operating-point
run of the same netlist with the same seeds printed those draws per device.

.. list-table:: Offset of each device group alone at ff and 1.95 V
   :header-rows: 1
   :widths: 18 30 13 13 13 13

   * - Group
     - Devices
     - -40 C sigma, mV
     - 125 C sigma, mV
     - -40 C weight
     - 125 C weight
   * - input pair
     - M1, M2, eight units of pfet_01v8 3/0.25
     - 4.868
     - 4.891
     - 0.975
     - 0.980
   * - latch PMOS
     - M3, M4, four units of pfet_01v8_lvt 1.5/0.35
     - 2.207
     - 2.868
     - 0.184
     - 0.241
   * - latch NMOS
     - M5, M6, four units of nfet_01v8 1/0.25
     - 1.916
     - 4.300
     - 0.148
     - 0.338
   * - rest
     - the other 34 devices
     - 0.895
     - 1.240
     -
     -
   * - all
     - the sign-off run
     - 5.532
     - 6.557
     -
     -

The draws of these 40 seeds give a sigma of the difference between the sides
of 4.98 mV for the input pair, 11.83 mV for the latch PMOS and 12.65 mV for
the latch NMOS. The kit's mismatch coefficients give 4.78 mV, 15.03 mV and
12.40 mV, the last including the factor of 1.85 that the kit applies to the
threshold mismatch of nfet_01v8 at 1/0.25. The groups do not add exactly in
quadrature. Their root sum of squares is 5.75 mV at -40 C and 7.22 mV at
125 C, against 5.532 mV and 6.557 mV of the sign-off run.

The input pair gives the same term at both temperatures, and the latch NMOS
term more than doubles, its weight rising from 0.148 to 0.338. The latch PMOS
term grows by 30%. Of the growth in the summed variances of the groups, 78%
is that of the latch NMOS and 18% that of the latch PMOS. The weight of a
latch pair is its transconductance against that of the input pair while the
decision forms. At ff and 125 C the threshold of nfet_01v8 is at its lowest,
so the cross-coupled NMOS begin to conduct while LA and LB are still low and
the current difference of the input pair is still building. Their threshold
mismatch then acts against the input signal directly. At -40 C the NMOS begin
later, when the PMOS side has already set the direction. The input pair runs
in strong inversion, where its transconductance falls with the mobility at
125 C, and that raises every latch term.

Gate-shift runs confirm the trend. They run the offset deck without mismatch,
bisected in 16 steps, with a source of +10 mV and then of -10 mV in series
with the gates of one side of a group. The weight of the latch NMOS found so
is 0.03 at ss_cold, 0.13 at ss_low_rc_hot, 0.14 at ff_high_rc_cold, 0.21 at
ff_low_supply_hot and 0.32 at ff_high_rc_hot. It rises with the fast
process, the temperature and the supply. For the input pair and the latch
NMOS the gate-shift weights agree with those of the group runs within 10%.
For the lvt latch PMOS a gate shift weighs about twice what a threshold draw
of the same size does, so only the group runs are used for that pair.

5.4 Resize
==========

The latch NMOS are the smallest devices of the comparator. The kit's factor
on the threshold mismatch of nfet_01v8 falls from 1.85 at 1/0.25 to 1.51 at
2/0.25, so a unit twice as wide cuts the sigma of the difference between the
sides by 42%, from 12.40 mV to 7.16 mV. The resizes in the table below were
tried on copies of the extracted netlists of the ``signoff run`` of Section
3.3. In each copy the width and the drain and source areas and perimeters of
the named devices were doubled, and the wiring was left as extracted. The
offset was run again at ff_high_rc_hot on the 40 seeds of the sign-off run,
at the extracted and the scaled wiring, from copies of the offset and
offset_wiring decks. The decision time was run at ss_cold from copies of the
decision and decision_wiring decks, whose unchanged copies gave 2.2083 ns and
2.5949 ns as in Section 4.3.

.. list-table:: Resizes of the latch pairs at ff_high_rc_hot and ss_cold
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Resize
     - Mean + 3 sigma, mV
     - Scaled, mV
     - Scaled sigma, mV
     - Decision, ns
     - Scaled, ns
     - Against 24 mV and 3 ns
   * - none, as drawn
     - 24.003
     - 25.146
     - 7.892
     - 2.2083
     - 2.5949
     - miss
   * - M5, M6 to two units of 2/0.25
     - 21.210
     - 22.391
     - 6.880
     - 2.2763
     - 2.6531
     - pass
   * - M3, M4 to two units of 3/0.35
     - 24.936
     - 24.410
     - 7.876
     - 2.1924
     - 2.5634
     - miss
   * - both pairs
     - 18.560
     - 19.114
     - 5.923
     - 2.2585
     - 2.6248
     - pass

Mean - 3 sigma stays above -24 mV in every case, the lowest being -23.249 mV
for the latch PMOS alone. Wider latch NMOS alone mend the row with 1.6 mV of
margin at the scaled wiring, for 0.058 ns more decision time at ss_cold with
the wiring scaled. Wider latch PMOS alone do not, because the held-bit split
grows to 4.9 mV at 0.04 V and takes back what the smaller mismatch gives.
Widening both pairs brings ff_high_rc_hot back to the spread of ff at -40 C,
19.114 mV at the scaled wiring. It costs only 0.030 ns there, 2.6248 ns
against the 3 ns limit, because the wider PMOS speed up the regeneration
that the wider NMOS load. The held-bit split at 0.04 V becomes 0.47 mV with
both pairs widened and 1.75 mV with the NMOS alone, in both cases of the
other sign.

These figures leave out the wiring that wider devices add in the layout. One
more femtofarad on each of LA, LB, DA and DB, added to the copy with both
pairs widened, gave 2.6592 ns at ss_cold with the wiring scaled, so each
femtofarad on those four nets costs about 0.034 ns. With 3 fF more on each,
the resize of both pairs would still leave about 0.27 ns of margin. The
resize was not run at the other crossings or at the CI corners, nor through
the idle, power-up, array and bank_rail benches. It is a proposal for the
layout report and not a change of the design.

5.5 Margin of the decision time at slow and cold
================================================

The slow and cold crossing with its wiring at the high side is the worst case
of the decision time, and its 2.5949 ns leaves 0.405 ns, or 13.5% of the
limit. The high-side wiring adds 0.387 ns to the 2.2083 ns of the extracted
wiring there. A change that adds capacitance to a latch or drain node, or
slows the hold latch or the buffer, should be judged at this crossing with
decision_wiring first. The resize of Section 5.4 takes 0.030 ns of this
margin with both latch pairs widened and 0.058 ns with the NMOS alone,
before its wiring.

5.6 Passives act only through the wiring factor
===============================================

The extracted netlist of puf_sa holds 145 wiring capacitors of fixed value
from Magic's capacitance extraction, no resistor, and no device of the kit's
resistor or capacitor models. The res and cap libraries of a corner therefore
change no element that the deck benches simulate. Accordingly ss_cold and
ss_low_rc_cold give the same figures in every deck bench, the array bench
included. The passives crossings also equal the CI corner of the same
process, supply and temperature. ss_low_rc_hot gives the figures of the ss
corner at 125 C, and ff_high_rc_cold those of the ff corner at -40 C, in the
sign-off run of the CI configuration in the same build, to every digit that
signoff recorded. The bank holds wiring resistors, but of fixed value, so the
bank_rail bench shows the same (Section 4.7).

The command benches separate the passives crossings from the CI corners
through the wiring factor alone. Slow transistors with low-side wiring are
faster than the ss corner, and fast transistors with high-side wiring are
slower than the ff corner but far inside every limit except the offset of
Section 5.1. No passives crossing sets a new worst case of the decision time,
which keeps slow transistors with high-side wiring.

-------------------------------------------------------------------------------
6 Scope
-------------------------------------------------------------------------------

The offset, decision, idle and power-up benches were run at the six crossings
in one ``signoff run``, the first three also with the wiring scaled. The array
and bank_rail benches were run at the six crossings in ``signoff sim`` runs
of one bench and one crossing each, at the extracted wiring only. The
power-up, array and bank_rail benches were not run with the wiring scaled,
and the wiring resistors of the bank keep their extracted values at every
crossing. The offset bench without mismatch, which gives the systematic
offset, was not run at the crossings through signoff, and Section 5.2 gives
its figures from the gate-shift runs instead. Of the other combinations that
the ranges allow, ff at 1.60 V and -40 C, ss at 1.95 V and tt at either end
of the supply were not run.

The group, gate-shift and resize runs of Section 5 are ngspice runs outside
signoff on copies of its decks and netlists, with signoff's start-up file,
and they judge no row. The resize changes only device sizes in the extracted
netlists.

All runs used the extracted netlist and none used the schematic. The runs
were made once by hand in the working tree of Section 3.3. The figures of
the ``signoff run`` come from spec/values.csv and the run logs under
build/signoff/crossings, which are not kept, and copies of values.csv,
table.md and report.json were taken from them when the run ended. The array
and bank_rail runs left their values.csv, table.md and logs in a scratch
folder, which is not kept either.
