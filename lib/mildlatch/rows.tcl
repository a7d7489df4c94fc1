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
    variable via3_half     32
    variable via3_m3_grow  18
    variable via3_m4_grow  6
    variable m3_half       33
    variable column_pitch  126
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

# The metal3 pad of a via3 is larger than the enclosure needs, so that
# it holds the minimum metal3 area of 0.24 um2 on its own.
proc mildlatch::via3 {x y} {
    variable via3_half
    variable via3_m3_grow
    variable via3_m4_grow
    set h  $via3_half
    set g3 [expr {$h + $via3_m3_grow}]
    set g4 [expr {$h + $via3_m4_grow}]
    mildlatch::rect metal3 [expr {$x - $g3}] [expr {$y - $g3}] [expr {$x + $g3}] [expr {$y + $g3}]
    mildlatch::rect metal4 [expr {$x - $g4}] [expr {$y - $g4}] [expr {$x + $g4}] [expr {$y + $g4}]
    mildlatch::rect via3   [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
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
# Mirror images
# ---------------------------------------------------------------------

# Net -> mirror image for a list of pairs {A1 B1 A2 B2 ...}.  Nets that
# are not named are their own image.
proc mildlatch::mirror_map {pairs} {
    if {[llength $pairs] % 2 != 0} {
        error "mildlatch: mirror pairs must come in twos, got {$pairs}"
    }
    set map [dict create]
    foreach {a b} $pairs {
        if {$a eq $b || [dict exists $map $a] || [dict exists $map $b]} {
            error "mildlatch: net $a or $b is named twice in the mirror pairs"
        }
        dict set map $a $b
        dict set map $b $a
    }
    return $map
}

proc mildlatch::mirror_of {map net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
}

# ---------------------------------------------------------------------
# Routing steps
# ---------------------------------------------------------------------

# Places each row along x, centred on the widest when asked.  Returns
# the placed rows and twice the x of the centre line, or an empty axis
# when the rows are not centred.
proc mildlatch::RoutePlace {rows options} {
    set x0 [dict get $options x0]
    set placed {}
    foreach row $rows {
        lappend placed [mildlatch::row_place $row $x0]
    }
    if {!([dict exists $options center] && [dict get $options center])} {
        return [list $placed ""]
    }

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
    return [list $centred [expr {2 * $x0 + $widest}]]
}

# Terminals and macro ports of each row, and every point of each net as
# {row kind x}.
proc mildlatch::RouteTerminals {placed} {
    set regions {}
    set net_points [dict create]
    set row_index 0
    foreach row $placed {
        set terms [mildlatch::row_terminals $row]
        set macros [mildlatch::row_macro_ports $row]
        foreach term $terms {
            lassign $term net kind x
            if {$net ne ""} {
                dict lappend net_points $net [list $row_index $kind $x]
            }
        }
        foreach port $macros {
            lassign $port net layer px1 py1 px2 py2
            dict lappend net_points $net [list $row_index macro [expr {($px1 + $px2) / 2}]]
        }
        lappend regions [list $terms $macros]
        incr row_index
    }
    list $regions $net_points
}

# Refuses a rail in a row of the other ring and a lone terminal, and
# returns the nets that need joining across regions or down to y0.
proc mildlatch::RouteNets {net_points rails keep reach options} {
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
        if {[llength $points] == 1 && ![dict exists $rails $net]
            && $net ni $keep && $net ni $reach} {
            error "mildlatch: net $net has one terminal and is not kept for a port"
        }
    }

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
        if {[llength $kinds] > 1 || $net in $reach} {
            lappend joined $net
        }
    }
    return $joined
}

# Wanted x of a net's column and the window that its macro tracks allow.
proc mildlatch::ColumnWish {net net_points regions} {
    variable via2_m2_long
    set xs {}
    foreach point [dict get $net_points $net] {
        lappend xs [lindex $point 2]
    }
    set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set lo ""
    set hi ""
    foreach region $regions {
        foreach port [lindex $region 1] {
            lassign $port pnet layer px1 py1 px2 py2
            if {$pnet ne $net} {
                continue
            }
            set a [expr {$px1 + $via2_m2_long}]
            set b [expr {$px2 - $via2_m2_long}]
            set lo [expr {$lo eq "" ? $a : max($lo, $a)}]
            set hi [expr {$hi eq "" ? $b : min($hi, $b)}]
        }
    }
    list $want $lo $hi
}

