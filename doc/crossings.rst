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
each of them at -40 C and at 125 C, and the project's own row
decision_time_wiring runs the same corners and temperatures with the wiring
capacitors scaled to the C corner of the passives. The corners that CI runs
are given in the table below.

.. list-table:: Corners of the decision rows in CI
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
gives the decision time of the extracted puf_sa at each crossing, with the
wiring at its nominal value and at the kit's corner of the crossing, together
with the CI figures of the same commit.

-------------------------------------------------------------------------------
2 Design and benches
-------------------------------------------------------------------------------

2.1 Design under test
=====================

The design is puf_sa at project commit 91cf794, the two-half layout after the
resizing of the layout report (puf_sa compact layout and sizing, Section 5),
drawn as one half and its point image about the centre of the latch. The same
commit shortened the input pair M1 and M2 and its dummies from 0.35 um to
0.25 um, at the same width, so that the decision time holds at the kit's
wiring-capacitance corners. Every run simulates the netlist that signoff
extracts from build/gds/puf_sa.gds with Magic and checks against the xschem
netlist with netgen. The extracted input devices are drawn at l=0.25, and
netgen reported that the circuits match uniquely.

2.2 Benches
===========

The decision bench is benches/decision.sp, unchanged. It reads a large 0,
then +10 mV, then -10 mV at 0.04 V common mode, through floating 17 fF
bitlines and with 10 fF on Q. delay_rise is SAE to Q for the +10 mV read, in
which Q rises, and delay_fall is SAE to Q for the -10 mV read, in which Q
falls. The bench prints decision_ns, the larger of the two in ns, only when
all three reads give the right bit. The limit is 3 ns.

signoff applies the res and cap settings of a corner only by selecting the
kit's model files, which leave the fixed wiring capacitors of the extracted
netlist as they are. The command bench benches/decision_wiring.tcl therefore
scales them itself. It reads the side of the wiring corner from the kit's
rescap file that the corner header includes, and scales every wiring
capacitor by per-net factors at the high side when that file says cap high,
at the low side when it says cap low, and by 1.0 when it says cap typical. The
factors come from check/wiring_factors.tcl, which weights the ratios of the
kit's OpenRCX max and min rule files to the nominal file by the layers of each
net. A coupling capacitor takes the larger factor of its two nets at the high
side and the smaller at the low side. The bench then runs decision.sp
unchanged on the scaled copy of the netlist. It prints the total wiring
capacitance as extracted and after scaling as wiring_fF and wiring_scaled_fF,
their ratio as wiring_ratio, and decision_ns as decision.sp prints it.

-------------------------------------------------------------------------------
3 Crossings
-------------------------------------------------------------------------------

3.1 Conditions
==============

The crossings that were run are given in the table below. The names in the
first column are the corner names of signoff/crossings.toml (Section 3.2).
The decision_wiring bench takes its side from the C of the passives column.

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
decision rows at -40 C, so CI already runs it for both rows. It is listed
here because the crossing applies to every row, and the offset and power-up
rows run ss at 125 C only.

3.2 Configuration
=================

The locked limits file cannot be edited, and ``signoff sim`` can override the
supply and the temperature of a corner but not its passives. The crossings are
therefore held in a separate configuration, signoff/crossings.toml, that CI
never runs. It is an analog configuration for the sky130 kit with the same
library paths and the same cell puf_sa as signoff/puf_sa.toml. It holds two
benches, the decision deck and the decision_wiring command bench on cell
puf_sa, and two rows with a maximum of 3 ns, decision_time on
decision.decision_ns and decision_time_wiring on decision_wiring.decision_ns.
Each crossing and each temperature is a corner of its own, so each runs
exactly once and neither row needs an ``at`` key. signoff refuses a
configuration without a typical corner, so the file also holds the tt corner
of the locked file, and both rows name the six crossings in their corners
list and leave tt out. ``signoff validate signoff/crossings.toml`` reports
that the keys, types and limits are valid.

3.3 Commands
============

The commands below were run in that order in the project working tree at
commit 91cf794, with signoff/crossings.toml as described in Section 3.2 and
PDK_ROOT set to the folder that holds sky130A. The layouts and netlists under
build/ were current, so ``make layout netlist`` rebuilt nothing.

::

    git rev-parse --short HEAD
    make layout netlist
    signoff validate signoff/crossings.toml
    signoff sim signoff/crossings.toml decision --out build/signoff/x-decision
    signoff sim signoff/crossings.toml decision_wiring --out build/signoff/x-wiring
    signoff sim signoff/puf_sa.toml decision --out build/signoff/x-ci-decision
    signoff sim signoff/puf_sa.toml decision_wiring --out build/signoff/x-ci-wiring

The first two ``signoff sim`` commands run all six crossings from
signoff/crossings.toml, and the last two run the three CI corners at both
temperatures. Each simulation used one ngspice thread and seed 1, and no
ngspice log holds an error or a warning. netgen reported that the circuits
match uniquely in all four runs.

Each run extracted puf_sa again, and Magic reported four warnings in every
extraction, the ones that decision_wiring makes for its factors included. In
signoff's extraction they are four devices with one terminal missing, which
Magic connected to TAIL. An extraction of the parent commit 78d1c42, with the
0.35 um pair, made in a separate clone reports the same four.

An earlier run at project commit 531883a also ran the slow and cold crossing
and the fast and hot crossing at low supply through the overrides ``--corner
ss --at temp=-40`` and ``--corner ff --at vdd=1.6 --at temp=125`` of the CI
configuration. They gave the same
figures as the crossings of signoff/crossings.toml in that run.

