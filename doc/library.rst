..
   ---------------------------------------------------------------------
   library.rst    Manual of the mildlatch layout primitive library
   ---------------------------------------------------------------------

=======================================
mild-latch layout primitive library
=======================================

-------------------------------------------------------------------------------
1 Overview
-------------------------------------------------------------------------------

1.1 Function
============

The library is one Magic Tcl package, mildlatch 1.0, that draws SKY130 layout
primitives from named parameters. Each primitive is a procedure that checks its
parameters, draws a new Magic cell, labels the cell's ports on metal and
returns the cell name. Every transistor is drawn by the kit's own device
generator, magic::gencell_makecell with the sky130 generators, one unit at a
time. The library places these units, connects them with metal tracks and vias,
and encloses them with tap rings. It draws no kit macro.

Two primitives are built, diffpair (Section 3) and guardring (Section 4). The
row placer and track router that diffpair uses inside its cell is also used by
the layout of puf_sa for the whole block (Section 5). The primitives follow the
plan in mild-latch architecture, Section 2.

1.2 Files
=========

The library is split into the files given in the table below.
lib/mildlatch.tcl sources the other five in the order of the table and then
sets Magic's units and then its snap to internal units. When snap internal
comes first, Magic changes the units with it and warns that this usage is
deprecated, so setting the units first keeps that warning out of the build
logs.

.. list-table:: Files of the library
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - lib/mildlatch.tcl
     - Package mildlatch 1.0. Sources the parts and selects internal units
       when it runs inside Magic.
   * - lib/mildlatch/params.tcl
     - Defaults and checks of every primitive, the device table, the
       common-centroid patterns, the grid and kit checks and the check of
       loose units. It uses no Magic command, so it loads in a plain tclsh.
   * - lib/mildlatch/devices.tcl
     - Conversion between um and internal units, painting of rectangles and
       the transistor unit drawn by the kit's generator.
   * - lib/mildlatch/rows.tcl
     - Vias, port records, the row placer and track router, placement of
       subcells, top-cell ports and GDS output.
   * - lib/mildlatch/guardring.tcl
     - The guardring primitive.
   * - lib/mildlatch/diffpair.tcl
     - The diffpair primitive and the bounding box of a drawn cell.

Procedures whose names start with a capital letter (Fail, Merge, CheckMeasure
and the like) are internal to the library. All other procedures in the
mildlatch namespace may be called from a cell script.

1.3 Transistor units
====================

Every transistor is built from units. A unit is one device of one finger
(nf 1, m 1) drawn by mildlatch::unit, which calls the kit's generator
sky130::DEVICE with the settings given in the table below.

.. list-table:: Generator settings of a unit
   :header-rows: 1
   :widths: 30 15 55

   * - Generator parameter
     - Value
     - Effect
   * - w, l
     - as given
     - gate width and length of the unit in um
   * - nf, m
     - 1, 1
     - one finger, no multiplier
   * - guard
     - 0
     - no guard ring of the generator's own
   * - topc, botc
     - 1, 0
     - gate contact on top of the unit only
   * - full_metal
     - 1
     - metal1 over the whole of each contact
   * - viasrc, viadrn, viagate
     - 100
     - local interconnect to metal1 vias over the full source, drain and gate
       contacts

