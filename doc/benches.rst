..
   ---------------------------------------------------------------------
   benches.rst    Bench report of puf_sa on the first layout
   ---------------------------------------------------------------------

=================================
puf_sa bench report, first layout
=================================

-------------------------------------------------------------------------------
1 Scope
-------------------------------------------------------------------------------

This report describes the cell model and the four benches that measure the
rows of the specification on puf_sa, and gives the figures that they produce on
the landed design. That design is the first layout with the first sizes: the
input pair is pfet_01v8 4 x 2/0.6 a side, the latch pairs 2 x 1/0.5 a side,
the tail switch pfet_01v8_hvt 4 x 2/0.5, and the hold latch and buffer have
0.42/0.5 NMOS and 1.68/0.35 hvt PMOS stacks. Its layout and schematic are
unchanged since project commit fd5a69a. Every figure below is taken after
extraction unless it says otherwise.

Unless a figure names another run, it comes from the sign-off run inside
``.ci/run`` on a clean clone of project commit 2d6611e (Section 9). The
figures of Sections 5 to 8 that come from other runs name them. The new sizes
and the compact layout of the plan are not judged here. Their figures are in
the layout report, puf_sa compact layout and sizing, on the same benches.

-------------------------------------------------------------------------------
2 Cell model
-------------------------------------------------------------------------------

2.1 Model
=========

ngspice has no oxide-breakdown device, so model/sbd_cell.spice models each
gate oxide of a cell as a B-source from the row node to its bitline. The
current is I(V) = I0 (exp(c (V - Vref)) - exp(-c Vref)), which is zero at zero
bias. The subcircuit sbd_cell holds one broken and one unbroken oxide. The
parameter bit = 1 puts the broken oxide on BL. The constants are given in the
table below.

.. list-table:: Constants of the cell model
   :header-rows: 1
   :widths: 30 20 20 30

   * - Oxide
     - c
     - Vref
     - I0
   * - broken
     - 6.8 /V
     - 0.9 V
     - parameter i0_broken
   * - unbroken
     - 1.0 /V
     - 0.9 V
     - parameter i0_intact

The defaults of bit, i0_broken and i0_intact name no parameter, so an instance
that leaves one out stops ngspice with an undefined parameter. ngspice reads a
garbled value such as 5nq as 5n without a warning. The Tcl package
model/sbd_cell.tcl therefore writes every instance through a strict reader of
SPICE numbers, which refuses such a value before ngspice runs. The array
generator of step 5, model/puf_array.tcl, writes its cells through the same
package.

2.2 Check against the formula
=============================

tests/sbd_cell.test runs ngspice on one cell at several DC biases and compares
each bitline current with the formula computed in Tcl, within 1%. The hard cell
of the model array (1 nA broken against 7.5 nA unbroken) gives the currents in
the table below, where ngspice and the formula agree to better than 0.001% in
``make test``. The bit = 0 runs give the same currents on the other bitline,
and a test case shows that a swapped assignment is refused by the comparison.

.. list-table:: Hard-cell currents, bit = 1, both bitlines at 0 V unless given
   :header-rows: 1
   :widths: 25 25 25 25

   * - Row
     - BL current
     - BLB current
     - Architecture figure
   * - 0.9 V
     - 0.998 nA
     - 4.45 nA
     -
   * - 1.6 V
     - 116.7 nA
     - 12.05 nA
     - 117 nA for the weakest broken oxide
   * - 1.8 V
     - 454.9 nA
     - 15.40 nA
     - 455 nA and 15.4 nA
   * - 1.8 V, BL at 0.3 V
     - 59.14 nA
     - 15.40 nA
     -

The same file also checks the formula alone at 1.95 V (18.38 nA for the
leakiest unbroken oxide), and that a missing parameter, a garbled value and a
missing ngspice each raise an error rather than return a current.

-------------------------------------------------------------------------------
3 Benches
-------------------------------------------------------------------------------

3.1 Common structure
====================

Each bench is a plain ngspice deck under benches/ that instantiates puf_sa by
name, feeds it from {vdd} and prints its figure as name = value. signoff
supplies the models, the temperature and the mismatch seed. All four benches
load Q with 10 fF, the maximum load of the port table. The offset, decision
and idle benches drive the comparator through floating bitlines of 17 fF each.
An ideal source sets each bitline through a bench switch of 100 ohm, and the
switch opens 1 ns before SAE rises, so the comparator sees the kick of the tail
into the bitlines as it does in the array. RST, SAE and the switches have
0.1 ns edges.

