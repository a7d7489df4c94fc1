..
   ---------------------------------------------------------------------
   array.rst    Read of the model array by sixteen puf_sa
   ---------------------------------------------------------------------

==================
puf_sa array read
==================

-------------------------------------------------------------------------------
1 Model array
-------------------------------------------------------------------------------

1.1 Generator
=============

The 16x16 model array is written by model/puf_array.tcl from a seed given on
its command line. Each cell is one instance of the soft-breakdown cell model,
sbd_cell, from its row node to the bitline pair of its column. The broken and
the unbroken oxide follow the current form and constants of mild-latch
architecture, Section 1.2, and each cell adds 1 fF from each of its bitlines
to ground, so a 16-row bitline carries 16 fF before the sense amplifier input.

The generator draws the cells in row-major order from one pseudo-random
stream. For each cell it draws the bit first, then the I0 of the broken oxide,
then that of the unbroken oxide. The stream is SplitMix64 on 64-bit integers,
so a seed names one array on every machine, and a uniform number is taken
from the top 52 bits of a word, so it never reaches 0 or 1. Each normal draw
uses two uniforms by the Box-Muller transform. The draws of I0 are given in
the table below.

.. list-table:: Draws of I0
   :header-rows: 1
   :widths: 20 20 30 30

   * - Oxide
     - Median
     - Standard deviation of ln(I0)
     - Clip bounds
   * - broken
     - 5 nA
     - 0.8
     - 1 nA to 100 nA
   * - unbroken
     - 2 nA
     - 0.5
     - 0.2 nA to 7.5 nA

A draw outside its bounds is set to the bound. I0 is rounded to four
significant figures before the clip, so that a difference in the last bit of
two machines' logarithms cannot change the written file.

Four hard cells are planted after the draws, so that the other cells keep
their values. Each holds the weakest broken oxide (1 nA) against the leakiest
unbroken one (7.5 nA). They sit at row 0 column 0 with its broken oxide on BL,
row 0 column 15 on BLB, row 15 column 0 on BLB and row 15 column 15 on BL.

1.2 Committed array
===================

The committed array, model/puf_array16.spice, and its expected bit map,
model/puf_array16.map, come from seed 1. Both name the seed and the command
that wrote them in their first lines. `make array` writes the same two files
into build/model/ and fails if either differs from the committed copy, and
the own tests compare a fresh run with the committed files as well.

The array netlist holds the subcircuit puf_array16 with 48 ports (row0 to
row15, bl0 to bl15, blb0 to blb15) and, after it, one constant of the control
block for each row, array_row0 to array_row15. Each is the row's expected
bits as a word, bit j being column j, which the checker of the testbench reads
with ngspice's .csparam. The map holds one line of 16 characters for each row,
character j being column j, and 1 where the broken oxide lies on BL.

The committed array holds 133 ones in its 256 bits. Besides the four planted
cells, ten cells sit at the 1 nA floor of the broken oxide, at (row, column)
(0, 4), (2, 12), (4, 10), (6, 0), (10, 10), (10, 12), (11, 2), (11, 9),
(11, 15) and (14, 10). That is 4.0% of the drawn cells against about 2% over
many seeds, which the own tests measure at 2.09% over 100 seeds. The
leakiest unbroken oxide outside the planted cells is at the 7.5 nA ceiling,
at row 5 column 14, against a broken oxide of 3.519 nA.

1.3 Cell currents against the formula
=====================================

The own tests run the committed array netlist in ngspice with one row at
1.6 V, 1.8 V or 1.95 V and every other row and every bitline at 0 V, for row
0 and for row 15. Each of the 32 bitline currents agrees within 1% with the
sum that the formula of mild-latch architecture, Section 1.2, gives for the
cells of that row from the map and the written I0 values. A case with one bit
of the expected map swapped fails on exactly the two bitlines of that column,
so the comparison is known to catch a wrong cell.

-------------------------------------------------------------------------------
2 Testbench
-------------------------------------------------------------------------------

2.1 Schematic
=============

The testbench is the xschem schematic xschem/array_tb.sch, which
xschem/make_views.tcl writes. It holds the items listed in the table below.

.. list-table:: Items of the array testbench
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Function
   * - xarray
     - the model array, the symbol puf_array16 of the generated netlist,
       which the setup code block includes
   * - x0 to x15
     - sixteen single instances of puf_sa, one for each column, never the
       bank, with BL and BLB on the column's bitlines and Q on q0 to q15
   * - Cq0 to Cq15
     - 10 fF on each Q, the largest load that puf_sa may drive
   * - Vdd
     - the one supply source, at {vdd}, whose net vdd feeds the VDD pin of
       every puf_sa
   * - Vrst, Vsae
     - RST and SAE, pulses with the 35 ns period of a read
   * - Vwl0 to Vwl15
     - the word lines, word line k high from 35k ns to 35k + 30 ns
   * - setup
     - the kit's tt models, the array include and the timing parameters
   * - checker
     - the .control block

The read cycle is that of mild-latch architecture, Section 1.4. Read k takes
the window from 35k ns to 35k + 35 ns, with reset for 5 ns (RST high, word
line k high), integration for 20 ns (RST low), evaluation for 5 ns (SAE high)
and a hold of 5 ns with RST high and every word line low. All edges take
0.1 ns. After the sixteenth read the run goes on through one more reset and
integration with no word line high, so that the last bit is held as long as
the others, and ends at 585 ns where the next SAE would rise.

2.2 Checker
===========

The checker runs one transient to 585 ns with a maximum time step of 50 ps.
It takes the figures given in the table below.

.. list-table:: Figures of the array bench
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - supply_v
     - the least voltage of the vdd net over the run, the supply at the port
       that feeds every puf_sa
   * - energy_fj
     - the charge drawn from Vdd from 0 ns to 560 ns, the sixteen reads,
       times the supply, divided by the 256 bits read
   * - bit_errors
     - the bits read wrong. Bit (k, j) is wrong if Q of column j differs
       from the expected bit when SAE falls at the end of read k, at
       35k + 30 ns, or has changed just before the next SAE rises, at
       35k + 60 ns
   * - read_row0 to read_row15
     - the bits strobed in each read as a word, bit j being column j
   * - hard_row0_column0_mv and the three others
     - BL minus BLB of each hard cell's column in mV at the instant SAE
       starts to rise in its read, at 25 ns for row 0 and 550 ns for row 15