# Nearest free column x to want.  The candidates are a 10-unit grid
# about want and the places one pitch beside each taken column, which
# pack columns tightly.  A mirrored search keeps x left of the axis and
# needs its image free too.  Columns share an x when their channels
# {first last} leave a whole channel between them; taken holds
# {x first last}.
proc mildlatch::ColumnSearch {want lo hi xmin xmax taken axis2 rows} {
    variable column_pitch
    variable m3_half
    set places [list $want]
    for {set k 1} {$k < 400} {incr k} {
        lappend places [expr {(($want + $k * 10) / 5) * 5}] [expr {(($want - $k * 10) / 5) * 5}]
    }
    foreach t $taken {
        lappend places [expr {[lindex $t 0] - $column_pitch}] [expr {[lindex $t 0] + $column_pitch}]
    }
    set ordered {}
    foreach x [lsort -integer -unique $places] {
        lappend ordered [list [expr {abs($x - $want)}] $x]
    }
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $ordered]] {
        set x [lindex $entry 1]
        if {$lo ne "" && ($x < $lo || $x > $hi)} {
            continue
        }
        if {$x < $xmin + $m3_half || $x > $xmax - $m3_half} {
            continue
        }
        set candidates [list $x]
        if {$axis2 ne ""} {
            if {$axis2 - 2 * $x < $column_pitch} {
                continue
            }
            lappend candidates [expr {$axis2 - $x}]
        }
        set clear 1
        foreach c $candidates {
            set clear [expr {$clear && [mildlatch::ColumnClear $c $rows $taken]}]
        }
        if {$clear} {
            return $candidates
        }
    }
    return ""
}

# True when a column at x over the channels {first last} keeps the pitch
# from every taken column whose channels come within one of its own.
proc mildlatch::ColumnClear {x rows taken} {
    variable column_pitch
    lassign $rows first last
    foreach t $taken {
        lassign $t tx tfirst tlast
        if {abs($tx - $x) < $column_pitch && $first <= $tlast + 1 && $tfirst <= $last + 1} {
            return 0
        }
    }
    return 1
}

# Column x positions (net -> list of x), tightest windows first.  With
# mirror pairs, each other net that reaches y0 takes the axis or a
# mirrored pair of x, then the first net of each pair takes the x
# nearest its wish left of the axis and its partner the image of that x,
# and the remaining nets take the nearest free x.
proc mildlatch::RouteColumns {joined net_points regions xmin xmax options axis2 reach} {
    variable column_pitch
    set taken {}
    if {[dict exists $options blocked_columns]} {
        foreach x [dict get $options blocked_columns] {
            lappend taken [list $x -1000000 1000000]
        }
    }
    set map {}
    set firsts {}
    if {$axis2 ne ""} {
        set pairs [dict get $options mirror]
        set map [mildlatch::mirror_map $pairs]
        foreach {a b} $pairs {
            lappend firsts $a
        }
    }

    foreach {a b} [expr {$axis2 ne "" ? $pairs : {}}] {
        if {($a in $joined) != ($b in $joined) || ($a in $reach) != ($b in $reach)} {
            error "mildlatch: mirror pair $a $b must both have columns and reach alike"
        }
    }

    set order {}
    foreach net $joined {
        lassign [mildlatch::ColumnWish $net $net_points $regions] want lo hi
        set width [expr {$lo eq "" ? 1000000 : $hi - $lo}]
        set image [mildlatch::mirror_of $map $net]
        set class 2
        if {$image ne $net} {
            if {$net ni $firsts} {
                continue
            }
            set class 0
        } elseif {$axis2 ne "" && $net in $reach} {
            set class 1
        }
        # Channels that the column passes, numbered 2 r for the source
        # and drain channel of row r and 2 r + 1 for its gate channel.
        set indexes {}
        foreach member [lsort -unique [list $net $image]] {
            foreach point [dict get $net_points $member] {
                lassign $point row kind
                if {$kind ne "gate"} {
                    lappend indexes [expr {2 * $row}]
                }
                if {$kind ne "sd"} {
                    lappend indexes [expr {2 * $row + 1}]
                }
            }
        }
        set rows [list [tcl::mathfunc::min {*}$indexes] [tcl::mathfunc::max {*}$indexes]]
        if {$net in $reach} {
            lset rows 0 -1
        }
        # The nets about the axis go first, so that one of them gets it.
        set rank [dict get {1 0  0 1  2 2} $class]
        lappend order [list $rank $width $class $net $want $lo $hi $rows]
    }

    set column_x [dict create]
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $order]] {
        lassign $entry rank width class net want lo hi rows
        set found ""
        switch -- $class {
            0 {
                set found [mildlatch::ColumnSearch [expr {min($want, ($axis2 - $column_pitch) / 2)}] \
                               $lo $hi $xmin $xmax $taken $axis2 $rows]
            }
            1 {
                set middle [expr {$axis2 / 2}]
                if {$axis2 % 2 == 0 && [mildlatch::ColumnClear $middle $rows $taken]} {
                    set found [list $middle]
                }
                if {$found eq ""} {
                    set found [mildlatch::ColumnSearch [expr {($axis2 - $column_pitch) / 2}] \
                                   $lo $hi $xmin $xmax $taken $axis2 $rows]
                }
            }
            2 {
                set found [mildlatch::ColumnSearch $want $lo $hi $xmin $xmax $taken "" $rows]
            }
        }
        if {$found eq ""} {
            error "mildlatch: no free column for net $net"
        }
        foreach x $found {
            lappend taken [list $x {*}$rows]
        }
        if {$class == 0} {
            dict set column_x $net [list [lindex $found 0]]
            dict set column_x [mildlatch::mirror_of $map $net] [list [lindex $found 1]]
        } else {
            dict set column_x $net $found
        }
    }
    return $column_x
}

