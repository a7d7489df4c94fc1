..
   ---------------------------------------------------------------------
   sae_edge.rst    Hand check of the driven SAE edge of the bank
   ---------------------------------------------------------------------

=====================================
puf_sa_bank SAE edge, hand check
=====================================

-------------------------------------------------------------------------------
1 Design
-------------------------------------------------------------------------------

1.1 SAE driver
==============

The decision time of puf_sa is measured from SAE at 50% at the pin of the
column. The SAE inverter of the column turns the tail switch on late in a
slow edge, so a slow SAE edge lengthens the decision time. The datasheet
therefore states that SAE must rise from 10% to 90% in 1.0 ns or less at the
pin of each column, and this check shows that a standard-cell driver of the
bank's SAE net meets that edge at the slow corner, ss, 1.60 V and -40 C, with
the wiring capacitance at the kit's high side.

The driver is two sky130_fd_sc_hd__buf_16 in parallel on the SAE pin of
puf_sa_bank. One sky130_fd_sc_hd__buf_2 feeds both of them, and an ideal
source with a 0.1 ns ramp feeds the buf_2. Each Q carries 10 fF, RST is held
low, and every BL and BLB is held at 0.05 V and 0.04 V by ideal sources.

1.2 SAE net of the bank
=======================

SAE runs on a metal5 strap across the 16 columns (mild-latch layout
primitive library, Section 9.3).
In each column it drives the gates of the SAE inverter, two units of
pfet_01v8_hvt of 1/0.25 um and two units of nfet_01v8 of 1/0.18 um (puf_sa
input capacitance, hand check, Section 1.1). The extraction with parasitics
"rc" splits the net into pieces named SAE__*, joined by 350 resistors. The
capacitor cards on SAE and its pieces are given in the table below by the net
at their other end, as read from the extracted netlist of the run of
Section 3.

.. list-table:: Capacitor cards on SAE and its pieces at the nominal wiring
   :header-rows: 1
   :widths: 40 30 30

   * - Other net
     - Cards
     - Sum, fF
   * - RST and its pieces
     - 4
     - 153.300
   * - SAEB of the 16 columns
     - 64
     - 114.332
   * - VSS and its pieces
     - 4
     - 66.812
   * - VDD and its pieces
     - 4
     - 26.295
   * - All other nets
     - 832
     - 68.382
   * - All
     - 908
     - 429.120

-------------------------------------------------------------------------------
2 Bench
-------------------------------------------------------------------------------

The command bench sae_edge runs on the extracted bank. signoff applies no
wiring-capacitance corner to what Magic extracts, so the bench scales the
wiring capacitors itself, as the decision_wiring bench does for puf_sa (puf_sa
compact layout and sizing, Section 6). The flattened pieces of the bank carry
no layer of their own, so the bench scales every capacitor card of the bank by
one factor. At the high side it is the largest high ratio over the layers
that the kit's OpenRCX rule files give, at the low side the least low ratio,
and at the typical side 1.0. The side is the cap corner of the kit's rescap
file that the corner's header includes.

The bench finds the gate nodes on SAE from the transistor lines of the
netlist and measures the 10% to 90% rise at the pin and at every gate node,
at 0.1 and 0.9 times the supply. It prints the factor, the total of the
capacitor cards before and after scaling, the pin's edge as
``sae_pin_edge_ns`` and the largest edge over the pin and every gate node as
``sae_edge_ns``. The transient runs to 5 ns with a 20 ps step, which holds the
90% crossing of an edge of up to about 4.3 ns, since the 10% crossing comes
at about 0.7 ns. ngspice runs with one thread. A bench that finds no gate
node, cannot read a device line, cannot find the kit's standard-cell netlist,
or meets a measure out of its interval, an ngspice error line or a missing
figure exits non-zero.

The bench is entered in the sign-off configuration for the cell puf_sa_bank
with a time-out of 30 minutes, and no row of the specification bounds it.