The checker samples Q on a 0.1 ns grid that ngspice's linearize makes from
the transient, which puts both sampling instants of every read on a grid
point. A sample between 20% and 80% of the supply is no logic level. If any
sample lies in that band, the checker prints no bit_errors figure and says
how many samples were unresolved, so the array_read row fails rather than
passes.

2.3 Sign-off and other draws
============================

`make` netlists the schematic with xschem/netlist.sh --bench into
build/bench/array_tb.spice. The configuration names that netlist as the bench
array through its [vars] entry array_bench. signoff replaces the kit library
and the schematic of puf_sa in it with the corner's models and the extracted
netlist, and runs it at every corner. The rows that it judges are given in
the table below.

.. list-table:: Rows judged on the array bench
   :header-rows: 1
   :widths: 22 26 52

   * - Row
     - Figure
     - Bound
   * - supply
     - array.supply_v
     - 1.60 V to 1.95 V, locked
   * - array_read
     - array.bit_errors
     - at most 0, locked
   * - energy_per_bit
     - array.energy_fj
     - none, a stretch row

`make draw SEED=N CORNER=c` writes the array of seed N into build/draw/N/,
makes a copy of the bench netlist that includes it, and runs that copy with
`signoff sim` at corner c, which prints its bit errors. It is a score and no
gate, and CI does not run it.

2.4 Running the testbench in xschem
===================================

The README gives the command that opens the testbench in xschem. Its netlist
then holds the schematic of puf_sa and the kit's tt models. xschem in batch
mode, with the kit's xschemrc and the project's xschem folder on its library
path, wrote such a netlist from the schematic of project commit 91cf794,
and ngspice alone read the committed array with it at bit_errors = 0,
energy_fj = 389.6 fJ and hard-cell differences of 188.7 mV to 189.0 mV in
magnitude, all at tt without wiring capacitance, in 125 s on one thread. The
README's command also opened the schematic in an xschem window under Xvfb,
which drew the array symbol, the sixteen puf_sa, their loads and the sources.
Netlist and Simulate were not pressed in that window.

-------------------------------------------------------------------------------
3 Tests of the bench
-------------------------------------------------------------------------------

The own tests of the bench (array_bench.test) run the checker text of the
generator on synthetic waveforms and run the whole netlisted bench on the
behavioural stand-in of puf_sa, without the kit's models. The cases are given
in the table below.

.. list-table:: Cases of the array bench tests
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Expected
   * - every Q right at every strobe and hold
     - bit_errors = 0, and the read words equal the expected words
   * - one bit inverted at its strobe
     - bit_errors = 1
   * - one bit that changes during the next reset
     - bit_errors = 1, in row 7 and in the last row, whose hold runs
       through the reset after the sixteenth read
   * - a wrong strobe and a changed hold in two cells
     - bit_errors = 2
   * - a 0 at 19% and a 1 at 81% of the supply
     - read as a 0 and a 1
   * - a 0 at 21%, a 1 at 79% and a hold sample at 50% of the supply
     - no bit_errors figure, with the reason printed
   * - a 1 uA load on the supply
     - energy_fj = 3.9375 fJ, that is 1 uA x 560 ns x 1.8 V / 256
   * - a supply dip to 1.70 V and one to 1.75 V, in both orders
     - supply_v = 1.70 V
   * - set bitline levels before and after 300 ns
     - each hard-cell difference taken at its own instant
   * - a deck without the word of row 9
     - the run fails
   * - the stand-in, centred
     - bit_errors = 0
   * - the stand-in needing BL 1.5 V above BLB, and one slower than the
       evaluate window
     - bit_errors equal to the 133 ones of the map

-------------------------------------------------------------------------------
4 Results at every corner
-------------------------------------------------------------------------------

4.1 Figures of the array bench
==============================

The figures of the array bench at each corner are given in the table below.
They come from the sign-off run of Section 8, the CI run of project commit
91cf794 on the netlist that signoff extracts from the compact layout. Every
corner read the same sixteen words, equal to the expected words of the map,
and every bit held its value until the next SAE rose. The wall time of a run
is taken from the file times of its deck and its log.

.. list-table:: Array bench at each corner
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - supply_v, V
     - 1.80
     - 1.60
     - 1.95
     - supply, 1.60 V to 1.95 V, met
   * - bit_errors
     - 0
     - 0
     - 0
     - array_read, at most 0, met
   * - energy_fj, fJ
     - 691.81
     - 583.19
     - 791.86
     - energy_per_bit, stretch
   * - wall time of the run in CI, s
     - 272
     - 295
     - 284
     -

The supply row is met at ss with no margin, because its figure is the
supply that the bench applies, 1.60 V at that corner. That is the row's
purpose. It fails a bench that does not feed the sense amplifiers from
{vdd}, and the rail drop across the bank is held by its own row
(Section 7).

4.2 Another draw of the array
=============================

`make draw SEED=7 CORNER=tt` read the array of seed 7 with bit_errors = 0 and
energy_fj = 696.97 fJ at tt in 109 s, on the puf_sa of project commit
97f6ada, which this step leaves unchanged. No other seed was run.

-------------------------------------------------------------------------------
5 Energy per bit
-------------------------------------------------------------------------------

5.1 Figure at the corners
=========================

The energy per bit is the energy that the one supply source Vdd of the array
bench delivers to the sixteen puf_sa over the sixteen reads, divided by the
256 bits read (Section 2.2). Each read gives one bit in every column, so the
figure is also the energy of one puf_sa for one read. The word lines and the
cells have sources of their own and are not counted.

The figures at the three corners are given in the table below. They come from
the sign-off run of Section 8, on the puf_sa of project commit 91cf794 and
the committed model array. This section calls that run the sign-off run.

