..
   ---------------------------------------------------------------------
   datasheet.rst    Datasheet of the puf_sa sense amplifier
   ---------------------------------------------------------------------

==============================================
puf_sa soft-breakdown PUF sense amplifier
==============================================

-------------------------------------------------------------------------------
1 Description
-------------------------------------------------------------------------------

1.1 Function
============

puf_sa is the sense amplifier of one column of a soft-breakdown PUF array in
the SKY130 1.8 V devices. Each bit of the array is a cell pair on the bitline
pair BL and BLB, and exactly one of the two gate oxides of a cell is broken.
puf_sa integrates the cell currents on the bitline capacitance and then
compares the two bitline voltages in a clocked latch, so that Q reads 1 when
the broken oxide is on BL and 0 when it is on BLB.

The block has no bias circuit, no reference and no static current path. It is
ready as soon as its supply is up, and between reads it draws only leakage.
The bank puf_sa_bank places sixteen columns side by side and reads a row of
the array in one cycle (Section 8).

1.2 Block diagram
=================

The signal path of puf_sa is shown below. RST holds both bitlines at 0 V
through the bitline resets. SAE drives the tail switch
through the SAE inverter, and while SAE is low the internal resets hold the
latch outputs LA and LB and the input-pair drains DA and DB at 0 V. The NOR2
hold latch keeps the bit through the next reset, and the output buffer drives
Q.

::

                 RST                     SAE
                  |                       |
                  |                  SAE inverter
                  |                       | SAEB
                  v                       v
           +-------------+       +-------------------+
    BL  ---| bitline     |------>| tail switch MT    |
           | resets      |       | input pair M1, M2 |  LA   +-----------+  HQ  +--------+
    BLB ---| MRB, MRBB   |------>| latch M3 to M6    |------>| NOR2 hold |----->| output |---> Q
           +-------------+       | resets MR1 to MR4 |------>| latch     |      | buffer |
                                 +-------------------+  LB   +-----------+      +--------+

The device groups and their drawn sizes are given in the table below. They
are the sizes of the schematic xschem/puf_sa.sch and of the layout, and the
layout report gives the reason for each change from the starting sizes in
Section 2. A size is W/L in um of the whole device, summed over its units.

.. list-table:: Device groups of puf_sa
   :header-rows: 1
   :widths: 22 24 26 28

   * - Group
     - Devices
     - Type
     - W/L (um)
   * - bitline reset
     - MRB, MRBB
     - nfet_01v8
     - 0.42/0.15
   * - SAE inverter
     - MISN, MISP
     - nfet_01v8, pfet_01v8_hvt
     - 2/0.18, 2/0.25
   * - tail switch
     - MT
     - pfet_01v8_hvt
     - 12/0.35
   * - input pair
     - M1, M2
     - pfet_01v8
     - 12/0.25, common centroid with dummies
   * - latch PMOS
     - M3, M4
     - pfet_01v8_lvt
     - 3/0.35
   * - latch NMOS
     - M5, M6
     - nfet_01v8
     - 2/0.25
   * - internal reset
     - MR1 to MR4
     - nfet_01v8
     - 0.42/0.15
   * - hold latch NMOS
     - two NOR2
     - nfet_01v8
     - 1/0.15
   * - hold latch PMOS stack
     - MRP1, MSP1 and MRP2, MSP2
     - pfet_01v8_hvt
     - 4/0.15 and 2.5/0.18
   * - output buffer
     - inverter
     - nfet_01v8, pfet_01v8_hvt
     - 1/0.15, 2/0.25

-------------------------------------------------------------------------------
2 Ports
-------------------------------------------------------------------------------

The ports of puf_sa are given in the table below. The input capacitance of
BL, BLB, RST and SAE is that of the extracted netlist at tt, measured by the
input_cap bench (Section 9.4).

.. list-table:: Ports of puf_sa
   :header-rows: 1
   :widths: 12 14 12 22 40

   * - Port
     - Direction
     - Metal
     - Load
     - Function
   * - BL
     - analog in
     - met3
     - 34.9 fF input
     - bitline, a broken oxide on it reads 1
   * - BLB
     - analog in
     - met3
     - 34.9 fF input
     - bitline, a broken oxide on it reads 0
   * - RST
     - in
     - met3
     - 18.7 fF input
     - high holds BL and BLB at 0 V
   * - SAE
     - in
     - met3
     - 27.8 fF input
     - high makes the latch evaluate, rising from 10% to 90% in 1.0 ns or
       less
   * - Q
     - out
     - met3
     - at most 10 fF
     - the bit, held until the next evaluation
   * - VDD
     - supply
     - met1
     -
     - 1.80 V nominal, 1.60 V to 1.95 V
   * - VSS
     - supply
     - met1
     -
     - ground, also the substrate and well taps through the guard rings

