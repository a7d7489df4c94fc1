..
   ---------------------------------------------------------------------
   layout.rst    Compact layout of puf_sa and its sizing
   ---------------------------------------------------------------------

================================
puf_sa compact layout and sizing
================================

-------------------------------------------------------------------------------
1 Design
-------------------------------------------------------------------------------

1.1 Point image instead of a line mirror
========================================

The plan asks for a layout in which both nets of every matched pair (BL and
BLB, DA and DB, LA and LB) are mirror images on the same layers and tracks.
A line mirror about a vertical axis cannot give that to a StrongARM latch. LA
joins the drains on side A to the gates on side B, so it must cross the axis,
and its mirror image LB crosses the axis at the same point on the same layer.
The common-centroid input pair meets the same obstacle, because DA and DB each
have units on both sides.

puf_sa is therefore drawn as one half cell, puf_sa_half, and the same cell
turned by 180 degrees about the centre of the latch. The turned copy carries
side B of every pair, so each pair net is the exact point image of its
partner. The two nets of a pair never meet, because a net and its image cross
the centre line at two different columns. The input pair stays common
centroid, since its ABBA row in one half becomes BAAB in the other.

The point image has a price in length. LA, LB, HQ and HQB each join the NMOS
band of one half to that of the other, so their columns cross both guard-ring
boundaries, which the plan wanted to avoid for latch nodes. Section 3 gives the
wiring that results, and Section 4 the figures that the block meets with it.

The point image needs the wells to map onto themselves. The PMOS devices of
both halves share one n-well band across the centre, and the NMOS devices sit
in two bands outside it, one in each half, each in its own p+ ring. A metal4
strap on the axis joins the two p rings, because LVS does not count the
substrate as a connection.

1.2 Rows of the half
====================

The half holds three rows, given from the centre line outward in the table
below. The order of the units inside the PMOS and NMOS rows was chosen for the
fewest tracks among the orders that were drawn.

.. list-table:: Rows of puf_sa_half
   :header-rows: 1
   :widths: 14 86

   * - Row
     - Units, left to right
   * - input
     - tail unit MTA, dummy, input pair A B B A (M1 as A, M2 as B), dummy,
       tail unit MTB. The dummies are tied to TAIL, so that VDD reaches the
       row only at its ends, where metal1 bars tie it to the n ring.
   * - PMOS
     - latch PMOS M3 in two units, NOR2 pull-up MRP1 in two units and MRP2
       in two units, SAE inverter pull-up MISP, output buffer pull-up MBP.
   * - NMOS
     - NOR2 pull-downs MRN2 and MRN1, internal reset MR3, bitline reset MRB,
       internal reset MR1, SAE inverter pull-down MISN, latch NMOS M5 in two
       units, output buffer pull-down MBN.

The turned half supplies M4, M6, MR2, MR4, MRBB, the NOR2 of the other side
of the hold latch, the other two tail units and the other half of the SAE
inverter. It also holds a copy of the output buffer, driven by HQ with its
output left open. That copy balances the load of the hold latch and is part of
the schematic as MDOUTP and MDOUTN. M3 and M5 need no dummies of their own,
since the turned half gives M4 and M6 the same neighbours.

The picture below shows the built layout, with the upper half above the centre
line. It was drawn from build/gds/puf_sa.gds of project commit 91cf794 by
``$PYTHON_EXE doc/pictures/draw_layout.py build/gds/puf_sa.gds
doc/pictures/puf_sa.png 500 1400``, and the PNG is committed with that script.

.. figure:: pictures/puf_sa.png
   :width: 40%

   puf_sa, 11.18 um by 32.67 um, drawn by KLayout

1.3 Size of the block
=====================

The layout is 11.18 um wide and 32.67 um high. Its area is 365.25 um2 against
the limit of 400 um2, from the sign-off run of .ci/run on a clean clone of
project commit 91cf794, in which DRC, LVS and extraction pass. The input row
is the widest row of the half, so the shorter input pair of Section 5.3 made
the block 0.60 um narrower than the 11.78 um of project commit 82c3915.

-------------------------------------------------------------------------------
2 Sizes
-------------------------------------------------------------------------------