The reads of the offset, decision and idle benches follow the table below. Times
are in ns from the start of the transient, whose operating point is taken with
RST high and SAE low. A large input sets BL to 0.25 V and BLB to 0 V for a 1,
or the other way round for a 0.

.. list-table:: Read timing of the switched-bitline benches
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Bench
     - RST falls
     - Switch closed
     - SAE high
     - Q read
   * - offset, read 1
     - 0.5
     - 0.6 to 2.0
     - 3.0 to 8.0
     - 7.9
   * - offset, read 2
     - 13.0
     - 13.1 to 14.5
     - 15.5 to 20.5
     - 20.5
   * - decision, read A
     - 0.5
     - 0.6 to 2.0
     - 3.0 to 13.0
     - 12.9
   * - decision, read B
     - 18.0
     - 18.1 to 19.5
     - 20.5 to 30.5
     - 30.4
   * - decision, read C
     - 35.5
     - 35.6 to 37.0
     - 38.0 to 48.0
     - 47.9
   * - idle
     - 0.5
     - 0.6 to 2.0
     - 3.0 to 8.0
     - 1100

Each reset lasts 5 ns and each evaluate window of the offset and idle benches
5 ns, as in the read cycle. The decision bench keeps SAE high for 10 ns, so
that a decision slower than the read cycle is still timed rather than read as
a wrong bit. A design that meets the 3 ns limit gives the same figure with
either window.

3.2 Offset
==========

benches/offset.sp measures the input-referred offset by bisection. Read 1 sets
the hold latch with a large input, and read 2 compares the test input. Each
step sets the four bitline sources with alter and reruns the 20.5 ns transient
in the same ngspice session, at a 50 ps maximum time step, so the netlist and
the kit's models are parsed once a sample. The bisection runs 9 steps over
+-320 mV of differential input, which gives 1.25 mV of resolution, at common
modes of 0.04 V and 0.2 V, each after a held 1 and after a held 0. A Q of 1
after read 2 moves the upper bound down. The value of largest magnitude of the
four thresholds is printed as offset_mv with its sign, and a positive offset
means that BL must be higher. A comparator that has not resolved by the end of
the window reads the held bit, so its threshold runs to the end of the range.
A sample in which any read 1 leaves the hold latch on the wrong bit prints no
figure, because it has measured no held-bit offset.

The offset_sigma and offset_3sigma rows run 40 mismatch samples at each of tt,
ss and ff. The stretch row offset_systematic runs the same deck without
mismatch at each corner, and the goal spec.offset_systematic holds its worst
value within +-2 mV.

3.3 Decision
============

benches/decision.sp reads a large 0, then +10 mV, then -10 mV, at 0.04 V common
mode and without mismatch. Each timed read therefore starts from the opposite
held bit. The bench checks Q at the end of each window. When all three bits are
right it takes SAE at 50% to Q at 50% for both timed reads and prints the
larger as decision_ns. A wrong bit prints no figure. The row runs at -40 C and
125 C at each corner.

3.4 Idle
========

benches/idle.sp holds two sense amplifiers, each with its own supply source.
One reads a 1 and the other a 0, and both then rest with RST high and SAE low.
The mean supply current of each is taken over 100 ns from 1 us after the read,
and the larger is printed as idle_na, when both hold the bit they read. The row
runs at -40 C and 125 C at each corner.

3.5 Power-up
============

benches/powerup.sp ramps VDD from 0 V to the corner supply in 10 ns while RST
follows the supply and SAE stays low. The first read starts at 9 ns, the 90%
point, with 5 ns of reset, 20 ns of integration and 5 ns of evaluation, so SAE
rises at 34 ns. Each of two columns carries the hard cell of the model array on
16 fF bitlines, one with its broken oxide on BL and one on BLB. The figure is
the time from the start of the ramp until the latch output that the first
evaluation drives high (LB for a 1, LA for a 0) crosses half the supply. It is
printed, as the larger of the two columns, only when both Q outputs hold the
expected bit at the end of the evaluate window, 39 ns, and both timed latch
outputs have crossed half the supply within that window. The second condition
matters because the hold latch may power up already holding the expected bit,
and then Q alone would not show a lost decision.

3.6 Tests of the benches
========================

