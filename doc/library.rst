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

Four primitives are built, diffpair (Section 3), guardring (Section 4),
mirror (Section 7) and tile (Section 8). The row placer and track router that
diffpair and mirror use inside their cells also draws the half cell from which
the layout of puf_sa builds the whole block (Section 5). tile places sixteen
columns of puf_sa side by side in the bank puf_sa_bank (Section 9). The
primitives follow the plan in mild-latch architecture, Section 2.

1.2 Files
=========

The library is split into the files given in the table below.
lib/mildlatch.tcl sources the other seven in the order of the table, params,
devices, rows, guardring, diffpair, mirror and tile, and then sets Magic's
units and then its snap to internal units. When snap internal comes first,
Magic changes the units with it and warns that this usage is deprecated, so
setting the units first keeps that warning out of the build logs.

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
       common-centroid patterns of diffpair, the pattern of mirror, the names
       and orientations of tile, the grid and kit checks and the check of
       loose units. It uses no Magic command, so it loads in a plain tclsh.
   * - lib/mildlatch/devices.tcl
     - Conversion between um and internal units, painting of rectangles, new
       empty cells, saved copies of cells and the reading of their .mag files
       at their magscale, and the transistor unit drawn by the kit's
       generator.
   * - lib/mildlatch/rows.tcl
     - Vias from via1 to via3, port records, the row placer and track router
       with its mirror maps, placement of subcells, top-cell ports and GDS
       output.
   * - lib/mildlatch/guardring.tcl
     - The guardring primitive, and the two helpers of the test instances
       that draw a ring around a box and tie a metal2 track to it.
   * - lib/mildlatch/diffpair.tcl
     - The diffpair primitive, the unit rows of a pair for the router, the
       labelling of ports on tracks that mirror shares, the bounding box of
       the units that the router placed and the bounding box of a drawn
       cell.
   * - lib/mildlatch/mirror.tcl
     - The mirror primitive and the unit row of a mirror for the router.
   * - lib/mildlatch/tile.tcl
     - The tile primitive, the reading of a cell from the GDS file of an
       earlier build, the ports of a cell read back from a saved copy, and
       the sites and origins of flipped instances.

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
.mag file with mildlatch::cell_rects, in the folder saved under its scratch
folder, and reads the rectangles back. From them it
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

The check also normalises a few values. diffpair_check and mirror_check
expand a short device name to its full kit name, and guardring_check orders
the corners of the box. Other values are returned as given. The checks can be
run without Magic, which is how tests/params.test runs them. For the same
reason tile_check checks only the form of the cell name, and mildlatch::tile
looks the cell up in the Magic session when it draws (Section 8.1).

A primitive refuses a parameter name that is not in its defaults, and a
parameter list that is not a list of name and value pairs. These two checks
come first, then the kit check, then the other parameters in the order of the
tables of Sections 3.2, 4.2, 7.2 and 8.2. The first failure is reported.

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
tile therefore takes the ports of the cell that it places from the cell
itself, through mildlatch::cell_ports (Section 8.1), which works as well on a
cell read from GDS.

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
listed with the procedure that raises them in Sections 3.6, 4.5, 5.8, 7.5 and
8.6. Section 5.8 also lists the checks of unit items given to the router, and
Section 8.6 the checks that tile makes on the cell in Magic, which carry the
error code.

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

diffpair takes its units from mildlatch::diffpair_rows PARAMETERS ?NETS?
?PREFIX?, which a cell script may also call to place a pair among other units
in rows of its own. The procedure checks PARAMETERS as diffpair does, draws
nothing and returns the unit items of the pair for the router (Section 5.2),
one list per row, bottom row first. NETS is a dict from the terminals DA, GA,
SA, DB, GB, SB and DUMMY to the nets of the calling cell. A terminal that NETS
does not name keeps its own name, and a key that is not one of these seven
terminals is refused (Section 3.6). The map is built by mildlatch::net_map,
which mirror_rows shares (Section 7.1). PREFIX takes the place of U at the start of each unit
name. Every item also carries the key letter, which holds A, B or D. puf_sa
places its input pair in this way (Section 5.1.2).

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

The defaults give a pair of 8 um over 0.6 um on each side, which is the pair
of the test instance prim_diffpair (Section 6.1).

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

The parent ties DUMMY to a net that holds every dummy off. In the test
instances prim_diffpair and prim_diffpair_rows2 the DUMMY track is carried on
metal2 to both sides of the n-well ring (Section 6.1), so the dummies sit at
the body. In puf_sa the input pair comes from diffpair_rows with DUMMY on TAIL,
the common source of the pair, so each dummy has its gate at its source and
VDD reaches the input row only at its ends (Section 5.6.1).

3.6 Errors
==========

The errors that diffpair raises, beyond those of Section 2.6, are given in the
table below. The first five carry the error code {MILDLATCH PARAM}, and
diffpair_rows raises them with the same text. The last two are raised while
drawing and carry no error code.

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
   * - diffpair: no track for port PORT in NAME
     - the router drew no track for one of the ports
   * - diffpair: unknown terminal TERMINAL in the net map
     - the net map given to diffpair_rows names a key other than DA, GA, SA,
       DB, GB, SB and DUMMY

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
subcells in the edit cell and routes their nets. diffpair and mirror draw
their own rows with it and join nets across regions with metal1 jumpers.
layout/puf_sa.tcl draws the half cell puf_sa_half with one call, with metal3
columns between the rows, columns that run down to the centre line of the
block, and rails out to the guard rings. It then places the half cell twice to
build the block (Section 5.1.1).

route_rows does its work in the named steps given in the table below, in the
order in which it calls them. The steps that draw come after every step that
decides a position, so an error raised by any step before RouteDrawUnits stops
the routing before anything is painted in the edit cell.

.. list-table:: Steps of route_rows
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Work
   * - RoutePlace
     - Places each row along x from x0 (Section 5.3). With center 1 it places
       each row again, centred on the widest, and returns twice the x of the
       centre line.
   * - RouteTerminals
     - Collects the terminals and macro ports of each row, and records every
       point of each net by its row, its kind (source-drain, gate or macro)
       and its x.
   * - RouteNets
     - Refuses a rail net outside its rail rows and a net with a lone
       terminal, and lists the nets that need a column or a jumper.
   * - RouteColumns
     - With columns 1, orders the listed nets and gives each its column x
       (Section 5.5). It calls ColumnWish for the wished x and the window of a
       net, and ColumnSearch for the nearest free x.
   * - RouteJumpers
     - With columns 0, gives each listed net a metal1 jumper right of the rows.
   * - RouteChannels
     - Collects the track intervals of each region and packs them into slots
       (Section 5.4).
   * - RouteHeights
     - Stacks the rows from y0 and sets the y of the first source-drain track
       and the first gate track of each row.
   * - RouteTies
     - Finds the metal1 bars of tied rail nets and checks the tied strips
       (Section 5.6.1). route_rows paints the bars after the columns.
   * - RouteDrawUnits
     - Places the units and macros, with the tie cap of each tied unit
       (Section 3.5).
   * - RouteDrawTracks
     - Draws the metal2 tracks, the rail via1s and the rail extensions of
       macro ports. It calls DrawStubs for the stubs and via1s from the
       terminals to each track.
   * - RouteDrawColumns
     - Draws the metal3 columns with a via2 on each track of their net, or the
       metal1 jumpers with a via1 on each track.

Between RouteNets and RouteColumns, route_rows takes the extent of the rows
and sets the x of the rails (Section 5.6). After RoutePlace it refuses the
mirror option when the rows are not centred or have no columns, and a rail net
named in reach, and it returns an empty axis2 when the mirror option is
absent. Every check runs before RouteDrawUnits, so a refused call paints
nothing (Section 5.8).

5.1.1 Point image of puf_sa
~~~~~~~~~~~~~~~~~~~~~~~~~~~

puf_sa is drawn as one half cell, puf_sa_half, and the same cell turned by
180 degrees about the centre of the latch. The instance half_a has its origin
at the origin of the block. The instance half_b has its origin at (axis2, 0)
and is turned by 180 degrees, so a point (x, y) of the half cell lands at
(axis2 - x, -y). The centre of the latch is the point where the centre line of
the rows meets y0, at x = 4.86 um in puf_sa. mildlatch::place CELL INSTANCE X
Y ?ORIENTATION? places a subcell with its origin at (X, Y). ORIENTATION 0, 90,
180 or 270 turns the subcell by that many degrees about its origin, h flips
it from x to -x and v flips it from y to -y. It defaults to 0. tile places its
flipped instances with h and v (Section 8.4).