The gate contact sits on top only, so that the source and drain strips can be
carried downwards to their tracks without meeting the gate pad. The
generator returns only a cell name, so the library saves each new unit as a
.mag file in its scratch folder and reads the rectangles back. From them it
takes the bounding box, the diffusion box, the gate pad (the metal1 above the
diffusion) and the left and right source-drain strips (the metal1 left and
right of the unit's centre). A unit that lacks any of these three stops the
drawing. The library keeps one unit cell per device, w and l for the rest of
the Magic session, and every placement of that unit is an instance of the same
cell.

The well and the threshold implant of each unit are recorded with it. The row
placer uses them to keep units of different kinds apart (Section 5.3).

1.4 Loading in batch Magic
==========================

Each layout cell is built by its own script under layout/, run by the build
wrapper layout/build.tcl in batch Magic with the kit's rc file. The Makefile
runs the command below for each cell, from the project root. It fixes the kit
with PDK := sky130A, so a PDK set in the environment does not change it.
PDK_ROOT must name the folder that holds sky130A, and make stops when it is
not set.

.. code-block:: shell

   magic -dnull -noconsole \
         -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
         layout/build.tcl layout/prim_diffpair.tcl

make layout runs this for every cell and writes the output of each run to
build/log/CELL.layout.log. The wrapper takes the cell name from the script's
file name, deletes any old build/gds/CELL.gds, sources lib/mildlatch.tcl and
sets the scratch folder to build/scratch/CELL. It then sources the cell script.

Magic carries on after a Tcl error in a script named on its command line and
exits with status 0. The wrapper therefore runs the cell script under catch,
prints "layout: CELL: MESSAGE" with the Tcl error trace, deletes the GDS and
exits with status 1. It also exits with status 1 when the script ran but wrote
no build/gds/CELL.gds.

A cell script loads its top cell, draws, and writes the GDS under the same
name, as in the skeleton below. layout/prim_guardring.tcl is the shortest
complete script in the project.

.. code-block:: tcl

   load my_cell
   units internal

   # Pair
   set parameters {device nfet_01v8  w 1  l 0.5  fingers 2}
   set pair [mildlatch::diffpair my_cell_pair $parameters]
   mildlatch::place $pair pair 0 0

   # Output
   mildlatch::write_cell my_cell [file join build gds]

In an interactive Magic started with the same rc file and with PDK_ROOT set,
the library is loaded with source lib/mildlatch.tcl from the project root.
Units then go to build/scratch/mag under the current folder unless
mildlatch::scratch is set first.

-------------------------------------------------------------------------------
2 Conventions
-------------------------------------------------------------------------------

2.1 Units and grid
==================

Parameters are given in um. Geometry inside the library is in Magic internal
units. Magic runs at magscale 1 2 on this kit, so one internal unit is 5 nm.
mildlatch::iu converts um to internal units with rounding, and mildlatch::um
converts back. Coordinates returned by the library (port sites, bounding boxes,
extents, guard ring lines) are in internal units.

The manufacturing grid is 0.005 um and is returned by mildlatch::grid. Every
length parameter must lie on it. mildlatch::on_grid accepts a value within
1e-9 um of a grid point, and the limit checks allow the same slack, so a
computed value such as 0.57 - 0.15 = 0.41999999999999993 is treated as 0.42.

Only plain decimal text is accepted as a number, with an optional sign,
fraction and exponent. Tcl would read 010 as octal 8 and 0x10 as hexadecimal
16, so both forms are refused rather than misread. Infinite values are refused
as well.

2.2 Parameter dictionaries
==========================

Each primitive NAME has two procedures for its parameters, in the shape of the
kit's own device generators. NAME_defaults returns a dict of every parameter
with its default value. NAME_check takes a dict of the parameters given by the
caller, merges it over the defaults, checks every value and returns the
complete dict. The drawing procedure calls NAME_check first and draws only
from its result, so a refused parameter draws no cell.

The check also normalises a few values. diffpair_check expands a short device
name to its full kit name, and guardring_check orders the corners of the box.
Other values are returned as given. The checks can be run without Magic, which
is how tests/params.test runs them.

A primitive refuses a parameter name that is not in its defaults, and a
parameter list that is not a list of name and value pairs. These two checks
come first, then the kit check, then the other parameters in the order of the
tables of Sections 3.2 and 4.2. The first failure is reported.

2.3 Devices
===========

The devices that the library draws are given in the table below with the
limits it applies. A device may be named in full or without the
sky130_fd_pr\_\_ prefix. Both w and l may be at most 100 um for every device.

.. list-table:: Supported devices
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device
     - Minimum w (um)
     - Minimum l (um)
     - Body
   * - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - substrate
   * - sky130_fd_pr__nfet_01v8_lvt
     - 0.42
     - 0.15
     - substrate
   * - sky130_fd_pr__pfet_01v8
     - 0.42
     - 0.15
     - n-well
   * - sky130_fd_pr__pfet_01v8_lvt
     - 0.42
     - 0.35
     - n-well
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.42
     - 0.15
     - n-well

mildlatch::device_limits DEVICE returns the row of this table for one device.

2.4 Kit check
=============

Every primitive has a kit parameter, whose only legal value is sky130A.
mildlatch::kit_check refuses any other name, refuses a missing or empty
PDK_ROOT, and refuses a PDK_ROOT that has no sky130A folder. It runs before
the other checks of a primitive.

2.5 Port records
================

A primitive labels each port on a rectangle of metal and makes it a Magic port
with a fixed index. The library also records the rectangle, as a site
{layer x1 y1 x2 y2} in internal units, for the rest of the Magic session. A
parent cell connects to a primitive through mildlatch::port_sites CELL PORT,
which returns the list of sites of that port, and never through coordinates
inside the primitive. mildlatch::ports_of CELL lists the port names of a drawn
cell in order. The records exist only for cells drawn in the same session.

In the top cell, mildlatch::top_port NAME SITE INDEX paints the site's metal
again and labels it as a port of the top cell, so that every port lies on metal
in the top cell. mildlatch::top_label does the same without making a port.

2.6 Errors
==========

A refused parameter raises a Tcl error with the error code
{MILDLATCH PARAM}. The message names the primitive or procedure, states the
rule and ends with the value received, in the form
"diffpair: w must be at least 0.42 um for sky130_fd_pr__pfet_01v8, got 0.4".
An empty value is shown as "". The messages shared by all primitives are given
in the table below, and each primitive section lists its own.

.. list-table:: Parameter errors shared by all primitives
   :header-rows: 1
   :widths: 55 45

   * - Message after the primitive name
     - Raised when
   * - parameters must be name and value pairs, got {LIST}
     - the parameters are not a list or have an odd number of words
   * - NAME is not a known parameter, got NAME VALUE
     - a parameter name is not in NAME_defaults
   * - kit must be sky130A, got KIT
     - the kit parameter is another name
   * - kit sky130A needs PDK_ROOT, which is not set
     - PDK_ROOT is missing or empty
   * - kit sky130A is not installed, no folder FOLDER
     - PDK_ROOT has no sky130A folder
   * - NAME must be a number in um, got VALUE
     - a length is not plain decimal text
   * - NAME must be above zero, got VALUE
     - a length is zero or negative
   * - NAME must be at least MIN um, got VALUE
     - a length is below its minimum
   * - NAME must be at most MAX um, got VALUE
     - a length is above its maximum
   * - NAME must lie on the 0.005 um grid, got VALUE
     - a length is off the manufacturing grid

Errors found while drawing are plain Tcl errors without an error code. They are
listed with the procedure that raises them in Sections 3.6, 4.5 and 5.8.
Section 5.8 also lists the checks of unit items given to the router, which
carry the error code.

-------------------------------------------------------------------------------
3 diffpair
-------------------------------------------------------------------------------

3.1 Description
===============

mildlatch::diffpair NAME PARAMETERS draws two matched transistors A and B in a
new cell NAME and returns NAME. Each side has the given number of fingers, one
unit per finger, so the width of each side is fingers times w. The units stand
in one or two rows in a common-centroid pattern, and each row ends in the given
number of dummy units at both sides, or in none when dummies is 0. The pair is
routed inside its cell by the track router of Section 5, with metal1 jumpers
where a net must join two rows.

The units are all drawn the same way round. Units in the left half of a row
take the source on their left strip and the drain on their right strip, and
units in the right half take them the other way round, so the connections of
each row are symmetric about its centre. The units are named U<row>_<position>,
with rows counted from 0 at the bottom and positions from 0 at the left,
dummies included.

A PMOS pair paints one n-well rectangle over the bounding boxes of all its
units, so the two rows of a two-row PMOS pair share one well with no gap
between them. The n-well of a PMOS pair and the substrate under an NMOS pair
are not tapped inside the cell. A parent must enclose the pair with a
guardring of the matching type.

After drawing, the placed units are recorded in mildlatch::unit_places as a
list of {letter x y} for the cell, in internal units, where the letter is A, B
or D for a dummy. tests/layout.test computes the drawn centroids from this
record.

3.2 Parameters
==============

The parameters of diffpair are given in the table below. Lengths are in um.

.. list-table:: diffpair parameters
   :header-rows: 1
   :widths: 12 38 22 28

   * - Name
     - Meaning
     - Default
     - Legal range
   * - device
     - device of every unit, full or short name
     - sky130_fd_pr__pfet_01v8
     - a device of Section 2.3
   * - w
     - gate width of one unit
     - 2
     - device minimum to 100, on the grid
   * - l
     - gate length
     - 0.6
     - device minimum to 100, on the grid
   * - fingers
     - units of each side, A and B alike
     - 4
     - even integer, 2 or more
   * - rows
     - rows of units
     - 1
     - 1 or 2
   * - dummies
     - dummy units at each end of each row
     - 1
     - integer, 0 to 4
   * - kit
     - process kit
     - sky130A
     - sky130A

The defaults give the input pair of puf_sa, 8 um over 0.6 um on each side.

3.3 Ports
=========

The ports of a diffpair cell are given in the table below. Each port is a
metal2 track of the router, labelled on the first track of its net, which is
the track in the bottom row of a two-row pair. Every port has a track even when
it reaches a single terminal. A pair drawn with dummies 0 has no DUMMY port,
and its ports are DA to SB with the indices 1 to 6.

.. list-table:: diffpair ports
   :header-rows: 1
   :widths: 12 10 15 63

   * - Port
     - Index
     - Layer
     - Connects
   * - DA
     - 1
     - metal2
     - drains of the A units
   * - GA
     - 2
     - metal2
     - gates of the A units
   * - SA
     - 3
     - metal2
     - sources of the A units
   * - DB
     - 4
     - metal2
     - drains of the B units
   * - GB
     - 5
     - metal2
     - gates of the B units
   * - SB
     - 6
     - metal2
     - sources of the B units
   * - DUMMY
     - 7
     - metal2
     - gate, source and drain of every dummy unit, present when dummies is 1
       or more

The body of the units is the n-well or the substrate and has no port. It is
tapped by the parent's guard ring.

3.4 Common-centroid patterns
============================

mildlatch::diffpair_pattern FINGERS ROWS returns the pattern as a list of rows,
bottom row first, each a string of A and B. One row repeats ABBA fingers/2
times. For two rows, the bottom row repeats ABBA fingers/4 times, rounded down,
and adds AB when fingers/2 is odd. The top row is the bottom row with A and B
exchanged. The patterns for up to eight fingers are given in the table below.

.. list-table:: Patterns without dummies
   :header-rows: 1
   :widths: 12 44 22 22

   * - fingers
     - One row
     - Two rows, bottom
     - Two rows, top
   * - 2
     - ABBA
     - AB
     - BA
   * - 4
     - ABBAABBA
     - ABBA
     - BAAB
   * - 6
     - ABBAABBAABBA
     - ABBAAB
     - BAABBA
   * - 8
     - ABBAABBAABBAABBA
     - ABBAABBA
     - BAABBAAB

In every pattern the centroids of A and B coincide. mildlatch::centroid PATTERN
LETTER returns the centroid of one letter as {x y} in unit positions, with x
counted from the left unit and y from the bottom row. For the two-row pattern
of four fingers it returns {1.5 0.5} for both A and B.

The dummies are added at both ends of each row, and with dummies 0 a row holds
its pattern alone. The default pair, four fingers in one row with one dummy,
is therefore drawn as the ten units below, and the same pair in two rows as
the twelve units below it.

.. code-block:: text

   one row     D A B B A A B B A D

   two rows    D B A A B D      top
               D A B B A D      bottom

3.5 Dummies
===========

A dummy unit has its gate, its source and its drain on the net DUMMY. A unit
whose two strips and gate share one net is a tied unit. The router gives a
tied unit no gate terminal and joins its two strips and its gate pad with one
piece of metal1 over the top of the unit, the tie cap. The cap runs from the
outer edge of the left strip to the outer edge of the right strip, and from
0.10 um below the top of the shorter strip to the top of the gate pad. The
dummy therefore needs no gate track, and its strips reach the DUMMY
source-drain track like the strips of any other unit.

The parent ties DUMMY to the body so that every dummy is held off. In the test
instances prim_diffpair and prim_diffpair_rows2 the DUMMY track is carried on
metal2 to both sides of the n-well ring (Section 6.1). In puf_sa the DUMMY
ports of the two PMOS pairs are on VDD and that of the NMOS pair on VSS, and
the router carries them to the rings as rails (Section 5.6).

3.6 Errors
==========

The errors that diffpair raises, beyond those of Section 2.6, are given in the
table below. The first five carry the error code {MILDLATCH PARAM}. The last
is raised while drawing and carries no error code.

.. list-table:: diffpair errors
   :header-rows: 1
   :widths: 58 42

   * - Message
     - Raised when
   * - diffpair: unknown device, got DEVICE
     - the device is not in Section 2.3
   * - diffpair: w must be at least MIN um for DEVICE, got VALUE
     - w is below the device minimum (l alike)
   * - diffpair: fingers must be an even integer of at least 2, got VALUE
     - fingers is odd, below 2 or not an integer
   * - diffpair: rows must be 1 or 2, got VALUE
     - rows is any other value
   * - diffpair: dummies must be an integer from 0 to 4, got VALUE
     - dummies is outside 0 to 4 or not an integer
   * - diffpair: cell NAME exists already
     - a cell of that name is loaded in the session

-------------------------------------------------------------------------------
4 guardring
-------------------------------------------------------------------------------

4.1 Description
===============

mildlatch::guardring NAME PARAMETERS ?PORT? draws a closed tap ring in a new
cell NAME and returns NAME. The box parameter is the clear inside of the ring,
so the inner edge of the tap lies on the box and the ring grows outwards by its
width. A p ring is a p+ tap in the substrate. An n ring is an n+ tap in an
n-well that covers the ring and everything inside it. The cell is drawn in the
caller's coordinates and is placed at the origin.

mildlatch::guardring_lines PARAMETERS takes a checked parameter dict and
returns the centre line of the ring's metal as a box {x1 y1 x2 y2} in internal
units. A parent routes its supply rails and straps to these lines.

4.2 Parameters
==============

The parameters of guardring are given in the table below. Lengths are in um.
The optional third argument PORT names the ring's port and defaults to TAP.

.. list-table:: guardring parameters
   :header-rows: 1
   :widths: 12 40 16 32

   * - Name
     - Meaning
     - Default
     - Legal range
   * - type
     - p for a p+ substrate tap, n for an n+ tap in an n-well
     - p
     - p or n
   * - box
     - clear inside of the ring, {x1 y1 x2 y2}, any two opposite corners
     - {0 0 5 5}
     - four numbers on the grid, at least 1.0 wide and 1.0 high
   * - width
     - width of the tap ring
     - 0.43
     - 0.43 to 5, on the grid
   * - contacts
     - top layer of the ring
     - met1
     - li or met1
   * - kit
     - process kit
     - sky130A
     - sky130A

4.3 Geometry
============

Every layer except the n-well is drawn as four rectangles centred on the line
of Section 4.1, and each contact layer is painted as a continuous ring that
Magic cuts into contacts when it writes GDS. The layers are given in the table
below, for a ring of width W.

.. list-table:: Layers of a ring
   :header-rows: 1
   :widths: 22 38 40

   * - Layer
     - Width
     - Drawn for
   * - psd or nsd
     - W
     - every ring, psd for type p and nsd for type n
   * - locali
     - the larger of 0.33 um and W - 0.10 um
     - every ring
   * - psc or nsc
     - 0.17 um
     - every ring
   * - mcon
     - 0.17 um
     - contacts met1
   * - metal1
     - the larger of 0.29 um and W - 0.12 um
     - contacts met1
   * - nwell
     - over the ring and its inside, 0.18 um beyond the outer edge of the tap
     - type n

4.4 Ports
=========

The ring has one port, given in the table below.

.. list-table:: guardring port
   :header-rows: 1
   :widths: 14 10 24 52

   * - Port
     - Index
     - Layer
     - Site
   * - PORT (TAP)
     - 1
     - metal1, or locali with contacts li
     - the bottom side of the ring over its full length, as wide as the
       metal1 of Section 4.3

4.5 Errors
==========

The errors that guardring raises, beyond those of Section 2.6, are given in the
table below. The first six carry the error code {MILDLATCH PARAM}. The last is
raised while drawing and carries no error code.

.. list-table:: guardring errors
   :header-rows: 1
   :widths: 58 42

   * - Message
     - Raised when
   * - guardring: type must be p or n, got VALUE
     - type is any other value
   * - guardring: box must be four numbers in um, got {BOX}
     - the box is not four plain numbers
   * - guardring: box must lie on the 0.005 um grid, got {BOX}
     - a corner is off the grid
   * - guardring: box must be at least 1.0 um wide inside, got {BOX}
     - the box is narrower than 1.0 um
   * - guardring: box must be at least 1.0 um high inside, got {BOX}
     - the box is lower than 1.0 um
   * - guardring: contacts must be li or met1, got VALUE
     - contacts is any other value
   * - guardring: cell NAME exists already
     - a cell of that name is loaded in the session

-------------------------------------------------------------------------------
5 Row placer and track router
-------------------------------------------------------------------------------

5.1 Use
=======

mildlatch::route_rows ROWS OPTIONS places rows of transistor units and
subcells in the edit cell and routes their nets. diffpair draws its own rows
with it and joins nets across rows with metal1 jumpers. layout/puf_sa.tcl
draws the whole block with one call, with metal3 columns between rows and rails
out to the two guard rings.

The puf_sa call holds five rows, given bottom first in the table below.

.. list-table:: Rows of puf_sa
   :header-rows: 1
   :widths: 8 30 62

   * - Row
     - Items
     - Contents
   * - 0
     - 12 units, nfet_01v8
     - bitline resets, internal resets, SAE inverter pull-down, hold latch
       and buffer pull-downs
   * - 1
     - macro puf_sa_latch_n
     - NMOS latch pair, diffpair of nfet_01v8 with dummies on VSS
   * - 2
     - macro puf_sa_latch_p
     - PMOS latch pair, diffpair of pfet_01v8_lvt with dummies on VDD
   * - 3
     - macro puf_sa_input_pair
     - input pair, diffpair of pfet_01v8 with dummies on VDD
   * - 4
     - 10 units, pfet_01v8_hvt
     - tail switch in four units, SAE inverter pull-up, hold latch and buffer
       pull-ups

The p ring encloses rows 0 and 1 and the n ring rows 2 to 4. The gap before
row 2 is 1.74 um, the sum of two ring margins of 0.20 um, two ring widths of
0.43 um, a well gap of 0.30 um and the n-well overhang of the n ring
(Section 4.3).

5.2 Row items
=============

A row is a list of items, each a dict of one of the kinds given in the table
below.

.. list-table:: Row items
   :header-rows: 1
   :widths: 12 40 48

   * - Kind
     - Keys
     - Meaning
   * - unit
     - name, device, w, l, left, right, gate
     - one transistor unit with the nets of its left strip, right strip and
       gate
   * - macro
     - name, cell, bbox, nets
     - a drawn cell, its bounding box in internal units and a dict from its
       port names to the nets they join
   * - space
     - width
     - extra space in um before the next item

route_rows checks every unit item with mildlatch::unit_check as it places
the item, before it paints anything in the edit cell, and stops at the first
failure. The check requires all seven keys of the table, looks the device up
in Section 2.3 by its full or short name, and holds w and l to the device
minimum, to 100 um and to the grid. Its messages are those of Section 2.6
after "unit NAME:", and they carry the error code {MILDLATCH PARAM}. The
message for a missing key starts with "unit:" alone. The units that diffpair
builds pass the same check. Section 5.8 gives the messages.

5.3 Placement along a row
=========================

Items are placed from left to right, starting at the x0 option. A unit is
placed at the leftmost position where its bounds do not overlap those of the
previous item and its diffusion keeps the diffusion gap from the previous
unit's diffusion. When the well or the threshold implant of a unit differs from
that of the previous unit, its bounds also keep the implant gap. A macro keeps
the macro gap from the bounds of the previous item. The lowest diffusion edge
of every unit lies on the row base. With the center option each row is placed
again, shifted to the middle of the widest row. The gaps are given in
Section 5.7.

5.4 Regions and tracks
======================

Each row has two routing regions. The source-drain region holds the tracks of
the strips. Its first track lies over the row, so that its via1 lands on the
strips near their top, and each further track lies one track pitch lower,
below the row once the strips end. A strip that does not reach down to its
track is extended by a metal1 stub. The gate region holds the tracks of the
gate pads. Its first track lies just above the highest gate pad, each further
track one track pitch higher, and every gate pad is joined to its track by a
metal1 stub.

In each region, every net that needs a track gets one interval, from its
leftmost to its rightmost terminal, including the x of its column or jumper,
and extended at both ends by half the length of the metal2 pad of a via2. A net
with a single terminal in a region gets no track there unless it joins another
region or is named in the keep option. A net with one terminal in the whole
set of rows, which would stay open, stops the routing with an error unless it
is a rail or named in keep. The intervals are then packed into slots
by the left edge rule. They are taken in order of their left end, and each goes
into the lowest slot where it keeps the slot spacing from every interval
already there. Each slot is one metal2 track.

A macro keeps its own tracks. Its port sites are the tracks of their nets in
that row, and no track is added for them.

Rows are stacked from y0 upwards. Each row extends from its lowest source-drain
track to its highest gate track or the top of its units, whichever is higher,
and the row gap separates one row from the next. The gaps option adds space
before a given row.

5.5 Joining regions
===================

A net with terminals in more than one region is joined across them. With the
columns option set, as in puf_sa, each such net gets a vertical metal3 column
from its lowest to its highest track, with a via2 on each track. The column is
tried first midway between the net's outermost terminals and then at steps of
0.05 um alternately to the right and to the left, up to 400 steps each way,
each position rounded down to a multiple of 25 nm. It must lie inside the rows,
keep the column pitch from every other column and from the blocked_columns
option, and lie inside every macro track of the net so that its via2 lands on
that track. Nets whose macro tracks leave the narrowest window are placed
first. The column is added to the net's sites, and puf_sa labels its ports on
the column where there is one.

Without the columns option, as inside diffpair, each such net gets a vertical
metal1 jumper right of the rows, with a via1 on each of its tracks. The left
edge of the first jumper keeps the diffusion gap from the rightmost diffusion,
and each further jumper lies one track pitch further right. A one-row pair has
no net in two regions and draws no jumper.

5.6 Rails to the guard rings
============================

Supply nets are routed as rails and are never joined by columns. A rail net is
named in the rail_nets option with a rail_offset, or given directly in the
rails option with a left and a right x. With rail_nets, the rails lie
rail_offset outside the left and right ends of the rows. puf_sa sets
rail_offset to the ring margin plus half the ring width, 0.415 um, which puts
the rails on the centre lines of the vertical sides of both rings.

Every track of a rail net runs the full width from one rail to the other and
ends in a via1 at each rail, on the ring's metal1. A macro port on a rail net
gets a metal2 extension along its own track out to both rails, with the same
via1s. The supply of puf_sa therefore reaches its devices only through the
rings, whose bottom sides carry the VDD and VSS ports.

Both rings of puf_sa share the same rail x, so a track of a rail net in a row
of the other ring would put a via1 on that ring and short VDD to VSS. The
rail_rows option therefore gives, for each rail net, the indexes of the rows
that its own ring encloses. route_rows stops with an error before it paints
anything when such a net has a terminal or a macro port in any other row.
puf_sa sets VSS to rows 0 and 1 and VDD to rows 2, 3 and 4. The router takes
the rows from the option and does not look at the rings, so the option must be
changed with the ring boxes when rows move between the rings.

5.7 Options, results and pitches
================================

The options of route_rows are given in the table below. Positions are in
internal units.

.. list-table:: route_rows options
   :header-rows: 1
   :widths: 18 56 26

   * - Option
     - Meaning
     - When absent
   * - x0
     - left end of the rows
     - required
   * - y0
     - bottom of the lowest row
     - required
   * - columns
     - 1 for metal3 columns, 0 for metal1 jumpers
     - required
   * - keep
     - nets that get a track even with a single terminal
     - none
   * - rails
     - dict from a net to its left and right rail x
     - none
   * - rail_nets
     - nets whose rails lie rail_offset outside the rows
     - none
   * - rail_offset
     - distance of the rails from the rows
     - required with rail_nets
   * - rail_rows
     - dict from a net to the indexes of the rows where it may have terminals
     - no check
   * - center
     - 1 to centre each row on the widest
     - 0
   * - gaps
     - dict from a row index to extra space in um before that row
     - none
   * - blocked_columns
     - x positions that columns must keep clear of
     - none

The result of route_rows is a dict with the keys given in the table below.

.. list-table:: route_rows results
   :header-rows: 1
   :widths: 18 82

   * - Key
     - Contents
   * - rows
     - the placed rows, with the x offset and geometry of each item
   * - row_y
     - the base y of each row
   * - bounds
     - the bottom and top y of each row
   * - sites
     - dict from a net to its sites, the metal2 tracks, macro tracks and
       metal3 columns
   * - columns
     - dict from a net to the x of its column or jumper
   * - rails
     - dict from a rail net to its two rail x
   * - extent
     - {x1 y1 x2 y2} of the routed rows, jumpers included

The pitches, widths and gaps of the router are given in the table below. The
value is that of the variable in internal units, and the size is the length it
sets in um. Variables whose names end in half or long hold half of the size
they set. All are in the mildlatch namespace except the slot spacing, which is
local to mildlatch::pack_tracks.

.. list-table:: Routing pitches, widths and gaps
   :header-rows: 1
   :widths: 20 10 10 60

   * - Variable
     - Value
     - Size (um)
     - Sets
   * - track_pitch
     - 84
     - 0.42
     - pitch of the metal2 tracks in a region, and of metal1 jumpers
   * - track_half
     - 26
     - 0.26
     - width of a metal2 track
   * - via1_half
     - 26
     - 0.26
     - side of a via1, and short side of its pads
   * - via1_long
     - 32
     - 0.32
     - long side of the via1 pads, upright on metal1 and level on metal2
   * - via2_half
     - 28
     - 0.28
     - side of a via2, and height of its metal2 pad
   * - via2_m2_long
     - 37
     - 0.37
     - length of the metal2 pad of a via2
   * - m3_half
     - 33
     - 0.33
     - width of a metal3 column and side of its pad
   * - column_pitch
     - 132
     - 0.66
     - least distance between two column centres
   * - stub_half
     - 26
     - 0.26
     - width of the metal1 stubs and jumpers
   * - diff_gap
     - 60
     - 0.30
     - least diffusion gap between units, and from the rightmost diffusion to
       the first jumper
   * - implant_gap
     - 80
     - 0.40
     - least gap between the bounds of units of different well or implant
   * - macro_gap
     - 80
     - 0.40
     - least gap between a macro and the previous item
   * - row_gap
     - 60
     - 0.30
     - gap between two rows
   * - slot spacing
     - 40
     - 0.20
     - least end to end gap between two intervals in one slot

The first source-drain track lies half a via1 pad length below the top of the
shortest strip, and the first gate track 10 units (0.05 um) above the highest
gate pad.

5.8 Errors
==========

The errors raised by the router and its helpers are given in the table below.
The first three come from the check of unit items and carry the error code
{MILDLATCH PARAM}. The others carry none.

.. list-table:: Router errors
   :header-rows: 1
   :widths: 55 45

   * - Message
     - Raised when
   * - unit: KEY is missing from {ITEM}
     - a unit item lacks one of the keys of Section 5.2
   * - unit NAME: unknown device, got DEVICE
     - the device of a unit item is not in Section 2.3
   * - unit NAME: w must be at least MIN um for DEVICE, got VALUE
     - w of a unit item is below the device minimum (l alike, and the other
       length messages of Section 2.6)
   * - mildlatch: rail NET has a terminal in row ROW, outside its rows ROWS
     - a net of the rail_rows option has a terminal or a macro port in a row
       that the option does not give for it
   * - mildlatch: net NET has one terminal and is not kept for a port
     - a net has a single terminal in all the rows, is no rail and is not
       named in the keep option
   * - mildlatch: no free column for net NET
     - no column position meets the rules of Section 5.5
   * - mildlatch: a track must be {net x1 x2} with x1 <= x2, got {TRACK}
     - pack_tracks is given a malformed interval
   * - mildlatch: unknown row item kind KIND
     - an item is not a unit, macro or space
   * - mildlatch: cell CELL has no port PORT
     - port_sites is asked for a port that was not recorded
   * - mildlatch: the kit generator drew no cell for DEVICE w=W l=L
     - the kit's generator returned no cell
   * - mildlatch: unexpected metal1 in CELL
     - a generated unit lacks a gate pad or a strip
   * - mildlatch: empty LAYER rectangle X1 Y1 X2 Y2
     - a rectangle of zero or negative size is painted

-------------------------------------------------------------------------------
6 Test instances
-------------------------------------------------------------------------------

6.1 prim_diffpair and prim_diffpair_rows2
=========================================

layout/prim_diffpair.tcl draws both test instances of diffpair. It takes the
cell name from the variable cell that the build wrapper sets, and looks up the
parameters of that cell in its table of instances.
layout/prim_diffpair_rows2.tcl only sources layout/prim_diffpair.tcl, so that
the wrapper names the second cell after it, and the Makefile rebuilds
build/gds/prim_diffpair_rows2.gds when layout/prim_diffpair.tcl changes. The
parameters of the two pairs are given in the table below.

.. list-table:: Parameters of the diffpair test instances
   :header-rows: 1
   :widths: 28 24 8 8 10 8 8 6

   * - Cell
     - device
     - w
     - l
     - fingers
     - rows
     - dummies
     - Units
   * - prim_diffpair
     - pfet_01v8
     - 2
     - 0.6
     - 4
     - 1
     - 1
     - 10
   * - prim_diffpair_rows2
     - pfet_01v8
     - 2
     - 0.6
     - 4
     - 2
     - 1
     - 12

The script draws the pair as the subcell CELL_pair and encloses it with an n
ring CELL_ring of width 0.43 um and met1 contacts, whose box is the pair's
bounding box grown by 0.6 um on every side and whose port is WELL. A metal2
strap runs along the pair's DUMMY track out to the centre lines of both
vertical sides of the ring, with a via1 on each, so the dummies are tied to the
well tap. The ports of the top cell are DA, GA, SA, DB, GB, SB and WELL, with
indices 1 to 7.

prim_diffpair is the default pair in one row, drawn as in Section 3.4.
prim_diffpair_rows2 holds the same four fingers per side in two rows, with one
dummy at each end of each row and one n-well over both rows. Each of its seven
nets has terminals in both rows and is joined by its own metal1 jumper right of
the rows (Section 5.5). Its DUMMY port, and so the strap to the ring, lies on
the DUMMY track of the bottom row, and the DUMMY jumper ties the top row's
dummies to it.

The schematic of prim_diffpair, xschem/primitives/prim_diffpair.sch, holds the
diffpair symbol with DUMMY and BODY on WELL, and the guardring symbol on WELL.
xschem/primitives/prim_diffpair_rows2.sch is drawn the same way around the
diffpair_rows2 symbol. Its schematic, xschem/primitives/diffpair_rows2.sch,
differs from that of diffpair only in holding four dummies instead of two.

6.2 prim_guardring
==================

layout/prim_guardring.tcl draws one nfet_01v8 unit, M1, 0.42 um over 0.15 um,
through route_rows with S on the left strip, D on the right strip and G on the
gate, and keeps a track for each of the three nets. It encloses the unit with a
p ring prim_guardring_ring of the default width and contacts, whose box is the
routed extent grown by 0.6 um on every side and whose port is SUB. The ports of
the top cell are D, G, S and SUB, with indices 1 to 4. Its schematic holds M1
with its body on SUB, and the guardring symbol on SUB.

6.3 Sign-off results
====================

The three test instances are [[cell]] entries of the sign-off configuration
signoff/puf_sa.toml, beside the entry of puf_sa. Each takes its layout
build/gds/CELL.gds and its netlist build/netlist/CELL.spice from the patterns
of the [library] table. The sign-off command therefore runs the kit's DRC, the
netgen LVS and the extraction on each primitive alone, against the netlist
that xschem writes from its schematic.

The results are given in the table below. They come from
signoff run signoff/puf_sa.toml -v, run on this tree at commit b057374 after
make -B layout netlist had rebuilt every layout and netlist. The area is the
figure that the lvs check reports, and the wiring is the capacitance that the
pex check extracts.

.. list-table:: drc, lvs and pex of the test instances and of puf_sa
   :header-rows: 1
   :widths: 22 16 32 14 16

   * - Cell
     - drc
     - lvs
     - Area (um2)
     - Wiring (fF)
   * - prim_diffpair
     - pass, no violation
     - pass, 10 devices and 7 ports match
     - 103.27
     - 32.837
   * - prim_diffpair_rows2
     - pass, no violation
     - pass, 12 devices and 7 ports match
     - 135.77
     - 45.434
   * - prim_guardring
     - pass, no violation
     - pass, one device and 4 ports match
     - 11.096
     - 0.69445
   * - puf_sa
     - pass, no violation
     - pass, 44 devices and 7 ports match
     - 367.63
     - 105.46

The run ended SIGNOFF OPEN, with puf_sa not signed off, because the spec check
stays open until the benches of steps 2 and 3 are built. The lock, pex, lvs,
drc and faults checks passed, and lef, rebuilt and goals did not apply. The
fault no_guard_ring, which leaves the p ring of puf_sa unplaced, was caught by
lvs of puf_sa. The drc check ran no antenna rules and no density rules, as it
noted. make test on the same tree ended with 172 passed, 0 failed.

6.4 Coverage
============

The parts of the library that a sign-off cell draws are given in the table
below. The sign-off checks nothing that no listed cell draws, and what the own
tests draw in batch Magic is not signed off.

.. list-table:: What the sign-off cells draw
   :header-rows: 1
   :widths: 44 32 24

   * - Feature
     - Drawn in
     - drc and lvs
   * - one-row pair, pfet_01v8, four fingers, one dummy
     - prim_diffpair, puf_sa
     - run
   * - two-row pair, pfet_01v8, four fingers, one dummy, with metal1 jumpers
       and one n-well over both rows
     - prim_diffpair_rows2
     - run
   * - one-row pairs of pfet_01v8_lvt and nfet_01v8, two fingers
     - puf_sa
     - run, within puf_sa
   * - p and n rings of width 0.43 um with met1 contacts
     - prim_guardring, prim_diffpair, prim_diffpair_rows2, puf_sa
     - run
   * - macro items, metal3 columns, rails, rail rows and centred rows
     - puf_sa
     - run, within puf_sa
   * - two-row NMOS pairs
     - tests/layout.test only
     - not run
   * - pairs without dummies
     - tests/layout.test only
     - not run
   * - two to four dummies
     - none
     - not run
   * - rings with li contacts or wider than 0.43 um
     - none
     - not run

tests/layout.test draws NMOS pairs of one and two rows in batch Magic and
checks that A and B share one centroid, that each side has its number of
fingers and that every row ends in a dummy at both sides. It draws an NMOS
pair with dummies 0 and checks that the pair has no DUMMY port. It also checks
that route_rows refuses a unit narrower than its device minimum, a unit with a
missing key and a VSS terminal in a row outside the rail_rows of VSS. It checks
the placement of the units and the ports, not their DRC or LVS.

-------------------------------------------------------------------------------
7 Primitives not built yet
-------------------------------------------------------------------------------

The plan lists two more primitives, mirror and tile, which come in step 3 of
its order of work and are not built yet. Both stand on signoff/pending, as
mildlatch:mirror and mildlatch:tile, with their xschem views and test
instances.

mirror is to draw a reference transistor and N interdigitated output units
with dummies, from device, w, l, ratio and dummies, and is to be proved by its
own instance and by a rival mirror-input sense amplifier rather than by
puf_sa.

tile is to draw an array of one cell with optional mirroring in x and y at an
abutment pitch, from cell, rows, columns, mirror and pitch, and is to build
the 16-column bank of puf_sa.