The decision time holds for an SAE edge of 1.0 ns or less from 10% to 90% at
the pin, and a slower edge lengthens it (Section 3.1).

Each input capacitance is the largest over the bias states that the
input_cap bench measures, by an AC analysis at 10 MHz with 10 fF on Q. BL and
BLB are measured in the integrate and evaluate phases, and the evaluate phase
sets their figure. RST and SAE are measured at rest and in the evaluate
phase, and the rest state sets theirs. The figures of each corner are given in
the table below, from ``signoff sim signoff/puf_sa.toml input_cap --corner C``
on the extracted netlist of the design of Section 10. The ss and ff figures
carry the nominal wiring, because the corners scale no extracted capacitor
(Section 5.2). A hand sum of device and wiring capacitance gave 1.04 of the
bench figure for BL, 1.00 for RST and 0.98 to 1.07 for SAE.

.. list-table:: Input capacitance at each corner, fF
   :header-rows: 1
   :widths: 28 24 24 24

   * - Port
     - tt
     - ss
     - ff
   * - BL and BLB
     - 34.944
     - 34.578
     - 35.172
   * - RST
     - 18.734
     - 18.706
     - 18.758
   * - SAE
     - 27.764
     - 27.631
     - 27.865

RST and SAE are coupled to each other by 7.5 fF of wiring, about two fifths of
the RST figure. They move in opposite directions at the end of the evaluate
window, so each driver sees about 7.5 fF more on that edge. The bitline input
capacitance adds to the 16 fF that the cells of a 16-row column give, and the
benches carry it through the extracted netlist.

The latch outputs LA and LB and the input-pair drains DA and DB are also
labelled in the top cell so that the benches can observe them. They are no
ports of the block and take no load.

-------------------------------------------------------------------------------
3 Operation
-------------------------------------------------------------------------------

3.1 Read cycle
==============

A read has three phases and a hold. With RST high and SAE low the bitlines and
the latch are reset. RST falling starts the integration, in which the broken
oxide charges its bitline and the unbroken oxide only leaks into the other.
SAE rising after the integration time starts the evaluation, and Q is valid
one decision time after SAE rises. The word line of the row falls and RST
rises again for the hold, in which the hold latch keeps Q. The nominal timing
is given in the table below.

.. list-table:: Read cycle
   :header-rows: 1
   :widths: 20 12 12 28 28

   * - Phase
     - RST
     - SAE
     - Word line
     - Duration
   * - reset
     - 1
     - 0
     - selected row high
     - 5 ns
   * - integrate
     - 0
     - 0
     - selected row high
     - 20 ns
   * - evaluate
     - 0
     - 1
     - selected row high
     - 5 ns
   * - hold
     - 1
     - 0
     - low
     - until the next read, at least 5 ns

A read with its 5 ns hold takes 35 ns, or 28.6 Mb/s per column, so the bank
reads a 256-bit key in 16 reads, or 560 ns. Q is taken when SAE falls at the
end of the evaluate window, and it holds its value until the next SAE rises.
RST and SAE must never be high together.

SAE must rise from 10% to 90% in 1.0 ns or less at the SAE pin of each
column. The decision time is counted from SAE at 50% at that pin, and the
SAE inverter turns the tail switch on only late in a slow edge, so the
decision time grows with the edge. It is given against the edge in the table
below at ss, 1.60 V and -40 C, the slowest crossing, with the wiring
capacitors at the kit's high side, from ``signoff sim signoff/puf_sa.toml
decision_wiring --corner ss --at temp=-40 --at sae_ramp=0.1n,1.25n,1.5n,2n``
on the extracted netlist of the design of Section 10. SAE rises there as a
linear ramp, whose 10% to 90% time is 0.8 times sae_ramp.

.. list-table:: Decision time against the SAE edge at ss, 1.60 V and -40 C
   :header-rows: 1
   :widths: 34 33 33

   * - SAE 10% to 90% at the pin
     - Decision time
     - Limit
   * - 0.08 ns
     - 2.5949 ns
     - 3 ns
   * - 1.0 ns
     - 2.9068 ns
     - 3 ns
   * - 1.2 ns
     - 2.9652 ns
     - 3 ns
   * - 1.6 ns
     - 3.0720 ns
     - 3 ns

The 0.08 ns edge is that of every other bench and of the decision_time rows
of Section 4.1. The project's row decision_time_sae_edge holds the 1.0 ns
edge to the limit in every sign-off run. With the extracted wiring the same
edge gives 2.5144 ns at ss and -40 C and 1.5073 ns at tt and 125 C, from
``signoff sim signoff/puf_sa.toml decision --corner tt,ss,ff --at
temp=-40,125 --at sae_ramp=1.25n``.