The drawn sizes are given in the table below with the starting sizes of the
plan. A size given as two numbers is W/L in um of the whole device, summed
over its units.

.. list-table:: Device sizes
   :header-rows: 1
   :widths: 22 20 20 38

   * - Devices
     - Starting size
     - Drawn size
     - Reason for a change
   * - MRB, MRBB
     - 0.42/0.15
     - 0.42/0.15
     -
   * - MISN
     - 1/0.15
     - 2/0.18
     - SAEB fell in 0.19 ns at ss, -40 C, against the 0.15 ns that the plan
       asks, and falls in 0.11 ns at this size (Section 4.2). The longer
       channel keeps the off current of the wider device at its old value.
   * - MISP
     - 2/0.35 hvt
     - 2/0.25 hvt
     - on at rest, so the shorter channel costs no leakage and turns the
       tail switch off sooner after a read
   * - MT
     - 12/0.35 hvt
     - 12/0.35 hvt
     -
   * - M1, M2
     - 12/0.35
     - 12/0.25
     - the decision time with the wiring at the kit's high-C corner missed
       the 3 ns limit (Sections 5.3 and 6). The four dummies of the input
       row are 0.25 um long too.
   * - M3, M4
     - 2/0.35 lvt
     - 3/0.35 lvt
     - faster regeneration and less latch mismatch; both ends rest at 0 V,
       so the wider device costs no leakage
   * - M5, M6
     - 2/0.25
     - 2/0.25
     -
   * - MR1 to MR4
     - 0.42/0.15
     - 0.42/0.15
     -
   * - NOR2 NMOS
     - 1/0.15
     - 1/0.15
     -
   * - MRP1, MSP1
     - 2.5/0.15 hvt
     - 4/0.15 hvt
     - the stack device gated by LA or LB is on at rest, so its width speeds
       the rise of HQ and HQB at no leakage
   * - MRP2, MSP2
     - 2.5/0.15 hvt
     - 2.5/0.18 hvt
     - the stack device gated by HQ or HQB is the off device at rest; the
       longer channel cuts 1 nA from the idle current
   * - output buffer
     - 1/0.15, 2/0.25 hvt
     - 1/0.15, 2/0.25 hvt
     -

No pfet_01v8 or pfet_01v8_lvt holds the supply across it between reads. The
input pair rests with its tail switch off, and both ends of M3 and M4 rest at
0 V.

-------------------------------------------------------------------------------
3 Pair balance
-------------------------------------------------------------------------------

The pair-balance check (puf_sa pair-balance check, Section 2) compares 51
items of the extracted netlist. It runs in CI with the hold-latch nets, the
NOR2 stack nodes and the buffer outputs as mirror sets (HQ with HQB, NR with
NS, Q with QB), since the turned half draws them as point images too. Every
item agrees to the last printed digit, so the worst difference is 0.00%.

The wiring capacitance of each pair is given in the table below, from make
balance in .ci/run on a clean clone of project commit 91cf794.

.. list-table:: Wiring capacitance of the pairs
   :header-rows: 1
   :widths: 30 35 35

   * - Pair
     - Each net, fF
     - Difference
   * - BL, BLB
     - 9.3101
     - 0.00%
   * - DA, DB
     - 11.5186
     - 0.00%
   * - LA, LB
     - 16.1090
     - 0.00%

At project commit 82c3915, with the input pair at 0.35 um, the check gave
9.6364 fF, 11.3482 fF and 16.1109 fF, and its ngspice AC comparison gave
11.3482 fF for DA on the same netlist, equal to the check's own sum. The first
layout had DA at 11.4 fF against DB at 9.8 fF and LA at 14.7 fF against LB at
12.2 fF. The point image costs LA and LB about 1.4 fF more wiring than the old
LA, because each latch node runs from the NMOS band of one half to that of the
other.

-------------------------------------------------------------------------------
4 Results
-------------------------------------------------------------------------------

4.1 Rows at every corner
========================

The figures of the binding rows at each corner are given in the table below.
They come from the sign-off run of .ci/run on a clean clone of project commit
91cf794, on the netlist that signoff extracts, and the table gives them to the
digits that a verdict needs. The limits are those of the locked limits file.
The row decision_time_wiring is the project's own (Section 6).

