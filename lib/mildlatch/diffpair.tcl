# ---------------------------------------------------------------------
# diffpair.tcl    Common-centroid matched pair with end dummies
# ---------------------------------------------------------------------

package provide mildlatch::diffpair 1.0

namespace eval mildlatch {
    # Placed units of each drawn pair: cell -> list of {letter x y}
    variable unit_places [dict create]
}

# Net of each terminal of a primitive's units: the net that the map
# names, or the terminal's own name.
proc mildlatch::net_map {primitive terminals nets} {
    dict for {terminal net} $nets {
        if {$terminal ni $terminals} {
            error "$primitive: unknown terminal $terminal in the net map"
        }
    }
    set map [dict create]
    foreach terminal $terminals {
        dict set map $terminal \
            [expr {[dict exists $nets $terminal] ? [dict get $nets $terminal] : $terminal}]
    }
    return $map
}

# Rows of unit items of a matched pair, bottom row first, for the row
# router.  nets maps the terminals DA GA SA DB GB SB DUMMY to the nets
# of the cell that places the rows; a terminal not named keeps its own
# name.  Unit names start with prefix.
proc mildlatch::diffpair_rows {parameters {nets {}} {prefix U}} {
    set p [mildlatch::diffpair_check $parameters]
    set device  [dict get $p device]
    set w       [dict get $p w]
    set l       [dict get $p l]
    set dummies [dict get $p dummies]
    set pattern [mildlatch::diffpair_pattern [dict get $p fingers] [dict get $p rows]]
    set terminals [mildlatch::net_map diffpair {DA GA SA DB GB SB DUMMY} $nets]

    set rows {}
    set index 0
    foreach line $pattern {
        set letters [concat [lrepeat $dummies D] [split $line ""] [lrepeat $dummies D]]
        set count [llength $letters]
        set items {}
        set position 0
        foreach letter $letters {
            # Units left of the row centre put their source on the left, the
            # others are mirrored, so each side sees the same drain shape.
            set mirrored [expr {2 * $position >= $count}]
            switch -- $letter {
                A { lassign {SA DA GA} s d g }
                B { lassign {SB DB GB} s d g }
                D { lassign {DUMMY DUMMY DUMMY} s d g }
            }
            set s [dict get $terminals $s]
            set d [dict get $terminals $d]
            set g [dict get $terminals $g]
            if {$mirrored} {
                lassign [list $d $s] left right
            } else {
                lassign [list $s $d] left right
            }
            lappend items [dict create kind unit name "${prefix}${index}_$position" letter $letter \
                               device $device w $w l $l left $left right $right gate $g]
            incr position
        }
        lappend rows $items
        incr index
    }
    return $rows
}

# Draws a matched pair A, B in a new cell and returns the cell name.  A
# has ports DA, GA, SA and B has DB, GB, SB; every terminal of the end
# dummies is on DUMMY, a port only when there are dummies.  The ports are
# met2 tracks.
proc mildlatch::diffpair {name parameters} {
    set p [mildlatch::diffpair_check $parameters]
    if {[lsearch [cellname list allcells] $name] >= 0} {
        error "diffpair: cell $name exists already"
    }
    set device  [dict get $p device]
    set dummies [dict get $p dummies]

    set rows [mildlatch::diffpair_rows $parameters]

    set parent [cellname list self]
    mildlatch::new_cell $name

    set result [mildlatch::route_rows $rows [dict create x0 0 y0 0 columns 0 \
                                                  keep {DA DB SA SB GA GB DUMMY}]]

    # Unit centres by letter
    set places {}
    foreach row [dict get $result rows] base [dict get $result row_y] {
        foreach item $row {
            lappend places [list [dict get $item letter] [dict get $item ox] $base]
        }
    }
    dict set mildlatch::unit_places $name $places

    # One well over both rows
    if {[dict get [mildlatch::device_limits $device] well] eq "n"} {
        mildlatch::rect nwell {*}[mildlatch::units_bbox $result]
    }

    # Ports in a fixed order
    set ports {DA GA SA DB GB SB}
    if {$dummies > 0} {
        lappend ports DUMMY
    }
    mildlatch::label_tracks diffpair $name $ports [dict get $result sites]

    if {$parent ne ""} {
        load $parent
    }
    return $name
}

# Labels each port on the first track of its net, indices from 1, and
# records the track as the port's site.
proc mildlatch::label_tracks {primitive name ports sites} {
    set index 1
    foreach port $ports {
        if {![dict exists $sites $port]} {
            error "$primitive: no track for port $port in $name"
        }
        set site [lindex [dict get $sites $port] 0]
        mildlatch::add_port_site $name $port {*}$site
        mildlatch::label_port $port {*}$site $index
        incr index
    }
}

# Bounding box of every unit placed by route_rows, in internal units.
proc mildlatch::units_bbox {result} {
    set bbox ""
    foreach row [dict get $result rows] base [dict get $result row_y] {
        foreach item $row {
            set info [dict get $item info]
            lassign [dict get $info bbox] bx1 by1 bx2 by2
            set oy [expr {$base - [lindex [dict get $info diff] 1]}]
            set box [list [expr {[dict get $item ox] + $bx1}] [expr {$oy + $by1}] \
                          [expr {[dict get $item ox] + $bx2}] [expr {$oy + $by2}]]
            set bbox [expr {$bbox eq "" ? $box : [mildlatch::bbox_union $bbox $box]}]
        }
    }
    return $bbox
}

# Bounding box of a cell in internal units.
proc mildlatch::cell_bbox {name} {
    set parent [cellname list self]
    load $name
    select top cell
    set bbox [lrange [box values] 0 3]
    select clear
    if {$parent ne ""} {
        load $parent
    }
    return $bbox
}