The bank joins the SAE pins of its 16 columns into one net of 526.7 fF at tt
(Section 8.2). Two sky130_fd_sc_hd__buf_16 in parallel, fed by one
sky130_fd_sc_hd__buf_2, drive that net from 10% to 90% in 0.867 ns at every
column at ss, 1.60 V and -40 C, with every wiring capacitor of the bank
scaled by 1.476, the largest high-side ratio of the kit's layers. The figure
comes from ``make sae_edge``, which runs the sae_edge bench on the extracted
bank. The same bench with one buf_16 gives 1.629 ns, which takes the decision
time past the 3 ns limit, so the SAE net needs the pair or a driver at least
as strong. The hand check of the bench is puf_sa_bank SAE edge, hand check.

3.2 Power-up
============

The controller holds RST high and SAE low while the supply ramps. The first
read may start when VDD reaches 90% of its value, and its bit is valid one
decision time after its SAE rises. Before that first evaluation Q is
undefined, because the hold latch comes up in an arbitrary state. The
power-up figure is the time from the start of a 10 ns ramp from 0 V to the
first valid bit, the worse of a 1 and a 0. It is 34.96 ns at worst, at ss,
against the 100 ns limit (Section 4.1).

3.3 Between reads
=================

With RST high, SAE low and every word line low the block holds Q and draws
only leakage. No pfet_01v8 or pfet_01v8_lvt holds the supply across it at
rest. The idle current decays for some microseconds after a read while the
tail node settles, so the figure is stated for a window (Section 6).

-------------------------------------------------------------------------------
4 Specification
-------------------------------------------------------------------------------

4.1 Specification table
=======================

The table below gives every row of the specification and the project's own
rows with the worst, the least and the greatest value and where each occurs.
It is written by doc/datasheet.py from the values and the table that the
sign-off run leaves, and CI writes it again on every run and fails when it
differs from the copy below. The figures come from the extracted netlist at
the corners of the locked limits file, tt at 1.80 V and 27 C, ss at 1.60 V
and 125 C with high passives, and ff at 1.95 V and -40 C with low passives.
The decision-time and idle-current rows run each corner at -40 C and at
125 C.

.. begin specification table

.. list-table:: Specification rows of signoff/puf_sa.toml, run folder build/signoff/puf_sa/spec, design digest b87c366feb2b7b1cf58a6e2bb2e95f8f9e1afb124ea043164a437f215f6b645e
   :header-rows: 1
   :widths: 16 12 8 12 8 12 8 12 5 7

   * - Row
     - Limit
     - Worst
     - Where
     - Least
     - Where
     - Greatest
     - Where
     - Unit
     - Status
   * - supply
     - at least 1.6, at most 1.95
     - 1.6
     - ss
     - 1.6
     - ss
     - 1.95
     - ff
     - V
     - met
   * - offset_sigma
     - at most 8
     - 6.0417
     - ss, sigma of 40 samples
     - 5.7957
     - tt, sigma of 40 samples
     - 6.0417
     - ss, sigma of 40 samples
     - mV
     - met
   * - offset_3sigma
     - at least -24, at most 24
     - 19.813
     - ss, 3sigma of 40 samples
     - -16.438
     - ss, 3sigma of 40 samples
     - 19.813
     - ss, 3sigma of 40 samples
     - mV
     - met
   * - decision_time
     - at most 3
     - 2.2083
     - ss temp=-40
     - 0.87695
     - ff temp=-40
     - 2.2083
     - ss temp=-40
     - ns
     - met
   * - idle_current
     - at most 5
     - 3.7201
     - ff temp=125
     - 1.9049
     - ff temp=-40
     - 3.7201
     - ff temp=125
     - nA
     - met
   * - powerup
     - at most 100
     - 34.957
     - ss
     - 34.443
     - ff
     - 34.957
     - ss
     - ns
     - met
   * - area
     - at most 400
     - 365.25
     - the bounding box of puf_sa
     - 365.25
     - the bounding box of puf_sa
     - 365.25
     - the bounding box of puf_sa
     - um2
     - met
   * - array_read
     - at most 0
     - 0
     - tt
     - 0
     - tt
     - 0
     - tt
     -
     - met
   * - energy_per_bit
     - no limit
     -
     -
     - 583.19
     - ss
     - 791.86
     - ff
     - fJ
     - measured (stretch)
   * - offset_systematic
     - at least -2, at most 2
     - 0.625
     - tt
     - -0.625
     - ff
     - 0.625
     - tt
     - mV
     - met (stretch)
   * - bank_rail_drop
     - at most 3
     - 0.8107
     - ff
     - 0.4372
     - ss
     - 0.8107
     - ff
     - \%
     - met
   * - decision_time_wiring
     - at most 3
     - 2.5949
     - ss temp=-40
     - 0.83575
     - ff temp=-40
     - 2.5949
     - ss temp=-40
     - ns
     - met
   * - decision_time_sae_edge
     - at most 3
     - 2.9068
     - ss sae_ramp=1.25n temp=-40
     - 2.9068
     - ss sae_ramp=1.25n temp=-40
     - 2.9068
     - ss sae_ramp=1.25n temp=-40
     - ns
     - met