.. list-table:: Figures of the binding rows
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Worst
   * - decision_time at -40 C, ns
     - 1.241
     - 2.208
     - 0.877
     - 3
     - 2.208, ss, -40 C
   * - decision_time at 125 C, ns
     - 1.321
     - 1.959
     - 1.021
     - 3
     -
   * - decision_time_wiring at -40 C, ns
     - 1.241
     - 2.595
     - 0.836
     - 3
     - 2.595, ss, -40 C
   * - decision_time_wiring at 125 C, ns
     - 1.321
     - 2.267
     - 0.978
     - 3
     -
   * - idle_current at -40 C, nA
     - 2.02
     - 2.15
     - 1.90
     - 5
     -
   * - idle_current at 125 C, nA
     - 3.31
     - 3.31
     - 3.72
     - 5
     - 3.72, ff, 125 C
   * - powerup, ns
     - 34.61
     - 34.96
     - 34.44
     - 100
     - 34.96, ss
   * - offset_sigma, mV
     - 5.80
     - 6.04
     - 5.89
     - 8
     - 6.04, ss
   * - offset_3sigma, mV
     - -15.76 to 19.01
     - -16.44 to 19.81
     - -16.19 to 19.13
     - -24 to 24
     - 19.81, ss
   * - offset without mismatch, mV
     - 0.625
     - 0.625
     - -0.625
     - -2 to 2
     - one half step of the bisection

The systematic offset is one half step of the 1.25 mV bisection at every
corner, so the pairs carry no measurable asymmetry. The area row is in
Section 1.3. At project commit 82c3915, with the input pair at 0.35 um, the
worst figures were 2.569 ns for decision_time, 3.64 nA for idle_current and
5.74 mV and -17.62 mV for the offset rows, all at the corners named above
except the offset, whose worst corner was ff.

4.2 Decision time in phases
===========================

The phases of the slower read at ss, 1.60 V and -40 C, the -10 mV read in
which Q falls, are given in the table below. They were taken from the decision
deck of that corner with extra measures on the labelled and inner nets, run in
the deck's folder with ngspice as signoff runs it. Each time is from SAE at
half the supply to the net at half the supply, on the extracted netlist. The
starting sizes are those of project commit 675f46c, the first drawn sizes
those of project commit 82c3915 (Section 5.2), and the present sizes those of
project commit 91cf794, once with the extracted wiring and once with every
wiring capacitor scaled by the high-C factors of Section 6 rounded to three
decimals. That scaling gives Q at 2.60 ns, as decision_wiring gives it.

.. list-table:: Phases of the decision at ss, -40 C
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Net crossing half the supply
     - Starting sizes, ns from SAE
     - First drawn sizes
     - Present sizes
     - Present sizes, high-C wiring
   * - SAEB falls
     - 0.19
     - 0.11
     - 0.11
     - 0.13
   * - LA rises
     - 1.62
     - 1.45
     - 1.18
     - 1.36
   * - HQ falls
     - 2.14
     - 1.95
     - 1.62
     - 1.90
   * - HQB rises
     - 2.59
     - 2.38
     - 2.02
     - 2.38
   * - Q falls
     - 2.78
     - 2.57
     - 2.21
     - 2.60

The shorter input pair gains its 0.27 ns before LA crosses half the supply.
The hold latch and the buffer still take about 1.0 ns after that crossing, and
the high-C wiring adds 0.05 ns to 0.18 ns to each stage.

-------------------------------------------------------------------------------
5 Sizing record
-------------------------------------------------------------------------------

5.1 Starting sizes
==================

The two-half layout was first drawn at the starting sizes of the plan, with
the latch PMOS and NOR2 pull-ups as the plan gives them. Every row was met on
that layout, but with little margin. The figures of that first sizing are in
the table below, from signoff sim at project commit 675f46c with the dummies
of the input pair tied to TAIL.

.. list-table:: Rows at the starting sizes, two-half layout
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Worst figure
     - Limit
   * - decision_time
     - 2.79 ns, ss, -40 C
     - 3 ns
   * - idle_current
     - 4.69 nA, ff, 125 C
     - 5 nA
   * - offset_sigma
     - 7.84 mV, ss
     - 8 mV
   * - offset_3sigma
     - -23.71 mV, ss
     - +-24 mV