.. list-table:: Energy per bit of the sign-off run
   :header-rows: 1
   :widths: 16 16 16 26 26

   * - Corner
     - Supply
     - Temperature
     - energy_fj
     - Charge from Vdd per bit
   * - tt
     - 1.80 V
     - 27 C
     - 691.81 fJ
     - 384.3 fC
   * - ss
     - 1.60 V
     - 125 C
     - 583.19 fJ
     - 364.5 fC
   * - ff
     - 1.95 V
     - -40 C
     - 791.86 fJ
     - 406.1 fC

The charge per bit changes by only 5% from ss to tt and 6% from tt to ff, so
the energy goes nearly with the square of the supply, as that of a switched
capacitance does.
The tt figure scaled by the square of the supply would give 546.6 fJ at ss and
811.9 fJ at ff. The check below was made at tt only.

5.2 Method of the hand sum
==========================

The hand sum charges every node of puf_sa that switches in a read from the
supply, in the sequence of the read cycle (mild-latch architecture, Section
1.4). A node that VDD charges through a swing dV draws C dV VDD, which for a
full swing is C VDD^2, half stored and half lost in the pull-up. A
capacitance to a rail costs C dV once per read whichever rail it goes to,
since VDD pays at the rise for a capacitance to ground and at the fall for
one to VDD. A coupling between two nodes that VDD charges together costs
nothing, and a coupling to a node that moves the other way counts the swing of
both. The script doc/hand/energy_nodes.tcl does this for every capacitance of
the extracted netlist, event by event, and was run as ``tclsh
doc/hand/energy_nodes.tcl -initial 1111111111111111 -simulated 691.81``. It
reads build/extracted/puf_sa.spice, which make balance writes and which at
project commit 91cf794 equals the netlist of the sign-off run. The
own tests (energy_nodes.test) check its count of bit changes on the committed
map, its junction charge against hand values and its refusal of a garbled map
or command line, without the extracted netlist or the kit.

Wiring is the sum of the C elements of the extracted netlist on each net. The
junctions use the drain and source areas and perimeters of that netlist with
cj, cjsw and cjswg and their grading coefficients and built-in potentials,
which the script reads with showmod from the bin of each device size. The
kit models use permod 1, so the gate edge of each perimeter takes the
gate-edge sidewall. Each junction counts at its mean capacitance over the
voltage range of its net. The kit values are given in the table below.

.. list-table:: Kit parameters at tt
   :header-rows: 1
   :widths: 24 16 16 14 15 15

   * - Device
     - Cox, fF/um2
     - Overlap a side, fF/um
     - cj, fF/um2
     - cjsw, fF/um
     - cjswg, fF/um
   * - nfet_01v8
     - 8.325
     - 0.2449
     - 1.3500
     - 0.0367
     - 0.2382
   * - pfet_01v8
     - 8.163
     - 0.0525
     - 0.7408
     - 0.0993
     - 0.2401
   * - pfet_01v8_hvt
     - 8.163
     - 0.0593
     - 0.7461
     - 0.0928
     - 0.2479
   * - pfet_01v8_lvt
     - 8.163
     - 0.0200
     - 0.7711
     - 0.0919
     - 0.2401

Gates count at their large-signal charge, not at W L Cox. The script biases
one kit device of each size at the two terminal states of the swing, reads
the gate charge of the operating point from ngspice and adds the overlaps,
which that charge leaves out. One unit of the tail switch, pfet_01v8_hvt
3/0.35, then takes 9.81 fC as SAEB rises from 0 V to 1.80 V, that is 5.45 fF
against 8.93 fF for W L Cox with both overlaps, because its gate sees only
depletion over the part of the swing where the device is off. The dummies of the
input pair have gate, drain and source on TAIL and never invert, so they count
at their bulk charge, 1.78 fF a unit over the swing of TAIL.

Three charges are not those of a two-terminal capacitance and have rows of
their own.

* The input pair gates load the floating bitlines, so a rise of TAIL and of
  the drain nodes lifts both bitlines (mild-latch architecture, Section 1.3).
  The cells charge the bitlines from the word lines, which the figure does
  not count, but the kick comes from VDD through the tail switch and is lost
  to ground when RST resets the bitlines. It counts as the capacitance of the
  bitline to the nets that stand still in the evaluate window (the 16 fF of
  the cells, 3.29 fF of wiring and the reset device) times the rise of the
  bitline. Couplings of the bitlines to TAIL, DA, DB, LA and LB belong to
  that rise and are not counted again.
* The tail switch forms its channel from VDD when SAEB falls. When SAEB
  rises, the drain share of that channel goes into TAIL and on to ground, so
  half of the channel charge of the four units, 15.4 fC, is lost each read.
* The latch PMOS gated by the losing node turns on as its drain and source
  rise with the winning side, and the reset dumps that channel to ground,
  11.7 fC a read.

The partial swings were taken from the node voltages of a copy of the tt
sign-off deck of project commit 5122d54, the phase run of Section 5.5, as
means over all columns and reads. TAIL rested at 0.873 V when SAE rose, so it
swung 0.927 V (it rested at 0.891 V in reads 1 to 15 and at 0.602 V in read
0, which starts from the operating point). The bitline of the broken oxide
then stood 0.34 V above the other. Over the evaluate window the bitline on
the leakage side rose by 0.567 V and the bitline of the broken oxide by
0.369 V, which includes what its cell adds in those 5 ns, so that kick is an
upper bound. The losing latch node peaked at 0.183 V. When the hold latch
changed, the NOR2 stack node on the side whose node falls dropped by 0.75 V,
to about 1.05 V in column 0. The script holds these swings as constants. They
were not measured again on the deck of project commit 91cf794, whose input
pair is 0.25 um long instead of 0.35 um.

The hold latch, Q and the dummy buffer output switch only when the bit
differs from the previous read of the column. That part is counted from the
committed map of seed 1. The hold
latches of the tt sign-off run start in the state of its operating point,
with Q at 1 in all sixteen columns, so the 7 columns whose first bit is 0
change in the first read. With the 15 changes from row to row of each column,
55 reads set Q and 64 clear it, 119 changes in 256 reads. A start with every
Q at 0 would raise the hand sum by 2.1 fJ.