A block drawn as two halves mirrored about a line cannot hold the cross-coupled
latch. LA must reach the gates on the LB side and LB the gates on the LA side,
so each of the two nets crosses the axis. The line mirror places the crossing
of LB at the very point where LA crosses, and the two nets would meet there.
The point image avoids this. half_a carries side A of the latch and of the hold
latch and half_b carries side B, so in half_b each net of a pair plays the part
of its partner, and the half-cell net LA is the block net LB there. Each pair
net of the block is then the exact point image of its partner, and the cross
coupling is made where the columns of the two halves meet at y0, with no
crossing. In the same way half_b holds the latch devices M4 and M6 in the
places of M3 and M5.

Apart from the supplies, the two halves are joined only by metal3 columns
that run down to y0, where each meets a column of the turned half. A column
that the half cell draws at x meets the turned copy of the column that the half
cell draws at axis2 - x. This puts three demands on the router, which
route_rows meets when it is given the options center, mirror and reach
(Section 5.5.2).

* The rows are centred, so that both halves share one centre line and cover
  the same range of x.
* The two nets of a pair have columns that are mirror images about the centre
  line. The column of LA at x must meet the turned column of LB, which the half
  cell draws at axis2 - x. Both nets of a pair run down to y0, or neither
  does.
* A net that runs down to y0 and belongs to no pair is the same net in both
  halves. Its column lies on the centre line, where it meets its own turned
  copy, or the net has two columns that are mirror images of each other, each
  meeting the turned copy of the other.

puf_sa names the pairs BL and BLB, DA and DB, LA and LB, and HQ and HQB, and
lets these eight nets and TAIL, SAEB, SAE and RST run down to y0. TAIL takes
the centre line. SAEB, SAE and RST each take a mirrored pair of columns. Nets
that stay above y0, such as NR and Q, are separate nets in each half. The
turned copy of the output buffer is driven by HQ of the block and balances the
load of the hold latch, and its output Q is left open.

5.1.2 Rows, rings and ports of puf_sa
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settings at the top of layout/puf_sa.tcl are given in the table below.

.. list-table:: Settings of puf_sa
   :header-rows: 1
   :widths: 18 12 70

   * - Setting
     - Value (um)
     - Sets
   * - ring_margin
     - 0.12
     - space between the left and right ends of the rows and the inside of
       every ring
   * - band_margin
     - 0.15
     - space between the bounds of the rows and the inside of a ring, below
       and above
   * - ring_width
     - 0.43
     - width of every ring
   * - well_gap
     - 0
     - space added between the n-well of the n ring and the p ring, beyond
       the row gap
   * - centre_gap
     - 0.15
     - space between y0 and the input row
   * - strap_half
     - 0.20
     - half the width of the metal4 strap

The half cell holds three rows, given from the centre line outward in the
table below. Every unit of a row is named in the script, and the input pair
takes the names MI0_0 to MI0_5 from diffpair_rows.

.. list-table:: Rows of the puf_sa half cell
   :header-rows: 1
   :widths: 8 20 72

   * - Row
     - Items
     - Contents
   * - 0
     - 8 units, pfet_01v8_hvt and pfet_01v8
     - Input row. The tail switch units MTA and MTB, pfet_01v8_hvt of 3 um
       over 0.35 um with gate SAEB, stand at the two ends. Between them lies
       the input pair from diffpair_rows, pfet_01v8 of 3 um over 0.25 um with
       two fingers and one dummy at each end, in the order D A B B A D. Its
       gates are BL and BLB, its drains DA and DB, and its sources and dummies
       are on TAIL.
   * - 1
     - 8 units, pfet_01v8_lvt and pfet_01v8_hvt
     - PMOS row. The latch PMOS M3 is drawn as two parallel units M3A and
       M3B, pfet_01v8_lvt of 1.5 um over 0.35 um from DA to LA with gate LB.
       Each PMOS of the NOR2 is drawn as two parallel units, which keeps the
       row low: MRP1A and MRP1B of 2 um over 0.15 um with gate LA, and MRP2A
       and MRP2B of 1.25 um over 0.18 um with gate HQB. The SAE inverter pull-up MISP and the
       output buffer pull-up MBP end the row.
   * - 2
     - 9 units, nfet_01v8
     - NMOS row. From left to right it holds the NOR2 pull-downs MRN2 and
       MRN1, the resets MR3 of LA, MRB of BL and MR1 of DA, and the SAE
       inverter pull-down MISN. The latch NMOS M5 follows as two parallel
       units M5A and M5B of 1 um over 0.25 um from LA to VSS with gate LB,
       and the output buffer pull-down MBN ends the row.

In the block, the input row of half_b lies below the centre line and reads
D B A A B D in the names of the block. The input pair therefore stands as ABBA
over BAAB, each side with four units of 3 um over 0.25 um about one centroid
at the centre of the latch. The latch PMOS M3 needs no dummies, since the
turned half gives M4 the same neighbours.

The gaps option adds the centre gap of 0.15 um before row 0, so the bounds of
the input rows of the two halves keep 0.30 um apart across the centre line. It
adds 1.34 um before row 2 to make room for the rings between the PMOS and the
NMOS rows. This gap is the sum of two band margins of 0.15 um, two ring widths
of 0.43 um, the well gap of 0 and the n-well overhang of 0.18 um of the n ring
(Section 4.3). It comes on top of the row gap of 0.30 um, which is therefore
the space between the n-well of the n ring and the tap of the p ring.

The rows of the half cell extend from x = 0 to 9.72 um, with the centre line
at 4.86 um, and the rings are given in the table below with their boxes in the
coordinates of the block. These positions were read from the layout that make
layout draws at project commit 91cf794. The input row is the widest row, and
at the gate length of 0.25 um each of the six pfet_01v8 units of its input
pair takes 0.10 um less of the row, so the rows end 0.60 um further left than
they did at 0.35 um. The rows keep their heights, so the y of every box is as
before. In the same layout the n ring instance spans x = -0.73 um to 10.45 um
and y = -10.31 um to 10.31 um, its box of the table grown by the ring width
and the n-well overhang. Each box lies the ring margin outside the ends of the
rows and the band margin outside the bounds of the rows it encloses, and is
rounded to the 0.005 um grid. The box of the n ring is symmetric about the
centre of the latch, so one ring serves both halves.

.. list-table:: Rings of puf_sa
   :header-rows: 1
   :widths: 26 10 34 30

   * - Instance of cell
     - Type and port
     - Box (um)
     - Encloses
   * - ring_pmos of puf_sa_ring_pmos
     - n, VDD
     - {-0.12 -9.70 9.84 9.70}
     - rows 0 and 1 of both halves
   * - ring_nmos_a of puf_sa_ring_nmos
     - p, VSS
     - {-0.12 11.04 9.84 15.78}
     - row 2 of half_a
   * - ring_nmos_b of puf_sa_ring_nmos, placed and turned like half_b
     - p, VSS
     - {-0.12 -15.78 9.84 -11.04}
     - row 2 of half_b

Both p rings tap the substrate, but the substrate does not join them for LVS.
A metal4 strap 0.40 um wide therefore runs along the centre line over the
whole block, from y = -16.195 um to 16.195 um. At each end a via1, a via2 and
a via3 stand on the centre line of the far side of a p ring, at y = 15.995 um
and -15.995 um, and join the strap to the ring's metal1. The script stops with
"puf_sa: the centre line falls between grid points" when axis2 is odd.

The ports of puf_sa are given in the table below. BL, BLB, RST, SAE and Q are
labelled on their first metal3 column in half_a, which is the left column of a
net with a mirrored pair. A net without a column would take its first metal2
track, and a net with neither stops the script with "puf_sa: no metal site for
net NET". DA, DB, LA and LB are labelled in the same way without being ports.

.. list-table:: Ports of puf_sa
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Index
     - Site
   * - BL
     - 1
     - metal3 column of BL
   * - BLB
     - 2
     - metal3 column of BLB
   * - RST
     - 3
     - left metal3 column of RST
   * - SAE
     - 4
     - left metal3 column of SAE
   * - Q
     - 5
     - metal3 column of Q on the centre line
   * - VDD
     - 6
     - metal1 of the bottom side of ring_pmos
   * - VSS
     - 7
     - metal1 of the bottom side of ring_nmos_a, the side towards the centre
       line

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
message for a missing key starts with "unit:" alone. A unit item may carry
further keys, which the router keeps in the placed rows that it returns. The
items of diffpair_rows carry the key letter in this way and pass the same
check. Section 5.8 gives the messages.

5.3 Placement along a row
=========================

Items are placed from left to right, starting at the x0 option. A unit is
placed at the leftmost position where its bounds do not overlap those of the
previous item and its diffusion keeps the diffusion gap from the previous
unit's diffusion. When the well or the threshold implant of a unit differs from
that of the previous unit, its bounds also keep the implant gap. A macro keeps
the macro gap from the bounds of the previous item. The lowest diffusion edge
of every unit lies on the row base. The gaps are given in Section 5.7.

