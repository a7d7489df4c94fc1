# ---------------------------------------------------------------------
# prim_diffpair.tcl    Test instances of the diffpair primitive
# ---------------------------------------------------------------------

# The build wrapper names the cell; each test instance is one row here.
set instances {
    prim_diffpair        {device sky130_fd_pr__pfet_01v8  w 2  l 0.6  fingers 4  rows 1  dummies 1}
    prim_diffpair_rows2  {device sky130_fd_pr__pfet_01v8  w 2  l 0.6  fingers 4  rows 2  dummies 1}
}
set margin 0.6

load $cell
units internal

# Pair
set pair [mildlatch::diffpair ${cell}_pair [dict get $instances $cell]]
mildlatch::place $pair pair 0 0
lassign [mildlatch::cell_bbox $pair] bx1 by1 bx2 by2

# Well ring
set inside [list [expr {[mildlatch::um $bx1] - $margin}] [expr {[mildlatch::um $by1] - $margin}] \
                 [expr {[mildlatch::um $bx2] + $margin}] [expr {[mildlatch::um $by2] + $margin}]]
set inside [lmap v $inside {expr {round($v / 0.005) * 0.005}}]
set ring_parameters [dict create type n box $inside width 0.43 contacts met1]
set ring [mildlatch::guardring ${cell}_ring $ring_parameters WELL]
mildlatch::place $ring ring 0 0
lassign [mildlatch::guardring_lines [mildlatch::guardring_check $ring_parameters]] rx1 ry1 rx2 ry2

# Dummies to the well tap
lassign [lindex [mildlatch::port_sites $pair DUMMY] 0] layer x1 y1 x2 y2
set ty [expr {($y1 + $y2) / 2}]
mildlatch::rect metal2 [expr {$rx1 - 32}] $y1 [expr {$rx2 + 32}] $y2
mildlatch::via1 $rx1 $ty
mildlatch::via1 $rx2 $ty

# Ports
set index 1
foreach port {DA GA SA DB GB SB} {
    mildlatch::top_port $port [lindex [mildlatch::port_sites $pair $port] 0] $index
    incr index
}
mildlatch::top_port WELL [lindex [mildlatch::port_sites $ring WELL] 0] $index

mildlatch::write_cell $cell [file join build gds]
