# ---------------------------------------------------------------------
# prim_diffpair.tcl    Test instances of the diffpair primitive
# ---------------------------------------------------------------------

# The build wrapper names the cell; each test instance is one row here.
set instances {
    prim_diffpair        {device sky130_fd_pr__pfet_01v8  w 2  l 0.6  fingers 4  rows 1  dummies 1}
    prim_diffpair_rows2  {device sky130_fd_pr__pfet_01v8  w 2  l 0.6  fingers 4  rows 2  dummies 1}
}

load $cell
units internal

# Pair
set pair [mildlatch::diffpair ${cell}_pair [dict get $instances $cell]]
mildlatch::place $pair pair 0 0

# Well ring, with the dummies tied to it
lassign [mildlatch::ring_around ${cell}_ring [mildlatch::cell_bbox $pair] n WELL] ring lines
mildlatch::tie_to_ring [lindex [mildlatch::port_sites $pair DUMMY] 0] $lines

# Ports
set index 1
foreach port {DA GA SA DB GB SB} {
    mildlatch::top_port $port [lindex [mildlatch::port_sites $pair $port] 0] $index
    incr index
}
mildlatch::top_port WELL [lindex [mildlatch::port_sites $ring WELL] 0] $index

mildlatch::write_cell $cell [file join build gds]
