..
   ---------------------------------------------------------------------
   bank_input_cap.rst    Hand check of the bank's RST and SAE capacitance
   ---------------------------------------------------------------------

==========================================
puf_sa_bank input capacitance, hand check
==========================================

-------------------------------------------------------------------------------
1 Design
-------------------------------------------------------------------------------

1.1 Control inputs of the bank
==============================

puf_sa_bank drives RST and SAE of all sixteen columns from one pin each, on
metal5 straps across the bank (puf_sa soft-breakdown PUF sense amplifier,
Section 8.2). The load on either pin is therefore sixteen times that of one
column plus the wiring that the bank adds, which is mostly the wiring of its
straps. BL, BLB and Q belong to one column each and keep the figures of the
column (puf_sa input capacitance, hand check, Section 3), so this check
covers RST and SAE only.

1.2 States that are measured
============================

Each pin is measured in the two states of the column bench, and its figure is
the larger of the two. The states are given in the table below. All sixteen
columns of a bank get the same bitlines, so in the evaluate states every
column must decide the same way, with BL below BLB and Q at 0.

.. list-table:: Bias of the other pins in each state
   :header-rows: 1
   :widths: 16 14 70

   * - Input
     - State
     - Other pins
   * - RST
     - rest
     - RST at the supply, SAE low, every bitline at 0 V
   * - RST
     - evaluate
     - RST at 0 V, SAE high, every BL at 0.04 V and every BLB at 0.25 V
   * - SAE
     - rest
     - SAE at 0 V, RST high, every bitline at 0 V
   * - SAE
     - evaluate
     - SAE at the supply, RST low, every BL at 0.04 V and every BLB at 0.25 V

-------------------------------------------------------------------------------
2 Bench
-------------------------------------------------------------------------------

The bank_input_cap bench (benches/bank_input_cap.sp) places one extracted
puf_sa_bank for each state, with 10 fF on every Q. The measured pin carries a
1 V AC source at 10 MHz on top of its bias, and every other pin is held by an
ideal source, so each coupling to another pin counts at its full value. The
capacitance is Im(I) / (2 pi f), where I is the current out of the AC source.
A state whose admittance lies more than 5 degrees from that of a capacitor
prints no figure. An evaluate state counts only where all sixteen Q read 0.

The bank is extracted with wiring resistance and capacitance, as the
sign-off configuration extracts it for the bank_rail bench. Every state stays
within 0.06 degrees of 90 degrees at all three corners, so the resistance in
series with the wiring capacitance does not move the figures.

Without nodesets the operating point at ss can leave every latch of the
evaluate banks off its decision, so that no Q reads 0 and the bench prints no
figure. The bench therefore starts LA high and LB low in every column of the
evaluate banks, on the pieces named xK_la and xK_lb in the extracted netlist.
With these nodesets every Q reads 0 at all three corners.

No row of the specification reads the figures of this bench, so a sign-off
run does not run it. It is entered in signoff/puf_sa.toml for the cell
puf_sa_bank, and ``make bank_input_cap`` runs it at tt, ss and ff into
build/signoff/bank_input_cap.

-------------------------------------------------------------------------------
3 Results of the bench
-------------------------------------------------------------------------------

The figures of each state are given in the table below, from ``make
bank_input_cap``, on the design of digest
b87c366feb2b7b1cf58a6e2bb2e95f8f9e1afb124ea043164a437f215f6b645e. The three
runs extract the same netlist, because the corner settings of res and cap
scale no extracted resistor or capacitor, so the spread comes from the
devices alone.

.. list-table:: Capacitance of each state, in fF
   :header-rows: 1
   :widths: 28 24 24 24

   * - State
     - tt, 1.80 V, 27 C
     - ss, 1.60 V, 125 C
     - ff, 1.95 V, -40 C
   * - RST, rest
     - 397.855
     - 397.408
     - 398.230
   * - RST, evaluate
     - 389.305
     - 389.129
     - 389.613
   * - SAE, rest
     - 526.657
     - 524.542
     - 528.282
   * - SAE, evaluate
     - 512.663
     - 509.201
     - 515.538

The rest state sets both printed figures at every corner, so cin_rst_ff and
cin_sae_ff are the rest rows of the table. ngspice solves the operating
point of the four banks twice, once for the AC analysis and once for the
check of Q, and at ff both need gmin stepping. The bench selects the KLU
solver of ngspice, with which each corner takes under three minutes of one
thread, because with the default solver the operating point at ff was still
in gmin stepping after 18 minutes.

-------------------------------------------------------------------------------
4 Wiring of the bank
-------------------------------------------------------------------------------

The wiring of a pin is the sum of every capacitor card in the extracted
netlist that has exactly one end on a piece of that net, that is on the net's
own name or on a name that starts with the net's name and two underscores.
The command below gives the sum for RST, and the same command with
``net=SAE`` gives the sum for SAE. On the netlist of the tt run of Section 3
it gives 377.527 fF for RST and 429.120 fF for SAE.

::

    awk -v net=RST '
        function piece(name) { return name == net || index(name, net "__") == 1 }
        /^C/ && piece($2) != piece($3) { total += $4 }
        END { printf "%.3f fF\n", total * 1e15 }' \
        build/signoff/bank_input_cap/netlists/puf_sa_bank.spice