With the center option each row is placed again, shifted right by half the
difference between its width and that of the widest row, rounded down to a
multiple of 5 internal units (25 nm). The centre line of the rows lies at x0
plus half the width of the widest row. Twice its x, which is 2 x0 plus that
width and always an integer, is the axis2 of the results. A row can sit less
than 25 nm left of the centre line because of the rounding.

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
leftmost to its rightmost terminal, including the x of each of its columns or
of its jumper, and extended at both ends by half the length of the metal2 pad
of a via2. A net with a single terminal in a region gets no track there unless
it has a column or a jumper or is named in the keep option. A net with one
terminal in the whole set of rows, which would stay open, stops the routing
with an error unless it is a rail or is named in keep or reach. The intervals
are then packed into slots by the left edge rule. They are taken in order of
their left end, and each goes into the lowest slot where it keeps the slot
spacing from every interval already there. Each slot is one metal2 track.

A macro keeps its own tracks. Its port sites are the tracks of their nets in
that row, and no track is added for them.

Rows are stacked from y0 upwards. Each row extends from its lowest source-drain
track to its highest gate track or the top of its units, whichever is higher,
and the row gap separates one row from the next. The gaps option adds space
before a given row, and before row 0 it adds space above y0.

5.5 Joining regions
===================

A net with terminals in more than one region is joined across them, and a net
named in the reach option is carried down to y0 even when all its terminals lie
in one region. With the columns option set, as in puf_sa, each such net gets
one vertical metal3 column, or a mirrored pair of columns in the case of
Section 5.5.2, with a via2 on each of its tracks. A column runs from half a
column width below the lowest track of its net to half a column width above the
highest. The column of a net named in reach starts at y0 instead. Every column
is added to the net's sites, and puf_sa labels its ports on a column where the
net has one.

Without the columns option, as inside diffpair, each such net gets a vertical
metal1 jumper right of the rows, with a via1 on each of its tracks. The left
edge of the first jumper keeps the diffusion gap from the rightmost diffusion,
and each further jumper lies one track pitch further right. A one-row pair has
no net in two regions and draws no jumper. Jumpers do not use the mirror
pairs, and a net named in reach gets a jumper like any other joined net, which
does not run down to y0.

5.5.1 Column search
~~~~~~~~~~~~~~~~~~~

ColumnWish gives each net that needs a column a wished x, midway between its
leftmost and its rightmost point, and a window within which its via2 lands on
every macro track of the net. The window runs from the highest left end to the
lowest right end of those tracks, each moved inwards by half the length of the
metal2 pad of a via2. A net without macro tracks has no window.

ColumnSearch tries candidate positions in order of their distance from the
wish, and takes the lower x first when two are equally far. The candidates are
the wish itself, points at steps of 10 internal units (0.05 um) to both sides
of it, up to 399 steps each way and each rounded down to a multiple of 5
internal units, and the points one column pitch left and right of every column
already taken or blocked. The last kind packs columns at the pitch where the
steps alone would leave them further apart. The first candidate that meets all
of the following rules is taken.

* It lies inside the window of the net, when the net has one.
* It lies at least half a column width inside the left and right ends of the
  rows.
* It keeps the column pitch from every taken column whose channels lie within
  one channel of its own, and from every x of the blocked_columns option.

Each row has two channels, numbered 2r for the source-drain channel of row r
and 2r + 1 for its gate channel, so the numbers rise with y. A column passes
the channels from the lowest to the highest one where its net has a point, and
a macro port counts for both channels of its row. The column of a net named in
reach starts at channel -1, the space between y0 and row 0. Two columns may
therefore come closer than the pitch, or share one x, when their channels
leave at least one whole channel between them. An x of blocked_columns counts
as a column through every channel. In puf_sa the column of Q shares the centre
line with the column of TAIL, which ends in channel 0 while that of Q starts
in channel 2.

RouteColumns hands out the columns in the order of the windows of the nets,
the narrowest first and nets without a window last. With mirror pairs, the
nets that reach y0 and belong to no pair come before all others, so that one of
them gets the centre line, then the first net of each pair, then the remaining
nets. Nets of equal rank and window keep the order in which they first appear
in the rows, row by row from the bottom. When no candidate meets the rules,
the routing stops with an error.

5.5.2 Mirrored and reaching columns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror option names pairs of nets whose columns are mirror images about
the centre line of the rows, as one flat list {A1 B1 A2 B2 ...}. It needs
center 1, since the centre line is that of centred rows. The list must hold an
even number of names, and no net may appear twice or be paired with itself.
mildlatch::mirror_map PAIRS checks the list and returns a dict from each named
net to its partner. mildlatch::mirror_of MAP NET returns the partner of a net,
or the net itself when it belongs to no pair.

The first net of each pair searches for its column from its wish or from half a
column pitch left of the centre line, whichever is further left. It accepts
only an x at least half a pitch left of the centre line whose image,
axis2 - x, is free as well, and its partner takes that image. Both columns
claim the channels of both nets, from the lowest channel of either net to the
highest. Naming a pair the other way round therefore puts the other net on the
left. When the first net needs a column, its partner must need one too, and
both must be named in reach or neither.

The reach option names nets whose columns run down to y0, where the same cell
turned by 180 degrees about the centre of the latch continues them. A net
named in reach gets a column even when all its terminals lie in one region and
even when it has a single terminal. With mirror pairs, a reaching net that
belongs to no pair takes the centre line itself when axis2 is even and the
centre line is free in its channels. Otherwise it takes a mirrored pair of
columns, both belonging to the net. The search for them starts half a column
pitch left of the centre line and, like that of a pair, needs the image free
as well. Without mirror pairs, a reaching net searches from its wish like any
other net, and nothing ties its column to the centre line.

5.6 Rails to the guard rings
============================

Supply nets are routed as rails and are never joined by columns. A rail net is
named in the rail_nets option with a rail_offset, or given directly in the
rails option with a left and a right x. With rail_nets, the rails lie
rail_offset outside the left and right ends of the rows. puf_sa sets
rail_offset to the ring margin plus half the ring width, 0.335 um, which puts
the rails on the centre lines of the vertical sides of all three rings, at
x = -0.335 um and 10.055 um.

Every track of a rail net runs the full width from one rail to the other and
ends in a via1 at each rail, on the ring's metal1. A macro port on a rail net
gets a metal2 extension along its own track out to both rails, with the same
via1s. The supply of puf_sa therefore reaches its devices only through the
rings, whose bottom sides carry the VDD and VSS ports.

The n ring and the p rings of puf_sa share the same rail x, so a track of a
rail net in a row of the other ring would put a via1 on that ring and short
VDD to VSS. The rail_rows option therefore gives, for each rail net, the
indexes of the rows that its own ring encloses. route_rows stops with an error
before it paints anything when such a net has a terminal or a macro port in
any other row. puf_sa gives VDD rows 0 and 1 and VSS row 2. The router takes
the rows from the option and does not look at the rings, so the option must be
changed with the ring boxes when rows move between the rings.

5.6.1 Ties at the row ends
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ties option gives, for a rail net, the indexes of the rows in which every
source-drain strip of the net is the leftmost or the rightmost strip of its
row. In those rows the net gets no source-drain track. RouteTies joins each of
its strips to the nearer rail by a metal1 bar as high as the strip, which runs
from the rail x to half a stub width beyond the centre of the strip. A strip at
the left end joins the left rail and a strip at the right end the right rail.
Gate terminals of a tied net still get their track. The ends of a row are
found from the strips of its units alone, and macros are not counted. A tied
net must be a rail net, and a strip of it anywhere else in a tied row stops the
routing.

puf_sa ties VDD in row 0. The dummies of the input pair are on TAIL, so VDD
reaches the input row only at the outer strips of MTA and MTB, and the bars
join them to the n ring without a VDD track across the input pair.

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
     - lower edge of the routed rows, and the line where reaching columns end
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
   * - ties
     - dict from a rail net to the indexes of the rows where its strips join
       the rails by metal1 bars instead of a track
     - none
   * - center
     - 1 to centre each row on the widest
     - 0
   * - mirror
     - list of pairs of nets {A1 B1 A2 B2 ...} whose columns are mirror images
       about the centre line, with center 1
     - no pairs, and an empty axis2
   * - reach
     - nets whose columns run down to y0
     - none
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
     - dict from a net to the list of x of its columns, or of its one jumper
   * - rails
     - dict from a rail net to its two rail x
   * - extent
     - {x1 y1 x2 y2} of the routed rows, jumpers included, with y1 at y0
   * - axis2
     - twice the x of the centre line of the rows, or empty when the mirror
       option is absent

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
     - 126
     - 0.63
     - least distance between the centres of two columns whose channels lie
       within one channel of each other, and between a column and a blocked x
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

