..
   ---------------------------------------------------------------------
   pair_balance.rst    Pair-balance check of the extracted puf_sa
   ---------------------------------------------------------------------

=========================
puf_sa pair-balance check
=========================

-------------------------------------------------------------------------------
1 Function
-------------------------------------------------------------------------------

The pair-balance check reads the flat extracted netlist of puf_sa and compares
the two nets of each matched pair, BL with BLB, DA with DB and LA with LB. The
layout draws both nets of a pair as mirror images about the axis of the latch,
so any difference between them in the extracted netlist is a layout fault that
turns into a systematic offset of the comparator. The plan requires the two
nets of a pair to agree within 2% (architecture Section 1.3).

The check compares the wiring capacitance of each net, the drain and source
junctions of the devices on each net, and the coupling of each net to every
other net. The junctions are compared on their own because the extracted
netlist carries them in the AD, AS, PD and PS parameters of the devices and not
as capacitors, so a check of the wiring alone would pass a pair whose shared
diffusion gives one side more drain strips (design review R16).

The check is check/pair_balance.tcl, a plain Tcl 8.6 script. A second script,
check/pair_balance_ac.tcl, measures the wiring capacitance of one net in an
ngspice AC run and compares it with the check's own sum (Section 5).

-------------------------------------------------------------------------------
2 Input
-------------------------------------------------------------------------------

2.1 Netlist
===========

The check reads the file that ``signoff extract signoff/puf_sa.toml puf_sa``
writes, build/extracted/puf_sa.spice. The cards that it reads are given in the
table below. Card names, parameter names and net names compare without regard
to case, and the check prints every net name in upper case.

.. list-table:: Cards of the extracted netlist
   :header-rows: 1
   :widths: 20 45 35

   * - Card
     - Form
     - Use
   * - comment
     - a line that starts with ``*``
     - skipped wherever it stands
   * - subcircuit
     - ``.subckt NAME PORT ...``
     - opens the one cell of the file
   * - device
     - ``Xname drain gate source bulk model ad= pd= as= ps= w= l=``
     - drain and source junctions
   * - capacitor
     - ``Cname net net value``
     - wiring capacitance and couplings
   * - end of subcircuit
     - ``.ends`` or ``.ends NAME``
     - closes the cell
   * - end of deck
     - ``.end``
     - accepted after ``.ends`` only

A line that starts with ``+`` continues the card before it. Comment and blank
lines are dropped before continuations are joined, as ngspice does, so a
comment between a card and its continuation splits nothing. Spaces around the
``=`` of a device parameter are allowed. A device must give ad, pd, as and ps,
and may give w and l.

Numbers are read as decimal, with an optional exponent and an optional suffix
of f, p, n, u, m, k or meg. As in SPICE, m and M both mean milli. A suffix
followed by more letters, such as ``1fF``, is refused, although ngspice would
read it. The areas and perimeters are printed as written in the netlist, which
is in um2 and um for the kit's scale of 1 um.

2.2 Refused input
=================

The check gives no verdict on input that it cannot read in full. It stops
with exit code 2 and a message that names the file, the line and the cause on
any of the inputs listed below.

* a file that is missing, unreadable, not a plain file or empty
* no ``.subckt``, a second or nested ``.subckt``, or no ``.ends``
* a card before ``.subckt`` or after ``.ends`` other than ``.end``
* a card of any kind that the table of Section 2.1 does not list, such as a
  resistor or an option card
* a device with other than four nets and a model before its parameters, with
  any of ad, pd, as or ps missing, or with a parameter other than those six
* a capacitor with other than two nets and a value, or with both ends on one
  net
* a value that is not a number
* two elements of the same name
* a pair net that does not appear in the netlist
* an unknown option, a repeated option or an option without its value, and no
  netlist or more than one

A multiplier parameter such as m or nf is refused rather than ignored, because
it would scale the junctions of the device without the check knowing.

-------------------------------------------------------------------------------
3 Checked items
-------------------------------------------------------------------------------

3.1 Items
=========

For each pair the check forms the items given in the table below, in the order
that it prints them. The first net of each pair is BL, DA or LA.

