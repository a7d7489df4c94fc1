..
   ---------------------------------------------------------------------
   crossings.rst    Decision time of puf_sa at the corner crossings
   ---------------------------------------------------------------------

=====================================
puf_sa decision time at the crossings
=====================================

-------------------------------------------------------------------------------
1 Purpose
-------------------------------------------------------------------------------

The specification of puf_sa holds from 1.60 V to 1.95 V and from -40 C to
125 C. CI runs three corners from the locked limits file, and each corner ties
one process to one supply and one set of passives. The decision_time row runs
each of them at -40 C and at 125 C. The corners that CI runs are given in the
table below.

.. list-table:: Corners of the decision_time row in CI
   :header-rows: 1
   :widths: 16 16 16 26 26

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - -40 C and 125 C
     - typical
   * - ss
     - ss
     - 1.60 V
     - -40 C and 125 C
     - high R, high C
   * - ff
     - ff
     - 1.95 V
     - -40 C and 125 C
     - low R, low C

The ranges of the specification also allow combinations that no CI corner
holds. These crossings are run once outside CI, and the corners count as
closed only after they have been run (architecture Section 1.6). This report
gives the decision time of the extracted puf_sa at each crossing, together
with the CI figures of the same commit.

-------------------------------------------------------------------------------
2 Design and bench
-------------------------------------------------------------------------------

2.1 Design under test
=====================

The design is puf_sa at project commit d28b2cb, the two-half layout after the
resizing of the layout report (puf_sa compact layout and sizing, Section 5),
drawn as one half and its point image about the centre of the latch. Every run
simulates the netlist that signoff extracts from build/gds/puf_sa.gds with
Magic and checks against the xschem netlist with netgen. The layout and
schematic netlists were built in a clean clone of that commit by its own CI
run, and netgen reported that the circuits match uniquely.

2.2 Bench
=========

The bench is benches/decision.sp, unchanged. It reads a large 0, then +10 mV,
then -10 mV at 0.04 V common mode, through floating 17 fF bitlines and with
10 fF on Q. delay_rise is SAE to Q for the +10 mV read, in which Q rises, and
delay_fall is SAE to Q for the -10 mV read, in which Q falls. The bench prints
decision_ns, the larger of the two in ns, only when all three reads give the
right bit. The limit is 3 ns.

-------------------------------------------------------------------------------
3 Crossings
-------------------------------------------------------------------------------

3.1 Conditions
==============

The crossings that were run are given in the table below. The names in the
first column are the corner names of signoff/crossings.toml (Section 3.2).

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

The slow and cold crossing has the same conditions as the ss corner of the
decision_time row at -40 C, so CI already runs it for this row. It is listed
here because the crossing applies to every row, and the offset and power-up
rows run ss at 125 C only.

3.2 Configuration
=================

The locked limits file cannot be edited, and ``signoff sim`` can override the
supply and the temperature of a corner but not its passives. The crossings are
therefore held in a separate configuration, signoff/crossings.toml, that CI
never runs. It is an analog configuration for the sky130 kit with the same
library paths and the same cell puf_sa as signoff/puf_sa.toml, the decision
bench, and one decision_time row with a maximum of 3 ns. Each crossing and
each temperature is a corner of its own, so each runs exactly once. signoff
refuses a configuration without a typical corner, so the file also holds the
tt corner of the locked file, and the row names the six crossings in its
corners list and leaves tt out. ``signoff validate signoff/crossings.toml``
reports that the keys, types and limits are valid.

3.3 Commands
============

The commands below were run in that order in a clean clone of the project
repository, with the shared folder of the project beside it and PDK_ROOT set
to the folder that holds sky130A. The layouts and netlists were those that
.ci/run had built in the same clone.

::

    git rev-parse --short HEAD
    bash .ci/run
    signoff validate signoff/crossings.toml
    signoff sim signoff/crossings.toml decision
    signoff sim signoff/puf_sa.toml decision

The first ``signoff sim`` runs all six crossings from signoff/crossings.toml,
and the second runs the three CI corners at both temperatures. Each run used
one ngspice thread and seed 1, and no run log holds an error or a warning. An
earlier run at project commit 531883a, before the resizing, also ran the slow
and cold crossing and the fast and hot crossing at low supply through the
overrides ``--corner ss --at temp=-40`` and ``--corner ff --at vdd=1.6 --at
temp=125`` of the CI configuration. They gave the same figures as the
crossings of signoff/crossings.toml in that run.

-------------------------------------------------------------------------------
4 Results
-------------------------------------------------------------------------------

4.1 Crossings
=============

The figures of the run of signoff/crossings.toml are given in the table below.
Every crossing read the right bit in all three reads. After the +10 mV read Q
stood at the supply, and after the 0 and -10 mV reads it stood within 5 uV
of 0 V.

