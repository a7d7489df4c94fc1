..
   ---------------------------------------------------------------------
   resolution.rst    Least broken-oxide I0 that puf_sa reads right
   ---------------------------------------------------------------------

=================
puf_sa resolution
=================

-------------------------------------------------------------------------------
1 Figure
-------------------------------------------------------------------------------

The resolution of puf_sa is the least I0 of a broken oxide that the sense
amplifier reads right against the leakiest unbroken oxide of the model array,
7.5 nA, in one read cycle of the array. It is taken for each mismatch sample
as the worse of the broken oxide on BL and on BLB, and the figure of a corner
is the worst of 40 samples. The specification has no row for it, and the
locked limits file holds none. The figure shows how far the weakest cells of
the array are from being misread.

The broken oxide follows the cell model of mild-latch architecture,
Section 1.2, so an I0 of 1 nA gives 455 nA at tt and 117 nA at ss with the
bitline at 0 V. The unbroken oxide of 7.5 nA gives 15.4 nA at tt and 12.1 nA
at ss.

-------------------------------------------------------------------------------
2 Bench
-------------------------------------------------------------------------------

2.1 Read
========

The bench is benches/resolution.sp. It holds one puf_sa with one sbd_cell
from its row to BL and BLB, 16 fF on each bitline for the sixteen cells of a
column of the array bench, and 10 fF on Q. In read 2 the bitlines float, as
in the array. The settings are given in the table below.

.. list-table:: Settings of the resolution bench
   :header-rows: 1
   :widths: 34 22 44

   * - Setting
     - Value
     - Purpose
   * - cbitline
     - 16 fF
     - the cells of a 16-row column, each bitline
   * - cload
     - 10 fF
     - the largest load on Q
   * - i0_leaky
     - 7.5 nA
     - the unbroken oxide, at the ceiling of the array
   * - i0_test_na
     - 0 to 2 nA
     - the broken oxide, set by the bisection
   * - large
     - 0.25 V
     - the bitline level that sets the held bit
   * - read 1
     - 0 ns to 8 ns
     - sets the hold latch through bench switches with the row low
   * - read 2
     - 8 ns to 38 ns
     - reset 5 ns, integrate 20 ns, evaluate 5 ns with the row high

Read 1 sets the hold latch to a chosen bit. Read 2 is the read cycle of
mild-latch architecture, Section 1.4, on the cell, and Q is read at the end
of its evaluate window. A read counts as right only when Q lies beyond 80% of
the supply on the side of the cell's bit and the latch node of that bit, LB
for a 1 and LA for a 0, has passed half the supply. A latch that has not
decided therefore never counts as right, even when the hold latch already
holds the right bit. The 15 unselected cells of a column are left out. With
their row at 0 V and median oxides they draw about 0.3 nA from a bitline at
50 mV.

2.2 Bisection
=============

Each sample runs four bisections, the broken oxide on BL and on BLB, each
after the hold latch was set to the wrong bit and to the right bit. Each
bisection first reads the top of the bracket and then halves the bracket 12
times, so that the figure is the least I0 read right to within 0.49 pA. Each
step changes the cell and the held bit with alterparam and reset, which keep
the mismatch sample of the run. The bench prints wrong_held_na and
right_held_na, the worse bitline for each held bit, and resolution_na, the
worst of the four.

The top of the bracket is 2 nA, twice the weakest broken oxide of the model
array, which the generator clips at 1 nA. The hand estimate puts the
resolution near 0.07 nA at tt and 0.25 nA at ss (puf_sa resolution, hand
estimate, Section 3), so the bracket holds it with room at both corners, and
a sample that needed more than the 1 nA of the weakest cells would still give
a figure up to 2 nA. A sample that misreads the top, or whose read 1 leaves
the other bit in the hold latch, prints no figure and so fails the row.

-------------------------------------------------------------------------------
3 Configuration and runs
-------------------------------------------------------------------------------

The configuration is signoff/resolution.toml, which CI never runs. It names
puf_sa with the library paths of signoff/puf_sa.toml, so signoff runs DRC,
LVS and extraction on the built layout and simulates the extracted netlist.
Its corners are copies of the three corners of the locked limits file, since
an include of that file would bring in every row of the specification
without its benches. The one row, resolution, runs 40 samples at tt and at
ss. ``make resolution`` runs the configuration on two cores into
build/signoff/resolution, a folder of its own.

