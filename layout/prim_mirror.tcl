# ---------------------------------------------------------------------
# prim_mirror.tcl    Test instances of the mirror primitive
# ---------------------------------------------------------------------

# The build wrapper names the cell; each test instance is one row here,
# with its ring type and the ring's port.
set instances {
    prim_mirror         {{device sky130_fd_pr__nfet_01v8      w 0.42  l 0.15  ratio 1  dummies 0}  p  SUB}
    prim_mirror_ratio4  {{device sky130_fd_pr__pfet_01v8_lvt  w 2     l 1     ratio 4  dummies 2}  n  WELL}
}
lassign [dict get $instances $cell] parameters ring_type body

load $cell
units internal

# Mirror
set mirror [mildlatch::mirror ${cell}_mirror $parameters]
mildlatch::place $mirror mirror 0 0

# Ring, with any dummies tied to it
lassign [mildlatch::ring_around ${cell}_ring [mildlatch::cell_bbox $mirror] $ring_type $body] \
    ring lines
if {[dict get $parameters dummies] > 0} {
    mildlatch::tie_to_ring [lindex [mildlatch::port_sites $mirror DUMMY] 0] $lines
}

# Ports
set index 1
foreach port {REF OUT S} {
    mildlatch::top_port $port [lindex [mildlatch::port_sites $mirror $port] 0] $index
    incr index
}
mildlatch::top_port $body [lindex [mildlatch::port_sites $ring $body] 0] $index

mildlatch::write_cell $cell [file join build gds]