mildlatch::via1 X Y and mildlatch::via2 X Y paint a via with its pads centred
on the point, at the sizes of the table. mildlatch::via3 X Y paints a square
via3 of 0.32 um with a square metal3 pad of 0.50 um and a square metal4 pad of
0.38 um, set by the variables via3_half (32 units), via3_m3_grow (18 units)
and via3_m4_grow (6 units). The metal3 pad is larger than the enclosure needs,
so that it holds the minimum metal3 area of 0.24 um2 on its own. puf_sa uses
via3 only at the two ends of its metal4 strap.

5.8 Errors
==========

The errors raised by the router and its helpers are given in the table below.
The first three come from the check of unit items and carry the error code
{MILDLATCH PARAM}. The others carry none. The errors of the steps before
RouteDrawUnits stop the routing before anything is painted in the edit cell,
and every error of the table is raised before that step.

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
   * - mildlatch: mirror pairs need centred rows and columns
     - the mirror option is given without center 1 or with columns 0
   * - mildlatch: rail NET cannot reach y0
     - a net of the reach option is a rail net
   * - mildlatch: rail NET has a terminal in row ROW, outside its rows ROWS
     - a net of the rail_rows option has a terminal or a macro port in a row
       that the option does not give for it
   * - mildlatch: net NET has one terminal and is not kept for a port
     - a net has a single terminal in all the rows, is no rail and is named
       neither in keep nor in reach
   * - mildlatch: mirror pairs must come in twos, got {PAIRS}
     - the mirror option holds an odd number of names
   * - mildlatch: net A or B is named twice in the mirror pairs
     - a net of a pair is already in another pair, or a net is paired with
       itself
   * - mildlatch: mirror pair A B must both have columns and reach alike
     - one net of a pair needs a column and its partner does not, or one of
       them is named in reach and the other is not
   * - mildlatch: no free column for net NET
     - no column position meets the rules of Section 5.5.1
   * - mildlatch: tied net NET has no rail
     - a net of the ties option is not a rail net
   * - mildlatch: tied net NET has a strip inside row ROW
     - a source-drain strip of a tied net is neither the leftmost nor the
       rightmost strip of a row in which the net is tied
   * - mildlatch: a track must be {net x1 x2} with x1 <= x2, got {TRACK}
     - pack_tracks is given a malformed interval
   * - mildlatch: unknown row item kind KIND
     - an item is not a unit, macro or space
   * - mildlatch: cell CELL has no port PORT
     - port_sites is asked for a port that was not recorded
   * - mildlatch: orientation must be 0, 90, 180, 270, h or v, got VALUE
     - place is given any other orientation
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

The seven test instances and puf_sa_bank are [[cell]] entries of the sign-off
configuration signoff/puf_sa.toml, beside the entry of puf_sa. Each takes its
layout build/gds/CELL.gds and its netlist build/netlist/CELL.spice from the
patterns of the [library] table. The sign-off command therefore runs the kit's
DRC, the netgen LVS and the extraction on each primitive alone and on the
bank, against the netlist that xschem writes from its schematic.

The results are given in the table below. They come from the sign-off run
of .ci/run on a clean clone of project commit 91cf794, whose verdict was PASS.
The area is the figure that the lvs check reports, and the wiring is the
capacitance that the pex check extracts. The seven test instances have the
same figures as in an earlier run of
signoff run signoff/puf_sa.toml --only drc,lvs,pex -v on a clean clone of
project commit e4064d2, and prim_diffpair, prim_diffpair_rows2 and
prim_guardring have the same figures as in the runs at commits ae84a99 and
d28b2cb. puf_sa and puf_sa_bank are smaller than at e4064d2, since 91cf794
draws the input pair 0.25 um long (Section 5.1.2). The wiring of the bank
also holds the supply straps that it has had since project commit 0e757e7
(Section 9.4).

.. list-table:: drc, lvs and pex of the test instances, puf_sa and puf_sa_bank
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
   * - prim_mirror
     - pass, no violation
     - pass, 2 devices and 4 ports match
     - 17.246
     - 1.7279
   * - prim_mirror_ratio4
     - pass, no violation
     - pass, 9 devices and 4 ports match
     - 109.19
     - 28.07
   * - prim_tile_1x2
     - pass, no violation
     - pass, 2 devices and 7 ports match
     - 19.71
     - 1.3646
   * - prim_tile_2x4
     - pass, no violation
     - pass, 8 devices and 25 ports match
     - 66.994
     - 5.3303
   * - puf_sa
     - pass, no violation
     - pass, 44 devices and 7 ports match
     - 365.25
     - 156.52
   * - puf_sa_bank
     - pass, no violation
     - pass, 704 devices and 52 ports match
     - 5456.87
     - 2668.8

The wiring of each tile lies a little below that of its prim_guardring
instances taken alone, 1.3646 fF against 2 x 0.69445 = 1.3889 fF for the
1x2 tile and 5.3303 fF against 8 x 0.69445 = 5.5556 fF for the 2x4 tile,
because neighbours share one side of their rings.

The drc check ran no antenna rules and no density rules. The run at e4064d2
held only the three checks and ended SIGNOFF PARTIAL, and make test on its
clone, with PDK_ROOT set to /opt/pdk, ended with 705 passed, 0 failed.
Section 9.7 checks the area and the wiring of the bank against those of
puf_sa.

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
     - prim_diffpair
     - run
   * - two-row pair, pfet_01v8, four fingers, one dummy, with metal1 jumpers
       and one n-well over both rows
     - prim_diffpair_rows2
     - run
   * - rows of diffpair_rows among other units, pfet_01v8, two fingers, one
       dummy, with the terminals mapped to nets
     - puf_sa
     - run, within puf_sa
   * - loose units of nfet_01v8, pfet_01v8_hvt and pfet_01v8_lvt
     - puf_sa
     - run, within puf_sa
   * - NMOS mirror, nfet_01v8, ratio 1, without dummies, with the metal1
       jumper of REF
     - prim_mirror
     - run
   * - PMOS mirror, pfet_01v8_lvt, ratio 4, two dummies at each end, with
       the metal1 jumper of REF and one n-well over the row
     - prim_mirror_ratio4
     - run
   * - p and n rings of width 0.43 um with met1 contacts
     - prim_guardring, prim_diffpair, prim_diffpair_rows2, prim_mirror,
       prim_mirror_ratio4, prim_tile_1x2, prim_tile_2x4, puf_sa
     - run
   * - metal3 columns, centred rows, mirror pairs, reaching columns, a column
       on the centre line, two columns sharing one x, rails, rail rows and
       ties
     - puf_sa
     - run, within puf_sa
   * - a subcell placed turned by 180 degrees, via3 and a metal4 strap
     - puf_sa
     - run, within puf_sa
   * - tile of one row of two, without mirroring
     - prim_tile_1x2
     - run
   * - tile of two rows of four, mirrored in x and y
     - prim_tile_2x4
     - run
   * - subcells placed flipped by h and by v, and turned by 180 degrees
       within a tile
     - prim_tile_2x4
     - run
   * - rings of neighbouring instances overlapping at the pitch, so that
       neighbours share one ring side
     - prim_tile_1x2, prim_tile_2x4, puf_sa_bank
     - run
   * - a cell read from GDS, tiled with common ports
     - prim_tile_1x2, prim_tile_2x4, puf_sa_bank
     - run
   * - via4 and metal5 straps
     - puf_sa_bank
     - run
   * - macro items
     - none
     - not run
   * - two-row NMOS pairs
     - tests/layout.test only
     - not run
   * - pairs without dummies
     - tests/layout.test only
     - not run
   * - three or four dummies
     - none
     - not run
   * - mirrors of a ratio other than 1 and 4, and NMOS mirrors with dummies
     - none
     - not run
   * - tiles with an empty pitch, with names other than %p[%i], or mirrored
       in x alone or in y alone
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

tests/rows.test runs the column search in a plain tclsh, without drawing. It
checks that the partner of a mirror pair takes the image of the first column
for either order of the pair, that a reaching net in no pair takes the centre
line and a second such net a mirrored pair of columns beside it, and that two
columns share an x only when a whole channel lies between them. It checks that
a free column packs one pitch beside a taken one, the lower x first, and that
the router refuses a full set of columns, a pair that reaches y0 unequally, an
odd list of mirror pairs and a net named twice or paired with itself.

6.5 prim_mirror and prim_mirror_ratio4
======================================

layout/prim_mirror.tcl draws both test instances of mirror in the same way as
layout/prim_diffpair.tcl draws those of diffpair. It takes the cell name from
the variable cell and looks up, in its table of instances, the parameters of
the mirror, the type of its ring and the name of the ring's port.
layout/prim_mirror_ratio4.tcl only sources layout/prim_mirror.tcl, and the
Makefile rebuilds build/gds/prim_mirror_ratio4.gds when layout/prim_mirror.tcl
changes. The two instances are given in the table below, with their rows of
units as Section 7.4 draws them.