5.2 First drawn sizes
=====================

The changes of Section 2 up to project commit 82c3915 were first tried by
editing the device sizes in the
extracted netlist of that layout, with the junction areas scaled with the
width, and running the decision deck at ss and -40 C and the idle deck at ff
and 125 C. The results are given in the table below. Each line adds its
change to the line above.

.. list-table:: Size changes tried on the extracted netlist
   :header-rows: 1
   :widths: 52 24 24

   * - Change
     - Decision at ss, -40 C
     - Idle at ff, 125 C
   * - starting sizes
     - 2.78 ns
     - 4.70 nA
   * - M3 and M4 at 3/0.35
     - 2.72 ns
     -
   * - MRP1 and MSP1 at 4/0.15
     - 2.68 ns
     -
   * - MISN at 2/0.15
     - 2.48 ns
     - 5.01 nA
   * - MISN at 2/0.18 instead
     - 2.50 ns
     - 4.61 nA
   * - MRP2 and MSP2 at 2.5/0.18
     - 2.52 ns
     - 3.64 nA

Three other changes were tried and not kept. Wider latch NMOS units (1.5 um
each) made the decision 0.03 ns slower, because they hold LA and LB down
against the PMOS for longer. A tail switch at 0.5 um length made it 0.26 ns
slower. At 0.4 um length it saved no idle current within the bench's window
(4.63 nA against 4.61 nA). The first two of these runs scaled the width or
length alone and left the junction areas as extracted.

The drawn layout with the changes, project commit 82c3915, gave the figures
that Section 4.1 names for that commit. Its offset sigma fell from 7.84 mV to
5.74 mV at the worst corner. The wider latch
PMOS accounts for part of that. The rest is the scatter of a 40-sample sigma,
since every change of the layout renumbers the extracted devices and so draws
new mismatch for each sample.

5.3 Speed-up for the wiring corners
===================================

With the wiring capacitors at the kit's high-C corner (Section 6) the drawn
sizes of project commit 82c3915 gave 3.031 ns at ss and -40 C, past the 3 ns
limit. The goal of the speed-up was 2.85 ns, a margin of 5% below the limit,
at ss at both temperatures, with every other row still met.

Single changes were first tried on the extracted netlist of project commit
78d1c42, whose design is that of 82c3915. Each line of the table below makes
one change to the drawn sizes, not to the line above. Widths were changed with
the junction areas scaled with the width, and lengths with the junctions as
extracted. The decision deck ran at ss at both temperatures with every wiring
capacitor scaled by the high-C factors of Section 6.2 rounded to three
decimals. The same weighting of that layout's own extraction gives the same
factors to three decimals. The idle deck ran at ff and 125 C on the extracted wiring, both
in copies of the run folders of signoff sim.

.. list-table:: Single changes tried on the extracted netlist, high-C wiring
   :header-rows: 1
   :widths: 46 18 18 18

   * - Change from the sizes of project commit 82c3915
     - Decision at ss, -40 C
     - Decision at ss, 125 C
     - Idle at ff, 125 C
   * - none
     - 3.031 ns
     - 2.428 ns
     - 3.64 nA
   * - MRP1 and MSP1 as pfet_01v8 instead of hvt
     - 3.021 ns
     - 2.425 ns
     - 3.60 nA
   * - MRP2 and MSP2 at 0.15 um length
     - 2.969 ns
     - 2.372 ns
     - 4.60 nA
   * - MRN1 and its image at 1.5 um
     - 2.945 ns
     - 2.340 ns
     - 3.80 nA
   * - MT at 16 um, four units of 4 um
     - 2.855 ns
     - 2.322 ns
     - 3.80 nA
   * - M3 and M4 at 4/0.35
     - 3.024 ns
     - 2.386 ns
     - 3.58 nA
   * - MBN and its copy at 2 um
     - 2.988 ns
     - 2.379 ns
     - 3.97 nA
   * - input pair and dummies at 0.30 um length
     - 2.805 ns
     - 2.342 ns
     - 3.64 nA
   * - input pair and dummies at 0.25 um length
     - 2.599 ns
     - 2.269 ns
     - 3.73 nA
   * - input pair and dummies at 0.18 um length
     - 2.397 ns
     - 2.196 ns
     - 3.60 nA
   * - input pair at 0.25 um and MT at 16 um
     - 2.449 ns
     - 2.171 ns
     - 3.76 nA