tests/benches.test runs each deck in plain ngspice on a behavioural stand-in
for puf_sa, tests/cases/puf_sa_standin.spice, whose offset at each common mode,
held-bit shift, decision delays, rest currents and failure modes the test sets.
The cases check the sign of the offset, the pick of the worst threshold, delay
and current in both orders, both ends of the +-320 mV range, decisions just
inside and just past the decision bench's window, and that a stuck or wrong
comparator prints no figure. Mutated copies of the decks, with the sense of
the bisection swapped, the least value picked or the current's sign reversed,
were run once by hand, and each failed these cases. The cases test the
measurement of the decks and not puf_sa.

-------------------------------------------------------------------------------
4 Results
-------------------------------------------------------------------------------

The figures of the four benches on the first layout are given in the table
below. The idle_current row is met at every point. The others stand on
signoff/pending with these figures.

.. list-table:: Bench figures after extraction, first layout
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row
     - tt -40 C
     - tt 125 C
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
   * - decision_time, limit 3 ns
     - 3.59 ns
     - wrong bit
     - 6.32 ns
     - 6.80 ns
     - wrong bit
     - wrong bit
   * - idle_current, limit 5 nA
     - 0.149 nA
     - 1.050 nA
     - 0.505 nA
     - 1.079 nA
     - 0.610 nA
     - 1.101 nA

The rows without a temperature sweep run at the corner temperatures, 27 C at
tt, 125 C at ss and -40 C at ff. Their figures are given in the table below.

.. list-table:: Figures at the corners of the locked limits
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row or goal
     - tt
     - ss
     - ff
   * - offset_sigma, limit 8 mV
     - 3.69 mV
     - no figure
     - 3.67 mV
   * - offset_3sigma, limit +-24 mV
     - -22.80 mV to -0.64 mV
     - no figure
     - -24.00 mV to -2.00 mV
   * - offset_systematic, goal +-2 mV
     - -11.9 mV
     - -319.4 mV
     - -13.1 mV
   * - powerup, limit 100 ns
     - 35.7 ns
     - no figure
     - 35.2 ns

The signoff run reports the offset rows only as a whole, and since one ss
sample gives no figure it prints no statistic. The tt and ff figures of the
offset rows come from ``signoff sim signoff/puf_sa.toml offset --corner
tt,ff`` on the same sources, which draws the same 40 seeds.

The misses have two causes. At ss, 1.60 V the hold latch and output buffer of
the first sizes are too slow. Q falls only 5 ns to 7 ns after SAE, so the
decision takes 6.3 ns to 6.8 ns. In the offset bench the comparison reads the
held bit at the end of the 5 ns window, which drives the systematic figure to
the end of the range, and in ss sample 23 even the large set read of a held 0
leaves Q at 1. In the power-up bench the latch decides 2.7 ns after SAE but
Q of the 0 column changes only after the window closes. Elsewhere the
systematic offset of -12 mV to -13 mV from the unequal wiring of the pairs
(design review R12) dominates. It makes the -10 mV read give a 1 at tt 125 C
and at ff, and it puts ff 0.4 uV past the -24 mV bound of offset_3sigma. In
each of the 160 samples of Section 5 the thresholds at 0.04 V common mode lie
6.9 mV to 10.0 mV below those at 0.2 V, so the lower common mode sets the
figure in most samples.

-------------------------------------------------------------------------------
5 Comparison with the review of the first layout
-------------------------------------------------------------------------------

The review of the first layout simulated the same extracted netlist with
benches written outside the project. Its figures serve as a second simulation
of each kind of figure. They are compared in the table below.

.. list-table:: Figures of the first layout, review against these benches
   :header-rows: 1
   :widths: 30 22 22 26

   * - Figure
     - Review
     - This project
     - Run of this project
   * - decision, ss -40 C
     - 6.2 ns to 6.3 ns
     - 6.32 ns
     - CI
   * - decision, ss 125 C
     - 5.2 ns to 6.5 ns
     - 6.80 ns
     - CI
   * - offset without mismatch, tt
     - -10.5 mV
     - -11.9 mV
     - CI
   * - offset over mismatch, tt, mean and sigma
     - -12.4 mV, 5.1 mV over 40 samples
     - -10.9 mV, 5.56 mV over 160 samples
     - signoff sim, 160 samples
   * - offset over mismatch, tt, mean - 3 sigma
     - -27.6 mV
     - -27.6 mV over 160 samples
     - signoff sim, 160 samples
   * - idle, ff 125 C, 2 us after the read
     - 0.8 nA
     - 0.82 nA
     - idle deck, window moved
   * - one offset sample, one thread
     - 5.0 s
     - 6.4 s to 6.9 s
     - timed alone, Section 9