.. list-table:: Items of one pair
   :header-rows: 1
   :widths: 14 43 43

   * - Check
     - First value
     - Second value
   * - wiring
     - the sum of every capacitor that touches the first net
     - the same sum on the second net
   * - area
     - ad of every device whose drain is the first net, plus as of every device
       whose source is the first net
     - the same sum on the second net
   * - perimeter
     - pd and ps, summed as for the area
     - the same sum on the second net
   * - within
     - the coupling between the two nets of the pair
     - no value, the coupling is reported only
   * - outside
     - the coupling of the first net to one outside net
     - the coupling of the second net to the same outside net
   * - mirror
     - the coupling of the first net to one net of an earlier pair or of a
       mirror set
     - the coupling of the second net to the partner of that net

A device whose drain and source both lie on one net adds its drain and its
source junctions to that net. An outside net is any net that belongs neither
to a pair nor to a mirror set, such as SAE, SAEB, TAIL, RST, Q, VDD and VSS.
Each outside net that couples to either net of a pair gets one item. The mirror
items compare each coupling across pairs with its mirror image, DA to BL
against DB to BLB and DA to BLB against DB to BL, and likewise for LA with BL,
BLB, DA and DB. A direct comparison of DA to BL with DB to BL would fail a
correct mirror image and pass a wrong one.

3.2 Agreement rule
==================

Two values a and b agree when abs(a - b) is at most 0.02 times the larger of
abs(a) and abs(b). Two zeros agree, and a zero against any other value does
not. The rule has no floor and no other tolerance, so a coupling of a few
attofarads to one net of a pair and none to the other fails. The difference
that the check prints is abs(a - b) over the larger magnitude, in percent.

3.3 Mirror sets
===============

Nets outside the pairs that are drawn as mirror images of each other, such as
the nets of the hold latch, are named with the option ``-mirror``. Its value is
a Tcl list of nets taken two at a time, and each two are the image of each
other. For puf_sa, HQ is the image of HQB and NR of NS, because LA drives HQ and
NR where LB drives HQB and NS. The compact layout also draws Q, the output of
the buffer, as the image of QB, the open output of its copy in the turned half,
so CI names the three sets hq hqb nr ns q qb (``make balance``). The order within each two does not matter. A net
of a mirror set gets mirror items in place of outside items. A mirror set that
names an odd number of nets, a pair net, a net twice or a net that is not in
the netlist stops the check. The default is no mirror set, under which the
hold-latch nets count as outside nets.

-------------------------------------------------------------------------------
4 Operation
-------------------------------------------------------------------------------

4.1 Commands
============

The check takes its options and then one netlist.

::

    tclsh check/pair_balance.tcl ?-mirror {NET NET ...}? NETLIST

The commands below build and extract the layout of the working tree and check
it, first with the hold-latch nets as outside nets and then as mirror sets.
``signoff extract`` needs the schematic netlist as well as the layout.

::

    make layout netlist
    signoff extract signoff/puf_sa.toml puf_sa
    tclsh check/pair_balance.tcl build/extracted/puf_sa.spice
    tclsh check/pair_balance.tcl -mirror 'hq hqb ns nr' build/extracted/puf_sa.spice

CI runs the same extraction and the check with the mirror sets of the compact
layout through ``make balance``, and fails when the check fails.

4.2 Output
==========

The check prints one table with a heading line and one row per item. Its
columns are given in the table below.

.. list-table:: Columns of the table
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Contents
   * - check
     - the kind of item of Section 3.1
   * - first, value
     - the first net, or the two nets of the coupling, and its value
   * - second, value
     - the same for the second net, or ``-`` for a within item
   * - unit
     - fF for capacitance, um2 for area and um for perimeter
   * - difference
     - abs(a - b) over the larger magnitude in percent, or ``-``
   * - verdict
     - ok, FAIL, or report for a within item

The last line gives the verdict in one of the two forms below. The worst item
is the compared item with the largest difference, and the first such item of
the table on a tie.

::

    pair balance: PASS, worst N.NN% (CHECK FIRST against SECOND)
    pair balance: FAIL, N items past 2%, worst N.NN% (CHECK FIRST against SECOND)

A check that cannot run prints no table. It prints one line, ``pair balance:
cannot run,`` followed by the cause, on standard error, and the usage line
after a bad command line.

4.3 Exit codes
==============

The exit codes of both scripts are given in the table below.