The runs of this report are given in the table below. Each used project
commit f9f6552 with this report's bench and configuration in the working
tree, one ngspice thread a simulation and the fixed seeds of signoff,
sample n at seed n. The design of puf_sa is that of project commit 91cf794.

.. list-table:: Runs of the resolution bench
   :header-rows: 1
   :widths: 24 18 12 14 32

   * - Configuration
     - Bench
     - Corner
     - Samples
     - Command and time
   * - signoff/resolution.toml
     - resolution
     - tt, ss
     - 40 each
     - ``signoff run signoff/resolution.toml -j 2`` with its own out folder,
       629 s of wall time on 2 cores, 15.5 s a sample
   * - sample 1 deck of that run
     - resolution
     - tt, ss
     - none
     - the deck with MC_MM_SWITCH set to 0, run by ngspice alone, 20 s a
       corner

The sign-off run ended with SIGNOFF PASS. DRC of puf_sa found no violation,
LVS matched 44 devices and 7 ports, and the extraction gave 156.5 fF of
wiring. No sample failed to set its held bit or misread the top of the
bracket. An earlier form of the bench that set only the wrong bit gave the
same wrong_held_na as this run in all 80 samples, in 340 s.

-------------------------------------------------------------------------------
4 Results
-------------------------------------------------------------------------------

4.1 With mismatch
=================

The figures of the sign-off run are given in the table below.

.. list-table:: Resolution over 40 samples, signoff/resolution.toml
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Unit
   * - resolution_na, worst
     - 0.0850
     - 0.3115
     - nA
   * - resolution_na, least
     - 0.0303
     - 0.0947
     - nA
   * - resolution_na, mean
     - 0.0444
     - 0.1529
     - nA
   * - wrong_held_na, worst
     - 0.0796
     - 0.2856
     - nA
   * - right_held_na, worst
     - 0.0850
     - 0.3115
     - nA
   * - worst sample
     - 15
     - 15
     -
   * - worst against the 1 nA floor of the array
     - 11.8 times
     - 3.2 times
     -

The worst sample at both corners is sample 15, which has the largest offset
of the 40 in the offset bench, +15.6 mV at 0.04 V common mode. It needs its
broken oxide on BL, and it reads the broken oxide on BLB right down to the
least step of the bisection. The right bit held is the harder case in 35 of
the 40 samples at tt and in all 40 at ss. It raises the worst figure by 7% at
tt and by 9% at ss.

4.2 Without mismatch
====================

The figures without mismatch are given in the table below. Both bitlines
give the same figure to within one step at each corner.

.. list-table:: Resolution without mismatch
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Unit
   * - wrong bit held
     - 0.0264
     - 0.0757
     - nA
   * - right bit held
     - 0.0308
     - 0.0967
     - nA

Without mismatch the sense amplifier reads a broken oxide that gives less
current than the unbroken one, 12.0 nA against 15.4 nA at tt. Both bitlines
sit about 30 mV below ground at the strobe, where the broken oxide gives
more current than at 0 V, and the held bit moves the decision towards the
other bit.

4.3 Hand estimate
=================

The hand estimate from the offset bound, the bitline capacitance and the
integration time gives 0.069 nA at tt and 0.247 nA at ss, and the bench lies
22% and 26% above it (puf_sa resolution, hand estimate, Section 4). An
effective bitline capacitance of 27 fF, which the hard-cell differences of
the array bench imply, brings the estimate within 7% of the bench at both
corners.

-------------------------------------------------------------------------------
5 Limit of the row
-------------------------------------------------------------------------------

The row holds resolution_na at most 1 nA. The model array clips the broken
oxide at 1 nA and puts that oxide against the leakiest unbroken one in its
planted hard cells, and the array_read row allows no bit read wrong. A sample
that needs more than 1 nA can therefore misread a cell that the array may
hold. The bound follows from the model array and not from the figures of this
report. The worst sample meets it 11.8 times over at tt and 3.2 times over at
ss. The margin at ss agrees with the least hard-cell margin of 2.9 over the
offset bound at that corner (puf_sa array read, Section 6).

-------------------------------------------------------------------------------
6 Scope
-------------------------------------------------------------------------------

Only tt and ss were run. The ff corner, the crossings of the supply,
temperature and passives ranges, and the wiring corners were not run, and
neither was the schematic. The bench reads one cell with its bitlines alone
and leaves out the unselected cells and the neighbouring columns of the
array. The runs were made once by hand, and their folders are not kept.