# Metal1 jumpers beside the rows join the regions of a net when there
# are no columns.
proc mildlatch::RouteJumpers {joined dmax} {
    variable stub_half
    variable track_pitch
    set column_x [dict create]
    set jx [expr {$dmax + 60 + $stub_half}]
    foreach net $joined {
        dict set column_x $net [list $jx]
        incr jx $track_pitch
    }
    return $column_x
}

# Tracks of each region as {net x1 x2 slot} per kind (sd, gate).
proc mildlatch::RouteChannels {regions rails column_x keep ties} {
    variable via1_long
    variable via2_m2_long
    set layouts {}
    set row_index 0
    foreach terms_macros $regions {
        set terms [lindex $terms_macros 0]
        set by_region [dict create sd {} gate {}]
        foreach term $terms {
            lassign $term net kind x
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
                if {$kind eq "sd" && [dict exists $ties $net]
                    && $row_index in [dict get $ties $net]} {
                    continue
                }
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
                    lappend all {*}[dict get $column_x $net]
                }
                set lo [tcl::mathfunc::min {*}$all]
                set hi [tcl::mathfunc::max {*}$all]
                lappend intervals [list $net [expr {$lo - $via2_m2_long}] [expr {$hi + $via2_m2_long}]]
            }
            dict set tracks $kind [mildlatch::pack_tracks $intervals]
        }
        lappend layouts $tracks
        incr row_index
    }
    return $layouts
}

# Rail nets tied sideways: in the listed rows each source or drain strip
# of the net must be the outermost strip of its row, and a metal1 bar
# joins it to the rail line beside the row, so it needs no track.
# Returns the bars as {x1 y1 x2 y2}, found before anything is drawn.
proc mildlatch::RouteTies {row_y regions rails ties} {
    variable stub_half
    set bars {}
    set row_index 0
    foreach base $row_y terms_macros $regions {
        set terms [lindex $terms_macros 0]
        set xs {}
        foreach term $terms {
            if {[lindex $term 1] eq "sd"} {
                lappend xs [lindex $term 2]
            }
        }
        dict for {net rows} $ties {
            if {$row_index ni $rows} {
                continue
            }
            if {![dict exists $rails $net]} {
                error "mildlatch: tied net $net has no rail"
            }
            lassign [dict get $rails $net] rl rr
            foreach term $terms {
                lassign $term tnet kind x ylo yhi
                if {$tnet ne $net || $kind ne "sd"} {
                    continue
                }
                if {$x == [tcl::mathfunc::min {*}$xs]} {
                    set x1 $rl
                    set x2 [expr {$x + $stub_half}]
                } elseif {$x == [tcl::mathfunc::max {*}$xs]} {
                    set x1 [expr {$x - $stub_half}]
                    set x2 $rr
                } else {
                    error "mildlatch: tied net $net has a strip inside row $row_index"
                }
                lappend bars [list $x1 [expr {$base + $ylo}] $x2 [expr {$base + $yhi}]]
            }
        }
        incr row_index
    }
    return $bars
}