.. end specification table

Energy per bit is a stretch row with no limit. The row decision_time_wiring is
the project's own and runs the decision bench with every wiring capacitor
scaled by the kit's high-C factors at ss and its low-C factors at ff
(Section 5.2). The row decision_time_sae_edge, also the project's own, runs
the same bench at ss and -40 C alone with SAE rising 1.0 ns from 10% to 90%
(Section 3.1). The bank's rail drop is the project's own goal of at most 3%.

4.2 Offset
==========

The offset of each of the 40 mismatch samples at each corner is shown in the
histogram below. Each sample's figure is the largest of four bisections, at
common modes of 0.04 V and 0.2 V, each after a held 1 and after a held 0, with
its sign, so a positive offset means BL must be higher.

.. figure:: pictures/offset_histogram_tt.png
   :width: 90%

   Offset of 40 samples at tt

.. figure:: pictures/offset_histogram_ss.png
   :width: 90%

   Offset of 40 samples at ss

.. figure:: pictures/offset_histogram_ff.png
   :width: 90%

   Offset of 40 samples at ff

4.3 Decision time against temperature
=====================================

The decision time from SAE at 50% to Q at 50% at a 10 mV input with 10 fF on
Q is shown against temperature for each corner below. It is the worse of
+10 mV and -10 mV.

.. figure:: pictures/decision_temperature.png
   :width: 90%

   Decision time against temperature

4.4 Array read
==============

One read of a 1 and one of a 0 from the array bench at tt are shown below.
The array bench reads the 16x16 model array with sixteen puf_sa, 10 fF on
each Q, with the timing of Section 3.1.

.. figure:: pictures/array_read.png
   :width: 90%

   Rows 0 to 2 of column 7 read at tt

-------------------------------------------------------------------------------
5 Limits of operation
-------------------------------------------------------------------------------

5.1 Crossings
=============

The specification holds from 1.60 V to 1.95 V and from -40 C to 125 C, and
the CI corners tie each process to one supply and one set of passives. The
combinations that the ranges allow beyond those corners were run once outside
CI by ``signoff run signoff/crossings.toml`` on the extracted netlist of the
design of Section 10. The six crossings are given in the table below.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 26 14 12 16 32

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 1.60 V
     - -40 C
     - high R, high C
   * - ff_low_supply_hot
     - ff
     - 1.60 V
     - 125 C
     - low R, low C
   * - ss_low_rc_cold
     - ss
     - 1.60 V
     - -40 C
     - low R, low C
   * - ss_low_rc_hot
     - ss
     - 1.60 V
     - 125 C
     - low R, low C
   * - ff_high_rc_cold
     - ff
     - 1.95 V
     - -40 C
     - high R, high C
   * - ff_high_rc_hot
     - ff
     - 1.95 V
     - 125 C
     - high R, high C

The worst figure of each bench over the six crossings is given in the table
below, with the nominal extracted wiring. The offset rows take 40 samples at
each crossing.

.. list-table:: Worst figure of each bench at the crossings
   :header-rows: 1
   :widths: 26 16 28 14 16

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - offset_sigma
     - 7.564 mV
     - ff_high_rc_hot
     - 8 mV
     - met
   * - offset_3sigma
     - 24.003 mV
     - ff_high_rc_hot
     - +-24 mV
     - missed
   * - decision_time
     - 2.2083 ns
     - ss_cold, ss_low_rc_cold
     - 3 ns
     - met
   * - idle_current
     - 3.7201 nA
     - ff_high_rc_hot
     - 5 nA
     - met
   * - powerup
     - 35.054 ns
     - ss_cold, ss_low_rc_cold
     - 100 ns
     - met
   * - array_read
     - 0
     - all six crossings
     - 0
     - met
   * - supply
     - 1.60 V to 1.95 V
     - all six crossings
     - 1.60 V to 1.95 V
     - met
   * - energy_per_bit
     - 903.07 fJ
     - ff_high_rc_hot
     - none
     - stretch
   * - bank_rail_drop
     - 0.8107%
     - ff_high_rc_cold
     - 3%
     - met

The array and bank_rail figures come from ``signoff sim
signoff/crossings.toml array`` and ``bank_rail`` at each crossing, and the
others from the crossings run. The array bench read all 256 bits right at
every crossing, with an energy per bit from 504.13 fJ at ss_cold to
903.07 fJ at ff_high_rc_hot.