The hold latch and the buffer gave little, because each of their stages waits
for the one before it, and the changes there that helped most cost idle
current. Only the length of the input pair reached the goal on its own. The
offset bench was run on the same netlist at ff, the worst offset corner of
that commit, with the 40 sample decks of signoff sim and the pair length
changed. The unchanged netlist gave 5.74 mV sigma and -17.62 mV to 16.81 mV,
as signoff gives it. At 0.30 um the pair gave 5.69 mV and -17.42 mV to
16.74 mV, and at 0.25 um 5.92 mV and -18.25 mV to 17.25 mV.

The drawn attempt, project commit 91cf794, takes the input pair and its
dummies at 0.25 um. At 0.30 um the margin would have been 6.5%, which a
change of the wiring could use up, and 0.18 um was not needed and would raise
the mismatch of the pair further. A wider tail switch costs area and idle
current and is not needed either. The drawn layout gives 2.595 ns at ss and
-40 C and 2.267 ns at 125 C in CI, 13.5% below the limit, and every other row
of Section 4.1 is met. One drawn attempt reached the goal, so no further
attempt was made.

-------------------------------------------------------------------------------
6 Wiring capacitance at the corners
-------------------------------------------------------------------------------

6.1 What sign-off applies
=========================

The ss and ff corners of the limits file set high and low R and C. signoff
applies them by selecting the kit's resistor and capacitor model files, which
scale only devices drawn from the kit. The netlist that Magic extracts holds
its wiring as fixed capacitors, so every row that signoff runs simulates the
nominal wiring. The item stays open on the pending list as a limit of the
sign-off tool, and the command bench of this section stands in for the
decision time, the row that the wiring moves most.

6.2 Factors from the kit's rule files
=====================================

check/wiring_factors.tcl reads the kit's OpenRCX rule files for the min, nom
and max corners (rules.openrcx.sky130A.min.magic, .nom.magic and .max.magic
under libs.tech/openlane). Each row of a rule table gives the spacing to the
neighbouring wire, the coupling capacitance, the fringe capacitance and the
resistance, in the order that OpenRCX writes them. The script reads the
fringe column of the table of each layer over the substrate with nothing
above, at the layer's single table width and at three times that width as the
typical spacing, and interpolates between rows. The closing rows of each table
hold no neighbour and follow another pattern, so the script leaves them out,
and a spacing outside the rest of the table is an error. The coupling column
of the nominal file is about half that of the min and max files (0.000333
against 0.000674 and 0.000650 on li1 at 0.17 um), so it follows another
convention and gives no factor. The script does not read it.

The ratios of each layer are given in the table below, from make wiring at
project commit 91cf794.

.. list-table:: Ground capacitance of each layer against the nominal file
   :header-rows: 1
   :widths: 16 16 16 18 17 17

   * - Layer
     - Width, um
     - Spacing, um
     - Nominal, aF/um
     - max/nom
     - min/nom
   * - li1
     - 0.17
     - 0.51
     - 7.242
     - 1.2379
     - 0.8397
   * - met1
     - 0.14
     - 0.42
     - 5.234
     - 1.2789
     - 0.8257
   * - met2
     - 0.14
     - 0.42
     - 4.370
     - 1.2659
     - 0.8538
   * - met3
     - 0.30
     - 0.90
     - 7.070
     - 1.4762
     - 1.0760
   * - met4
     - 0.30
     - 0.90
     - 7.443
     - 1.1756
     - 0.8799
   * - met5
     - 1.60
     - 4.80
     - 34.665
     - 1.1666
     - 0.8901

The min file gives met3 more ground capacitance than the nominal file, so a
net that runs mostly on met3 has a low factor above 1.