# Height of each row from its tracks: base y of each row's body and
# {sd_first gate_first bottom top} relative to that base.
proc mildlatch::RouteHeights {placed regions layouts extents y0 gaps} {
    variable track_pitch
    variable via1_long
    variable row_gap
    set y $y0
    set row_y {}
    set row_geometry {}
    foreach row $placed terms_macros $regions tracks $layouts extent $extents {
        set terms [lindex $terms_macros 0]
        set top [lindex $extent 2]
        set sd_top ""
        set gate_top 0
        foreach term $terms {
            lassign $term net kind x ylo yhi
            if {$kind eq "sd"} {
                set sd_top [expr {$sd_top eq "" ? $yhi : min($sd_top, $yhi)}]
            } else {
                set gate_top [expr {max($gate_top, $yhi)}]
            }
        }
        if {$sd_top eq ""} {
            set sd_top 0
        }
        set slots [dict create sd 0 gate 0]
        foreach kind {sd gate} {
            foreach t [dict get $tracks $kind] {
                dict set slots $kind [expr {max([dict get $slots $kind], [lindex $t 3] + 1)}]
            }
        }
        set sd_first   [expr {$sd_top - $via1_long}]
        set sd_last    [expr {$sd_first - ([dict get $slots sd] - 1) * $track_pitch}]
        set gate_first [expr {$gate_top + 10}]
        set gate_last  [expr {$gate_first + ([dict get $slots gate] - 1) * $track_pitch}]

        set bottom -26
        if {[dict get $slots sd] > 0} {
            set bottom [expr {min($bottom, $sd_last - $via1_long)}]
        }
        if {[dict get $slots gate] > 0} {
            set top [expr {max($top, $gate_last + $via1_long)}]
        }
        if {[dict exists $gaps [llength $row_y]]} {
            incr y [mildlatch::iu [dict get $gaps [llength $row_y]]]
        }
        set base [expr {$y - $bottom}]
        lappend row_y $base
        lappend row_geometry [list $sd_first $gate_first $bottom $top]
        set y [expr {$base + $top + $row_gap}]
    }
    list $row_y $row_geometry [expr {$y - $row_gap}]
}

proc mildlatch::RouteDrawUnits {placed row_y} {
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
}

