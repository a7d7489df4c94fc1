# ---------------------------------------------------------------------
# rows.tcl    Row placement and track routing of transistor units
# ---------------------------------------------------------------------

package provide mildlatch::rows 1.0

namespace eval mildlatch {

    # Routing pitches and pads in internal units (5 nm).
    variable track_pitch   84
    variable track_half    26
    variable via1_half     26
    variable via1_long     32
    variable via2_half     28
    variable via2_m2_long  37
    variable m3_half       33
    variable column_pitch  132
    variable stub_half     26
    variable diff_gap      60
    variable implant_gap   80
    variable row_gap       60
    variable macro_gap     80

    # Port sites of drawn cells: cell -> port -> list of {layer x1 y1 x2 y2}
    variable cell_ports [dict create]
}

# ---------------------------------------------------------------------
# Contacts
# ---------------------------------------------------------------------

proc mildlatch::via1 {x y} {
    variable via1_half
    variable via1_long
    set h $via1_half
    set g $via1_long
    mildlatch::rect metal1 [expr {$x - $h}] [expr {$y - $g}] [expr {$x + $h}] [expr {$y + $g}]
    mildlatch::rect metal2 [expr {$x - $g}] [expr {$y - $h}] [expr {$x + $g}] [expr {$y + $h}]
    mildlatch::rect via1   [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mildlatch::via2 {x y} {
    variable via2_half
    variable via2_m2_long
    variable m3_half
    set h $via2_half
    mildlatch::rect metal2 [expr {$x - $via2_m2_long}] [expr {$y - $h}] \
        [expr {$x + $via2_m2_long}] [expr {$y + $h}]
    mildlatch::rect metal3 [expr {$x - $m3_half}] [expr {$y - $m3_half}] \
        [expr {$x + $m3_half}] [expr {$y + $m3_half}]
    mildlatch::rect via2   [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------------
# Port records
# ---------------------------------------------------------------------

proc mildlatch::add_port_site {cell port layer x1 y1 x2 y2} {
    variable cell_ports
    dict lappend cell_ports $cell [list $port $layer $x1 $y1 $x2 $y2]
}

proc mildlatch::port_sites {cell port} {
    variable cell_ports
    set found {}
    if {[dict exists $cell_ports $cell]} {
        foreach site [dict get $cell_ports $cell] {
            if {[lindex $site 0] eq $port} {
                lappend found [lrange $site 1 end]
            }
        }
    }
    if {[llength $found] == 0} {
        error "mildlatch: cell $cell has no port $port"
    }
    return $found
}

proc mildlatch::ports_of {cell} {
    variable cell_ports
    set names {}
    if {[dict exists $cell_ports $cell]} {
        foreach site [dict get $cell_ports $cell] {
            if {[lindex $site 0] ni $names} {
                lappend names [lindex $site 0]
            }
        }
    }
    return $names
}

# Labels a port on a rectangle of metal in the edit cell.
proc mildlatch::label_port {name layer x1 y1 x2 y2 {index ""}} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# ---------------------------------------------------------------------
# Placement along x
# ---------------------------------------------------------------------

# A row is a list of items.  A unit item is a dict with keys kind=unit,
# name, device, w, l, left, right, gate (the nets on the left strip, the
# right strip and the gate).  A macro item has kind=macro, name, cell,
# bbox and nets (port -> net).  A space item has kind=space and width
# in um.  Returns the row with x offsets and relative geometry added.
proc mildlatch::row_place {items x0} {
    variable diff_gap
    variable implant_gap
    variable macro_gap

    set placed {}
    set cursor_bbox ""
    set cursor_diff ""
    set last_class  ""
    set extra 0
    foreach item $items {
        switch -- [dict get $item kind] {
            space {
                incr extra [mildlatch::iu [dict get $item width]]
                continue
            }
            unit {
                mildlatch::unit_check $item
                set info [mildlatch::unit [dict get $item device] \
                              [dict get $item w] [dict get $item l]]
                set class [list [dict get $info well] [dict get $info implant]]
                lassign [dict get $info bbox] bx1 by1 bx2 by2
                lassign [dict get $info diff] dx1 dy1 dx2 dy2
                if {$cursor_bbox eq ""} {
                    set ox [expr {$x0 - $bx1 + $extra}]
                } else {
                    set gap 0
                    if {$class ne $last_class} {
                        set gap $implant_gap
                    }
                    set ox [expr {max($cursor_bbox + $gap - $bx1, \
                                      $cursor_diff + $diff_gap - $dx1) + $extra}]
                }
                set cursor_bbox [expr {$ox + $bx2}]
                set cursor_diff [expr {$ox + $dx2}]
                set last_class $class
                dict set item info $info
                dict set item ox $ox
            }
            macro {
                lassign [dict get $item bbox] bx1 by1 bx2 by2
                if {$cursor_bbox eq ""} {
                    set ox [expr {$x0 - $bx1 + $extra}]
                } else {
                    set ox [expr {$cursor_bbox + $macro_gap - $bx1 + $extra}]
                }
                set cursor_bbox [expr {$ox + $bx2}]
                set cursor_diff $cursor_bbox
                set last_class macro
                dict set item ox $ox
            }
            default {
                error "mildlatch: unknown row item kind [dict get $item kind]"
            }
        }
        set extra 0
        lappend placed $item
    }
    return $placed
}

# Terminals of a placed row, relative to the row's body bottom (y = 0 at
# the lowest diffusion edge of its units).
proc mildlatch::row_terminals {row} {
    set terms {}
    foreach item $row {
        if {[dict get $item kind] ne "unit"} {
            continue
        }
        set info [dict get $item info]
        set ox [dict get $item ox]
        set oy [expr {-[lindex [dict get $info diff] 1]}]
        foreach side {left right} {
            lassign [dict get $info $side] x1 y1 x2 y2
            lappend terms [list [dict get $item $side] sd \
                [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1}] [expr {$oy + $y2}]]
        }
        if {[mildlatch::tied_unit $item]} {
            continue
        }
        lassign [dict get $info gate] x1 y1 x2 y2
        lappend terms [list [dict get $item gate] gate \
            [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1}] [expr {$oy + $y2}]]
    }
    return $terms
}

# A unit whose strips and gate share one net, such as an end dummy.
proc mildlatch::tied_unit {item} {
    expr {[dict get $item left] eq [dict get $item right] &&
          [dict get $item left] eq [dict get $item gate]}
}

# Joins both strips and the gate pad of a tied unit with one piece of
# metal1 over its top, so that it needs no gate track.
proc mildlatch::tie_cap {info ox oy} {
    lassign [dict get $info left]  lx1 ly1 lx2 ly2
    lassign [dict get $info right] rx1 ry1 rx2 ry2
    lassign [dict get $info gate]  gx1 gy1 gx2 gy2
    mildlatch::rect metal1 [expr {$ox + $lx1}] [expr {$oy + min($ly2, $ry2) - 20}] \
        [expr {$ox + $rx2}] [expr {$oy + $gy2}]
}

# Macro port tracks of a placed row, relative to the row's body bottom.
proc mildlatch::row_macro_ports {row} {
    set ports {}
    foreach item $row {
        if {[dict get $item kind] ne "macro"} {
            continue
        }
        set ox [dict get $item ox]
        set oy [expr {-[lindex [dict get $item bbox] 1]}]
        dict for {port net} [dict get $item nets] {
            lassign [lindex [mildlatch::port_sites [dict get $item cell] $port] 0] \
                layer x1 y1 x2 y2
            lappend ports [list $net $layer [expr {$ox + $x1}] [expr {$oy + $y1}] \
                               [expr {$ox + $x2}] [expr {$oy + $y2}]]
        }
    }
    return $ports
}

proc mildlatch::row_extent {row} {
    set x1 ""
    set x2 ""
    set top 0
    set diff_x1 ""
    set diff_x2 ""
    foreach item $row {
        set ox [dict get $item ox]
        if {[dict get $item kind] eq "unit"} {
            set info [dict get $item info]
            lassign [dict get $info bbox] bx1 by1 bx2 by2
            lassign [dict get $info diff] dx1 dy1 dx2 dy2
            set top [expr {max($top, $by2 - $dy1)}]
            set diff_x1 [expr {$diff_x1 eq "" ? $ox + $dx1 : min($diff_x1, $ox + $dx1)}]
            set diff_x2 [expr {$diff_x2 eq "" ? $ox + $dx2 : max($diff_x2, $ox + $dx2)}]
        } else {
            lassign [dict get $item bbox] bx1 by1 bx2 by2
            set top [expr {max($top, $by2 - $by1)}]
            set diff_x1 [expr {$diff_x1 eq "" ? $ox + $bx1 : min($diff_x1, $ox + $bx1)}]
            set diff_x2 [expr {$diff_x2 eq "" ? $ox + $bx2 : max($diff_x2, $ox + $bx2)}]
        }
        set x1 [expr {$x1 eq "" ? $ox + $bx1 : min($x1, $ox + $bx1)}]
        set x2 [expr {$x2 eq "" ? $ox + $bx2 : max($x2, $ox + $bx2)}]
    }
    return [list $x1 $x2 $top $diff_x1 $diff_x2]
}

# ---------------------------------------------------------------------
# Track packing
# ---------------------------------------------------------------------

# Left-edge packing of intervals {net x1 x2} into slots.  Two intervals
# share a slot only when they lie at least 40 units (0.2 um) apart; each
# interval is kept whole.  Returns a list of {net x1 x2 slot}.
proc mildlatch::pack_tracks {intervals} {
    set spacing 40
    set slots {}
    set result {}
    foreach interval $intervals {
        if {[llength $interval] != 3
            || ![string is integer -strict [lindex $interval 1]]
            || ![string is integer -strict [lindex $interval 2]]
            || [lindex $interval 1] > [lindex $interval 2]} {
            error "mildlatch: a track must be {net x1 x2} with x1 <= x2, got {$interval}"
        }
    }
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net x1 x2
        set slot 0
        while 1 {
            if {$slot >= [llength $slots]} {
                lappend slots {}
            }
            set free 1
            foreach used [lindex $slots $slot] {
                lassign $used unet ux1 ux2
                if {$x1 < $ux2 + $spacing && $ux1 < $x2 + $spacing} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr slot
        }
        set row [lindex $slots $slot]
        lappend row [list $net $x1 $x2]
        lset slots $slot $row
        lappend result [list $net $x1 $x2 $slot]
    }
    return $result
}

# ---------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------

# Places and routes rows of units in the edit cell.
#   rows     list of rows (bottom row first) as given to row_place
#   options  dict with the keys below
#     x0, y0           lower left corner of the rows
#     columns          1: met3 columns join the regions of a net;
#                      0: met1 jumpers beside the rows
#     center           1: each row is centred on the widest
#     gaps             row index -> extra space in um below that row
#     keep             nets that need a track even with one terminal
#     rails            net -> {x_left x_right}: tracks of that net run
#                      to both x and end in a via1 there
#     rail_nets        nets whose rails run rail_offset outside the rows
#     rail_offset      distance of those rails from the rows
#     rail_rows        net -> row indexes where its rail may be used
#     blocked_columns  x positions where no met3 column may go
# Returns a dict: rows (placed), row_y, bounds, extent {x1 y1 x2 y2},
# sites (net -> list of {layer x1 y1 x2 y2}), columns (net -> x) and
# rails (net -> {x_left x_right}).
proc mildlatch::route_rows {rows options} {
    variable track_pitch
    variable track_half
    variable via1_long
    variable via2_m2_long
    variable m3_half
    variable column_pitch
    variable stub_half
    variable row_gap

    set x0      [dict get $options x0]
    set y0      [dict get $options y0]
    set columns [dict get $options columns]
    set rails   [expr {[dict exists $options rails] ? [dict get $options rails] : {}}]
    set rail_nets [expr {[dict exists $options rail_nets] ? [dict get $options rail_nets] : {}}]
    foreach net $rail_nets {
        dict set rails $net {}
    }
    set keep    [expr {[dict exists $options keep] ? [dict get $options keep] : {}}]

    # Placement along x, each row centred on the widest when asked
    set placed {}
    foreach row $rows {
        lappend placed [mildlatch::row_place $row $x0]
    }
    if {[dict exists $options center] && [dict get $options center]} {
        set widest 0
        foreach row $placed {
            lassign [mildlatch::row_extent $row] ex1 ex2
            set widest [expr {max($widest, $ex2 - $ex1)}]
        }
        set centred {}
        foreach row $rows old $placed {
            lassign [mildlatch::row_extent $old] ex1 ex2
            set shift [expr {(($widest - ($ex2 - $ex1)) / 2 / 5) * 5}]
            lappend centred [mildlatch::row_place $row [expr {$x0 + $shift}]]
        }
        set placed $centred
    }
    set gaps [expr {[dict exists $options gaps] ? [dict get $options gaps] : {}}]

    # Terminals and regions
    set regions {}
    set net_points [dict create]
    set row_index 0
    foreach row $placed {
        set terms [mildlatch::row_terminals $row]
        set macros [mildlatch::row_macro_ports $row]
        foreach term $terms {
            lassign $term net kind x
            if {$net eq ""} {
                continue
            }
            dict lappend net_points $net [list $row_index $kind $x]
        }
        foreach port $macros {
            lassign $port net layer px1 py1 px2 py2
            dict lappend net_points $net [list $row_index macro [expr {($px1 + $px2) / 2}]]
        }
        lappend regions [list $terms $macros]
        incr row_index
    }

    # Both rings share the rail x positions, so a rail net in a row of
    # the other ring would short the supplies through a rail via.
    if {[dict exists $options rail_rows]} {
        dict for {net allowed} [dict get $options rail_rows] {
            if {![dict exists $net_points $net]} {
                continue
            }
            foreach point [dict get $net_points $net] {
                if {[lindex $point 0] ni $allowed} {
                    error "mildlatch: rail $net has a terminal in row [lindex $point 0],\
                        outside its rows $allowed"
                }
            }
        }
    }

    # A lone terminal would get no track and stay open.
    dict for {net points} $net_points {
        if {[llength $points] == 1 && ![dict exists $rails $net] && $net ni $keep} {
            error "mildlatch: net $net has one terminal and is not kept for a port"
        }
    }

    # Nets that need joining across regions
    set joined {}
    dict for {net points} $net_points {
        if {[dict exists $rails $net]} {
            continue
        }
        set kinds {}
        foreach point $points {
            set key [lrange $point 0 1]
            if {$key ni $kinds} {
                lappend kinds $key
            }
        }
        if {[llength $kinds] > 1} {
            lappend joined $net
        }
    }

    # Columns or jumpers
    set extents {}
    foreach row $placed {
        lappend extents [mildlatch::row_extent $row]
    }
    set xmin [lindex [lsort -integer -index 0 $extents] 0 0]
    set xmax [lindex [lsort -integer -decreasing -index 1 $extents] 0 1]
    set dmax [lindex [lsort -integer -decreasing -index 4 $extents] 0 4]

    # Rails run out to the ring's centre lines beside the rows.
    if {[llength $rail_nets] > 0} {
        set offset [dict get $options rail_offset]
        foreach net $rail_nets {
            dict set rails $net [list [expr {$xmin - $offset}] [expr {$xmax + $offset}]]
        }
    }

    set column_x [dict create]
    if {$columns} {
        set taken {}
        if {[dict exists $options blocked_columns]} {
            set taken [dict get $options blocked_columns]
        }
        set order {}
        foreach net $joined {
            set xs {}
            foreach point [dict get $net_points $net] {
                lappend xs [lindex $point 2]
            }
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [tcl::mathfunc::max {*}$xs]
            set want [expr {($lo + $hi) / 2}]
            # Macro tracks bound where a column may land.
            set allow_lo ""
            set allow_hi ""
            foreach r $regions {
                foreach port [lindex $r 1] {
                    lassign $port pnet layer px1 py1 px2 py2
                    if {$pnet ne $net} {
                        continue
                    }
                    set a [expr {$px1 + $via2_m2_long}]
                    set b [expr {$px2 - $via2_m2_long}]
                    set allow_lo [expr {$allow_lo eq "" ? $a : max($allow_lo, $a)}]
                    set allow_hi [expr {$allow_hi eq "" ? $b : min($allow_hi, $b)}]
                }
            }
            lappend order [list $net $want $allow_lo $allow_hi]
        }
        # Tightest windows first
        set sorted {}
        foreach entry $order {
            lassign $entry net want lo hi
            set width [expr {$lo eq "" ? 1000000 : $hi - $lo}]
            lappend sorted [list $width {*}$entry]
        }
        foreach entry [lsort -integer -index 0 $sorted] {
            lassign $entry width net want lo hi
            set best ""
            for {set k 0} {$k < 400} {incr k} {
                foreach sign {1 -1} {
                    set x [expr {$want + $sign * $k * 10}]
                    set x [expr {($x / 5) * 5}]
                    if {$lo ne "" && ($x < $lo || $x > $hi)} {
                        continue
                    }
                    if {$x < $xmin + $m3_half || $x > $xmax - $m3_half} {
                        continue
                    }
                    set clash 0
                    foreach t $taken {
                        if {abs($t - $x) < $column_pitch} {
                            set clash 1
                            break
                        }
                    }
                    if {!$clash} {
                        set best $x
                        break
                    }
                }
                if {$best ne ""} {
                    break
                }
            }
            if {$best eq ""} {
                error "mildlatch: no free column for net $net"
            }
            lappend taken $best
            dict set column_x $net $best
        }
    } else {
        set jx [expr {$dmax + 60 + $stub_half}]
        foreach net $joined {
            dict set column_x $net $jx
            incr jx $track_pitch
        }
    }

    # Tracks per region
    set row_layouts {}
    set row_index 0
    foreach row $placed terms_macros $regions {
        lassign $terms_macros terms macros
        set by_region [dict create sd {} gate {}]
        foreach term $terms {
            lassign $term net kind x ylo yhi
            if {$net ne ""} {
                dict update by_region $kind region {
                    dict lappend region $net $x
                }
            }
        }
        set tracks [dict create]
        foreach kind {sd gate} {
            set intervals {}
            dict for {net xs} [dict get $by_region $kind] {
                if {[dict exists $rails $net]} {
                    lassign [dict get $rails $net] rl rr
                    lappend intervals [list $net [expr {$rl - $via1_long}] [expr {$rr + $via1_long}]]
                    continue
                }
                if {[llength $xs] < 2 && ![dict exists $column_x $net] && $net ni $keep} {
                    continue
                }
                set all $xs
                if {[dict exists $column_x $net]} {
                    lappend all [dict get $column_x $net]
                }
                set lo [tcl::mathfunc::min {*}$all]
                set hi [tcl::mathfunc::max {*}$all]
                lappend intervals [list $net [expr {$lo - $via2_m2_long}] [expr {$hi + $via2_m2_long}]]
            }
            dict set tracks $kind [mildlatch::pack_tracks $intervals]
        }
        lappend row_layouts $tracks
        incr row_index
    }

    # Heights of each row
    set y $y0
    set row_y {}
    set row_geometry {}
    foreach row $placed terms_macros $regions tracks $row_layouts extent $extents {
        lassign $terms_macros terms macros
        lassign $extent ex1 ex2 top

        set sd_top ""
        set gate_top 0
        set body_bottom -26
        foreach term $terms {
            lassign $term net kind x ylo yhi
            if {$kind eq "sd"} {
                set sd_top [expr {$sd_top eq "" ? $yhi : min($sd_top, $yhi)}]
            } else {
                set gate_top [expr {max($gate_top, $yhi)}]
            }
        }
        set sd_slots 0
        foreach t [dict get $tracks sd] {
            set sd_slots [expr {max($sd_slots, [lindex $t 3] + 1)}]
        }
        set gate_slots 0
        foreach t [dict get $tracks gate] {
            set gate_slots [expr {max($gate_slots, [lindex $t 3] + 1)}]
        }
        if {$sd_top eq ""} {
            set sd_top 0
        }
        set sd_first [expr {$sd_top - $via1_long}]
        set sd_last  [expr {$sd_first - ($sd_slots - 1) * $track_pitch}]
        set gate_first [expr {$gate_top + 10}]
        set gate_last  [expr {$gate_first + ($gate_slots - 1) * $track_pitch}]

        set bottom $body_bottom
        if {$sd_slots > 0} {
            set bottom [expr {min($bottom, $sd_last - $via1_long)}]
        }
        set row_top $top
        if {$gate_slots > 0} {
            set row_top [expr {max($row_top, $gate_last + $via1_long)}]
        }
        set row_number [llength $row_y]
        if {[dict exists $gaps $row_number]} {
            incr y [mildlatch::iu [dict get $gaps $row_number]]
        }
        set base [expr {$y - $bottom}]
        lappend row_y $base
        lappend row_geometry [list $sd_first $gate_first $bottom $row_top]
        set y [expr {$base + $row_top + $row_gap}]
    }
    set ytop [expr {$y - $row_gap}]

    # Units and macros
    foreach row $placed base $row_y {
        foreach item $row {
            set ox [dict get $item ox]
            if {[dict get $item kind] eq "unit"} {
                set info [dict get $item info]
                set oy [expr {$base - [lindex [dict get $info diff] 1]}]
                mildlatch::place [dict get $info cell] [dict get $item name] $ox $oy
                if {[mildlatch::tied_unit $item]} {
                    mildlatch::tie_cap $info $ox $oy
                }
            } else {
                set oy [expr {$base - [lindex [dict get $item bbox] 1]}]
                mildlatch::place [dict get $item cell] [dict get $item name] $ox $oy
            }
        }
    }

    # Stubs, vias and tracks
    set sites [dict create]
    set net_tracks [dict create]
    foreach row $placed base $row_y terms_macros $regions tracks $row_layouts geometry $row_geometry {
        lassign $terms_macros terms macros
        lassign $geometry sd_first gate_first
        foreach kind {sd gate} {
            foreach t [dict get $tracks $kind] {
                lassign $t net tx1 tx2 slot
                if {$kind eq "sd"} {
                    set ty [expr {$base + $sd_first - $slot * $track_pitch}]
                } else {
                    set ty [expr {$base + $gate_first + $slot * $track_pitch}]
                }
                mildlatch::rect metal2 $tx1 [expr {$ty - $track_half}] $tx2 [expr {$ty + $track_half}]
                dict lappend sites $net [list metal2 $tx1 [expr {$ty - $track_half}] $tx2 [expr {$ty + $track_half}]]
                dict lappend net_tracks $net $ty
                foreach term $terms {
                    lassign $term tnet tkind x ylo yhi
                    if {$tnet ne $net || $tkind ne $kind} {
                        continue
                    }
                    if {$x < $tx1 || $x > $tx2} {
                        continue
                    }
                    set ylo [expr {$base + $ylo}]
                    set yhi [expr {$base + $yhi}]
                    if {$kind eq "sd"} {
                        if {$ty - $via1_long < $ylo} {
                            mildlatch::rect metal1 [expr {$x - $stub_half}] [expr {$ty - $via1_long}] \
                                [expr {$x + $stub_half}] [expr {$ylo + 10}]
                        }
                    } else {
                        mildlatch::rect metal1 [expr {$x - $stub_half}] [expr {$yhi - 10}] \
                            [expr {$x + $stub_half}] [expr {$ty + $via1_long}]
                    }
                    mildlatch::via1 $x $ty
                }
                if {[dict exists $rails $net]} {
                    foreach rx [dict get $rails $net] {
                        mildlatch::via1 $rx $ty
                    }
                }
            }
        }
        foreach port $macros {
            lassign $port net layer px1 py1 px2 py2
            set py1 [expr {$base + $py1}]
            set py2 [expr {$base + $py2}]
            dict lappend net_tracks $net [expr {($py1 + $py2) / 2}]
            dict lappend sites $net [list $layer $px1 $py1 $px2 $py2]
            if {[dict exists $rails $net]} {
                lassign [dict get $rails $net] rl rr
                set ty [expr {($py1 + $py2) / 2}]
                mildlatch::rect metal2 [expr {$rl - $via1_long}] [expr {$ty - $track_half}] \
                    [expr {$rr + $via1_long}] [expr {$ty + $track_half}]
                mildlatch::via1 $rl $ty
                mildlatch::via1 $rr $ty
            }
        }
    }

    # Columns or jumpers
    dict for {net cx} $column_x {
        set ys [lsort -integer [dict get $net_tracks $net]]
        set lo [lindex $ys 0]
        set hi [lindex $ys end]
        if {$columns} {
            set c1 [expr {$lo - $m3_half}]
            set c2 [expr {$hi + $m3_half}]
            mildlatch::rect metal3 [expr {$cx - $m3_half}] $c1 [expr {$cx + $m3_half}] $c2
            foreach ty $ys {
                mildlatch::via2 $cx $ty
            }
            dict lappend sites $net [list metal3 [expr {$cx - $m3_half}] $c1 [expr {$cx + $m3_half}] $c2]
        } else {
            mildlatch::rect metal1 [expr {$cx - $stub_half}] [expr {$lo - $via1_long}] \
                [expr {$cx + $stub_half}] [expr {$hi + $via1_long}]
            foreach ty $ys {
                mildlatch::via1 $cx $ty
            }
        }
    }

    set jx_max $xmax
    if {!$columns && [dict size $column_x] > 0} {
        set jx_max [expr {max($xmax, [tcl::mathfunc::max {*}[dict values $column_x]] + $via1_long)}]
    }
    set bounds {}
    foreach geometry $row_geometry base $row_y {
        lassign $geometry sd_first gate_first bottom row_top
        lappend bounds [list [expr {$base + $bottom}] [expr {$base + $row_top}]]
    }
    return [dict create rows $placed row_y $row_y bounds $bounds sites $sites columns $column_x rails $rails \
                extent [list $xmin $y0 $jx_max $ytop]]
}

# ---------------------------------------------------------------------
# Top-cell ports and output
# ---------------------------------------------------------------------

# Paints metal over a site of a subcell and labels it as a port of the
# edit cell, so that every port is on metal in the top cell.
proc mildlatch::top_port {name site index} {
    lassign $site layer x1 y1 x2 y2
    mildlatch::rect $layer $x1 $y1 $x2 $y2
    mildlatch::label_port $name $layer $x1 $y1 $x2 $y2 $index
}

# Labels an inner net on metal without making it a port.
proc mildlatch::top_label {name site} {
    lassign $site layer x1 y1 x2 y2
    mildlatch::rect $layer $x1 $y1 $x2 $y2
    mildlatch::label_port $name $layer $x1 $y1 $x2 $y2
}

# Places a subcell with its origin at (x, y) under an instance name.
proc mildlatch::place {cell instance x y} {
    box values $x $y $x $y
    set made [getcell $cell child 0 0]
    select cell $made
    identify $instance
    select clear
    return $instance
}

# Writes the edit cell with its subcells as one GDS file.
proc mildlatch::write_cell {name folder} {
    file mkdir $folder
    load $name
    gds write [file join $folder $name.gds]
}