The offset at ff, 1.95 V and 125 C misses the offset_3sigma limit by
0.003 mV. The mean there is 1.313 mV, no larger than at the other crossings,
and the sigma is 7.564 mV against 5.886 mV at the same process and supply at
-40 C, so the high supply and the high temperature together widen the
spread. No CI corner is fast, hot and at the high supply for the offset rows,
so CI does not see the miss, and it stands on the pending list with its
figure. The latch NMOS M5 and M6 weigh about twice as much on the offset at
125 C as at -40 C there. A what-if on copies of the extracted netlist with
both latch pairs at twice their width gave 19.11 mV with the wiring scaled,
for 0.030 ns more decision time at ss and -40 C, and it is not applied to
this design. The crossings report gives every crossing of every bench and
the analysis of the miss in its Sections 4 and 5.

5.2 Wiring corners
==================

signoff's corners scale no wiring capacitor of the netlist that Magic
extracts, so the command bench decision_wiring scales each one by per-net
factors taken from the kit's OpenRCX max and min rule files, 1.25 to 1.44 at
the high side and 0.84 to 1.03 at the low side, and runs the decision, offset
or idle deck on the copy. The ss corner and the crossings with high passives
take the high side, and the ff corner and those with low passives the low
side. The total wiring of 156.52 fF becomes 210.17 fF at the high side and
137.10 fF at the low side. The CI row decision_time_wiring of Section 4.1
gives the decision time at the CI corners. The worst figures at the
crossings are given in the table below, from the crossings run.

.. list-table:: Worst figure at the crossings with scaled wiring
   :header-rows: 1
   :widths: 26 16 28 14 16

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - offset_sigma_wiring
     - 7.892 mV
     - ff_high_rc_hot
     - 8 mV
     - met
   * - offset_3sigma_wiring
     - 25.146 mV
     - ff_high_rc_hot
     - +-24 mV
     - missed
   * - decision_time_wiring
     - 2.5949 ns
     - ss_cold
     - 3 ns
     - met
   * - idle_current_wiring
     - 3.7551 nA
     - ff_high_rc_hot
     - 5 nA
     - met

At the CI corners with scaled wiring the offset sigma is 6.34 mV at ss and
6.03 mV at ff, mean plus 3 sigma reaches 20.66 mV at ss, and the idle current
reaches 3.76 nA at ff and 125 C, from the run that the layout report gives in
its Section 6.6. The power-up bench and the bank's wiring resistors are not
scaled.

-------------------------------------------------------------------------------
6 Idle current
-------------------------------------------------------------------------------

6.1 Window
==========

The idle current is the mean supply current over 100 ns from 1 us after the
end of a read, with RST high, SAE low and every word line low, the worse of a
held 1 and a held 0. The current still decays after a read while the tail
node settles, so the figure holds only for that window. The specification
table gives it at every corner at -40 C and at 125 C, and its worst is 3.72 nA
at ff and 125 C against the 5 nA limit.

6.2 Decay after a read
======================

The decay at the worst corner is given in the table below. Each value is the
mean over 100 ns from the time given after the end of the read. They come
from doc/hand/idle_window.tcl on the idle run of the sign-off run of
Section 10 at ff, 1.95 V and 125 C, which reruns that deck with a 10 us
transient at a 2 ns step. At 1 us it gives 3.68 nA against the 3.72 nA of the
sign-off figure, whose step is 1 ns.

.. list-table:: Rest current at ff, 1.95 V and 125 C
   :header-rows: 1
   :widths: 40 30 30

   * - Window start after the read
     - Held 1, nA
     - Held 0, nA
   * - 0.1 us
     - 16.42
     - 16.12
   * - 0.3 us
     - 7.57
     - 7.75
   * - 1 us
     - 3.68
     - 3.65
   * - 2 us
     - 2.85
     - 2.84
   * - 5 us
     - 2.48
     - 2.49
   * - 9.9 us
     - 2.46
     - 2.48

A controller that starts its reads less than about 1 us apart sees more than
the stated figure in the gaps, up to about 16 nA a column 0.1 us after a read.
The settled current is about 2.5 nA a column.

-------------------------------------------------------------------------------
7 Area, energy and resolution
-------------------------------------------------------------------------------

7.1 Area
========

puf_sa is 11.18 um by 32.67 um with its guard rings, 365.25 um2 against the
400 um2 limit, in the sign-off run of Section 10. The bank is given in
Section 8.

7.2 Energy per bit
==================

The energy per bit is the energy that the array bench draws from the port
that feeds every puf_sa VDD pin over the 16 reads of the model array, divided
by the 256 bits. It is 691.81 fJ at tt, 583.19 fJ at ss and 791.86 fJ at ff in
the sign-off run. The word lines and the cells have their own sources, which
it does not count. The array report compares the tt figure with a node by
node sum of C V^2 in its Section 5.