Each net's factor is the mean of these ratios weighted by the net's ground
capacitance on each layer. The script extracts build/gds/puf_sa.gds once more
with Magic, flattened, and takes the area and perimeter of each node on li1 to
met5 from the .ext file. The weight of a layer is the area times the layer's
area capacitance plus the perimeter times its fringe capacitance, both from
the nominal extraction style of the kit's Magic technology file. The own
extraction names internal nets by position, while the signed-off netlist names
them after the schematic, so the script maps them device by device and
terminal by terminal and fails if a model, a width, a length or a device count
differs. A net that cannot be weighted would take the largest max/nom ratio
of the layers that the block uses (1.4762 on met3) as its high factor and the
smallest min/nom ratio (0.8257 on met1) as its low one. Every net of puf_sa is
weighted. The factors of each net are given in the table below, from the same
run, with each image net equal to its partner.

.. list-table:: Wiring factors of each net of puf_sa
   :header-rows: 1
   :widths: 40 30 30

   * - Nets
     - High-C factor
     - Low-C factor
   * - BL, BLB
     - 1.3595
     - 0.9458
   * - DA, DB
     - 1.3097
     - 0.8915
   * - LA, LB
     - 1.3427
     - 0.9274
   * - HQ, HQB
     - 1.3490
     - 0.9357
   * - NR, NS
     - 1.2607
     - 0.8364
   * - Q, QB
     - 1.3247
     - 0.9086
   * - RST
     - 1.4385
     - 1.0339
   * - SAE
     - 1.4155
     - 1.0079
   * - SAEB
     - 1.3706
     - 0.9596
   * - TAIL
     - 1.2688
     - 0.8453
   * - VDD
     - 1.2580
     - 0.8353
   * - VSS
     - 1.2500
     - 0.8432

6.3 Command bench
=================

The command bench benches/decision_wiring.tcl runs at every corner and at
-40 C and 125 C. It reads the corner's passives from the kit file that the
signoff header includes, cap high, low or typical. It writes a copy of the
extracted netlist in which each capacitor is multiplied by the larger high-C
factor of its two nets at cap high and by the smaller low-C factor at cap
low, so that a coupling capacitor is covered from both of its ends. At cap
typical every factor is 1.0 and the bench makes no extraction. It then runs
benches/decision.sp on the copy with the signoff header, one ngspice thread
and the settings that signoff uses, and prints decision_ns. The project's
row decision_time_wiring holds that figure to the 3 ns limit of
decision_time.

Two checks tie the bench to the signed-off figures. The bench prints the sum
of every capacitor of the netlist before and after scaling. In the CI run of
project commit 91cf794 the 156.52 fF of wiring became 210.17 fF at ss and
137.10 fF at ff, ratios of 1.3428 and 0.8759, which lie between the smallest
and the largest net factor of each side. At tt the copy is the netlist itself,
and make wiring, which .ci/run calls, requires that decision_time_wiring at tt
equals decision_time to the last printed digit at both temperatures.

6.4 Decision time at both wiring corners
========================================

The decision time at the ss and ff corners with the wiring at each of its
corners is given in the table below. The CI corners come from the sign-off run
of .ci/run on a clean clone of project commit 91cf794. The other two lines
are the passives crossings of the crossing report (puf_sa decision time at
the crossings, Section 4), ss with low C at 1.60 V and ff with high C at
1.95 V, run by signoff sim signoff/crossings.toml decision_wiring at the same
commit.

.. list-table:: Decision time at the wiring corners, ns
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Extracted wiring, -40 C
     - Scaled wiring, -40 C
     - Extracted wiring, 125 C
     - Scaled wiring, 125 C
   * - ss, high C (CI)
     - 2.208
     - 2.595
     - 1.959
     - 2.267
   * - ss, low C (crossing)
     - 2.208
     - 2.091
     - 1.959
     - 1.868
   * - ff, low C (CI)
     - 0.877
     - 0.836
     - 1.021
     - 0.978
   * - ff, high C (crossing)
     - 0.877
     - 1.017
     - 1.021
     - 1.178

The worst figure is 2.595 ns at ss, -40 C and high C, 0.405 ns or 13.5%
below the limit.

6.5 Comparison with Magic's own corner styles
=============================================