.. list-table:: Exit codes
   :header-rows: 1
   :widths: 15 85

   * - Code
     - Meaning
   * - 0
     - every compared item agrees (PASS)
   * - 1
     - at least one item does not agree (FAIL)
   * - 2
     - the check cannot run, and gives no verdict

-------------------------------------------------------------------------------
5 Comparison with ngspice
-------------------------------------------------------------------------------

5.1 Method
==========

check/pair_balance_ac.tcl measures the wiring capacitance of one net with
ngspice and compares it with the sum that the check forms for its wiring item.
It reads the netlist through the same reader as the check, then writes a deck
that keeps every capacitor card as written in the netlist and leaves out the
devices. Every net other than the measured one is held at ground by a 0 V
source, so the measured net sees the sum of its capacitors. A 1 A AC current
source drives the net, and the capacitance is C = Im(I/V) / (2 pi f) at
1 MHz. The capacitor cards go to ngspice as written, so ngspice reads every
value itself and a misreading by the check's reader shows as a difference.

A net held only by capacitors has no DC operating point, and ngspice fails
before the AC run on it. The deck therefore adds 1 Gohm from the measured net
to ground, which adds a real part to I/V and leaves the imaginary part as it
is. The run uses the shared batch runner model/spicerun.tcl, with one ngspice
thread in a scratch folder under TMPDIR or /tmp, and an error line, a checkvalid warning,
a singular matrix or a failed stepping stops the comparison with exit code 2.
The two values agree when they differ by at most 1% of the larger, which
catches a capacitor counted twice or left out on any net where that capacitor
carries more than 1% of the total.

5.2 Commands
============

The comparison takes its options and then one netlist, and measures DA unless
told otherwise.

::

    tclsh check/pair_balance_ac.tcl ?-net NET? ?-figure-netlist FILE? ?-ngspice COMMAND? NETLIST

Its options are given in the table below.

.. list-table:: Options of the AC comparison
   :header-rows: 1
   :widths: 25 20 55

   * - Option
     - Default
     - Use
   * - -net
     - da
     - the net that is measured
   * - -figure-netlist
     - NETLIST
     - the netlist from which the check's sum is taken, so that a test can
       give the check a copy that differs from the one that ngspice runs
   * - -ngspice
     - ngspice
     - the simulator command

The comparison prints both values and their difference, then a last line in
the form below. Its exit codes are those of Section 4.3.

::

    pair balance AC: PASS, DA 11.4301 fF against 11.4301 fF, 0.00%

5.3 Figures
===========

The comparison was run on the first layout at project commit 7cb9762. A clean
clone of that commit was built with ``make layout netlist`` and extracted with
``signoff extract signoff/puf_sa.toml puf_sa``, and the command below ran on
the build/extracted/puf_sa.spice that it wrote.

::

    tclsh check/pair_balance_ac.tcl build/extracted/puf_sa.spice

The values for DA, and for the other five pair nets through ``-net``, are given
in the table below. ngspice prints six significant digits, so the two agree to
within a few parts per million.

.. list-table:: Wiring capacitance by the check and by ngspice AC, first layout
   :header-rows: 1
   :widths: 20 27 27 26

   * - Net
     - Check
     - ngspice AC at 1 MHz
     - Difference
   * - DA
     - 11.43009 fF
     - 11.4301 fF
     - below 0.001%
   * - DB
     - 9.82002 fF
     - 9.82002 fF
     - below 0.001%
   * - BL
     - 7.68012 fF
     - 7.68012 fF
     - below 0.001%
   * - BLB
     - 8.20969 fF
     - 8.20969 fF
     - below 0.001%
   * - LA
     - 14.74719 fF
     - 14.7472 fF
     - below 0.001%
   * - LB
     - 12.17614 fF
     - 12.1761 fF
     - below 0.001%

-------------------------------------------------------------------------------
6 Figures of the first layout
-------------------------------------------------------------------------------

The first layout fails the check, as the plan expects. On the netlist of
Section 5.3 the check forms 46 compared items, of which 40 fail, and ends with
the line below.

::

    pair balance: FAIL, 40 items past 2%, worst 100.00% (outside BL-NR against BLB-NR)

The own values of each pair are given in the table below. The junctions agree
exactly, because the first layout draws every unit in its own diffusion. The
wiring of every pair fails.