-------------------------------------------------------------------------------
4 Results
-------------------------------------------------------------------------------

4.1 Crossings
=============

The figures of the two runs of signoff/crossings.toml are given in the table
below. delay_rise, delay_fall and decision_ns come from ``signoff sim
signoff/crossings.toml decision``, and wiring_ratio and the wiring-scaled
decision time come from ``signoff sim signoff/crossings.toml
decision_wiring``, both at commit 91cf794. The bench found 156.52 fF of
wiring capacitance, which it scaled to 210.17 fF at the high side and to
137.10 fF at the low side.

.. list-table:: Decision time at the crossings, commit 91cf794
   :header-rows: 1
   :widths: 22 13 13 13 13 14 12

   * - Crossing
     - delay_rise, ns
     - delay_fall, ns
     - decision_ns, ns
     - wiring_ratio
     - decision_time_wiring, ns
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

Both rows meet the 3 ns limit at every crossing. Every crossing of both runs
read the right bit in all three reads. After the +10 mV read Q stood at the
supply, and after the 0 and -10 mV reads it stood within 8 uV of 0 V, in these
runs and in those of Section 4.2. The -10 mV read, in which Q falls, is the
slower read in every run of this report, with and without scaled wiring.

4.2 CI corners of the same commit
=================================

The figures of the three CI corners from the last two ``signoff sim``
commands of Section 3.3, at commit 91cf794, are given in the table below.
signoff reported the decision_time row as met with a worst value of 2.2083 ns
and the decision_time_wiring row as met with a worst value of 2.5949 ns, both
at ss, -40 C.

.. list-table:: Decision time at the CI corners, commit 91cf794
   :header-rows: 1
   :widths: 10 14 14 14 14 12 22

   * - Corner
     - Temperature
     - delay_rise, ns
     - delay_fall, ns
     - decision_ns, ns
     - wiring_ratio
     - decision_time_wiring, ns
   * - tt
     - -40 C
     - 1.1229
     - 1.2413
     - 1.2413
     - 1
     - 1.2413
   * - tt
     - 125 C
     - 1.1919
     - 1.3213
     - 1.3213
     - 1
     - 1.3213
   * - ss
     - -40 C
     - 1.9907
     - 2.2083
     - 2.2083
     - 1.3428
     - 2.5949
   * - ss
     - 125 C
     - 1.7593
     - 1.9585
     - 1.9585
     - 1.3428
     - 2.2668
   * - ff
     - -40 C
     - 0.79647
     - 0.87695
     - 0.87695
     - 0.8759
     - 0.83575
   * - ff
     - 125 C
     - 0.92155
     - 1.0214
     - 1.0214
     - 0.8759
     - 0.97811

At tt the wiring factor is 1.0, and the two rows read alike, as the wiring
unity check of CI requires.

-------------------------------------------------------------------------------
5 Findings
-------------------------------------------------------------------------------

5.1 Margin at slow and cold
===========================

The slow and cold crossing with its wiring at the high side is the worst case
of all runs, and its 2.5949 ns leaves 0.41 ns, or 13.5% of the limit. The
high-side wiring adds 0.39 ns to the 2.2083 ns of the nominal wiring there. At
project commit d28b2cb, with the input pair at 0.35 um, the same crossing gave
2.5688 ns at nominal wiring in the previous issue of this report. A change
that adds capacitance to a latch or drain node, or slows the hold latch or the
buffer, should be judged at this crossing with decision_wiring first.

5.2 Passives act only through the wiring factor
===============================================

The extracted netlist of puf_sa holds 145 wiring capacitors of fixed value
from Magic's capacitance extraction, no resistor, and no device of the kit's
resistor or capacitor models. The res and cap libraries of a corner therefore
change no element that the decision deck simulates. The decks of
ss_low_rc_cold and of the CI run at ss, -40 C differ only in their first
comment line and in the four lines that include the passive libraries, and
both read the same cell netlist. The decision bench accordingly gives each
passives crossing exactly the figures of the CI corner with the same process,
supply and temperature.

With decision_wiring the passives crossings now differ from the CI corners,
but only through the wiring factor. Slow transistors with low-side wiring give
2.0905 ns at -40 C, faster than the 2.5949 ns of the ss corner, and fast
transistors with high-side wiring give 1.1783 ns at 125 C, slower than the
0.97811 ns of the ff corner but far inside the limit. Neither crossing sets a
new worst case, since the worst case keeps slow transistors with high-side
wiring, which the ss corner and the slow and cold crossing both hold.

The wiring factor covers the decision time only. The other rows still run the
nominal wiring, and the item stands on the pending list as a limit of the
sign-off tool. The layout report, Section 6, covers the wiring capacitance at
the corners.

-------------------------------------------------------------------------------
6 Scope
-------------------------------------------------------------------------------

Only the decision and decision_wiring benches were run at the crossings. The
offset, idle-current and power-up benches were not run there. Of the other
combinations that the ranges allow, ff at 1.60 V and -40 C, ss at 1.95 V and
tt at either end of the supply were not run.

All runs used the extracted netlist and none used the schematic. The runs were
made once by hand in the working tree of Section 3.3, and their figures come
from the run logs under build/signoff/x-decision, build/signoff/x-wiring,
build/signoff/x-ci-decision and build/signoff/x-ci-wiring, which are not
kept.