5.3 Node table
==============

The nodes and their share of the hand sum are given in the table below. The
capacitances are those on the net, split into wiring, gate and junction. The
wiring of Q includes its 10 fF load, and the wiring of a bitline row is its
capacitance to the nets that stand still, with the 16 fF of the cells. The
energy column is the hand sum at tt in fJ per bit. It is not always the
product of capacitance and swing, because couplings to nodes that rise
together cost nothing and couplings to nodes that move the other way count
twice.

.. list-table:: Hand sum of the read at tt
   :header-rows: 1
   :widths: 26 9 9 9 9 11 12 9

   * - Node
     - Wiring, fF
     - Gate, fF
     - Junction, fF
     - Swing, V
     - Switches per read
     - Energy, fJ per bit
     - Share
   * - SAEB
     - 28.34
     - 23.90
     - 1.92
     - 1.800
     - 1
     - 213.23
     - 33.9%
   * - TAIL
     - 16.35
     - 7.13
     - 45.46
     - 0.927
     - 1
     - 100.45
     - 16.0%
   * - tail switch channel, drain share
     -
     -
     -
     - 1.800
     - 1
     - 27.70
     - 4.4%
   * - DA and DB, each
     - 11.52
     - 0
     - 6.57
     - 1.800
     - 2
     - 83.75
     - 13.3%
   * - latch node, winning side
     - 16.11
     - 10.57
     - 2.52
     - 1.800
     - 1
     - 90.25
     - 14.4%
   * - latch node, losing side
     - 16.11
     - 10.57
     - 2.52
     - 0.183
     - 1
     - 0.17
     - 0.0%
   * - latch PMOS channel, losing gate
     -
     -
     -
     - 1.800
     - 1
     - 21.09
     - 3.4%
   * - bitline kick, leakage side
     - 19.29
     - 0.10
     - 0.26
     - 0.567
     - 1
     - 20.06
     - 3.2%
   * - bitline kick, broken side
     - 19.29
     - 0.10
     - 0.26
     - 0.369
     - 1
     - 13.05
     - 2.1%
   * - hold-latch node ending high
     - 13.69
     - 8.08
     - 2.13
     - 1.800
     - 0.465
     - 23.22
     - 3.7%
   * - hold-latch node ending low
     - 13.69
     - 8.08
     - 2.13
     - 1.800
     - 0.465
     - 14.22
     - 2.3%
   * - NOR2 stack nodes
     - 3.11
     - 0
     - 3.33
     - 0.750
     - 0.465
     - 4.59
     - 0.7%
   * - Q and its load
     - 15.26
     - 0
     - 1.38
     - 1.800
     - 0.215
     - 11.91
     - 1.9%
   * - QB, dummy buffer output
     - 5.26
     - 0
     - 1.38
     - 1.800
     - 0.250
     - 4.98
     - 0.8%
   * - Total
     -
     -
     -
     -
     -
     - 628.68
     - 100%

SAEB is charged by the SAE inverter on every read. Its 23.90 fF of gate is
almost all the four units of the tail switch, and 6.88 fF of its wiring goes
to SAE, which falls as SAEB rises, so that coupling counts twice. TAIL carries
45.46 fF of p+ junction in the n-well, the sources of the input pair, the
drains of the tail switch and the dummies, and Section 5.7 gives the reason
to think that the extracted netlist counts 17.8 fF of it twice. Both drain nodes reach the supply
on every read, since the input pair charges the losing side's drain as well
once TAIL is up. The losing latch node costs almost nothing, because its
couplings to the winning side lift it, and the latch NMOS returns that
charge to ground. The node ending low in a change of the hold latch costs
14.22 fJ, the charge that VDD gives its PMOS gates, its PMOS junctions and its
wiring to VDD as it falls.

A read in which the hold latch keeps its bit takes 565.83 fJ in the hand sum,
a read that sets Q 718.47 fJ and one that clears it 686.07 fJ. The bit
changes therefore add 62.85 fJ per bit on this map. By kind, wiring takes
256.35 fJ of the sum, gates 142.46 fJ and the two channel rows 48.79 fJ,
junctions 141.01 fJ, the bitline kick 33.11 fJ and the 10 fF load on Q
6.96 fJ. Against the netlist of project commit 5122d54, whose input pair was
0.35 um long, the gate of TAIL fell from 8.81 fF to 7.13 fF with the shorter
dummies, and the hand sum of TAIL from 104.94 fJ to 100.45 fJ.

5.4 Total against the simulation
================================

The hand sum is 628.68 fJ per bit against the 691.81 fJ of the tt sign-off
run, a ratio of 0.909. On the netlist of project commit 5122d54 it was
632.95 fJ against 698.07 fJ, a ratio of 0.907. On that netlist SAEB agreed
within 3% with the charge of the SAE inverter in the split run, and the
largest loads of TAIL and of the winning latch node agreed within 8% with the
node run (Section 5.6), so the check would catch a factor of 2 in the figure
or in any large node. The hand sum falls short mainly because it leaves out
the current that the tail switch conducts while the resets are already on,
and the depletion charge under the input pair.

The three largest nodes are SAEB with 213.23 fJ (33.9% of the hand sum, 30.8%
of the simulated figure), TAIL with 100.45 fJ (16.0%, 14.5%) and the winning
latch node with 90.25 fJ (14.4%, 13.0%). DA and DB together take 83.75 fJ.
With the channel of the tail switch, SAEB and TAIL, the two nodes of the tail
switch, take 341.38 fJ, 54% of the hand sum.

5.5 Energy per phase
====================

The phase run, and the split run and node run of Section 5.6, were made on
the tt sign-off deck of project commit 5122d54, whose input pair was 0.35 um
long, and were not repeated on 91cf794. Their hand-sum columns are those of
the script on the netlist of that commit, 632.95 fJ per bit in all.

The phase run is a copy of the deck and cell netlist of that tt sign-off run
with the current of Vdd integrated over each phase of each read, run with
ngspice 45 on one thread in a scratch folder. It gives energy_fj = 698.07 fJ,
the figure of that sign-off run. The split is given in the table below, with
that of the hand sum, in fJ per bit. The phases are those of mild-latch
architecture, Section 1.4, and the edges of RST and SAE at the start of a
phase belong to that phase.