The decision times agree within 5% at ss, -40 C. At 125 C the review gives a
range that ends 4% below this figure. The review's 3.2 ns at tt was taken at
27 C, where this bench gives no figure because the -10 mV read gives a 1.

The offset without mismatch is 13% larger in magnitude than the review's. Both
are far outside the +-2 mV goal, and the difference lies within the 1.25 mV
resolution of a single bisection plus the spread between held bits.

The 40-sample sigma of the CI seeds, 3.69 mV at tt, is 28% below the review's
5.1 mV. A run of 160 other samples at tt, ``signoff sim signoff/puf_sa.toml
offset --corner tt --samples 160 --seed 7`` on the sources of commit 2d6611e,
gives a mean of -10.9 mV and a sigma of 5.56 mV, and its mean - 3 sigma of
-27.6 mV equals the review's. Neither bench is wrong. The printed figure is the
threshold of largest magnitude with its sign, and it has two branches. In most
samples it is the 0.04 V threshold near -11 mV. In samples whose mismatch is
positive enough the 0.2 V threshold is larger in magnitude, and the figure
jumps to +4 mV to +9 mV. Seeds 1 to 40 contain no such sample, while 7 of the
160 samples do. The thresholds at one common mode and held bit have a sigma of
4.2 mV to 4.6 mV over the 160 samples, close to the 4.15 mV sigma that seeds 1
to 40 give on the schematic. The sigma of the printed figure over 40 samples
therefore scatters more than the 11% of a Gaussian figure, from 4.0 mV to
6.7 mV across the four blocks of 40 of that run.

The idle current at 1 us, 1.10 nA, does not compare directly with the review's
figure at 2 us. The idle deck at ff, 125 C, run by hand with its 100 ns window
moved, gives 5.09 nA at 0.1 us, 1.61 nA at 0.5 us, 1.08 nA at 1 us and 0.82 nA
at 2 us after the read, so at 2 us it lands within 3% of the review.

The offset sample takes 6.4 s to 6.9 s of one thread against the review's 5.0 s,
within the 12 s budget.

-------------------------------------------------------------------------------
6 Hand check of the decision time
-------------------------------------------------------------------------------

This section checks the decision time of the landed puf_sa, the first sizes in
the first layout, against a hand estimate of the same path. The simulated
figures come from the decision bench (benches/decision.sp) run at tt, 1.80 V
and -40 C on the extracted netlist, in the CI run of Section 9. That run gave
3.13 ns from SAE at 50% to Q at 50% for the +10 mV read, in which Q rises, and
3.59 ns for the -10 mV read, which sets the decision_ns figure. The estimate
follows the +10 mV read. The bench was run a second time with probes on the
internal nodes. It gave the same two figures and the node crossings used below.
The device currents, transconductances and thresholds come from
doc/hand/decision_devices.sh, which biases single kit devices at tt, 1.80 V and
-40 C at the operating point of each phase. No other corner or temperature was
run for this check, and the schematic netlist was not simulated.

Each node capacitance is the sum of the wiring capacitances on that node in the
extracted netlist and the capacitances of the devices on it. Gates count at
their full oxide capacitance W L Cox plus both overlaps, and junctions count at
zero bias, so every device term is an upper bound. The kit's tt model cards
give Cox = 8.325 fF/um2 for nfet_01v8 (toxe 4.148 nm) and 8.163 fF/um2 for
the PMOS devices (toxe 4.23 nm). They give overlaps of 0.245 fF/um a side for
nfet_01v8, 0.052 fF/um for pfet_01v8, 0.059 fF/um for pfet_01v8_hvt and
0.020 fF/um for pfet_01v8_lvt. Junctions use the drawn areas and perimeters of
the extracted netlist with the cj, cjsw and cjswg of the model cards. One drain
of a 0.42 um NMOS is then 0.30 fF, a 1 um NMOS 0.69 fF, a 2 um pfet_01v8 or
pfet_01v8_hvt 1.17 fF, a 1 um pfet_01v8_lvt 0.61 fF, a 1.68 um pfet_01v8_hvt
0.99 fF and a 0.84 um pfet_01v8_hvt 0.52 fF. In the common-mode phase a
coupling between two nodes that rise together is left out, and a coupling
between a drain node and a latch node counts once, on the drain node. A
coupling to a node that moves the opposite way counts twice, which in
regeneration applies to every coupling between LA and LB. The capacitances of
the pairs are the means of their two sides. The sums are given below, in fF.