.. list-table:: Decision time at the crossings, commit d28b2cb
   :header-rows: 1
   :widths: 20 8 9 10 13 11 11 10 8

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
     - delay_rise, ns
     - delay_fall, ns
     - decision_ns, ns
     - Against 3 ns
   * - ss_cold
     - ss
     - 1.60 V
     - -40 C
     - high R and C
     - 2.3546
     - 2.5688
     - 2.5688
     - pass
   * - ff_low_supply_hot
     - ff
     - 1.60 V
     - 125 C
     - low R and C
     - 1.4118
     - 1.5515
     - 1.5515
     - pass
   * - ss_low_rc_cold
     - ss
     - 1.60 V
     - -40 C
     - low R and C
     - 2.3546
     - 2.5688
     - 2.5688
     - pass
   * - ss_low_rc_hot
     - ss
     - 1.60 V
     - 125 C
     - low R and C
     - 1.9034
     - 2.1008
     - 2.1008
     - pass
   * - ff_high_rc_cold
     - ff
     - 1.95 V
     - -40 C
     - high R and C
     - 0.8821
     - 0.9629
     - 0.9629
     - pass
   * - ff_high_rc_hot
     - ff
     - 1.95 V
     - 125 C
     - high R and C
     - 0.9834
     - 1.0823
     - 1.0823
     - pass

Every crossing meets the 3 ns limit. The -10 mV read, in which Q falls,
is the slower read at every crossing.

4.2 CI corners of the same commit
=================================

The figures of the three CI corners from the first ``signoff sim`` of Section
3.3 are given in the table below. signoff reported the decision_time row as met
with a worst value of 2.5688 ns at ss, -40 C.

.. list-table:: Decision time at the CI corners, commit d28b2cb
   :header-rows: 1
   :widths: 14 14 16 18 18 20

   * - Corner
     - VDD
     - Temperature
     - delay_rise, ns
     - delay_fall, ns
     - decision_ns, ns
   * - tt
     - 1.80 V
     - -40 C
     - 1.2676
     - 1.3854
     - 1.3854
   * - tt
     - 1.80 V
     - 125 C
     - 1.2772
     - 1.4051
     - 1.4051
   * - ss
     - 1.60 V
     - -40 C
     - 2.3546
     - 2.5688
     - 2.5688
   * - ss
     - 1.60 V
     - 125 C
     - 1.9034
     - 2.1008
     - 2.1008
   * - ff
     - 1.95 V
     - -40 C
     - 0.8821
     - 0.9629
     - 0.9629
   * - ff
     - 1.95 V
     - 125 C
     - 0.9834
     - 1.0823
     - 1.0823

-------------------------------------------------------------------------------
5 Findings
-------------------------------------------------------------------------------

5.1 Margin at slow and cold
===========================

The slow and cold crossing is the worst case of all runs, and its decision_ns
of 2.5688 ns leaves 0.43 ns, or 14% of the limit. At project commit 531883a,
before the resizing, the same crossing gave 2.7883 ns, 7.1% from the limit.
A change that adds capacitance to a latch or drain node, or slows the hold
latch or the buffer, should be judged at this crossing first.

5.2 Passives have no effect on this netlist
===========================================

The crossings of passives against transistors give exactly the figures of the
CI corner with the same process, supply and temperature. The extracted netlist
of puf_sa holds 142 wiring capacitors of fixed value from Magic's capacitance
extraction, no resistor, and no device of the kit's resistor or capacitor
models. The res and cap libraries of a corner therefore change no element that
the bench simulates. The decks of ss_low_rc_cold and of the CI run at ss, -40 C
differ only in their first comment line and in the four lines that include the
passive libraries, and both read the same cell netlist.

These crossings were run as the plan asks, but they do not show how the
decision time moves with the spread of the wiring capacitance, which the C
corners are meant to cover. No key of the analog configuration scales the
extracted wiring with the cap corner, so the item stands on the pending list as
a limit of the sign-off tool. The layout report, Section 6, gives the decision
time at ss and -40 C with every wiring capacitor scaled from 0.8 to 1.4 in its
place.

-------------------------------------------------------------------------------
6 Scope
-------------------------------------------------------------------------------

Only the decision bench was run at the crossings. The offset, idle-current and
power-up benches were not run there. Of the other combinations that the ranges
allow, ff at 1.60 V and -40 C, ss at 1.95 V and tt at either end of the supply
were not run.

All runs used the extracted netlist and none used the schematic. The runs were
made once by hand in the clone of Section 3.3, and their figures come from the
run logs under build/signoff/ of that clone, which are not kept.