.. list-table:: Energy per phase at tt
   :header-rows: 1
   :widths: 28 24 24 24

   * - Phase
     - Phase run
     - Hand sum
     - Hand over run
   * - reset, 5 ns
     - 3.30
     - 0
     -
   * - integrate, 20 ns
     - 7.29
     - 6.00
     -
   * - evaluate, 5 ns
     - 308.35
     - 294.89
     - 0.956
   * - hold, 5 ns
     - 379.19
     - 332.06
     - 0.876
   * - Total
     - 698.13
     - 632.95
     - 0.907

The sum of the phases is 0.06 fJ above the figure because of the end points
of the windows. More than half of the energy is drawn in the hold phase,
after the bit is decided. When SAE falls, the SAE inverter charges SAEB, and
the nodes that fall (TAIL, DA, DB, the winning latch node and the bitlines)
draw from VDD through their junctions in the n-well and their wiring to VDD.
The evaluate phase holds the rise of TAIL, the drain and latch nodes, the
kick and any change of the hold latch. The hand sum puts the slow decay of
TAIL in the hold phase, where the run shows part of it in the reset and
integrate phases, and charges the coupling of RST to SAEB in the integrate
phase.

5.6 Where the rest goes
=======================

The split run is the deck of the phase run with the VDD connections of the
extracted puf_sa split into metered groups, a 0 V source for each group in
each of the sixteen instances. Its charges per read and column are given in
the table below, integrated from the written waveforms, which gives
700.2 fJ in all, 0.3% above the run's own measure of 698.11 fJ.

.. list-table:: Charge from VDD by pull-up path, split run at tt
   :header-rows: 1
   :widths: 34 20 20 26

   * - Path
     - Charge per read
     - Energy per bit
     - Hand sum of the same nodes
   * - SAE inverter, SAEB
     - 121.79 fC
     - 219.2 fJ
     - 214.15 fJ
   * - tail switch, TAIL and everything it feeds
     - 233.67 fC
     - 420.6 fJ
     - 359.96 fJ
   * - NOR2 pull-ups, hold latch and stack nodes
     - 24.28 fC
     - 43.7 fJ
     - 41.73 fJ
   * - output buffer and dummy buffer
     - 10.40 fC
     - 18.7 fJ
     - 17.10 fJ
   * - n-wells and wiring to VDD
     - -1.12 fC
     - -2.0 fJ
     -
   * - Total
     - 389.02 fC
     - 700.2 fJ
     - 632.95 fJ

The n-wells and the wiring to VDD net to almost nothing over a read, because
the charge that they return while the nodes rise comes back when the nodes
fall. Of the charge of the tail switch, 77.5 fC a read reaches the latch
nodes through the latch PMOS, and in the evaluate phase 13.4 fC leaves
through the input pair gates into the bitlines.

Against this split the hand sum is 61 fJ short in the path of the tail
switch, 5 fJ on SAEB and 4 fJ in the hold latch and buffers, and the 2 fJ that
the n-wells and wiring give back bring the difference to 67 fJ. The split run
and the node run, a further copy of the deck with a 0 V source in series with
every load of SAEB, TAIL, DA and LA, show where the 61 fJ goes.

* When SAE falls, SAEB rises slowly enough that the drain and latch resets
  are on while the tail switch still conducts, and VDD feeds the resets
  through TAIL, the input pair and the latch PMOS. The source of the tail
  switch returns 4.3 fC a read to VDD in the hold phase, where the hand sum
  expects 23.8 fC, the charge of its channel and overlaps less the drain
  share. The 19.5 fC a read is 35.2 fJ per bit. The winning latch PMOS
  carries 23.9 fC into LA in the same phase while its reset pulls LA down.
* The n-well of the input pair takes 39.4 fC a read as its nodes fall, where
  the hand sum has 28.7 fC for the junctions of its drains and sources. The
  10.7 fC a read, 19.3 fJ per bit, is the depletion charge under the channel
  of the input pair, which the kick term does not count.
* The remaining 6 fJ was not split further.

The node run agrees with the hand sum node by node where the hand sum counts
the same charge. The comparisons are given in the table below, in fC per
read of one column.

.. list-table:: Node charges of the node run against the hand sum
   :header-rows: 1
   :widths: 46 27 27

   * - Charge
     - Node run
     - Hand sum
   * - into the gates of the tail switch and the drain resets as SAEB rises
     - 45.23
     - 43.0
   * - into the dummies of the input pair as TAIL rises
     - 35.89
     - 34.38
   * - into LA as the winning side, read without a change
     - 49.80
     - 46.36
   * - into LA as the winning side, read that changes the hold latch
     - 57.30
     - 53.72

The node run counts the coupling of LA to BL in its LA figures, 2.7 fC,
which the hand sum counts in the kick. A fit of the per-read charges of the
split run to the bits of each read, on the same integration, gives 633.0 fJ
for a read without a change and 162.9 fJ and 129.7 fJ more for a read that
sets or clears Q, against 570.23 fJ, 152.53 fJ and 120.13 fJ in the hand
sum.

Three further effects are left out of the hand sum and are small by the split
run. The short-circuit current of the SAE inverter is within the 2.8 fC a read
by which the inverter exceeds the hand sum of SAEB, since SAE switches in
0.1 ns. The NOR2 gates and buffers switch only on a change of the bit, and
their paths exceed the hand sum by 3.6 fJ per bit in all. The losing side of
the latch takes 1.0 fC to 1.3 fC a read through its latch PMOS over evaluate
and hold, so the latch draws no crowbar current of note while it
regenerates.

5.7 TAIL junction in the extracted netlist
==========================================