.. list-table:: The mirror test instances
   :header-rows: 1
   :widths: 22 18 6 6 8 9 21 10

   * - Cell
     - device
     - w
     - l
     - ratio
     - dummies
     - Row
     - Ring
   * - prim_mirror
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
     - 0
     - O R
     - p, SUB
   * - prim_mirror_ratio4
     - pfet_01v8_lvt
     - 2
     - 1
     - 4
     - 2
     - D D O O R O O D D
     - n, WELL

The script draws the mirror as the subcell CELL_mirror at the origin and
encloses it with a ring CELL_ring of width 0.43 um and met1 contacts, whose
box is the mirror's bounding box grown by 0.6 um on every side and rounded to
the grid. When the mirror has dummies, a metal2 strap runs along its DUMMY
track out to the centre lines of both vertical sides of the ring, with a via1
on each, so the dummies of prim_mirror_ratio4 are tied to the well tap. The
ring and the strap are drawn by mildlatch::ring_around and
mildlatch::tie_to_ring, which layout/prim_diffpair.tcl uses in the same way.
The ports of the top cell are REF, OUT and S of the mirror and the ring's
port, SUB or WELL, with the indices 1 to 4.

The schematic xschem/primitives/prim_mirror.sch holds the mirror symbol with
its BODY pin on SUB, and the guardring symbol on SUB. Its schematic,
xschem/primitives/mirror.sch, holds the reference XREF and the output XOUT,
each nfet_01v8 of 0.42 um over 0.15 um with its body on BODY.
xschem/primitives/prim_mirror_ratio4.sch holds the mirror_ratio4 symbol with
DUMMY and BODY on WELL, and the guardring symbol on WELL. Its schematic,
xschem/primitives/mirror_ratio4.sch, holds XREF, the four outputs XOUT[3:0]
and the four dummies XDUMMY[3:0], all pfet_01v8_lvt of 2 um over 1 um. xschem
writes each of the two instance arrays as four devices, so LVS compares nine.

6.6 prim_tile_1x2 and prim_tile_2x4
===================================

layout/prim_tile_1x2.tcl draws both test instances of tile, and
layout/prim_tile_2x4.tcl only sources it. Both tile the signed-off test
instance prim_guardring (Section 6.2), which the script reads from
build/gds/prim_guardring.gds with mildlatch::read_cell. The Makefile therefore
makes both GDS files depend on build/gds/prim_guardring.gds, and rebuilds
build/gds/prim_tile_2x4.gds when layout/prim_tile_1x2.tcl changes.

Neighbouring instances share the sides of their rings. The pitch is the outer
size of the metal1 of prim_guardring_ring, taken from its rectangles with
mildlatch::cell_rects, less one metal1 width, which is the height of the SUB
port. This is the distance between the centre lines of opposite ring sides,
2.36 um in x and 2.97 um in y. The script does not take the pitch from the
bounding box, because the bounding box of a cell read from GDS also holds its
implants. It draws the tile CELL_array with common SUB and the default names,
places it at the origin and labels every pin of the tile again as a port of
the top cell, in the tile's order. The two instances are given in the table
below.

.. list-table:: The tile test instances
   :header-rows: 1
   :widths: 20 10 12 10 14 34

   * - Cell
     - rows
     - columns
     - mirror
     - Instances
     - Ports, in index order
   * - prim_tile_1x2
     - 1
     - 2
     - none
     - 2
     - D[0] and D[1], G[0] and G[1], S[0] and S[1], SUB, 7 in all
   * - prim_tile_2x4
     - 2
     - 4
     - xy
     - 8
     - D[0] to D[7], G[0] to G[7], S[0] to S[7], SUB, 25 in all

In prim_tile_1x2 both instances stand the same way round. In prim_tile_2x4 the
instances 1 and 3 of the bottom row are flipped by h, the instances 4 and 6 of
the top row are flipped by v, and the instances 5 and 7 are turned by 180
degrees (Section 8.4). The rings of all eight instances overlap on their
shared sides and form one grid of tap lines, which carries SUB from the bottom
side of instance 0, where it is labelled, to every unit. Magic reports
prim_guardring, read from GDS, 5 nm larger on every side than its GDS
outline, so the outline of each tile starts at x = y = 0.005 um. The GDS
outlines of the build at commit 0172f4d measure 5.40 um by 3.65 um for
prim_tile_1x2 and 10.12 um by 6.62 um for prim_tile_2x4, whose products are
the areas that the sign-off run of Section 6.3 reports.

The schematics xschem/primitives/prim_tile_1x2.sch and prim_tile_2x4.sch and
their symbols are written by xschem/make_views.tcl (Section 9.6). Each holds
one prim_guardring instance for each instance of the tile, x0 to x7 in the
larger, wired to D[K], G[K], S[K] and SUB, and its pins follow the order of
the layout ports.

-------------------------------------------------------------------------------
7 mirror
-------------------------------------------------------------------------------

7.1 Description
===============

mildlatch::mirror NAME PARAMETERS draws a current mirror in a new cell NAME
and returns NAME. The mirror is one reference unit R and ratio output units O
of the same device, w and l, all with their sources on S and their gates on
REF. R is diode connected, with its drain on REF, and every output unit has
its drain on OUT, so the output carries nominally ratio times the reference
current. The units stand in one row in the pattern of Section 7.4, and each
end of the row holds the given number of dummy units, none with dummies 0.
The row is routed by the track router of Section 5 without columns, like a
one-row diffpair.

The units are all drawn the same way round. A unit whose position p, counted
from 0 at the left with the dummies, satisfies 2p < N, where N is the number
of units in the row, takes its source on the left strip and its drain on the
right strip. Every other unit takes them the other way round. The units are
named U0_<position>. Each dummy is a tied unit on DUMMY with its tie cap
(Section 3.5).

REF has terminals in both regions of the row, the drain of R among the
strips and every gate among the gate pads. The router therefore joins the
source-drain track and the gate track of REF by one metal1 jumper right of the
row (Section 5.5), the only jumper of a mirror.

mirror takes its units from mildlatch::mirror_rows PARAMETERS ?NETS? ?PREFIX?,
which a cell script may also call to place a mirror among other units in rows
of its own. The procedure checks PARAMETERS as mirror does, draws nothing and
returns the unit items of the mirror for the router as a list of one row.
NETS is a dict from the terminals REF, OUT, S and DUMMY to the nets of the
calling cell. A terminal that NETS does not name keeps its own name, and a key
that is not one of these four terminals is refused with the error
"mirror: unknown terminal TERMINAL in the net map". Each item carries the key
letter, which holds R, O or D. PREFIX takes the place of U at the start of
each unit name. tests/unit_rows.test checks the map on both primitives.

A PMOS mirror paints one n-well rectangle over the bounding boxes of all its
units, which mildlatch::units_bbox returns from the router's result, as
diffpair does. The n-well of a PMOS mirror and the substrate under an NMOS
mirror are not tapped inside the cell, and a parent must enclose the mirror
with a guardring of the matching type. After drawing, the placed units are
recorded in mildlatch::unit_places for the cell as a list of {letter x y}, in
internal units, where the letter is R, O or D.

7.2 Parameters
==============

The parameters of mirror are given in the table below. Lengths are in um.

.. list-table:: mirror parameters
   :header-rows: 1
   :widths: 12 38 22 28

   * - Name
     - Meaning
     - Default
     - Legal range
   * - device
     - device of every unit, full or short name
     - sky130_fd_pr__nfet_01v8
     - a device of Section 2.3
   * - w
     - gate width of one unit
     - 1
     - device minimum to 100, on the grid
   * - l
     - gate length
     - 0.5
     - device minimum to 100, on the grid
   * - ratio
     - output units for the one reference unit
     - 1
     - integer, 1 to 16
   * - dummies
     - dummy units at each end of the row
     - 1
     - integer, 0 to 4
   * - kit
     - process kit
     - sky130A
     - sky130A

7.3 Ports
=========

The ports of a mirror cell are given in the table below. Each port is a
metal2 track of the router, labelled on the first track of its net. REF,
which has a track in both regions, is labelled on its source-drain track in
both test instances of Section 6.5. A mirror drawn with dummies 0 has no DUMMY
port.

.. list-table:: mirror ports
   :header-rows: 1
   :widths: 12 10 15 63

   * - Port
     - Index
     - Layer
     - Connects
   * - REF
     - 1
     - metal2
     - drain of the reference unit and the gates of the reference and the
       output units
   * - OUT
     - 2
     - metal2
     - drains of the output units
   * - S
     - 3
     - metal2
     - sources of the reference and the output units
   * - DUMMY
     - 4
     - metal2
     - gate, source and drain of every dummy unit, present when dummies is 1
       or more

The body of the units is the n-well or the substrate and has no port. It is
tapped by the parent's guard ring.

7.4 Interdigitation
===================

mildlatch::mirror_pattern RATIO returns the pattern of the row without dummies,
as a string of R and O. The output units are placed alternately left and right
of the reference, the first on the left. The left side therefore holds
(ratio + 1) / 2 output units and the right side ratio / 2, both rounded down.
The patterns for ratios 1 to 6 are given in the table below. The offset is the
distance by which the centroid of the output units lies left of the reference,
in unit pitches.

