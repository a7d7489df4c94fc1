..
   ---------------------------------------------------------------------
   input_cap.rst    Hand check of the puf_sa input capacitance
   ---------------------------------------------------------------------

=====================================
puf_sa input capacitance, hand check
=====================================

-------------------------------------------------------------------------------
1 Design
-------------------------------------------------------------------------------

1.1 Inputs and their devices
============================

puf_sa has four inputs, the bitline pair BL and BLB and the controls RST and
SAE (mild-latch architecture, Section 1.3). Each input drives only a few
devices. The devices on each input are given in the table below with their
drawn sizes, which come from the layout report (puf_sa compact layout and
sizing, Section 2) and match the units of the extracted netlist.

.. list-table:: Devices on each input
   :header-rows: 1
   :widths: 12 30 30 28

   * - Input
     - Device and terminal
     - Type
     - Drawn size, W/L in um
   * - BL
     - M1 gate, MRB source
     - pfet_01v8, nfet_01v8
     - 4 units of 3/0.25, 0.42/0.15
   * - BLB
     - M2 gate, MRBB source
     - pfet_01v8, nfet_01v8
     - 4 units of 3/0.25, 0.42/0.15
   * - RST
     - MRB and MRBB gates
     - nfet_01v8
     - 0.42/0.15 each
   * - SAE
     - MISP and MISN gates
     - pfet_01v8_hvt, nfet_01v8
     - 2 units of 1/0.25, 2 units of 1/0.18

BLB is the point image of BL in the layout, so every figure of BL below holds
for BLB as well and the text gives only BL.

1.2 States that are measured
============================

The capacitance of an input depends on the state of the devices that it
drives, so the bench measures each input in the read phases in which it
matters and reports the largest. The states are given in the table below. The
bitline levels are 0.04 V, the common mode of a hard cell at the strobe, and
0.25 V, the large input of the other benches. In every evaluate state the
latch is started on the decision of its bitlines by a nodeset, and Q must show
that decision before the state counts.

.. list-table:: Bias of the other pins in each state
   :header-rows: 1
   :widths: 16 14 70

   * - Input
     - Phase
     - Other pins
   * - BL
     - integrate
     - RST and SAE low, BLB at 0.25 V with BL at 0.04 V, and BLB at 0.04 V
       with BL at 0.25 V
   * - BL
     - evaluate
     - RST low, SAE high, BLB at the opposite level as in the integrate state
   * - RST
     - rest
     - RST at the supply, SAE low, both bitlines at 0 V
   * - RST
     - evaluate
     - RST at 0 V, SAE high, BL at 0.04 V and BLB at 0.25 V
   * - SAE
     - rest
     - SAE at 0 V, RST high, both bitlines at 0 V
   * - SAE
     - evaluate
     - SAE at the supply, RST low, BL at 0.04 V and BLB at 0.25 V

A bitline is not measured at rest, because the bitline reset then holds it at
ground and the pin is a closed switch rather than a capacitance.

-------------------------------------------------------------------------------
2 Bench
-------------------------------------------------------------------------------

The input_cap bench (benches/input_cap.sp) places one extracted puf_sa for each
state, each with 10 fF on Q. One pin of each instance carries a 1 V AC source
at 10 MHz on top of its bias, and every other pin is held by an ideal source,
so each coupling to another pin counts at its full value. The capacitance is
Im(I) / (2 pi f), where I is the current out of the AC source. A state whose
admittance lies more than 5 degrees from that of a capacitor prints no figure,
since a conductance would be hidden by it. Every state of every input stays
within 0.11 degrees of 90 degrees at all three corners.

The bench is entered in signoff/puf_sa.toml without a row of the
specification, which bounds no input capacitance. ``signoff validate
signoff/puf_sa.toml`` accepts the entry, and signoff run lists such a bench
as not run, so the bench adds nothing to CI. ``make input_cap`` runs it at tt
into build/signoff/input_cap.

-------------------------------------------------------------------------------
3 Results of the bench
-------------------------------------------------------------------------------

The figures of each state at tt are given in the table below, from
``signoff sim signoff/puf_sa.toml input_cap --corner tt`` on the extracted
netlist of the layout of project commit f9f6552. The same command with
``--schematic`` gives the devices alone, since the schematic netlist has no
wiring.

.. list-table:: Capacitance of each state at tt, in fF
   :header-rows: 1
   :widths: 40 30 30

   * - State
     - Extracted
     - Schematic
   * - BL, integrate, BL at 0.04 V
     - 16.457
     - 7.155
   * - BL, integrate, BL at 0.25 V
     - 16.473
     - 7.172
   * - BL, evaluate, BL at 0.04 V
     - 34.944
     - 25.634
   * - BL, evaluate, BL at 0.25 V
     - 34.696
     - 25.386
   * - RST, rest
     - 18.734
     - 1.272
   * - RST, evaluate
     - 18.200
     - 0.737
   * - SAE, rest
     - 27.764
     - 6.107
   * - SAE, evaluate
     - 26.889
     - 5.316