.. list-table:: Own values of the pairs, first layout
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Pair
     - Wiring
     - Area, both nets
     - Perimeter, both nets
     - Coupling within
   * - BL, BLB
     - 7.6801 against 8.2097 fF, 6.45%
     - 0.1218 um2
     - 1.42 um
     - 2.1016 fF
   * - DA, DB
     - 11.4301 against 9.8200 fF, 14.09%
     - 3.0218 um2
     - 24.90 um
     - 0.3531 fF
   * - LA, LB
     - 14.7472 against 12.1761 fF, 17.43%
     - 1.2818 um2
     - 11.74 um
     - 3.4489 fF

All 31 outside items and all 6 mirror items across the pairs fail. The
couplings that the plan names are given in the table below. BLB couples 1.74 fF
into DA but BL only 0.043 fF into DB. The plan's 0.4 fF from BL to DB is the
coupling of DB to its own bitline BLB, which is compared with DA to BL.

.. list-table:: Named couplings, first layout
   :header-rows: 1
   :widths: 30 22 22 26

   * - Item
     - First
     - Second
     - Difference
   * - outside LA-SAE against LB-SAE
     - 1.8845 fF
     - 0.7765 fF
     - 58.80%
   * - mirror DA-BLB against DB-BL
     - 1.7429 fF
     - 0.0432 fF
     - 97.52%
   * - mirror DA-BL against DB-BLB
     - 0.4440 fF
     - 0.3972 fF
     - 10.55%
   * - outside DA-TAIL against DB-TAIL
     - 3.7207 fF
     - 2.7956 fF
     - 24.86%

With the hold-latch nets as mirror sets, ``-mirror 'hq hqb ns nr'``, the check
again forms 46 compared items. 38 fail, and the last line is the one below.
The two that pass are LA-NR against LB-NS, 0.84% apart, and DA-NS against
DB-NR, both zero.

::

    pair balance: FAIL, 38 items past 2%, worst 100.00% (mirror BL-NS against BLB-NR)

6.1 Compact layout
==================

The compact layout of step 3 draws puf_sa as one half and its point image
(layout report, puf_sa compact layout and sizing). On its netlist at project
commit 82c3915, with the mirror sets hq hqb nr ns q qb, the check forms 51
items and every one agrees to the last printed digit. The last line is the one
below, and .ci/run on a clean clone of project commit d28b2cb printed the same.

::

    pair balance: PASS, worst 0.00% (wiring BL against BLB)

The AC comparison of Section 5 gives 11.3482 fF for DA on that netlist, equal
to the check's own sum.

-------------------------------------------------------------------------------
7 Tests
-------------------------------------------------------------------------------

tests/pair_balance.test runs both scripts as child processes on hand-written
netlists in tests/cases/pair_balance/ and checks their exit status and last
line, and for some cases single rows of the table. The groups of cases are
given in the table below.

.. list-table:: Test cases
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Cases
   * - balanced
     - a balanced netlist passes with the sums by hand, the same netlist
       written with other case, continuations and number forms prints the same
       table, within items are reported, and the figures align in columns
   * - wiring
     - DA and DB 2.1% apart fail and 1.9% apart pass, each with the larger
       value on the first net and on the second
   * - junctions
     - a drain area and a source perimeter each 2.05% apart fail, and a
       device with drain and source on one net counts both
   * - couplings
     - an outside coupling 2.05% apart fails, a coupling to one net of a pair
       only fails, DA-BL 1 fF with DB-BL 1 fF and DB-BLB 0.5 fF fails, a true
       mirror image that a direct comparison would fail passes, and a mirror
       set passes in either order and fails 2.1% apart
   * - refused input
     - every input of Section 2.2 exits with 2 and names its cause
   * - numbers
     - each suffix and exponent form reads as its value, and garbled forms are
       refused
   * - AC comparison
     - DA of 7 fF by hand agrees in the check and in ngspice, the check's copy
       with one capacitor doubled fails, copies 1.13% and 0.85% off fail and
       pass, another net is measured through -net, and a missing ngspice, net,
       file or option and a garbled netlist exit with 2

The file holds 76 cases. ``make test`` ended with 359 passed, 0 failed, of
which the pair-balance cases took about 1.4 s. Mutated copies of the check,
with the tolerance raised to 2.2%, the source junctions left out, the mirror
partner replaced by the direct net, continuations read as new cards, meg read
as k, or one failing item let pass, were run once by hand, and each failed
these cases.
