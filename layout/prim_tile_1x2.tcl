# ---------------------------------------------------------------------
# prim_tile_1x2.tcl    Test instances of the tile primitive
# ---------------------------------------------------------------------

# The build wrapper names the cell; each test instance is one row here.
# Neighbours share the ring of the signed-off prim_guardring, so the
# pitch is the outer size of the ring's metal1 less one metal1 width.
# The bounding box of a cell read from GDS also holds its implants,
# which is why the pitch is not taken from it.
set instances {
    prim_tile_1x2  {rows 1  columns 2  mirror none}
    prim_tile_2x4  {rows 2  columns 4  mirror xy}
}
set source [file join build gds prim_guardring.gds]

# Unit
mildlatch::read_cell $source prim_guardring
lassign [lsearch -inline -index 0 [mildlatch::cell_ports prim_guardring] SUB] - - - sx1 sy1 sx2 sy2
lassign [mildlatch::rects_bbox [dict get [mildlatch::cell_rects prim_guardring_ring] metal1]] \
    mx1 my1 mx2 my2
set metal [expr {$sy2 - $sy1}]
set pitch [list [mildlatch::um [expr {$mx2 - $mx1 - $metal}]] \
                [mildlatch::um [expr {$my2 - $my1 - $metal}]]]

# Array
load $cell
units internal
set parameters [dict merge [dict get $instances $cell] \
                    [dict create cell prim_guardring pitch $pitch common SUB]]
set array [mildlatch::tile ${cell}_array $parameters]
mildlatch::place $array array 0 0

# Ports
set index 1
foreach pin [mildlatch::ports_of $array] {
    mildlatch::top_port $pin [lindex [mildlatch::port_sites $array $pin] 0] $index
    incr index
}

mildlatch::write_cell $cell [file join build gds]