The extracted netlist of project commit 91cf794 gives the source of the dummy
X9 of the input pair an area of 17.4 um2 and a perimeter of 131.6 um. That is
the total p+ area and perimeter of the node TAIL in the extraction file that
the sign-off run wrote. The 16 other drains and sources on TAIL carry 0.87 um2
and 6.58 um each as well, 13.92 um2 in all, so the netlist gives TAIL
31.32 um2 of junction where the extraction file has 17.4 um2. The source of X9
takes 22.60 fF over the swing of TAIL, and would take 4.76 fF if it held only
the 3.48 um2 and 26.32 um that the other terminals leave. The 17.8 fF in
excess cost 29.8 fJ per bit at tt, 4.3% of the figure, and load TAIL in the
decision benches as well. The netlist of project commit 5122d54 gave the same
areas and perimeters, with the total on the source of the dummy X11.

The extraction file gives the first terminal of each dummy no area, and
ext2spice appears to have filled the first such terminal with the total of
the node. This was not confirmed by a second extraction. The hand sum and
this report take the netlist as extracted, as the sign-off run does, and the
figure is not corrected here.

5.8 Why the plan's figure was too low
=====================================

The plan gave 150 fJ per bit (mild-latch architecture, Section 1.5) with no
split by node, so this report cannot say which nodes it held. The figure is
below the SAEB node alone (Section 5.4). A budget of that size has no room
for the gates of the 12 um tail switch, which the SAE inverter charges on
every read and whose channel VDD forms again when SAEB falls, nor for TAIL,
whose junction of 45 fF swings through 0.93 V on every read. It has no room
either for both drain nodes and one latch node going to the full supply on
every read whatever the bit, for the kick of the bitlines, or for the current
of the tail switch into the resets. SAEB and the nodes that the tail switch
feeds take 570 fJ of the hand sum, and took 640 fJ in the split run on the
netlist of project commit 5122d54, before the hold latch, Q and the buffers
are counted.

The hand sum was made at tt on the extracted netlist of the sign-off run and
the map of seed 1 only. ss and ff, the schematic netlist and other seeds were
not run for this check.

-------------------------------------------------------------------------------
6 Hard-cell margin
-------------------------------------------------------------------------------

The four planted hard cells hold the weakest broken oxide against the
leakiest unbroken one, so their bitline difference at the strobe is the least
that the sense amplifier must resolve in this array. The checker prints BL
minus BLB of each hard cell's column at the instant SAE starts to rise in its
read, before the tail kick moves both bitlines. The table below sets the
magnitude of that difference against the larger magnitude of mean - 3 sigma
and mean + 3 sigma of the offset_3sigma row at the same corner, 40 samples of
the offset bench. Both come from the sign-off run of Section 8.

.. list-table:: Hard-cell difference against the offset bound
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Row 0, column 0 (BL), mV
     - Row 0, column 15 (BLB), mV
     - Row 15, column 0 (BLB), mV
     - Row 15, column 15 (BL), mV
     - Offset mean +- 3 sigma, mV
     - Least margin
   * - tt
     - 160.6
     - -160.5
     - -160.2
     - 160.1
     - 19.01
     - 8.4
   * - ss
     - 57.9
     - -57.9
     - -57.9
     - 57.9
     - 19.81
     - 2.9
   * - ff
     - 272.7
     - -272.5
     - -273.5
     - 273.5
     - 19.13
     - 14.2

Each hard cell reads its own bit, with BL higher for a 1 and BLB higher for
a 0, and each difference exceeds the offset bound of its corner by the factor
in the last column. With the input pair 0.35 um long, in the CI run of project
commit 5122d54, the bounds were 15.89 mV, 16.13 mV and 17.62 mV and the least
margin was 3.4. The least margin is at ss, where the supply is lowest and
the weakest broken oxide gives 117 nA at 0 V of bitline. Its difference of
about 58 mV is close to the 70 mV that the review of the plan estimated for
that corner (Design review of the read-path plan, findings after the fixes).
The differences are measured on the nominal wiring, and the offsets on the
nominal wiring with mismatch, so the margin at the kit's wiring extremes is
not given here.

-------------------------------------------------------------------------------
7 Rail drop across the bank
-------------------------------------------------------------------------------

7.1 Supply of the bank
======================

The bank feeds its sixteen columns from metal5 straps. VDD runs on a 4.0 um
strap on the centre line and VSS on two 4.6 um straps above and below it,
between the inner control straps (library manual, Section 9.4). The VDD and
VSS pins of the bank are those straps. VDD reaches the n rings through via
stacks on the ring sides that neighbouring columns share, and VSS reaches the
metal4 strap on the axis of each column, which joins its two p rings.

The bank's own goal is a drop of at most 3% of the supply between the pins
and the rails of the far column, column 15, while all sixteen columns read at
once. It is the row bank_rail_drop of signoff/puf_sa.toml, which is the
project's own and not a row of the specification.

7.2 Bench
=========

The bank_rail bench is a command bench of signoff, benches/bank_rail.tcl,
which runs once at each corner. It reads the netlist that signoff extracts
from the bank with parasitics set to rc, in which the wiring of VDD and VSS is
a network of resistors whose nodes are named VDD__* and VSS__*. The bench
stops with an error when the netlist holds a card that it cannot read, when
column 15 has no VDD or no VSS piece, or when ngspice fails or writes no
waveforms.

The device pieces of the far column are the VDD and VSS nodes on the drains
and sources of the devices of column 15, whose other nets are x15_* or the
column's own BL[15], BLB[15] and Q[15]. The bodies are left out, since they
meet their rail through the well or the substrate, which carries no supply
current. The rail piece of each device piece is the wiring node that the
least resistor joins to it. That resistor is the diffusion and contact of the
device, 90 ohm to 750 ohm in the extracted bank, which belongs to the device
and not to the rail. The device piece's other resistors run through the well
or the substrate, which the extraction also counts to the rail net, to nodes
up to 1 kohm away that carry no current.

The bench feeds the VDD and VSS pins from ideal sources at the corner supply
and reads all sixteen columns three times with the same input. Each bitline
carries 17 fF and is set through a bench switch, and each Q carries 10 fF.
Every read has a 5 ns reset, SAE rises 5 ns after the switches open, and the
evaluate window lasts 5 ns. All edges take 0.1 ns. The reads are given in the
table below.