::

    SAEB, falling
        wiring                                              8.87
        XMT gates 4 x 2 x 0.5 x 8.163, overlaps 0.94      33.59
        XMR1 to XMR4 gates 4 x 0.42 x 0.15 x 8.325,
        overlaps 0.82                                       2.92
        XMISN and XMISP drains 0.30 + 0.52, overlaps 0.15   0.97
        total                                              46.4

    TAIL, rising
        wiring                                             13.92
        XMT drains 4 x 1.17, overlaps twice 0.94            5.62
        input pair sources 8 x 1.17                         9.36
        two pair gates, each 4 x 2 x 0.6 x 8.163 + 0.42
        = 39.6 in series with its bitline 17 + 7.9 = 24.9  30.60
        total                                              59.5

    DA and DB, common mode
        wiring without the DA to DB coupling               10.28
        XM1 drains 4 x 1.17, overlaps 0.42                  5.10
        XM3 sources 2 x 0.61                                1.22
        XM3 channel 2 x 1 x 0.5 x 8.163 + 0.04              8.20
        XMR1 drain and overlap                              0.40
        total                                              25.2

    LA and LB, common mode
        wiring without LA to LB (3.45) and to DA, DB (2.14) 7.88
        XM3 drains 2 x 0.61, XM5 drains 2 x 0.69            2.60
        XM6 gate 2 x 1 x 0.5 x 8.325 + 0.49                 8.81
        XMRESETP1 gate 5.00, XMRESETN1 gate 1.95            6.95
        XMR3 drain and overlap                              0.40
        total                                              26.6

    LA and LB, regeneration
        wiring 13.47 + LA to LB a second time 3.45         16.91
        XM3 and XM5 drains, XMR3                            3.00
        XM4 gate 2 x 1 x 0.5 x 8.163 + 0.08                 8.24
        XM6 gate with its LB overlap twice                  9.79
        XM5 and XM3 overlaps to LB, twice                   1.06
        XMRESETP1 gate 5.00, XMRESETN1 gate 1.95            6.95
        total                                              46.0

    HQB, falling
        wiring                                              8.67
        XMOUTP 2.50, XMOUTN 1.95, XMRESETP2 5.00,
        XMRESETN2 1.95                                     11.40
        XMSETP2 drain 0.99, XMSETN1 and XMSETN2 drains
        0.60, overlaps with that of XMSETN1 twice 0.41      2.00
        total                                              22.1

    Q, rising
        load                                               10.00
        wiring                                              4.17
        XMOUTP and XMOUTN drains 0.52 + 0.30, overlaps      0.97
        total                                              15.1

The device figures are listed in the table below, each at the bias of the phase
that uses it. Voltages are to ground, and the PMOS bodies are at 1.80 V.

.. list-table:: Kit device figures at tt, 1.80 V and -40 C
   :header-rows: 1
   :widths: 24 8 34 12 11 11

   * - Device
     - Phase
     - Bias
     - id
     - gm
     - Threshold
   * - XMISN, nfet_01v8 0.42/0.5
     - 1, 2
     - gate 1.8 V, drain 0.9 V
     - 104.6 uA
     - 138 uS
     -
   * - XMT, pfet_01v8_hvt 4 x 2/0.5
     - 2
     - gate 0.3 V, drain 1.45 V
     - 83.5 uA
     - 406 uS
     - 1.14 V
   * - XMT, settled
     - 2
     - gate 0 V, drain 1.7 V
     - 77.1 uA
     - 112 uS
     -
   * - XM1, pfet_01v8 4 x 2/0.6
     - 2 to 4
     - gate 0.33 V, source 1.7 V, drain 0.7 V
     - 43.8 uA
     - 300 uS
     - 1.10 V
   * - XM3, pfet_01v8_lvt 2 x 1/0.5
     - 2, 3
     - source 1.6 V, gate and drain 0.65 V
     - 26.2 uA
     - 125 uS
     - 0.53 V
   * - XM5, nfet_01v8 2 x 1/0.5
     - 3
     - gate and drain 0.65 V
     - 0.54 uA
     - 13 uS
     - 0.70 V
   * - XMSETN1, nfet_01v8 0.42/0.5
     - 4
     - gate 1.3 V, drain 0.9 V
     - 41.9 uA
     - 115 uS
     -
   * - XMSETN1, late
     - 5
     - gate 1.5 V, drain 0.55 V
     - 60.6 uA
     - 111 uS
     -
   * - XMOUTP, pfet_01v8_hvt 0.84/0.35
     - 5
     - gate 0 V, drain 0.9 V
     - 40.2 uA
     - 99 uS
     - 1.10 V

