# ---------------------------------------------------------------------
# prim_tile_1x2.tcl    Test instances of the tile primitive
# ---------------------------------------------------------------------

# The build wrapper names the cell; each test instance is one row here.
# Neighbours share the ring line of their unit, so the pitch is the
# unit's bounding box less one ring width in each direction.
set instances {
    prim_tile_1x2  {rows 1  columns 2  mirror none}
    prim_tile_2x4  {rows 2  columns 4  mirror xy}
}
set margin      0.6
set ring_width  0.43

# ---------------------------------------------------------------------
# Unit: one NMOS inside its substrate ring
# ---------------------------------------------------------------------

load tile_unit
units internal

set rows [list [list [dict create kind unit name M1 device sky130_fd_pr__nfet_01v8 \
                          w 1 l 0.15 left S right D gate G]]]
set routed [mildlatch::route_rows $rows [dict create x0 0 y0 0 columns 0 keep {D G S}]]
lassign [dict get $routed extent] x1 y1 x2 y2

set inside [list [expr {[mildlatch::um $x1] - $margin}] [expr {[mildlatch::um $y1] - $margin}] \
                 [expr {[mildlatch::um $x2] + $margin}] [expr {[mildlatch::um $y2] + $margin}]]
set inside [lmap v $inside {expr {round($v / 0.005) * 0.005}}]
set ring [mildlatch::guardring tile_unit_ring [dict create type p box $inside width $ring_width] SUB]
mildlatch::place $ring ring 0 0

set sites [dict get $routed sites]
set index 1
foreach port {D G S} {
    mildlatch::top_port $port [lindex [dict get $sites $port] 0] $index
    incr index
}
mildlatch::top_port SUB [lindex [mildlatch::port_sites $ring SUB] 0] $index

# ---------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------

lassign [mildlatch::cell_bbox tile_unit] ux1 uy1 ux2 uy2
set pitch [list [expr {[mildlatch::um [expr {$ux2 - $ux1}]] - $ring_width}] \
                [expr {[mildlatch::um [expr {$uy2 - $uy1}]] - $ring_width}]]
set pitch [lmap v $pitch {expr {round($v / 0.005) * 0.005}}]

load $cell
units internal
set parameters [dict merge [dict get $instances $cell] \
                    [dict create cell tile_unit pitch $pitch common SUB]]
set array [mildlatch::tile ${cell}_array $parameters]
mildlatch::place $array array 0 0

# Ports
set index 1
foreach pin [mildlatch::ports_of $array] {
    mildlatch::top_port $pin [lindex [mildlatch::port_sites $array $pin] 0] $index
    incr index
}

mildlatch::write_cell $cell [file join build gds]