The kit's Magic technology file holds extraction styles for the wiring
corners as well, ngspice(hrhc) for high R and C and ngspice(lrlc) for low R
and C, whose capacitances per area and perimeter differ from the nominal
style. signoff extracts with the nominal style. As a second simulation,
build/gds/puf_sa.gds of project commit 91cf794 was flattened and extracted
with each of these styles by a Magic script of the same commands as the
extraction of check/wiring_factors.tcl plus extract style, and the decision
deck of each corner was run on the result in a copy of the signoff sim run
folder. The nominal style gave 156.52 fF of wiring and the same decision
times as signoff. The results are given in the table below.

.. list-table:: Decision time with Magic's corner styles against the bench
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner and temperature
     - Magic corner style
     - decision_wiring
     - Extracted wiring
   * - ss, -40 C, hrhc
     - 2.414 ns
     - 2.595 ns
     - 2.208 ns
   * - ss, 125 C, hrhc
     - 2.143 ns
     - 2.267 ns
     - 1.959 ns
   * - ff, -40 C, lrlc
     - 0.819 ns
     - 0.836 ns
     - 0.877 ns
   * - ff, 125 C, lrlc
     - 0.958 ns
     - 0.978 ns
     - 1.021 ns

The hrhc style gives 184.37 fF of wiring, 1.178 times the nominal, and the
lrlc style 138.37 fF, 0.884 times. Both move the decision time the same way
as the bench, by less at the high side and by a little more at the low side.
The bench's factors from the OpenRCX files are therefore the more severe of the
kit's two statements of the high-C corner, where the row's margin is decided,
and the bench keeps them.

6.6 Offset and idle current at both factors
===========================================

The offset and idle benches were run once outside CI on copies of the
extracted netlist of project commit 91cf794 scaled as decision_wiring scales
it. doc/hand/wiring_netlist.tcl writes such a copy with the bench's own
procedures, for example ``tclsh doc/hand/wiring_netlist.tcl -side high
-netlist NETLIST -out COPY``. Each deck of signoff sim offset and signoff sim
idle at the corner was then run again by ngspice with the copy in place of
its cells, and the statistics were taken over the 40 samples as signoff takes
them. With the unscaled copy this gives the figures of the CI run. The
results are given in the table below.

.. list-table:: Offset and idle current with scaled wiring
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Extracted wiring
     - High-C factors
     - Low-C factors
   * - offset_sigma at ss, mV
     - 6.04
     - 6.34
     - 6.00
   * - offset_3sigma at ss, mV
     - -16.44 to 19.81
     - -17.35 to 20.66
     - -16.32 to 19.69
   * - offset_sigma at ff, mV
     - 5.89
     - 6.03
     - 5.90
   * - offset_3sigma at ff, mV
     - -16.19 to 19.13
     - -16.65 to 19.52
     - -16.28 to 19.09
   * - idle_current at ff, 125 C, nA
     - 3.72
     - 3.76
     - 3.54
   * - idle_current at ff, -40 C, nA
     - 1.90
     - 1.68
     - 1.86
   * - idle_current at ss, 125 C, nA
     - 3.31
     - 3.46
     - 3.26

Every figure stays within its limit at both factors. The worst are an offset
of 20.66 mV against 24 mV and an idle current of 3.76 nA against 5 nA.

6.7 Common factor on the first drawn sizes
==========================================

Before the bench existed, the decision deck of the ss corner at -40 C was run
with every wiring capacitor of the extracted netlist of project commit 82c3915
multiplied by one common factor, with ngspice in the deck's folder as signoff
runs it. It gave the same 2.569 ns as signoff at the factor 1. The results
are given in the table below.

.. list-table:: Decision time at ss, -40 C against a common factor
   :header-rows: 1
   :widths: 50 50

   * - Factor on every wiring capacitor
     - decision_ns
   * - 0.8
     - 2.316
   * - 0.9
     - 2.441
   * - 1.0
     - 2.569
   * - 1.1
     - 2.697
   * - 1.2
     - 2.827
   * - 1.3
     - 2.958
   * - 1.4
     - 3.090

The decision time of those sizes grew by about 0.13 ns for each 10% of wiring
capacitance, and the per-net factors of Section 6.2 put it at 3.031 ns
(Section 5.3).

-------------------------------------------------------------------------------
7 Current at rest
-------------------------------------------------------------------------------