The extracted figure of every state but one exceeds the schematic one by the
wiring of its pin in Section 5 to within 0.010 fF, so the wiring and the
devices add without interaction. The exception is SAE in the evaluate state,
which falls 0.094 fF short of the sum.

The printed figures at the three corners of the specification are given in
the table below, from the same command with ``--corner tt``, ``ss`` and
``ff``. The corner settings of res and cap do not scale the wiring
capacitors of the extracted netlist, so the spread comes from the devices
alone.

.. list-table:: Input capacitance at each corner, in fF
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt, 1.80 V, 27 C
     - ss, 1.60 V, 125 C
     - ff, 1.95 V, -40 C
   * - cin_bl_ff
     - 34.944
     - 34.578
     - 35.172
   * - cin_blb_ff
     - 34.944
     - 34.578
     - 35.172
   * - cin_rst_ff
     - 18.734
     - 18.706
     - 18.758
   * - cin_sae_ff
     - 27.764
     - 27.631
     - 27.865

Each bitline figure is set by the evaluate state, each RST figure by the rest
state with RST high and each SAE figure by the rest state with SAE low.

-------------------------------------------------------------------------------
4 Kit parameters
-------------------------------------------------------------------------------

The device terms use the kit's tt model cards for the bin of each drawn size,
read with ngspice's showmod on single devices of those sizes. The oxide
capacitance is 3.9 times the permittivity of free space over toxe. The gate
area counts the channel at its C-V length, L minus twice dlc, and at its
drawn width, since dwc is zero. Each overlap counts cgso (or cgdo) plus the
fringe cf per um of width, which is how the model adds them. The parameters
are given in the table below.

.. list-table:: Parameters of the tt model cards
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Device and bin
     - toxe, nm
     - Cox, fF/um2
     - dlc, nm
     - C-V length, um
     - Overlap, fF/um
   * - pfet_01v8 3/0.25
     - 4.23
     - 8.163
     - -3.0
     - 0.256
     - 0.0645
   * - pfet_01v8_hvt 1/0.25
     - 4.23
     - 8.163
     - -2.56
     - 0.2551
     - 0.0713
   * - nfet_01v8 0.42/0.15
     - 4.148
     - 8.325
     - 9.88
     - 0.1302
     - 0.2463
   * - nfet_01v8 1/0.18
     - 4.148
     - 8.325
     - 9.88
     - 0.1602
     - 0.2463

The junction of the bitline reset on its bitline uses the extracted area of
0.1218 um2 and perimeter of 1.42 um with the nfet_01v8 card's cj of
1.35 fF/um2, cjsw of 0.0367 fF/um on the 1.00 um away from the gate and
cjswg of 0.238 fF/um on the 0.42 um along it. That gives 0.301 fF at zero
bias.

-------------------------------------------------------------------------------
5 Wiring
-------------------------------------------------------------------------------

The wiring of each input is the sum of every capacitor on that net in the
extracted netlist of the tt run of Section 3. The largest couplings are given
in the table below, in fF. The BL sum agrees with the 9.3101 fF of the layout
report (puf_sa compact layout and sizing, Section 3).

.. list-table:: Wiring capacitance of each input, in fF
   :header-rows: 1
   :widths: 12 60 14 14

   * - Input
     - Largest couplings
     - Others
     - Total
   * - BL
     - LA 2.213, DA 2.074, SAEB 1.122, BLB 1.034, VDD 0.909, TAIL 0.611
     - 1.347
     - 9.310
   * - RST
     - SAE 7.484, DA 1.646, DB 1.646, VSS 1.499, SAEB 1.351, LA 0.784,
       LB 0.784
     - 2.269
     - 17.463
   * - SAE
     - RST 7.484, SAEB 6.882, VSS 2.085, VDD 1.508, HQ 0.662, HQB 0.662
     - 2.384
     - 21.667

RST and SAE share 7.484 fF, the largest single coupling of either net, so the
other control line makes two fifths of the RST figure and a quarter of the
SAE figure.

-------------------------------------------------------------------------------
6 Hand sums
-------------------------------------------------------------------------------

6.1 BL in the evaluate state
============================

