# ---------------------------------------------------------------------
# prim_guardring.tcl    Test instance of the guardring primitive
# ---------------------------------------------------------------------

load prim_guardring
units internal

# Device
set rows [list [list [dict create kind unit name M1 device sky130_fd_pr__nfet_01v8 \
                          w 0.42 l 0.15 left S right D gate G]]]
set routed [mildlatch::route_rows $rows [dict create x0 0 y0 0 columns 0 keep {D G S}]]

# Substrate ring
lassign [mildlatch::ring_around prim_guardring_ring [dict get $routed extent] p SUB] ring lines

# Ports
set sites [dict get $routed sites]
set index 1
foreach port {D G S} {
    mildlatch::top_port $port [lindex [dict get $sites $port] 0] $index
    incr index
}
mildlatch::top_port SUB [lindex [mildlatch::port_sites $ring SUB] 0] $index

mildlatch::write_cell prim_guardring [file join build gds]