-------------------------------------------------------------------------------
3 Results of the bench
-------------------------------------------------------------------------------

The figures with two buf_16 come from ``make sae_edge``, which runs
``signoff sim signoff/puf_sa.toml sae_edge --corner ss --at temp=-40`` into
build/signoff/sae_edge on the design of digest
b87c366feb2b7b1cf58a6e2bb2e95f8f9e1afb124ea043164a437f215f6b645e. The
figures with one buf_16 come from the run sae_edge_ss_one_buf16, which ran
the procedures of the bench script on the header and netlist of the same
extraction with a copy of the deck that lacks the second buf_16. That copy
is not part of the project. Both runs shared the machine with other
simulations, so their times are upper bounds.

.. list-table:: SAE edge at ss, 1.60 V, -40 C, wiring at the high side
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Two buf_16
     - One buf_16
   * - wiring_factor, met3
     - 1.4762
     - 1.4762
   * - wiring_fF
     - 2668.7596
     - 2668.7596
   * - wiring_scaled_fF
     - 3939.5408
     - 3939.5408
   * - Gate nodes on SAE
     - 64
     - 64
   * - sae_pin_edge_ns
     - 0.8661
     - 1.6291
   * - sae_edge_ns
     - 0.8668
     - 1.6294
   * - Run time of ngspice, min
     - 13.4
     - 11.4

Two buf_16 meet the 1.0 ns of the datasheet by 0.133 ns, and one buf_16 does
not. The slowest gate node lies within 0.7 ps of the pin with two buf_16 and
within 0.4 ps with one, so the strap adds less than 1 ps to the edge and the
pin's figure stands for every column.

-------------------------------------------------------------------------------
4 Load on SAE
-------------------------------------------------------------------------------

The load that the two buffers see is summed by hand from three parts, which
are given in the table below.

* The capacitor cards of Section 1.2 times the factor of 1.4762, which gives
  633.454 fF, the same sum as the scaled copy of the run.
* The SAEB cards once more. SAEB falls by the full supply while SAE rises, so
  the charge through each of these cards is twice that of a card to a quiet
  net.
* The device gates at their full oxide capacitance with their overlaps,
  8.104 fF per column from the kit's tt model cards (puf_sa input
  capacitance, hand check, Sections 4 and 6.3), since the NMOS of the SAE
  inverter turns on during the edge.

.. list-table:: Load on SAE at the high side
   :header-rows: 1
   :widths: 60 40

   * - Part
     - fF
   * - Capacitor cards, 429.120 fF x 1.4762
     - 633.5
   * - SAEB cards once more, 114.332 fF x 1.4762
     - 168.8
   * - Device gates, 16 x 8.104 fF
     - 129.7
   * - Load
     - 931.9
   * - Load of each of two buf_16
     - 466.0

The one factor of 1.4762 is the high ratio of met3. Where a card lies on
metal5, as between the straps, the kit's own high ratio is 1.1666, so the
load above and the bench overstate the high side for those cards.

-------------------------------------------------------------------------------
5 Estimate from the Liberty
-------------------------------------------------------------------------------

The kit's Liberty of sky130_fd_sc_hd at ss_n40C_1v60 gives the rise_transition
of each cell between 20% and 80% of the supply. The buf_2 drives the two
buf_16 inputs of 0.0130 pF each, and its table at 0.026 pF and a 0.06 ns
input transition gives 0.279 ns. The buf_16 table at a 0.279 ns input
transition and 0.466 pF, read linearly between its entries, gives 0.945 ns.
At 0.932 pF, the whole load on one buf_16, it gives 1.853 ns.

The time from 10% to 90% is 4/3 of the time from 20% to 80% for a linear
ramp and ln 9 / ln 4 = 1.585 times it for an RC exponential, and a buffer
output into a capacitor lies between the two. The estimates are given in the
table below.