On build/signoff/puf_sa/netlists/puf_sa.spice, the column netlist of the last
sign-off run, the same command gives 17.463 fF for RST and 21.667 fF for SAE,
which are the column wiring totals of the column hand check (puf_sa input
capacitance, hand check, Section 5). The column layout behind the column
figures is therefore the one placed in the bank. The wiring that the bank
adds over sixteen single columns is the difference, 377.527 fF less
16 x 17.463 fF for RST and 429.120 fF less 16 x 21.667 fF for SAE. It is
given in the table below by the net at the other end, from the same sums
taken for each other net.

.. list-table:: Wiring that the bank adds, in fF
   :header-rows: 1
   :widths: 12 60 14 14

   * - Input
     - Largest additions
     - Others
     - Total
   * - RST
     - VSS 44.542, SAE 33.556, VDD 5.477, SAEB 2.993
     - 11.545
     - 98.113
   * - SAE
     - RST 33.556, VSS 33.446, SAEB 4.227, LA 2.331, LB 2.331, VDD 2.172
     - 4.380
     - 82.443

The two metal5 control straps and the VSS straps beside them make most of the
addition. RST and SAE share 153.300 fF in the bank, 9.581 fF for each column
against the 7.484 fF of a single column.

-------------------------------------------------------------------------------
5 Hand sums
-------------------------------------------------------------------------------

The first hand sum is sixteen times the column figure of the same state and
corner (puf_sa input capacitance, hand check, Section 3) plus the wiring that
the bank adds from Section 4. For RST at rest at tt that is
16 x 18.734 fF + 98.113 fF = 397.857 fF, and for SAE at rest
16 x 27.764 fF + 82.443 fF = 526.667 fF. The column hand check gives its
figures of the evaluate states at tt only, so those states are summed at tt
alone, 16 x 18.200 fF + 98.113 fF = 389.313 fF for RST and
16 x 26.889 fF + 82.443 fF = 512.667 fF for SAE.

The second hand sum leans on no bench. It is sixteen times the device terms
of one column from its own hand sums (puf_sa input capacitance, hand check,
Sections 6.2 and 6.3) plus the whole wiring of the bank from Section 4. For
RST at rest that is 16 x 1.325 fF + 377.527 fF = 398.727 fF. For SAE at rest
the gate of MISN over its channel lies between nothing and its full oxide
capacitance, so the sum lies between 16 x 5.436 fF + 429.120 fF = 516.096 fF
and 16 x 8.104 fF + 429.120 fF = 558.784 fF.

-------------------------------------------------------------------------------
6 Comparison
-------------------------------------------------------------------------------

The hand sums are compared with the bench at tt in the table below.

.. list-table:: Hand sums against the bench at tt
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Hand sum, fF
     - Bench, fF
     - Hand over bench
   * - RST, rest, first sum
     - 397.857
     - 397.855
     - 1.0000
   * - RST, evaluate, first sum
     - 389.313
     - 389.305
     - 1.0000
   * - SAE, rest, first sum
     - 526.667
     - 526.657
     - 1.0000
   * - SAE, evaluate, first sum
     - 512.667
     - 512.663
     - 1.0000
   * - RST, rest, second sum
     - 398.727
     - 397.855
     - 1.002
   * - SAE, rest, second sum
     - 516.096 to 558.784
     - 526.657
     - 0.980 to 1.061

The first sum is compared with the printed figures at the other two corners
in the table below, with the column figures of the same corner.

.. list-table:: First hand sum against the printed figures at ss and ff
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure and corner
     - Hand sum, fF
     - Bench, fF
     - Hand over bench
   * - cin_rst_ff at ss
     - 397.409
     - 397.408
     - 1.0000
   * - cin_sae_ff at ss
     - 524.539
     - 524.542
     - 1.0000
   * - cin_rst_ff at ff
     - 398.241
     - 398.230
     - 1.0000
   * - cin_sae_ff at ff
     - 528.283
     - 528.282
     - 1.0000

The first sum meets the bench to within 0.011 fF in every state at every
corner, so the bank is sixteen columns and its own wiring, with no
interaction between them. The second sum lies within 7% of the bench. An
error of a factor of 2 in the bench, such as a lost 2 pi, a doubled AC
amplitude or a second bank on one source, would put either ratio near 0.5 or
2 and is caught. A bench that measured one column in place of the bank would
read near 0.05 of the hand sum, and one whose netlist lost the wiring that the
bank adds would read 0.75 of it for RST and 0.84 for SAE, and both are caught
as well.

-------------------------------------------------------------------------------
7 Loads in switching
-------------------------------------------------------------------------------

The figures are small-signal loads with every other pin held. At the end of
the evaluate phase SAE falls while RST rises (mild-latch architecture,
Section 1.4), and the 153.300 fF between the two pins then counts twice for
each driver, so each sees about 153 fF more than its figure on that edge.

-------------------------------------------------------------------------------
8 What was run
-------------------------------------------------------------------------------

The bench ran at tt, ss and ff on the extracted bank as given in Section 3,
and its cases on a capacitive stand-in of the bank run with the project's own
tests (tests/bank_input_cap.test). The hand sums of Section 5 were worked from
the figures of Section 4 and the column hand check. The bench was not run on
the schematic netlist of the bank, at the crossings or at the wiring corners,
and it is not part of the sign-off run or CI.