.. list-table:: Reads of the bank_rail bench
   :header-rows: 1
   :widths: 10 14 14 14 48

   * - Read
     - BL (V)
     - BLB (V)
     - Q
     - Use
   * - a
     - 0
     - 0.25
     - 0
     - sets every hold latch to 0
   * - b
     - 0.10
     - 0
     - 1
     - measured, every Q rises
   * - c
     - 0
     - 0.10
     - 0
     - measured, every Q falls

Each measured read resolves the bit opposite to the one held, so that the
hold latches and output buffers of all sixteen columns switch on the same
edge. The window of read b runs from the end of read a to the end of read b,
and that of read c from there to 2 ns after read c.

At each time point the VDD drop is the pin voltage less that of the lowest
VDD rail piece of column 15, and the VSS rise is the voltage of the highest
VSS rail piece less that of the VSS pin. rail_drop_pct is the largest sum of
the two at one instant over both windows, in percent of the supply between
the pins at that instant. vdd_drop_pct and vss_rise_pct are the largest VDD
drop and VSS rise alone, which need not fall at the same instant.
device_drop_pct is the rail figure taken on the device pieces instead, so it
adds the diffusion and contact of each device. The bench prints
bits_right = 1 when every Q holds its bit 0.1 ns before SAE falls in all three
reads, judged against half the supply, and prints no drop otherwise.

ngspice runs with one thread and the KLU solver. On the first 25 ns of the tt
run the default sparse solver took 20.5 minutes and gave the same drop of
read b as KLU to four decimals. The maximum time step is 50 ps. On the bank
before its supply straps, a run at tt with a 10 ps step gave 9.42% on the
device pieces against 9.31% at 50 ps, and took 8.1 minutes.

7.3 Extraction with resistance
==============================

signoff extract of puf_sa_bank alone took 18.5 s to 18.9 s of wall time with
parasitics rc, against 5.5 s without, on the bank before its supply straps.
That rc netlist held the 800 devices of the bank, about 32,000 resistors and
10,644 capacitors in 43,500 lines. The rc netlist of the bank with its supply
straps held the same 800 devices, 33,250 resistors and 10,836 capacitors in
44,890 lines in the CI run of project commit 5122d54. With the input pair of
0.25 um, in the sign-off run of Section 8, it holds 800 devices, 32,619
resistors and 10,964 capacitors in 44,387 lines.

The rc extraction of the same GDS does not always give the same resistor
network. Eight extractions of the strapped bank with its input pair of
0.35 um, from GDS files with equal geometry and labels, in three clean clones
and in the work tree, gave four different sets of resistor values. Five of
them, among them those of three CI runs on clean clones, gave one and the
same set. The bench gave 0.6282%
at tt on the netlists of the CI runs, 0.6281% on an earlier netlist of the
work tree and 0.6538% on a later one, so the figure moves by about 0.03% of
the supply from one extraction to the next. That is far inside the 3% goal,
but the figure is not repeatable to its printed digits. The extraction is
signoff's, which this project does not change, so the spread is only stated
here. The resistance of the wiring is nominal at
every corner, because the res setting of a corner selects only the kit's
resistor models, as Section 6 of the layout report gives for the wiring
capacitance.

7.4 Results
===========

The figures of the bench at each corner are given in the table below. They
come from the sign-off run of Section 8, in which the bank_rail run of each
corner includes its rc extraction.

.. list-table:: Rail drop at the far column
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss
     - ff
     - Goal
   * - rail_drop_pct, %
     - 0.64
     - 0.44
     - 0.81
     - at most 3
   * - vdd_drop_pct, %
     - 0.18
     - 0.13
     - 0.22
     -
   * - vss_rise_pct, %
     - 0.50
     - 0.35
     - 0.64
     -
   * - rail_drop_one_pct (read b), %
     - 0.64
     - 0.44
     - 0.81
     -
   * - rail_drop_zero_pct (read c), %
     - 0.63
     - 0.43
     - 0.81
     -
   * - device_drop_pct, %
     - 3.26
     - 2.18
     - 4.40
     -
   * - peak_current_ma, mA
     - 6.28
     - 4.00
     - 9.05
     -
   * - bits_right
     - 1
     - 1
     - 1
     -
   * - wall time of the bench command, s
     - 167
     - 161
     - 180
     -

The row bank_rail_drop reads 0.6365% at tt, 0.4372% at ss and 0.8107% at ff,
as the bench prints it. The wall times run from the start of the bench
command to the last line of its log, after the extraction, as the file times
of the run give them.

The worst instant falls at the rising edge of SAE in the read of a 1, when
the SAE inverters of all sixteen columns discharge SAEB and the tail switches
turn on. VSS rises more than VDD drops, because the discharge of SAEB and the
charge of the SAE gates that the ideal SAE source drives return through VSS.

The VDD figure agrees with a hand estimate of the strap. The kit's Magic rules
give metal5 29 mohm per square, so the VDD strap, 167.03 um long and 4.0 um
wide, has 1.21 ohm from end to end. A peak of 6.28 mA at tt, drawn evenly
along the strap and fed from one end, loses I R / 2 = 3.8 mV at the far end,
0.21% of the supply, against the 0.18% that the bench gives. Fed at the
middle it would lose a quarter of that, so the extracted pin behaves as one
fed from an end. The two VSS straps in parallel have 0.53 ohm and would lose
about 1.7 mV in the same way. The rest of the 0.50% of VSS builds up inside
the far column, on the 0.4 um metal4 axis strap, the p rings and the li1 to
the sources, which carry that column's share of the current.

7.5 Record of the layouts
=========================

The bank first fed its columns along the ring sides alone, 0.31 um of metal1
over li1, with its supply pins on the rings of column 0. The goal was missed
at every corner. The attempts that led to the present bank are given in the
table below, each a run of ``signoff sim`` of the bank_rail bench with the
bank_rail_drop row on a scratch copy of the configuration, with the rail
figure on the pieces named in the second column. All of them were made on
the bank with its input pair of 0.35 um, before project commit 91cf794.