In phase 1 SAE has risen within its 0.1 ns edge, so XMISN pulls SAEB from
1.8 V to 0.9 V with its gate at the supply, in 46.4 fF x 0.9 V / 104.6 uA =
0.40 ns.

Phase 2 has three parts in series. XMT conducts only once SAEB is below
1.8 V - 1.14 V = 0.66 V, which takes a further 46.4 fF x 0.24 V / 104.6 uA =
0.11 ns. TAIL then rises from its rest level near 1.1 V to 1.7 V. Its
capacitance includes each input pair gate in series with its floating bitline,
which is the path of the kick. XMT is taken with its gate at 0.3 V, the middle
of the rest of the SAEB fall, for 59.5 fF x 0.6 V / 83.5 uA = 0.43 ns. TAIL
settles about 0.1 V below the supply, where XMT passes 77.1 uA, close to the
87.6 uA that the two sides of the input pair draw. Each side of the pair then
charges its drain node from 0 V to about 1.45 V and its latch node from 0 V to
0.5 V. The drain node ends one latch PMOS drop above the latch node, and 0.95 V
of source-gate voltage gives XM3 26.2 uA, of the order of the pair current. The
pair current is taken with the gate at the kicked bitline level of 0.33 V and
the drain at mid-swing, for (25.2 fF x 1.45 V + 26.6 fF x 0.5 V) / 43.8 uA =
49.8 fC / 43.8 uA = 1.14 ns. The phase takes 0.11 + 0.43 + 1.14 = 1.68 ns.

Phase 3 takes the switching point at LA = LB = 0.65 V with DA = DB = 1.6 V. The
latch NMOS sit just below their 0.70 V threshold there, and LA peaks at 0.68 V
in the simulation, so the PMOS pair carries most of the regeneration. The time
constant is tau = 46.0 fF / (125 uS + 13 uS) = 0.333 ns. Both sides of the
input pair charge the same capacitances, so at the start of regeneration the
latch nodes differ by the same fraction as the pair currents. The starting
imbalance is therefore dV0 = 0.5 V x (gm1 / I1) x dVin = 0.5 V x
(300 uS / 43.8 uA) x 20.5 mV = 70 mV. Here dVin is the 10 mV input plus the
first layout's systematic offset of -10.5 mV at tt (architecture Section 1.3,
design review R12), which favours this read. The slower -10 mV read agrees with
that direction. Regeneration then takes 0.333 ns x ln(0.9 V / 70 mV) =
0.333 ns x 2.55 = 0.85 ns. The input alone would give dV0 = 34 mV and 1.09 ns.

In phase 4 LB starts near 1.1 V, the common mode of 0.65 V plus half the
0.9 V difference, and keeps rising at about 43.8 uA / 46.0 fF = 0.95 V/ns as
the input pair feeds it through XM4. Its mean over the phase is about 1.3 V,
where XMSETN1 sinks 41.9 uA. XMSETP1 shares that gate and stays below its
threshold, so the PMOS stack does not oppose the pull-down. HQB falls to 0.9 V
in 22.1 fF x 0.9 V / 41.9 uA = 0.47 ns.

In phase 5 XMOUTP conducts only once HQB is below 1.8 V - 1.10 V = 0.70 V, so
HQB must first fall on from 0.9 V to about 0.2 V. LB has reached about
1.1 V + 0.95 V/ns x 0.47 ns = 1.55 V by then, and with XMSETN1 taken at a gate
of 1.5 V this takes 22.1 fF x 0.7 V / 60.6 uA = 0.26 ns. XMOUTP then charges Q
to 0.9 V in 15.1 fF x 0.9 V / 40.2 uA = 0.34 ns, so the buffer takes 0.60 ns.

The simulated phases are bounded by node crossings of the second run, in ns
after SAE reached 50%. SAEB falls through 0.9 V at 0.23, the mean of LA and LB
reaches 0.5 V at 1.39, the difference of LB and LA reaches 0.9 V at 2.08, HQB
falls through 0.9 V at 2.44 and Q rises through 0.9 V at 3.13. LB itself
crosses 0.9 V earlier, at 1.81 ns, when it leads LA by only 0.24 V, because the
common mode of the latch nodes is still rising. Regeneration is therefore
closed at the 0.9 V difference that the formula uses. The phases are compared
in the table below.