.. list-table:: Mirror patterns without dummies
   :header-rows: 1
   :widths: 12 30 14 14 30

   * - ratio
     - Pattern
     - O left
     - O right
     - Offset
   * - 1
     - OR
     - 1
     - 0
     - 1
   * - 2
     - ORO
     - 1
     - 1
     - 0
   * - 3
     - OORO
     - 2
     - 1
     - 2/3
   * - 4
     - OOROO
     - 2
     - 2
     - 0
   * - 5
     - OOOROO
     - 3
     - 2
     - 3/5
   * - 6
     - OOOROOO
     - 3
     - 3
     - 0

For an even ratio the centroid of the output units falls on the reference. An
odd ratio leaves one output unit more on the left, and the offset is
(ratio + 1) / (2 ratio) unit pitches. The dummies are added at both ends, and
with dummies 0 the row holds its pattern alone. The test instance
prim_mirror_ratio4 is therefore drawn as the nine units below.

.. code-block:: text

   D D O O R O O D D

7.5 Errors
==========

The errors that mirror raises, beyond those of Section 2.6, are given in the
table below. The first four carry the error code {MILDLATCH PARAM}, and
mirror_rows raises them with the same text. mirror_pattern raises the ratio
error in the same way. The last three carry no error code. The net map error
comes from mirror_rows, and the other two are raised while drawing.

.. list-table:: mirror errors
   :header-rows: 1
   :widths: 58 42

   * - Message
     - Raised when
   * - mirror: unknown device, got DEVICE
     - the device is not in Section 2.3
   * - mirror: w must be at least MIN um for DEVICE, got VALUE
     - w is below the device minimum (l alike)
   * - mirror: ratio must be an integer from 1 to 16, got VALUE
     - ratio is outside 1 to 16 or not an integer
   * - mirror: dummies must be an integer from 0 to 4, got VALUE
     - dummies is outside 0 to 4 or not an integer
   * - mirror: cell NAME exists already
     - a cell of that name is loaded in the session
   * - mirror: unknown terminal TERMINAL in the net map
     - the net map given to mirror_rows names a key other than REF, OUT, S
       and DUMMY
   * - mirror: no track for port PORT in NAME
     - the router drew no track for one of the ports

7.6 Picture
===========

The picture below shows the test instance prim_mirror_ratio4 of project commit
0172f4d. It was drawn from the project root by
``$PYTHON_EXE doc/pictures/draw_layout.py build/gds/prim_mirror_ratio4.gds
doc/pictures/mirror.png 900 240``. The nine units stand in one row inside the
n ring, with the WELL label on the bottom side of the ring. The metal1 jumper
of REF stands upright right of the row, and the DUMMY track runs across the
whole row to both vertical sides of the ring.

.. figure:: pictures/mirror.png
   :width: 90%

   prim_mirror_ratio4, 20.315 um by 5.375 um, drawn by KLayout

-------------------------------------------------------------------------------
8 tile
-------------------------------------------------------------------------------

8.1 Description
===============

mildlatch::tile NAME PARAMETERS places rows by columns instances of one drawn
cell in a new cell NAME and returns NAME. Instance K of the tile stands in row
K / columns, rounded down, and column K % columns, both counted from 0 at the
bottom left, so the index runs along each row in turn. The instance is named
CELL_K. tile draws the instances and the metal under its port labels, and no
wiring between instances. Neighbours join only where their shapes overlap or
abut, or where the caller wires them.

The cell must be loaded in the Magic session, drawn by the library or read
from GDS. mildlatch::read_cell PATH CELL reads a cell with its subcells from
the GDS file of an earlier build, so that a tile can hold the very cell that
was signed off alone. tile reads the ports of its cell through
mildlatch::cell_ports CELL, which saves a copy of the cell in the folder saved
under the scratch folder and reads the port labels back from that .mag file
with mildlatch::read_mag_ports, as {name index layer x1 y1 x2 y2} in internal
units. The coordinates are scaled by the magscale of the file, since Magic
saves a cell whose coordinates are all even in lambda at half the internal
units. A port labelled on several rectangles keeps its first one.
mildlatch::cell_rects CELL reads the rectangles that the cell itself paints
from the same copy. The bounding box of the cell is the one that
mildlatch::cell_bbox takes from Magic. For a cell drawn in the session it
leaves out the implant layers that Magic adds when it writes GDS. For a cell
read from GDS it holds them, and it is 5 nm larger on every side than the GDS
outline (Section 9.2).

After drawing, the placed instances are recorded in mildlatch::tile_places
for the tile as a list of {index row column x y orientation}, with the origin
of each instance in internal units.

8.2 Parameters
==============

The parameters of tile are given in the table below. Lengths are in um.

.. list-table:: tile parameters
   :header-rows: 1
   :widths: 12 38 22 28

   * - Name
     - Meaning
     - Default
     - Legal range
   * - cell
     - cell of every instance
     - empty
     - a cell loaded in the session, named by a letter or _ followed by
       letters, digits and _
   * - rows
     - rows of instances
     - 1
     - integer, 1 to 64
   * - columns
     - instances in each row
     - 2
     - integer, 1 to 64
   * - mirror
     - flipping of the odd columns, the odd rows or both
     - none
     - none, x, y or xy
   * - pitch
     - distance between the slots, {x y}
     - empty, the size of the cell's bounding box
     - empty, or two lengths above 0 and up to 1000, on the grid
   * - names
     - pattern of the pin names (Section 8.5)
     - %p[%i]
     - holds %p and either %i or both %r and %c, and otherwise only
       letters, digits, _, [ and ]
   * - common
     - ports labelled once for the whole tile
     - none
     - a list of ports of the cell
   * - kit
     - process kit
     - sky130A
     - sky130A

8.3 Ports
=========

The ports of a tile follow the ports of its cell in the order of their
indices. A port P that is not common gives one pin for each instance, in
index order, named by the pattern of Section 8.5. A common port gives one port
under its own name, labelled on instance 0. The indices count from 1 in this
order, as the table below gives.

.. list-table:: tile ports
   :header-rows: 1
   :widths: 30 30 40

   * - Port
     - Index
     - Site
   * - pin of port P on instance K, named by names
     - next in the order, one for each instance
     - the site of P in the cell, moved to instance K
   * - common port P
     - next in the order, once
     - the site of P in the cell, moved to instance 0

Each site is painted again on its layer in the tile cell by
mildlatch::top_port (Section 2.5), so every pin lies on metal in the tile
cell. mildlatch::port_sites TILE P returns, for a common port P, its sites on
every instance in index order, although only the first is labelled. A parent
uses these to reach the port on each instance, as puf_sa_bank does for its
straps (Section 9.3). The tile of one row of two prim_guardring instances
with common SUB has the ports D[0], D[1], G[0], G[1], S[0], S[1] and SUB, with
the indices 1 to 7 (Section 6.6).

8.4 Placement
=============

Slot (row, column) of the tile has its lower left corner at
(column times pitch x, row times pitch y). Each instance is placed so that the
lower left corner of its bounding box, after any flip, lies on that corner.
Without a pitch, the pitch is the width and the height of the bounding box, so
neighbouring boxes abut. A smaller pitch makes neighbours overlap by the
difference, which is how the test instances of Section 6.6 and puf_sa_bank let
neighbours share one ring side. A larger pitch leaves a gap.

The mirror parameter sets the orientation of each instance from the parity of
its row and its column, as given in the table below and returned by
mildlatch::tile_orientation MIRROR ROW COLUMN. An h instance is flipped from x
to -x, a v instance from y to -y, and a 180 instance both ways, which is the
same as turning it by 180 degrees.

.. list-table:: Orientation of an instance
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - mirror
     - even row, even column
     - even row, odd column
     - odd row, even column
     - odd row, odd column
   * - none
     - 0
     - 0
     - 0
     - 0
   * - x
     - 0
     - h
     - 0
     - h
   * - y
     - 0
     - 0
     - v
     - v
   * - xy
     - 0
     - h
     - v
     - 180

mildlatch::tile_origin BBOX X Y ORIENTATION returns the origin that puts the
flipped bounding box {x1 y1 x2 y2} at the slot corner (X, Y). The origin is at
X + x2 for h and 180 and at X - x1 otherwise, and at Y + y2 for v and 180 and
at Y - y1 otherwise. mildlatch::tile_site SITE X Y ORIENTATION moves a port
site of the cell to an instance with its origin at (X, Y).

With mirror x an odd column is the mirror image of the even column left of
it, about the middle of the strip where their boxes overlap, or about their
common edge when they abut. Neighbouring instances therefore face each other
with the same side. Mirror y does the same for the rows.

8.5 Pin names
=============