7.3 Current resolution
======================

The current resolution is the least I0 of a broken oxide that puf_sa reads
right in one read cycle against the leakiest unbroken oxide of the model
array, 7.5 nA, the worst over 40 mismatch samples of the broken oxide on BL
and on BLB, each after the hold latch was set to the wrong and to the right
bit. It is found by bisection on I0 in the resolution bench, which CI does not
run, and `make resolution` runs it. The figures are given in the table below,
from ``signoff run signoff/resolution.toml`` on the extracted netlist, with
the cell current at the row's full supply and the bitline at 0 V.

.. list-table:: Current resolution, worst of 40 samples
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Corner
     - Least I0, nA
     - Cell current, nA
     - Hand estimate of I0, nA
     - Margin to the 1 nA floor
   * - tt
     - 0.0850
     - 38.7
     - 0.069
     - 11.8 times
   * - ss
     - 0.3115
     - 36.4
     - 0.247
     - 3.2 times

The weakest broken oxide of the model array has an I0 of 1 nA, so every cell
of the array lies above the resolution at both corners. The hand estimate
takes the charge that the input-referred offset at mean plus 3 sigma needs on
a 17 fF bitline in the 20 ns integration, adds the current of the unbroken
oxide and converts the sum to I0 through the cell model. The bench needs 1.22
times the estimate at tt and 1.26 times at ss. The holding of the right bit
is the harder case in 35 of 40 samples at tt and in all 40 at ss. The
resolution report gives the bench and the hand estimate in full.

-------------------------------------------------------------------------------
8 Bank
-------------------------------------------------------------------------------

8.1 Function
============

puf_sa_bank is sixteen columns of puf_sa in one row, drawn with the tile
primitive from the very GDS cell that the sign-off checks alone. Each column
keeps its own BL[K], BLB[K] and Q[K]. RST, SAE, VDD and VSS are shared by all
columns. The bank reads one row of the array, sixteen bits, in one read cycle
of Section 3.1.

8.2 Ports
=========

The ports of the bank are given in the table below, 52 in all.

.. list-table:: Ports of puf_sa_bank
   :header-rows: 1
   :widths: 20 16 18 46

   * - Port
     - Direction
     - Metal
     - Function
   * - BL[0] to BL[15]
     - analog in
     - met3
     - BL of column K
   * - BLB[0] to BLB[15]
     - analog in
     - met3
     - BLB of column K
   * - Q[0] to Q[15]
     - out
     - met3
     - Q of column K, at most 10 fF each
   * - RST
     - in
     - met5
     - RST of every column, on straps across the bank
   * - SAE
     - in
     - met5
     - SAE of every column, on straps across the bank
   * - VDD
     - supply
     - met5
     - strap on the centre line of the bank
   * - VSS
     - supply
     - met5
     - straps above and below the VDD strap

The input capacitance of the bank's RST and SAE pins is given in the table
below, from ``make bank_input_cap``, which runs the bank_input_cap bench on
the extracted bank at each corner in the way that the input_cap bench of
Section 2 measures one column, with 10 fF on every Q. Each figure is the
larger of the rest and evaluate states, and the rest state sets it. It is
16 times the figure of one column plus the bank's own straps, 98.1 fF on RST
and 82.4 fF on SAE, and the ss and ff figures carry the nominal wiring. The
hand check is puf_sa_bank input capacitance, hand check.

.. list-table:: Input capacitance of the bank pins, fF
   :header-rows: 1
   :widths: 28 24 24 24

   * - Pin
     - tt
     - ss
     - ff
   * - RST
     - 397.855
     - 397.408
     - 398.230
   * - SAE
     - 526.657
     - 524.542
     - 528.282

8.3 Size and rails
==================

The columns stand at a pitch of 10.39 um, so that neighbours share the sides
of their guard rings. The bank is 167.03 um by 32.67 um, 5456.9 um2, in the
sign-off run of Section 10. The bank_rail bench extracts the bank with wiring
resistance, feeds it at its VDD and VSS pins and reads all sixteen columns at
once with the pattern that draws the most current at one instant. The supply
lost at the far column is 0.6365% at tt, 0.4372% at ss and 0.8107% at ff
against the project's own goal of 3%, in the same run.

-------------------------------------------------------------------------------
9 Views
-------------------------------------------------------------------------------

9.1 Layout and schematics
=========================

The layout of puf_sa is shown below. It is drawn by layout/puf_sa.tcl with
the project's primitive library, one half cell and the same half turned by
180 degrees about the centre of the latch, so that each net of a matched pair
is the point image of its partner. The PMOS devices lie in one n-well band
across the centre inside an n+ ring, and the NMOS devices in two bands
outside it, each inside a p+ ring. The layout report describes it.