.. list-table:: Decision time at tt, 1.80 V and -40 C, +10 mV read
   :header-rows: 1
   :widths: 26 22 22 15 15

   * - Phase
     - Capacitance
     - Current or gm
     - Estimate
     - Simulated
   * - 1 SAE inverter, SAEB to 0.9 V
     - SAEB 46.4 fF
     - XMISN 104.6 uA
     - 0.40 ns
     - 0.23 ns
   * - 2 Common mode, LA and LB to 0.5 V
     - SAEB 46.4 fF, TAIL 59.5 fF, DA 25.2 fF, LA 26.6 fF
     - XMISN 104.6 uA, XMT 83.5 uA, XM1 43.8 uA
     - 1.68 ns
     - 1.16 ns
   * - 3 Regeneration, LB leads LA by 0.9 V
     - LA 46.0 fF
     - XM3 125 uS, XM5 13 uS
     - 0.85 ns
     - 0.69 ns
   * - 4 NOR2 pull-down, HQB to 0.9 V
     - HQB 22.1 fF
     - XMSETN1 41.9 uA
     - 0.47 ns
     - 0.36 ns
   * - 5 Output buffer, Q to 0.9 V
     - HQB 22.1 fF, Q 15.1 fF
     - XMSETN1 60.6 uA, XMOUTP 40.2 uA
     - 0.60 ns
     - 0.69 ns
   * - Total
     -
     -
     - 4.00 ns
     - 3.13 ns

The estimate of 4.00 ns is 1.28 times the simulated 3.13 ns, and no phase
differs by more than a factor of 1.74, so the check would catch a factor of 2.
The two differ most in the common-mode phase, by 0.52 ns, and by ratio in the
SAE inverter. Both come from the upper-bound capacitances, because the estimate
counts the full oxide of gates that stay below threshold for much of the phase
(XMT over the first half of the SAEB swing, and XM6, XMRESETP1 and XMRESETN1
on the latch nodes before these reach 0.5 V), which show only depletion
capacitance, and it takes every junction at zero bias.

-------------------------------------------------------------------------------
7 The half-width fault on floating bitlines
-------------------------------------------------------------------------------

tests/faults/half_width_input.patch draws the four fingers of M1 at w 1 in the
layout script and leaves the schematic and M2 unchanged. The plan expected it
to shift the mean offset by about a third of the overdrive, 85 mV to 280 mV.
On the offset bench it does not. Without mismatch at tt the offset moves only
from -11.9 mV to -16.9 mV. When the tail switches on, each input device kicks
its floating bitline through its gate capacitance, and the half-width device
kicks BL by about half as much, which raises the gate drive of the weak side
and largely cancels its lost width. With the bitlines held by 1 pF the clean
design gives -40.6 mV and the fault -135.6 mV, as the plan expected.

Over the 40 CI seeds at tt the fault gives offset_sigma 8.54 mV and
offset_3sigma -42.26 mV to +9.01 mV, against 3.69 mV and -22.80 mV to -0.64 mV
for the clean design. The catch thus comes mostly from the spread: under the
fault the 0.04 V and 0.2 V thresholds take opposite signs, so the printed
figure alternates between branches. These figures come from ``signoff sim``
runs at tt in a patched copy and in a clean copy built the same way. ss and ff
were not run for the fault.

The fault also fails LVS, because M1 is drawn at half the width of its
schematic, and ``signoff extract`` refuses its netlist for that reason. The
extraction of ``signoff sim`` and of the fault's spec check does not stop on
that mismatch, and the patched layout is clean in DRC.

On this first layout the clean design failed offset_3sigma, so the faults
check could not show the catch, and puf_sa:faults:half_width_input stood on
signoff/pending. The small systematic shift means the fault is caught only
while the spread of the clean design leaves room. On the compact layout the
faults check catches it (layout report, puf_sa compact layout and sizing,
Section 8).

-------------------------------------------------------------------------------
8 Common-mode drift of the bitlines at ss
-------------------------------------------------------------------------------