.. list-table:: Liberty estimate of the 10% to 90% rise
   :header-rows: 1
   :widths: 34 22 22 22

   * - Driver
     - 20% to 80%, ns
     - 10% to 90% as a ramp, ns
     - 10% to 90% as RC, ns
   * - Two buf_16, 0.466 pF each
     - 0.945
     - 1.260
     - 1.498
   * - One buf_16, 0.932 pF
     - 1.853
     - 2.471
     - 2.937

-------------------------------------------------------------------------------
6 Lumped-load run
-------------------------------------------------------------------------------

The run sae_edge_ss_lumped drives a lumped capacitor of the load of Section 4
with the same buffer chain, the header of the run of Section 3 and the kit's
standard-cell netlist, and measures the rise at the capacitor. The deck of
this run is not part of the project. Its figures are given in the table
below.

.. list-table:: Rise into a lumped load at ss, 1.60 V, -40 C
   :header-rows: 1
   :widths: 40 30 30

   * - Driver and load
     - 20% to 80%, ns
     - 10% to 90%, ns
   * - Two buf_16, 931.9 fF
     - 0.568
     - 0.805
   * - Two buf_16, 763.1 fF, without the SAEB cards once more
     - 0.467
     - 0.663
   * - One buf_16, 931.9 fF
     - 1.122
     - 1.588

Into the same load the Liberty gives buf_16 a 20% to 80% time 1.66 times
that of ngspice with the kit's models, 0.945 ns against 0.568 ns. The same
deck at tt, 1.80 V and 27 C gives 0.312 ns against 0.485 ns from the Liberty
of tt_025C_1v80, 1.55 times. The time from 10% to 90% is 1.42 times the time
from 20% to 80% in every lumped case at ss and 1.47 times at tt, inside the
bounds of Section 5. This
check does not settle the cause of the gap between the Liberty and the
models.

-------------------------------------------------------------------------------
7 Comparison
-------------------------------------------------------------------------------

The bench is compared with both estimates in the table below.

.. list-table:: Estimates against the bench
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Driver
     - Bench, ns
     - Liberty, ns
     - Liberty over bench
     - Lumped over bench
   * - Two buf_16
     - 0.867
     - 1.260 to 1.498
     - 1.45 to 1.73
     - 0.93
   * - One buf_16
     - 1.629
     - 2.471 to 2.937
     - 1.52 to 1.80
     - 0.97

The lumped run, which shares only the cell models and the corner with the
bench, lies within 8% of it for both drivers. The remaining difference is the
distributed wiring and the devices at their ss and -40 C values, which the
lumped load does not hold. A bench error of a factor of 2, such as a lost
factor, a load counted twice or one buffer in place of two, would put that
ratio near 0.5 or 2 and is caught.

The Liberty estimate stands 1.45 to 1.80 times above the bench, about the
1.66 by which the Liberty exceeds the models into a lumped load. Divided by
that, it gives 0.76 to 0.90 ns for two buf_16. On its own the Liberty
estimate catches a bench that is 2 times too fast, but not one that is 2
times too slow, so it is a bound on the driver and the lumped run is the
check.

-------------------------------------------------------------------------------
8 What was run and what was not
-------------------------------------------------------------------------------

The run of ``make sae_edge`` and the runs sae_edge_ss_one_buf16 and
sae_edge_ss_lumped were made at ss, 1.60 V and -40 C, and the lumped deck
once more at tt, 1.80 V and 27 C. The bench's own tests pass, among them a run of the deck on a stand-in
bank whose gate pieces rise in 2.2 R C within 1% when an ideal source drives
the pin.

The bench was not run at tt, at the ff corner with the low side of the
wiring, or at 125 C. The falling edge of SAE is not measured. The wiring
resistors of the bank's rc netlist stay as extracted at every side. The
driver sits at the pin with no wire of its own, and RST is held by an ideal
source, so its coupling to SAE counts as a card to a quiet net.