.. figure:: pictures/puf_sa.png
   :width: 90%

   Layout of puf_sa

The schematics and symbols are xschem/puf_sa.sch, xschem/puf_sa.sym,
xschem/puf_sa_bank.sch and xschem/puf_sa_bank.sym. `make` builds the GDS and
.mag files under build/gds/ and the schematic netlists under build/netlist/,
and signoff runs DRC, LVS and extraction on them.

9.2 LEF
=======

lef/puf_sa.lef and lef/puf_sa_bank.lef are the abstracts for placement and
routing. layout/lef.tcl writes them with Magic's lef write -pinonly from the
built GDS into build/lef/, and `make lef` makes both. Each is CLASS BLOCK with
the size of the cell's boundary, every port a PIN with its direction and use
on the metal where it is labelled, and all other metal as OBS. The first lines
of each file name the generator and give the sha256 of the `sha256sum` listing
of its input files in sorted order, with the list, so the digest can be
checked from a shell. The committed copies are compared with the ones just
built on every sign-off run.

The abstracts are given in the table below as OpenROAD 26Q2 reads them, with
the kit's technology LEF of sky130_fd_sc_hd (sky130_fd_sc_hd__nom.tlef,
14 layers and 25 vias), by ``openroad -no_init -exit
doc/hand/lef_openroad.tcl`` from the project root.

.. list-table:: LEF views read by OpenROAD
   :header-rows: 1
   :widths: 20 12 26 12 14 16

   * - Cell
     - Class
     - Size (um)
     - Pins
     - Obstructions
     - Pin metals
   * - puf_sa
     - BLOCK
     - 11.180 by 32.680
     - 7
     - 750
     - met3, VDD and VSS on met1
   * - puf_sa_bank
     - BLOCK
     - 167.030 by 32.680
     - 52
     - 11713
     - met3, RST, SAE, VDD and VSS on met5

A placer reads the technology LEF first and then both abstracts, as the
script does. Each file gave "created 1 library cells" with no error. The one warning,
LEFPARS-2008, says that the NOWIREEXTENSIONATPIN statement that Magic writes
is obsolete since LEF 5.6, and OpenROAD ignores it. The origin of puf_sa is at
0.730 um, 16.340 um from the corner of its boundary, and that of the bank at
its corner. signoff's lef check of the same sign-off run found every port a
pin and no metal outside the pins and obstructions, in both cells.

9.3 Behavioural Verilog
=======================

verilog/puf_sa.v and verilog/puf_sa_bank.v model the block and the bank for
digital simulation, with the ports of the schematic symbols in the same
order, a time scale of 1 ns and the decision time as the real parameter
DECISION_TIME, 1.507 ns by default. That is the worst decision time at tt with
SAE rising 1.0 ns from 10% to 90% (Section 3.1). The model is digital at its
ports, and its behaviour is given in the table below.

.. list-table:: Behaviour of the model
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Q
   * - SAE rises with RST low, BL 1 and BLB 0
     - 1 after DECISION_TIME
   * - SAE rises with RST low, BL 0 and BLB 1
     - 0 after DECISION_TIME
   * - SAE rises with BL equal to BLB, or with RST high
     - x after DECISION_TIME
   * - SAE falls or RST rises before DECISION_TIME has passed
     - x
   * - RST high, SAE low
     - held
   * - VDD not 1 or VSS not 0
     - x, and x after the supply returns until the next evaluation

BL and BLB say which bitline carries the broken oxide, and the model takes
them when SAE rises. Icarus Verilog 13 compiles both files with -Wall and
gives no warning. A testbench of the block above the bank compiles them with
its own files, as below, and may set DECISION_TIME to the corner it models,
for example 2.514 for ss at -40 C with the same SAE edge.

    iverilog -Wall -g2005 -o read.vvp verilog/puf_sa.v verilog/puf_sa_bank.v TESTBENCH.v

check/verilog_compare.tcl runs the bitline pattern of the committed model
array through the bank model in Icarus Verilog with the timing of the array
bench and compares the result with the transistor-level read of the array
bench at tt. Every Q must hold the same bit at every strobe, and each model Q
edge must lie within 1.507 ns of the transistor-level edge of the same column,
row and direction, which the array bench prints. `make verilog` runs it on the
array run of the last sign-off run, and CI runs it on its own. On the array
bench run at tt of the design of Section 10, all 256 bits were equal, and the
119 transistor-level edges lay 0.91 ns to 0.93 ns after SAE for a rising Q and
1.03 ns to 1.09 ns for a falling Q, so the worst difference from the model was
0.598 ns. Two planted model bugs must fail the comparison, and both do in the
tests of the script. One inverts Q of column 9 and gives 240 of 256 bits
equal. The other gives each read the bit of the read before and gives 128 of
256 bits equal.

