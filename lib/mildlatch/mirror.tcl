# ---------------------------------------------------------------------
# mirror.tcl    Interdigitated current mirror with end dummies
# ---------------------------------------------------------------------

package provide mildlatch::mirror 1.0

# Unit items of a mirror for the row router, one row.  The reference is
# diode connected, with its drain and every gate on REF.  nets maps the
# terminals REF, OUT, S and DUMMY to nets of the calling cell.
proc mildlatch::mirror_rows {parameters {nets {}} {prefix U}} {
    set p [mildlatch::mirror_check $parameters]
    set terminals [mildlatch::net_map mirror {REF OUT S DUMMY} $nets]
    set device  [dict get $p device]
    set w       [dict get $p w]
    set l       [dict get $p l]
    set dummies [dict get $p dummies]
    set pattern [mildlatch::mirror_pattern [dict get $p ratio]]

    set letters [concat [lrepeat $dummies D] [split $pattern ""] [lrepeat $dummies D]]
    set count [llength $letters]
    set items {}
    set position 0
    foreach letter $letters {
        switch -- $letter {
            R { lassign {S REF REF} s d g }
            O { lassign {S OUT REF} s d g }
            D { lassign {DUMMY DUMMY DUMMY} s d g }
        }

        set s [dict get $terminals $s]
        set d [dict get $terminals $d]
        set g [dict get $terminals $g]

        # Right of the row centre the unit is mirrored, as in diffpair
        if {2 * $position >= $count} {
            lassign [list $d $s] left right
        } else {
            lassign [list $s $d] left right
        }
        lappend items [dict create kind unit name "${prefix}0_$position" letter $letter \
                           device $device w $w l $l left $left right $right gate $g]
        incr position
    }
    return [list $items]
}

# Draws the mirror in a new cell and returns the cell name.  The ports
# REF, OUT, S and, with dummies, DUMMY are metal2 tracks.
proc mildlatch::mirror {name parameters} {
    set p [mildlatch::mirror_check $parameters]
    if {[lsearch [cellname list allcells] $name] >= 0} {
        error "mirror: cell $name exists already"
    }
    set device  [dict get $p device]
    set dummies [dict get $p dummies]

    set rows [mildlatch::mirror_rows $parameters]

    set parent [cellname list self]
    mildlatch::new_cell $name

    set result [mildlatch::route_rows $rows [dict create x0 0 y0 0 columns 0 \
                                                  keep {REF OUT S DUMMY}]]

    # Unit centres by letter
    set places {}
    set base [lindex [dict get $result row_y] 0]
    foreach item [lindex [dict get $result rows] 0] {
        lappend places [list [dict get $item letter] [dict get $item ox] $base]
    }
    dict set mildlatch::unit_places $name $places

    # Well over the row
    if {[dict get [mildlatch::device_limits $device] well] eq "n"} {
        mildlatch::rect nwell {*}[mildlatch::units_bbox $result]
    }

    # Ports in a fixed order
    set ports {REF OUT S}
    if {$dummies > 0} {
        lappend ports DUMMY
    }
    mildlatch::label_tracks mirror $name $ports [dict get $result sites]

    if {$parent ne ""} {
        load $parent
    }
    return $name
}