Between reads the tail switch is off and TAIL floats. It rests near 0.54 V at
ss, 125 C and near 1.1 V at tt, -40 C, and it decays for microseconds after a
read or after power-up. A probe of the power-up deck at ss, 125 C, with the
bitline and TAIL voltages of the 1 column written out, shows two steps that
move both bitlines of a column together. When RST falls, both step down by
about 12 mV through the gate overlap of the reset devices. During the 20 ns of
integration TAIL then falls from 0.83 V to 0.74 V and pulls both down through
the gate capacitance of the input pair. The unbroken side ends at -24 mV,
where its 12 nA alone would have raised it by about 4 mV, and the broken side
ends at 29 mV. The comparator still sees 53 mV of difference, but at a common
mode near 0 V, below the 0.04 V of the offset and decision benches. It bears
on the array read of step 5 and on the sizing of step 3. The array bench of
step 5 reads the model array through floating bitlines as in the array, so
its array_read row takes this drift in at every corner (array report, puf_sa
array read, Section 4).

-------------------------------------------------------------------------------
9 Cost of the benches in CI
-------------------------------------------------------------------------------

9.1 Offset sample
=================

One sample of the offset bench, four bisections of 9 steps, is 36 transients of
20.5 ns at a 50 ps maximum time step in one ngspice session. Run alone with
ngspice pinned to one core, sample 1 of the CI seeds took 6.35 s of CPU at tt,
6.89 s at ff and 6.90 s at ss, and the tt point without mismatch 6.39 s. The
budget is 12 s a sample. In the CI runs the offset runs average about 7 s each,
because several share the machine.

9.2 CPU time by part
====================

The CPU time of each part of CI was measured on a clean clone of commit
2d6611e, with each part run on its own under GNU time on 6 cores of this
machine, a chip machine with 8 cores. The spec and faults checks were run
together and the spec check alone, and the faults line is the difference. The
measured CPU minutes are given in the table below beside the estimates of
mild-latch architecture, Section 4.

.. list-table:: CPU minutes of CI, estimate and measurement
   :header-rows: 1
   :widths: 40 15 15 30

   * - Part
     - Estimate
     - Measured
     - Command
   * - install of the Debian packages
     - 2
     - 0
     - nothing was missing on this machine
   * - build of every layout and netlist
     - 3
     - 0.06
     - make layout netlist
   * - DRC, LVS and extraction, 4 cells
     - 8
     - 0.2
     - signoff run --only drc,lvs,pex
   * - offset, decision, idle and power-up, 138 runs
     - 28
     - 16.9
     - signoff run --only spec
   * - half-width and missing-ring faults
     - 28
     - 18.0
     - signoff run --only spec,faults, less the line above
   * - own tests
     - 1
     - 0.03
     - make test
   * - total
     - 70
     - 35.2
     -

The estimate's lines for the array bench, the rail drop and the bank cell
belong to later steps and are left out of both columns. The spec line covers
the 120 mismatch samples and 3 plain runs of the offset bench, which take all
but about 0.4 CPU minutes of it. The missing-ring fault takes about a second
of LVS, so the faults line is the half-width fault's 120 offset runs with its
rebuild and extraction.

9.3 Wall time
=============

The CI wall times are given in the table below. Each run was .ci/run on a
clean clone of commit c13084f with the shared folder beside it and an empty
HOME, the 2-core run pinned with taskset, and each ran under GNU time. Both
ended with the verdict SIGNOFF OPEN, every failing item on signoff/pending,
and with 283 own tests passed and none failed.

.. list-table:: Wall time of .ci/run at commit c13084f
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Cores
     - Total
     - spec check
     - faults check
     - CPU time
     - Limit
   * - 2
     - 1251 s
     - 468 s
     - 764 s
     - 28.6 min
     - 60 min
   * - 8
     - 352 s
     - 130 s
     - 207 s
     - 30.5 min
     - 60 min

On 2 cores the faults check takes longer than the spec check although it runs
the same 120 offset samples. signoff gives each of the two faults half of the
cores, so the half-width fault runs its samples on one core while the
missing-ring fault ends within seconds. The 2-core run ends 39 minutes within
the 60-minute limit. An earlier 2-core run at commit 2d6611e, before the tests
of the benches were added, took 1469 s.

The whole run takes 28.6 to 30.5 CPU minutes, less than the 35.2 of the sum of
the parts in Section 9.2. The parts were measured while other runs loaded the
machine, which slows each ngspice sample, so the whole-run figures are the
better measure of the cost. The own tests take 18 s of one core at commit
c13084f, where the table of Section 9.2, taken before the tests of the benches,
gives 2 s.