# Stubs from the terminals to one track, with their via1.
proc mildlatch::DrawStubs {terms net kind tx1 tx2 ty base} {
    variable via1_long
    variable stub_half
    foreach term $terms {
        lassign $term tnet tkind x ylo yhi
        if {$tnet ne $net || $tkind ne $kind || $x < $tx1 || $x > $tx2} {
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
}

# Tracks, stubs and rail vias; returns {sites net_tracks}.
proc mildlatch::RouteDrawTracks {placed row_y regions layouts geometries rails} {
    variable track_pitch
    variable track_half
    variable via1_long
    set sites [dict create]
    set net_tracks [dict create]
    foreach base $row_y terms_macros $regions tracks $layouts geometry $geometries {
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
                set box [list $tx1 [expr {$ty - $track_half}] $tx2 [expr {$ty + $track_half}]]
                mildlatch::rect metal2 {*}$box
                dict lappend sites $net [list metal2 {*}$box]
                dict lappend net_tracks $net $ty
                mildlatch::DrawStubs $terms $net $kind $tx1 $tx2 $ty $base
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
            set ty  [expr {($py1 + $py2) / 2}]
            dict lappend net_tracks $net $ty
            dict lappend sites $net [list $layer $px1 $py1 $px2 $py2]
            if {[dict exists $rails $net]} {
                lassign [dict get $rails $net] rl rr
                mildlatch::rect metal2 [expr {$rl - $via1_long}] [expr {$ty - $track_half}] \
                    [expr {$rr + $via1_long}] [expr {$ty + $track_half}]
                mildlatch::via1 $rl $ty
                mildlatch::via1 $rr $ty
            }
        }
    }
    list $sites $net_tracks
}

# Metal3 columns, or metal1 jumpers, through every track of a net.  The
# column of a net that reaches y0 runs down to y0.
proc mildlatch::RouteDrawColumns {column_x net_tracks columns reach y0 sites_name} {
    upvar 1 $sites_name sites
    variable m3_half
    variable stub_half
    variable via1_long
    dict for {net xs} $column_x {
        set ys [lsort -integer [dict get $net_tracks $net]]
        set lo [lindex $ys 0]
        set hi [lindex $ys end]
        foreach cx $xs {
            if {$columns} {
                set c1 [expr {$net in $reach ? $y0 : $lo - $m3_half}]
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
    }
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
#     mirror           pairs {A1 B1 A2 B2 ...}, with centre 1: the
#                      columns of each pair are mirror images about the
#                      centre line of the rows
#     reach            nets whose columns run down to y0, where the
#                      image of the cell rotated by 180 degrees about
#                      (axis, y0) continues them; with mirror pairs each
#                      such net that is not in a pair gets a column on
#                      the axis or a mirrored pair of columns
#     gaps             row index -> extra space in um below that row
#     keep             nets that need a track even with one terminal
#     rails            net -> {x_left x_right}: tracks of that net run
#                      to both x and end in a via1 there
#     rail_nets        nets whose rails run rail_offset outside the rows
#     rail_offset      distance of those rails from the rows
#     rail_rows        net -> row indexes where its rail may be used
#     ties             rail net -> row indexes where its strips are all at
#                      the ends of the row and join the rail line by a
#                      metal1 bar instead of a track
#     blocked_columns  x positions where no met3 column may go
# Returns a dict: rows (placed), row_y, bounds, extent {x1 y1 x2 y2},
# sites (net -> list of {layer x1 y1 x2 y2}), columns (net -> list of
# x), rails (net -> {x_left x_right}) and axis2 (twice the x of the
# centre line, or empty without mirror pairs).
proc mildlatch::route_rows {rows options} {
    variable via1_long

    set columns [dict get $options columns]
    set keep [expr {[dict exists $options keep] ? [dict get $options keep] : {}}]
    set gaps [expr {[dict exists $options gaps] ? [dict get $options gaps] : {}}]
    set rails [expr {[dict exists $options rails] ? [dict get $options rails] : {}}]
    set rail_nets [expr {[dict exists $options rail_nets] ? [dict get $options rail_nets] : {}}]
    foreach net $rail_nets {
        dict set rails $net {}
    }

    set reach [expr {[dict exists $options reach] ? [dict get $options reach] : {}}]

    lassign [mildlatch::RoutePlace $rows $options] placed axis2
    if {![dict exists $options mirror]} {
        set axis2 ""
    } elseif {$axis2 eq "" || !$columns} {
        error "mildlatch: mirror pairs need centred rows and columns"
    }
    foreach net $reach {
        if {[dict exists $rails $net]} {
            error "mildlatch: rail $net cannot reach y0"
        }
    }
    lassign [mildlatch::RouteTerminals $placed] regions net_points
    set joined [mildlatch::RouteNets $net_points $rails $keep $reach $options]

    # Extent of the rows
    set extents {}
    foreach row $placed {
        lappend extents [mildlatch::row_extent $row]
    }
    set xmin [lindex [lsort -integer -index 0 $extents] 0 0]
    set xmax [lindex [lsort -integer -decreasing -index 1 $extents] 0 1]
    set dmax [lindex [lsort -integer -decreasing -index 4 $extents] 0 4]

    # Rails run out to the ring's centre lines beside the rows.
    foreach net $rail_nets {
        set offset [dict get $options rail_offset]
        dict set rails $net [list [expr {$xmin - $offset}] [expr {$xmax + $offset}]]
    }

    if {$columns} {
        set column_x [mildlatch::RouteColumns $joined $net_points $regions $xmin $xmax \
                          $options $axis2 $reach]
    } else {
        set column_x [mildlatch::RouteJumpers $joined $dmax]
    }
    set ties [expr {[dict exists $options ties] ? [dict get $options ties] : {}}]
    set layouts [mildlatch::RouteChannels $regions $rails $column_x $keep $ties]
    lassign [mildlatch::RouteHeights $placed $regions $layouts $extents \
                 [dict get $options y0] $gaps] row_y geometries ytop

    set bars [mildlatch::RouteTies $row_y $regions $rails $ties]

    mildlatch::RouteDrawUnits $placed $row_y
    lassign [mildlatch::RouteDrawTracks $placed $row_y $regions $layouts $geometries $rails] \
        sites net_tracks
    mildlatch::RouteDrawColumns $column_x $net_tracks $columns $reach [dict get $options y0] sites
    foreach bar $bars {
        mildlatch::rect metal1 {*}$bar
    }

    set jx_max $xmax
    if {!$columns && [dict size $column_x] > 0} {
        set jx_max [expr {max($xmax, [tcl::mathfunc::max {*}[concat {*}[dict values $column_x]]] + $via1_long)}]
    }
    set bounds {}
    foreach geometry $geometries base $row_y {
        lassign $geometry sd_first gate_first bottom row_top
        lappend bounds [list [expr {$base + $bottom}] [expr {$base + $row_top}]]
    }
    return [dict create rows $placed row_y $row_y bounds $bounds sites $sites columns $column_x \
                rails $rails extent [list $xmin [dict get $options y0] $jx_max $ytop] axis2 $axis2]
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

# Places a subcell with its origin at (x, y) under an instance name,
# turned by orientation (0, 90, 180 or 270 degrees) about that origin,
# or flipped by h (x to -x) or v (y to -y).
proc mildlatch::place {cell instance x y {orientation 0}} {
    if {$orientation ni {0 90 180 270 h v}} {
        error "mildlatch: orientation must be 0, 90, 180, 270, h or v, got $orientation"
    }
    box values $x $y $x $y
    set made [getcell $cell child 0 0 $orientation]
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
