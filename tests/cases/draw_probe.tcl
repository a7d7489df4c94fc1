# ---------------------------------------------------------------------
# draw_probe.tcl    Draws primitives in Magic and prints what came out
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. lib mildlatch.tcl]
set mildlatch::scratch [lindex $argv end]
load probe_top

proc attempt {label script} {
    set before [cellname list allcells]
    if {[catch {uplevel 1 $script} message]} {
        set made {}
        foreach cell [cellname list allcells] {
            if {$cell ni $before} {
                lappend made $cell
            }
        }
        puts "REFUSED $label | $message | new cells: [llength $made]"
    } else {
        puts "DRAWN $label | $message"
    }
}

# Refusals
attempt fingers3 {mildlatch::diffpair bad_fingers {fingers 3}}
attempt nokit    {mildlatch::diffpair bad_kit {kit nokit}}
attempt device   {mildlatch::diffpair bad_device {device nfet_99v9}}
attempt width    {mildlatch::diffpair bad_width {w -1}}
attempt offgrid  {mildlatch::diffpair bad_grid {w 1.0025}}
attempt garbled  {mildlatch::diffpair bad_garbled {l abc}}
attempt ringtype {mildlatch::guardring bad_ring {type q}}
attempt ringkit  {mildlatch::guardring bad_ring_kit {kit nokit}}
attempt ringbox  {mildlatch::guardring bad_ring_box {box {0 0 0.5 5}}}

# Pairs that must draw
foreach {fingers rows} {2 1  4 1  2 2  4 2  6 2} {
    set cell pair_${fingers}_$rows
    attempt $cell [list mildlatch::diffpair $cell [list device nfet_01v8 w 0.42 l 0.15 \
                                                       fingers $fingers rows $rows dummies 1]]
    foreach place [dict get $mildlatch::unit_places $cell] {
        puts "PLACE $cell $place"
    }
}
attempt ring_n {mildlatch::guardring ring_n {type n box {0 0 3 2}}}
attempt nodummy {mildlatch::diffpair pair_nodummy {device nfet_01v8 w 0.42 l 0.15 fingers 2 dummies 0}}

# Loose units and rails
proc loose {name w l left right gate} {
    dict create kind unit name $name device nfet_01v8 w $w l $l left $left right $right gate $gate
}
load probe_rows
attempt unitsize {mildlatch::route_rows [list [list [loose M1 0.3 0.15 A B C]]] \
                      {x0 0 y0 0 columns 0 keep {A B C}}}
attempt unitmissing {mildlatch::route_rows [list [list {kind unit name M2 device nfet_01v8 w 0.42}]] \
                         {x0 0 y0 0 columns 0}}
attempt lonenet {mildlatch::route_rows [list [list [loose M5 0.42 0.15 A B C] [loose M6 0.42 0.15 A B D]]] \
                     {x0 0 y0 0 columns 0}}
attempt railrow {mildlatch::route_rows [list [list [loose M3 0.42 0.15 A VSS C]] \
                                           [list [loose M4 0.42 0.15 VSS B C]]] \
                     {x0 0 y0 0 columns 1 keep {A B C} rail_nets VSS rail_offset 100 rail_rows {VSS 0}}}
puts "PORTS pair_4_1 [mildlatch::ports_of pair_4_1]"
puts "PORTS ring_n [mildlatch::ports_of ring_n]"
puts "PORTS pair_nodummy [mildlatch::ports_of pair_nodummy]"
quit -noprompt