A DC operating point of the idle deck's rest state (RST high, SAE low,
bitlines held at 0 V) at ff, 1.95 V and 125 C gives 2.47 nA, on the extracted
netlist of project commit 82c3915. The bench reads 3.64 nA, because its window
starts 1 us after a read, while TAIL is still settling. The largest currents
of the operating point are given in the table below.

.. list-table:: Largest device currents at rest, ff, 125 C
   :header-rows: 1
   :widths: 60 40

   * - Path
     - Current
   * - tail switch off current, through the input pair into MR1 and MR2
     - 1.64 nA
   * - off NMOS of the NOR2 whose output is high (MRN1 and MRN2)
     - 0.40 nA
   * - off pull-down of the output buffer
     - 0.20 nA

-------------------------------------------------------------------------------
8 Faults
-------------------------------------------------------------------------------

Both planted faults of the configuration are drawn for the two-half layout.
The half-width fault draws M1 at half width, which is side A of the upper half
and side B of the turned half, so the patch draws the two halves as two cells.
LVS reports M1 at W 6 against 12 in the schematic, and every other device
matches. The results of both faults are given in the table below, from the
faults check of .ci/run on a clean clone of project commit 91cf794.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 22 22 56

   * - Fault
     - Must fail
     - Result
   * - half_width_input
     - spec:offset_3sigma
     - caught: mean +- 3 sigma lies between -61.96 mV and -28.10 mV at all
       three corners, wholly below -24 mV, while the clean design gives
       19.81 mV at its worst corner
   * - no_guard_ring
     - lvs:puf_sa
     - caught: the NMOS bodies are on an untied substrate net

A third fault, bank_ring_gap, tests the 16-column bank rather than puf_sa,
and the library manual gives it in Section 9.9. In the same run it was caught
by lvs:puf_sa_bank.

-------------------------------------------------------------------------------
9 Continuous integration
-------------------------------------------------------------------------------

.ci/run on a clean clone of project commit d28b2cb, with an empty HOME and all
8 cores of the machine, ended in 515 s of wall time and 43.9 minutes of CPU
time. The sign-off verdict was OPEN, with only the supply and array_read rows
of the array bench failing, both on the pending list. The pair balance passed
with a worst difference of 0.00%, and the own tests gave 376 passed, 0 failed.
Every figure of Section 4.1 was the same in that run.

The same script on a clean clone of project commit 33269e4, which changes only
documents, pinned to 2 cores with taskset, ended in 1611 s of wall time and
35.7 minutes of CPU time, with the same verdict and figures. The faults check
took 1057 s of that run and the spec check 535 s, against the 60 minute limit
of CI.

The mirror and tile test instances, the 16-column bank and its fault
bank_ring_gap added cells and a third fault to CI. .ci/run on a clean clone of
project commit 79d2db9, with an empty HOME and all 8 cores, ended in 687 s by
its own count and 38.3 minutes of CPU time. The same commit pinned to 2 cores
with taskset ended in 1782 s and 39.6 minutes of CPU time, of which the faults
check took 1175 s. Both ended with the verdict OPEN, only the supply and
array_read rows failing, every figure of Section 4.1 unchanged, the pair
balance passed at 0.00% and the own tests at 705 passed, 0 failed.

The command bench decision_wiring and the input pair at 0.25 um came with
project commit 91cf794. .ci/run on a clean clone of that commit, with an empty
HOME and all 8 cores, ended in 818 s by its own count, 13 min 38 s of wall
time and 43.3 minutes of CPU time, with the sign-off verdict PASS and the
figures of Sections 4.1 and 6. Its own tests failed on a case file that the
commit had left out, which project commit d37c6c7 adds. The same script on a
clean clone of d37c6c7, pinned to 2 cores with taskset, ended in 1702 s by its
own count, 28 min 22 s of wall time and 42.0 minutes of CPU time, of which the
spec check took 970 s and the faults check 633 s. Its verdict was PASS with
the same figures, the pair balance passed at 0.00% and the wiring unity check
passed. The own tests gave 1030 passed and 0 failed, but skipped the two cases
that need the extracted puf_sa, because .ci/run ran them before the build. The
own tests now run after the build, and .ci/run fails if any case is skipped.