The names parameter gives the name of the pin of port P on instance K. tile
replaces the fields of the table below, and leaves the other characters as
they are. The default, %p[%i], names the pins BL[0] to BL[15] in
puf_sa_bank.

.. list-table:: Fields of the names pattern
   :header-rows: 1
   :widths: 16 84

   * - Field
     - Replaced by
   * - %p
     - the name of the port in the cell
   * - %i
     - the index K of the instance
   * - %r
     - the row of the instance
   * - %c
     - the column of the instance

mildlatch::tile_name NAMES PORT INDEX ROW COLUMN applies the pattern. The
pattern must hold %p, and %i or both %r and %c, so that the instances can give
distinct pins. tile refuses a pattern that gives one pin twice, or a pin equal
to the name of a common port. The pattern %p%r%c, for example, gives P111
both for row 1, column 11 and for row 11, column 1, and tile refuses it for a
tile of 12 rows and 12 columns.

8.6 Errors
==========

The errors that tile raises, beyond those of Section 2.6, are given in the
table below with those of read_cell. The first ten come from tile_check. The
next six are found by tile in the Magic session and carry the error code
{MILDLATCH PARAM} as well. The last four carry no error code. tile_site raises
the second of them, which tile itself cannot reach, since tile_orientation
returns only these four orientations.

.. list-table:: tile errors
   :header-rows: 1
   :widths: 58 42

   * - Message
     - Raised when
   * - tile: cell must name a drawn cell, got VALUE
     - the cell name is empty or is not a letter or _ followed by letters,
       digits and _
   * - tile: rows must be an integer from 1 to 64, got VALUE
     - rows is outside 1 to 64 or not an integer (columns alike)
   * - tile: mirror must be one of none, x, y, xy, got VALUE
     - mirror is any other value
   * - tile: pitch must be empty or two numbers in um, got {PITCH}
     - the pitch is neither empty nor a list of two words
   * - tile: pitch x must be above zero, got VALUE
     - a pitch is zero or negative, with the other length messages of
       Section 2.6 for pitch x and pitch y, up to 1000 um
   * - tile: names must hold %p for the port name, got VALUE
     - the pattern lacks %p
   * - tile: names may hold only %p, %i, %r and %c, got VALUE
     - the pattern holds another % field
   * - tile: names must hold %i, or %r and %c, got VALUE
     - the pattern holds neither %i nor both %r and %c
   * - tile: names must be letters, digits, _, [, ] and the % fields,
       got VALUE
     - the pattern holds another character
   * - tile: common must be a list of port names, got {COMMON}
     - common is not a Tcl list
   * - tile: cell must name a drawn cell, got CELL
     - no cell of that name is loaded in the session
   * - tile: the tile must not take the name of its cell, got NAME
     - NAME is the name of the cell
   * - tile: cell must have ports, got CELL with none
     - the cell has no port
   * - tile: common port PORT is not a port of CELL, which has PORTS
     - a common port is not a port of the cell
   * - tile: port PORT of CELL must have an area, got {X1 Y1 X2 Y2}
     - a port of the cell is labelled on a line or a point
   * - tile: names must give distinct pins, got NAMES, which gives PIN twice
     - two instances, or an instance and a common port, get the same pin
   * - tile: cell NAME exists already
     - a cell of the tile's name is loaded in the session
   * - tile: orientation must be 0, h, v or 180, got VALUE
     - tile_site is given any other orientation
   * - mildlatch: no PATH; build CELL first
     - read_cell finds no GDS file at PATH
   * - mildlatch: PATH holds no cell CELL
     - the GDS file read by read_cell holds no cell of that name

8.7 Picture
===========

The picture below shows the test instance prim_tile_2x4 of project commit
0172f4d. It was drawn from the project root by
``$PYTHON_EXE doc/pictures/draw_layout.py build/gds/prim_tile_2x4.gds
doc/pictures/tile.png 700 458``. The eight units stand in two rows of four,
and their p rings share every inner side, so the taps form one grid. In the
bottom row the gate pad of each unit lies above the transistor, and in the
top row below it. The two strip vias of each unit in an odd column lie at the
mirror image of those of its left neighbour.

.. figure:: pictures/tile.png
   :width: 60%

   prim_tile_2x4, 10.12 um by 6.62 um, drawn by KLayout

-------------------------------------------------------------------------------
9 puf_sa_bank
-------------------------------------------------------------------------------

9.1 Description
===============

puf_sa_bank is a bank of sixteen puf_sa columns in one row, drawn by
layout/puf_sa_bank.tcl with the tile primitive. Each column keeps its own
bitline pair and output, BL[K], BLB[K] and Q[K]. RST and SAE are shared by all
columns on metal5 straps across the bank, and VDD and VSS by the ring sides
that neighbouring columns share.

The script does not draw puf_sa again. It reads build/gds/puf_sa.gds with
mildlatch::read_cell (Section 8.1), so the bank holds the very cell that the
sign-off checks alone. The
Makefile makes build/gds/puf_sa_bank.gds depend on build/gds/puf_sa.gds, so
make layout builds puf_sa first.

9.2 Columns and rings
=====================

The script takes the ports of puf_sa through mildlatch::cell_ports and derives
the pitch of the columns from the VDD port. VDD is labelled on the metal1 of
the bottom side of the n ring (Section 5.1.2), which is 10.70 um long and
0.31 um wide. Its length less its width is the distance between the centre
lines of the two vertical sides of the ring, 10.39 um, and this is the pitch
in x. The pitch in y is the height of the bounding box of puf_sa as Magic
reports it, 32.68 um, which has no effect in a single row.

The tile puf_sa_bank_row holds the sixteen columns with rows 1, columns 16,
mirror none and common RST, SAE, VDD and VSS, and the script places it at the
origin of the bank. Every column therefore stands the same way round. The two
p rings of puf_sa have the same x range as the n ring, so at this pitch the
vertical sides of all three rings of a column lie exactly on those of its
neighbours, and the n-wells of neighbours overlap. VDD and VSS of every column
join those of its neighbours through these shared sides. The VDD and VSS ports
are labelled on column 0 only, and the other columns reach them along the
chain of shared sides. The metal5 straps of Section 9.4 carry VDD and VSS
along the bank, and the bank_rail bench measures the drop at the far column
(puf_sa array read, Section 7).

Column K has its origin at x = 0.73 + 10.39 K um and y = 16.34 um in the bank.
Magic reports puf_sa, read from GDS, as reaching from y = -16.34 um to
16.34 um, while its GDS outline reaches from -16.335 um to 16.335 um. The tile
starts Magic's box at y = 0, so the GDS outline of the bank spans
y = 0.005 um to 32.675 um, and x = 0 to 167.03 um. These positions were
read from the GDS of the bank at project commit 91cf794.

9.3 Control straps
==================

The settings of the straps at the top of layout/puf_sa_bank.tcl are given in
the table below. Heights are measured from the centre line of puf_sa.

.. list-table:: Settings of the straps
   :header-rows: 1
   :widths: 18 12 70

   * - Setting
     - Value (um)
     - Sets
   * - strap_sae
     - 14.0
     - height of the SAE straps above and below the centre line
   * - strap_rst
     - 10.6
     - height of the RST straps above and below the centre line
   * - strap_half
     - 0.80
     - half the width of a metal5 strap
   * - via4_half
     - 0.59
     - half the side of a via4 and of its metal4 pad
   * - via3_half
     - 0.16
     - half the side of a via3
   * - via3_grow
     - 0.03
     - reach of the metal4 pad beyond the via3
   * - rst_shift
     - 0.38
     - offset of the via4 of RST from its via3 along x, which keeps its pad
       off the DA column

Four metal5 straps of 1.6 um, the least width of metal5 in the kit's DRC
deck, run over the whole width of the bank, SAE at 14.0 um and RST at 10.6 um
above and below the centre line. In the bank they lie at y = 30.34, 26.94,
5.74 and 2.34 um, and the two straps on each side keep 1.8 um between their
edges.

mildlatch::port_sites gives, for RST and SAE on the tile, the metal3 column of
each column of the bank on which puf_sa labels the port, the left column of
the net's mirrored pair in half_a (Section 5.1.2). At the height of the upper
strap a via3 stands on that column, with a metal4 pad and a via4 up to the
strap. The lower strap takes the point image of the same via about the centre
of the column's bounding box, which is the centre of the latch. Its via
therefore stands at the mirrored height on the turned copy of the same metal3
column in half_b, which carries the same net. The lower strap loads the
turned half of every column in the same way as the upper strap loads the
first half, so that the pair wiring of puf_sa stays balanced.

