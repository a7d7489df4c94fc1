# ---------------------------------------------------------------------
# prim_mirror.tcl    Test instances of the mirror primitive
# ---------------------------------------------------------------------

# The build wrapper names the cell; each test instance is one row here,
# with its ring type and the ring's port.
set instances {
    prim_mirror         {{device sky130_fd_pr__nfet_01v8      w 0.42  l 0.15  ratio 1  dummies 0}  p  SUB}
    prim_mirror_ratio4  {{device sky130_fd_pr__pfet_01v8_lvt  w 2     l 1     ratio 4  dummies 2}  n  WELL}
}
set margin 0.6

lassign [dict get $instances $cell] parameters ring_type body

load $cell
units internal

# Mirror
set mirror [mildlatch::mirror ${cell}_mirror $parameters]
mildlatch::place $mirror mirror 0 0
lassign [mildlatch::cell_bbox $mirror] bx1 by1 bx2 by2

# Ring
set inside [list [expr {[mildlatch::um $bx1] - $margin}] [expr {[mildlatch::um $by1] - $margin}] \
                 [expr {[mildlatch::um $bx2] + $margin}] [expr {[mildlatch::um $by2] + $margin}]]
set inside [lmap v $inside {expr {round($v / 0.005) * 0.005}}]
set ring_parameters [dict create type $ring_type box $inside width 0.43 contacts met1]
set ring [mildlatch::guardring ${cell}_ring $ring_parameters $body]
mildlatch::place $ring ring 0 0
lassign [mildlatch::guardring_lines [mildlatch::guardring_check $ring_parameters]] rx1 ry1 rx2 ry2

# Dummies to the ring
if {[dict get $parameters dummies] > 0} {
    lassign [lindex [mildlatch::port_sites $mirror DUMMY] 0] layer x1 y1 x2 y2
    set ty [expr {($y1 + $y2) / 2}]
    mildlatch::rect metal2 [expr {$rx1 - 32}] $y1 [expr {$rx2 + 32}] $y2
    mildlatch::via1 $rx1 $ty
    mildlatch::via1 $rx2 $ty
}

# Ports
set index 1
foreach port {REF OUT S} {
    mildlatch::top_port $port [lindex [mildlatch::port_sites $mirror $port] 0] $index
    incr index
}
mildlatch::top_port $body [lindex [mildlatch::port_sites $ring $body] 0] $index

mildlatch::write_cell $cell [file join build gds]