.. list-table:: Rail drop of the bank layouts at tt
   :header-rows: 1
   :widths: 36 20 11 11 11 11

   * - Layout
     - Pieces
     - rail_drop_pct
     - vdd_drop_pct
     - vss_rise_pct
     - device_drop_pct
   * - rings only, pins on column 0
     - drains, sources and bodies
     - 9.31
     - 3.52
     - 6.59
     -
   * - rings only, pins on column 0
     - wiring nodes next to every terminal
     - 7.49
     - 3.17
     - 4.79
     - 9.33
   * - metal5 straps, pins on column 0
     - wiring nodes next to every terminal
     - 4.17
     - 1.32
     - 3.19
     - 6.09
   * - metal5 straps, pins on column 0
     - least-resistor wiring nodes of drains and sources
     - 4.11
     - 1.29
     - 3.19
     - 6.09
   * - metal5 straps, pins on the straps
     - least-resistor wiring nodes of drains and sources
     - 0.63
     - 0.17
     - 0.50
     - 3.34

The first layout at ss and ff gave 6.42% and 11.76% on the pieces of its first
row. A scratch run that saved every column's pieces showed about 47 mV per
rail building up along the ring metal at tt. A shortest-path search over the
resistors of the rc netlist of the strapped bank with its pins still on
column 0, the third row of the table, found about 60 ohm between the VSS pin
and the rest of the bank, in two resistors of 22 ohm to 38 ohm next to the
pin. The straps removed the first, and the pins on the straps the
second. The first rule for the pieces took every node that a resistor joins
to a terminal, bodies included, and so took in nodes of the well and the
substrate up to 1 kohm from the pins. The least-resistor rule leaves them out
and changes the tt figure of the straps by 0.06%.

device_drop_pct stays above the goal at tt and ff on the present bank, at
3.26% and 4.40%. It counts the diffusion and contact resistance of each
device, 216 ohm for a unit of the tail switch, which is the same in every
column and which the supply wiring cannot reduce. The row judges the rails
and not the devices, and the figure is printed beside it.

-------------------------------------------------------------------------------
8 Continuous integration
-------------------------------------------------------------------------------

Each planted fault now builds only the layouts that its check reads, with
make -j4 on their GDS targets: build/gds/puf_sa.gds for no_guard_ring and
half_width_input, and with it build/gds/puf_sa_bank.gds for bank_ring_gap.

.ci/run on a clean clone of project commit 91cf794, with an empty HOME and all
8 cores of the machine, ended in 818 s by its own count, 13 min 38 s under GNU
time, and 43.3 minutes of CPU time. This is the sign-off run of Sections 4 to
7. The sign-off verdict was PASS, every item of every check passed, the pair
balance passed with a worst difference of 0.00%, and the row
decision_time_wiring read exactly as decision_time at tt, where the wiring
factor is 1.0. The spec check took 410 s and the faults check
322 s. All three faults were caught, no_guard_ring and bank_ring_gap by LVS of
puf_sa and of the bank, and half_width_input by offset_3sigma at -61.96 mV at
ff. The own tests gave 1018 passed, 7 failed and 1 skipped, and the run
failed on them. The seven failures are the wiring factor tests, whose input
file tests/cases/wiring_factors/two_layer.ext the commit left out. Project
commit d37c6c7 adds it and changes no input of the sign-off, so the figures of
this run hold for the design of d37c6c7 as well.

The earlier run of .ci/run on a clean clone of project commit 5122d54, with an
empty HOME and all 8 cores of the machine, ended in 749 s by its own count,
12 min 29 s under GNU time, and 42.2 minutes of CPU time. The sign-off verdict
was PASS, every item of every check passed, and signoff/pending held only the
rows of later steps and the 'tool:' row of the wiring corners. The pair
balance passed with a worst difference of 0.00%, and the own tests gave 884
passed, 0 failed. The spec check took 344 s and the faults check 333 s. The
faults check of the same script on 8 cores at project commit 79d2db9, which
closed step 4, took 503 s. All three faults were caught, no_guard_ring and
bank_ring_gap by LVS of puf_sa and of the bank, and half_width_input by
offset_3sigma at -51.71 mV at ss. Every figure of puf_sa was as in the run
that closed step 4, and the bank's extracted wiring rose from 2573.4 fF to
2701.6 fF with its supply straps.

The same script on a clean clone of project commit eb60a29, which adds only
documents and the hand-sum script of Section 5 to 5122d54, pinned to 2 cores
with taskset, ended in 1546 s by its own count,
25 min 45 s under GNU time, and 36.7 minutes of CPU time, against the 60
minute limit of CI and the 1782 s of the 2-core run that closed step 4. The
spec check took 841 s and the faults check 627 s, against 1175 s for the
faults in that run. The verdict, the pair balance, the own tests and the
specification table and its values were the same as in the 8-core run of
5122d54.

The release views of step 6 add the LEF writing, the Verilog comparison, the
datasheet table and its pictures to the same script. On a clean clone of
project commit 37eacae pinned to 2 cores with taskset, .ci/run ended in
2087 s by its own count, 34 min 48 s under GNU time, and 50.4 minutes of CPU
time, against the 60 minute limit. The spec check took 1091 s and the faults
check 747 s. On a clean clone of project commit 57ba46e, which changes only
text of the datasheet outside its specification table, with all 8 cores, it
ended in 1142 s by its own count and 19 min 2 s under GNU time. Both runs gave
the sign-off verdict PASS, the pair balance, the wiring unity check, the
Verilog comparison and the datasheet comparison passed, and the own tests
gave 1196 passed, 0 failed.

The project CI machine then failed the datasheet comparison of that commit,
because its sign-off run printed the ff bank rail drop as 0.8106 % against
0.8107 % in the committed table. After the comparison was changed to let a
figure alone in its cell differ by one unit of its last decimal, a clean clone
of project commit 40e74a9 ran .ci/run with all 8 cores in 1009 s by its own
count and 16 min 50 s under GNU time, and pinned to 2 cores with taskset in
2347 s by its own count, 39 min 8 s under GNU time and 58.8 minutes of CPU
time. The spec check took 1347 s and the faults check 770 s on 2 cores. Both
runs gave the sign-off verdict PASS, every comparison passed, and the own
tests gave 1204 passed, 0 failed.