In the settled evaluate state both input devices are in triode with their
drains near TAIL and TAIL at the supply, so the channel of M1 lies under the
whole gate and is held by the tail switch. The gate of M1 then counts at its
full oxide capacitance, 12 um x 0.256 um x 8.163 fF/um2 = 25.078 fF. Its two
overlaps add 2 x 12 um x 0.0645 fF/um = 1.548 fF. The bitline reset adds its
junction of 0.301 fF and one overlap of 0.42 um x 0.2463 fF/um = 0.103 fF.
The devices give 27.030 fF and the wiring 9.310 fF, so the hand sum is
36.340 fF.

6.2 RST in the rest state
=========================

With RST high and the bitlines at ground both reset devices are on. Each
gate counts 0.42 um x 0.1302 um x 8.325 fF/um2 = 0.455 fF and each pair of
overlaps 2 x 0.42 um x 0.2463 fF/um = 0.207 fF. The two devices give
1.325 fF and the wiring 17.463 fF, so the hand sum is 18.788 fF.

6.3 SAE in the rest state
=========================

With SAE low MISP is on and MISN is off. The gate of MISP counts
2 um x 0.2551 um x 8.163 fF/um2 = 4.165 fF and its overlaps
2 x 2 um x 0.0713 fF/um = 0.285 fF. The overlaps of MISN add
2 x 2 um x 0.2463 fF/um = 0.985 fF. The gate of MISN over its channel lies
between nothing and its full 2 um x 0.1602 um x 8.325 fF/um2 = 2.668 fF,
since the channel is depleted and not inverted. The devices give 5.436 fF to
8.104 fF and the wiring 21.667 fF, so the hand sum is 27.103 fF to
29.771 fF.

6.4 Other states
================

The states that do not set a figure are checked against bounds, because the
off devices in them sit in depletion and weak inversion, where a single hand
figure is not reliable. The lower bound counts the wiring, the overlaps and
the junctions with no gate term for an off device, and the upper bound counts
every gate at its full oxide capacitance.

In the integrate state TAIL floats, since the tail switch is off, and the
operating point leaves it at 0.572 V at tt, from a copy of the tt run deck
with probes added. The gate of M1 is then 0.53 V below its source, short of
its threshold, so the channel is mostly depleted.

-------------------------------------------------------------------------------
7 Comparison
-------------------------------------------------------------------------------

The hand sums are compared with the tt figures of Section 3 in the table
below. A hand figure counts every gate at the full oxide capacitance and
every junction at zero bias, so it is an upper bound where the devices are
on. The inversion layer lies a little below the oxide interface, which lowers
the gate capacitance of an on device by several percent. That is the likely
cause of the 4.0% by which the BL sum stands above the bench.

.. list-table:: Hand sums against the bench at tt
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - Hand sum, fF
     - Bench, fF
     - Hand over bench
   * - cin_bl_ff
     - 36.340
     - 34.944
     - 1.040
   * - cin_rst_ff
     - 18.788
     - 18.734
     - 1.003
   * - cin_sae_ff
     - 27.103 to 29.771
     - 27.764
     - 0.976 to 1.072

Every ratio lies within 8% of one, so an error of a factor of 2 in the bench,
such as a lost 2 pi, a doubled AC amplitude or a second instance on one
source, would put it near 0.5 or 2 and is caught. The device terms alone
agree with the schematic run as well. The BL devices give 27.030 fF against
25.634 fF, the RST devices 1.325 fF against 1.272 fF, and the SAE devices
5.436 fF to 8.104 fF against 6.107 fF.

The states of Section 6.4 fall inside their bounds, as given in the table
below.

.. list-table:: States checked against bounds at tt
   :header-rows: 1
   :widths: 34 22 22 22

   * - State
     - Lower bound, fF
     - Bench, fF
     - Upper bound, fF
   * - BL, integrate, BL at 0.04 V
     - 11.262
     - 16.457
     - 36.340
   * - RST, evaluate
     - 17.877
     - 18.200
     - 18.788
   * - SAE, evaluate
     - 25.605
     - 26.889
     - 29.771

In the integrate state the gate of M1 adds 5.2 fF over the lower bound, a
fifth of its full oxide capacitance.

-------------------------------------------------------------------------------
8 Loads in switching
-------------------------------------------------------------------------------

The figures are small-signal loads with every other pin held, which is what
a driver sees while the other pins stand still. Three couplings count
differently while the pins move.

* At the end of the evaluate phase SAE falls while RST rises (mild-latch
  architecture, Section 1.4). The 7.484 fF between them then counts twice for
  each driver, so each sees about 7.5 fF more than its figure on that edge.
* SAEB moves opposite to SAE once the inverter switches, so the 6.882 fF from
  SAE to SAEB counts up to twice during an SAE edge.
* Both bitlines float and rise together in the integrate phase, so the
  1.034 fF between BL and BLB counts only in proportion to the difference of
  the two bitlines.