The via3 is drawn 0.32 um square and the via4 1.18 um square. These are the
sizes of the contacts as the kit's Magic rules draw them, which include the
metal enclosure of the cut, so the GDS holds a via3 cut of 0.20 um and a via4
cut of 0.80 um. The metal4 pad covers the via4 and reaches at least 0.03 um
beyond the via3 on every side, and with these sizes it is the square of the
via4. The via4 of SAE stands over its via3. The via4 of RST stands 0.38 um
beside its via3, towards the centre line of the column, to the right on the
upper strap and to the left on the lower, with the via3 near one edge of the
pad. Centred on its via3, the pad of RST would reach 0.125 um over the DA
column left of it, and its image over the DB column. The shift keeps both
pads clear of the input-pair drains. The kit's DRC passes either way, so the
shift is a matter of coupling, not of a rule. RST and SAE are labelled on their upper straps over the whole width of
the bank.

9.4 Supply straps
=================

VDD and VSS of the bank run on three more metal5 straps over its whole width,
between the inner control straps. The settings at the top of
layout/puf_sa_bank.tcl are given in the table below, with heights measured
from the centre line of puf_sa.

.. list-table:: Settings of the supply straps
   :header-rows: 1
   :widths: 18 16 66

   * - Setting
     - Value (um)
     - Sets
   * - supply_vdd
     - 2.0
     - half the width of the VDD strap, which lies on the centre line
   * - supply_inner
     - 3.6
     - height of the inner edge of each VSS strap
   * - supply_outer
     - 8.2
     - height of the outer edge of each VSS strap
   * - stack_rows
     - -1.2, -0.4, 0.4, 1.2
     - heights of the via1, via2 and via3 of each VDD stack
   * - stack_reach
     - 1.45
     - half the height of the metal2, metal3 and metal4 bars of a stack
   * - stack_m2_half
     - 0.185
     - half the width of the metal2 bar
   * - stack_m3_half
     - 0.25
     - half the width of the metal3 bar

The VDD strap is 4.0 um wide and each VSS strap 4.6 um, and each keeps 1.6 um
from its neighbours, the least space of metal5 in the kit's DRC deck. The
outer edge of a VSS strap stands 1.6 um from the RST strap beside it. The VDD
strap is its own point image about the centre of every column, and the two
VSS straps are each other's, so the supply straps load both halves of a column
alike.

VDD reaches the n rings through one via stack on each ring side that two
columns share, fifteen in the bank. A stack stands midway between the right
side of one column and the left side of the next, which is the side they
share, at the heights of stack_rows, on the metal1 of the ring and the bars
that tie it. It holds a via1, a via2 and a via3 at each height, joined by
bars of metal2, metal3 and metal4, and one via4 to the VDD strap on the
centre line. The outer ring sides of the bank get no stack, since a via4
there would reach past the bank's edge. VSS reaches each column through one
via4 to each VSS strap on a metal4 pad over the column's axis strap, the
metal4 strap that joins its two p rings.

The VDD and VSS pins of the bank are the VDD strap and the upper VSS strap,
labelled over the whole width of the bank. On the rings of column 0, where
the tile primitive labels them, the supply would reach the other columns
through about 60 ohm of wiring next to the VSS pin (the array report, puf_sa
array read, Section 7.5). On the straps the rail drop
across the bank at its far column stays below 1% of the supply at every
corner (the array report, puf_sa array read, Section 7). In the sign-off run
of Section 6.3, signoff's DRC and LVS passed on the bank with the straps,
with 704 devices and 52 ports matched, and its area was 5456.87 um2.

9.5 Ports
=========

The ports of puf_sa_bank are given in the table below. They follow the ports
of puf_sa in order, with one pin for each column of BL, BLB and Q, and 52
ports in all.

.. list-table:: Ports of puf_sa_bank
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Index
     - Site
   * - BL[0] to BL[15]
     - 1 to 16
     - metal3 column of BL in column K
   * - BLB[0] to BLB[15]
     - 17 to 32
     - metal3 column of BLB in column K
   * - RST
     - 33
     - metal5 strap of RST above the centre line
   * - SAE
     - 34
     - metal5 strap of SAE above the centre line
   * - Q[0] to Q[15]
     - 35 to 50
     - metal3 column of Q on the centre line of column K
   * - VDD
     - 51
     - metal5 strap of VDD on the centre line
   * - VSS
     - 52
     - metal5 strap of VSS above the centre line

9.6 Schematic
=============

xschem/puf_sa_bank.sch and its symbol xschem/puf_sa_bank.sym are written by
xschem/make_views.tcl, which runs in a plain tclsh and writes its views next to
itself. The header of each written view names the generator as the file to
edit. The schematic holds sixteen instances x0 to x15 of puf_sa.sym in one
row, each with a short wire and a net label on every pin, BL[K], BLB[K], RST,
SAE, Q[K], VDD and VSS. Each instance is written on its own, never with m= or
an instance array, because ngspice can drop m= on a subcircuit. Each pin is a
single name such as BL[3], and no label names a bus range, so xschem keeps
every name as a plain net. The pins of the schematic follow the order of the
layout ports. The symbol carries BL, BLB, RST and SAE on its left side, Q on
its right side, VDD on top and VSS at the bottom.

The same generator writes the schematics and symbols of prim_tile_1x2 and
prim_tile_2x4 (Section 6.6). tests/views.test checks that the committed views
equal what the generator writes. make netlist writes
build/netlist/puf_sa_bank.spice from the schematic, and LVS compares its
sixteen columns of 44 devices each.

9.7 Size and wiring
===================

The bank is 167.03 um wide and 32.67 um high, and its area is 5456.87 um2
(Section 6.3). Fifteen pitches of 10.39 um and one whole column of 11.18 um
give the width, and 167.03 um times 32.67 um gives the area, equal to the
figure that LVS reports. The bank takes 341.05 um2 a column, against
365.25 um2 for puf_sa alone, since each shared ring side saves 0.79 um of
width.

The extracted wiring of the bank was 2573.4 fF before its supply straps, in
the run at project commit e4064d2 that Section 6.3 names, whose input pair
was 0.35 um long. This is 40.3 fF above sixteen times the wiring of puf_sa,
2533.1 fF, from the same run. The difference is what the control straps with
their pads and vias add, less what the shared ring sides save. The two parts
were not extracted apart. With the supply straps of Section 9.4 the wiring of
the bank was 2701.6 fF in the CI run of project commit 5122d54, which the
array report, puf_sa array read, gives in Section 8. With the input pair of
0.25 um it is 2668.8 fF in the sign-off run of Section 6.3, against sixteen
times 156.52 fF, 2504.4 fF, for puf_sa alone. The difference of 164.4 fF now
also holds what the supply straps and their via stacks add.

9.8 Errors
==========

The errors that layout/puf_sa_bank.tcl raises are given in the table below,
the first two through read_cell. The build wrapper then stops the build of
the bank (Section 1.4).

.. list-table:: puf_sa_bank errors
   :header-rows: 1
   :widths: 58 42

   * - Message
     - Raised when
   * - mildlatch: no build/gds/puf_sa.gds; build puf_sa first
     - the GDS of puf_sa is missing
   * - mildlatch: build/gds/puf_sa.gds holds no cell puf_sa
     - the GDS holds no cell of that name
   * - puf_sa_bank: puf_sa has no VDD port
     - the cell read has no port VDD to take the pitch from
   * - puf_sa_bank: NET of column K is not on metal3
     - RST or SAE of a column is labelled on another layer

9.9 Planted fault
=================

The planted fault tests/faults/bank_ring_gap.patch places the columns at the
width of their bounding box, 11.18 um, instead of the pitch of Section 9.2.
The rings of neighbouring columns then no longer overlap, and their taps stand
0.36 um apart. Each VDD stack of Section 9.4 stands midway between the two
ring sides that the columns would share, so it lands in the 0.79 um gap and
touches the metal1 of neither ring. VDD of every column then meets the VDD
strap and its pin only through the n-well, while VSS still reaches each
column through its via4 on the axis strap. The entry bank_ring_gap of
signoff/puf_sa.toml applies the patch, rebuilds the GDS of puf_sa and of the
bank with make -j4 and expects LVS of puf_sa_bank to fail. On a copy of the
project with the patch applied, signoff run --only lvs failed on the bank,
with the port VDD lacking the bodies of every PMOS and the sources and drains
of the pfet_01v8_hvt devices, which reach it only through the well. The
passing LVS of the bank therefore shows that the shared ring sides carry VDD
to the straps.

9.10 Picture
============

The picture below shows puf_sa_bank of project commit 91cf794, with its
supply straps. It was drawn
from the project root by
``$PYTHON_EXE doc/pictures/draw_layout.py build/gds/puf_sa_bank.gds
doc/pictures/puf_sa_bank.png 1600 300``. The sixteen columns stand side by
side, each with its n-well band across the middle and its two NMOS bands
above and below, and neighbouring columns share one vertical ring side. At
this scale the seven metal5 straps of control and supply are hard to make
out.

.. figure:: pictures/puf_sa_bank.png
   :width: 100%

   puf_sa_bank, 167.03 um by 32.67 um, drawn by KLayout