9.4 Benches
===========

The benches are plain ngspice decks under benches/ that signoff runs on the
extracted netlist. A designer reruns one at one corner with a command of the
form below, which leaves the deck, the netlist and the log in the given
folder.

    signoff sim signoff/puf_sa.toml decision --corner ss --out build/signoff/decision_ss

The input capacitance of Section 2 comes from the input_cap bench, which no
row judges, so a sign-off run does not run it. `make input_cap` runs it at tt
into build/signoff/input_cap/, and doc/hand/input_cap.rst gives its hand
check.

The bank_input_cap and sae_edge benches run on the extracted bank and
likewise stay out of the sign-off run. `make bank_input_cap` runs the first
at all three corners, and `make sae_edge` runs the second at ss and -40 C,
which takes about 15 minutes of one thread.

-------------------------------------------------------------------------------
10 Runs
-------------------------------------------------------------------------------

Every figure of this datasheet names its run by configuration, bench and
corner, and every run was made on the design whose input files have the
digest below. The digest is the sha256 of the listing that `sha256sum` prints
for the design's sources in sorted order, the layout library, the layout
scripts but layout/lef.tcl, the schematics and symbols of puf_sa, the bank
and the primitives, and the cell model and model array. doc/datasheet.py
computes it, and the same figure comes from the shell by the command below.

    sha256sum $(ls lib/mildlatch.tcl lib/mildlatch/*.tcl layout/*.tcl \
        xschem/puf_sa*.sch xschem/puf_sa*.sym xschem/primitives/* \
        model/*.spice model/*.map | grep -v '^layout/lef.tcl$' | LC_ALL=C sort) | sha256sum

The design digest is b87c366feb2b7b1cf58a6e2bb2e95f8f9e1afb124ea043164a437f215f6b645e.
The runs are given in the table below.

.. list-table:: Runs behind the figures
   :header-rows: 1
   :widths: 30 28 42

   * - Run
     - Configuration
     - Figures
   * - sign-off run, `make`
     - signoff/puf_sa.toml
     - the specification table, the bank's rail drop, the LEF checks, the
       offset histograms and the array read picture
   * - crossings run, ``signoff run signoff/crossings.toml``
     - signoff/crossings.toml
     - Section 5
   * - ``signoff sim signoff/puf_sa.toml decision --corner tt,ss,ff --at temp=-40,0,27,85,125``
     - signoff/puf_sa.toml
     - the decision time against temperature
   * - ``signoff sim signoff/puf_sa.toml array --corner tt``
     - signoff/puf_sa.toml
     - the comparison of the behavioural model in Section 9.3
   * - ``signoff sim signoff/crossings.toml array`` and ``bank_rail`` at
       each crossing
     - signoff/crossings.toml
     - the array and bank figures of Section 5.1
   * - ``tclsh doc/hand/idle_window.tcl`` on the idle run at ff and 125 C
       of the sign-off run
     - signoff/puf_sa.toml
     - the decay of the idle current in Section 6.2
   * - ``signoff sim signoff/puf_sa.toml input_cap --corner C``
     - signoff/puf_sa.toml
     - the input capacitance of Section 2
   * - ``signoff run signoff/resolution.toml``
     - signoff/resolution.toml
     - the current resolution of Section 7
   * - ``signoff sim signoff/puf_sa.toml decision_wiring --corner ss
       --at temp=-40 --at sae_ramp=0.1n,1.25n,1.5n,2n``
     - signoff/puf_sa.toml
     - the decision time against the SAE edge in Section 3.1
   * - ``signoff sim signoff/puf_sa.toml decision --corner tt,ss,ff
       --at temp=-40,125 --at sae_ramp=1.25n``
     - signoff/puf_sa.toml
     - the decision time with the 1.0 ns SAE edge at the extracted wiring
       in Section 3.1, and DECISION_TIME in Section 9.3
   * - ``make sae_edge``
     - signoff/puf_sa.toml
     - the driven SAE edge of the bank in Section 3.1
   * - ``make bank_input_cap``
     - signoff/puf_sa.toml
     - the input capacitance of the bank pins in Section 8.2

The pictures are drawn by ``make pictures``, which runs doc/datasheet.py in a
virtual environment with the matplotlib of doc/requirements.txt, and
doc/pictures/pictures.txt gives the run and digest of each. CI writes the
specification table again from its own sign-off run and compares it with
Section 4.1, and it draws the pictures into build/ without comparing them.
The comparison lets a figure that stands alone in its cell differ by one
unit of its last decimal and holds every other cell and line to equality,
because the project CI run of the release views printed the ff bank rail
drop as 0.8106 % where the sign-off run behind this table printed 0.8107 %
(array report, Section 8).
