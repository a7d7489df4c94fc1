# ---------------------------------------------------------------------
# guardring.tcl    Closed substrate or well tap ring
# ---------------------------------------------------------------------

package provide mildlatch::guardring 1.0

# ---------------------------------------------------------------------
# Ring geometry
# ---------------------------------------------------------------------

# Centre line of the ring's metal in internal units, from a checked
# parameter dict.  The parent routes its supply rails to these lines.
proc mildlatch::guardring_lines {parameters} {
    lassign [dict get $parameters box] llx lly urx ury
    set half [expr {[dict get $parameters width] / 2.0}]
    list [mildlatch::iu [expr {$llx - $half}]] [mildlatch::iu [expr {$lly - $half}]] \
         [mildlatch::iu [expr {$urx + $half}]] [mildlatch::iu [expr {$ury + $half}]]
}

# Paints a ring of the given layer whose centre line is the box
# {x1 y1 x2 y2} and whose width is width (internal units).
proc mildlatch::ring_paint {layer x1 y1 x2 y2 width} {
    set a [expr {$width / 2}]
    set b [expr {$width - $a}]
    mildlatch::rect $layer [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x2 + $b}] [expr {$y1 + $b}]
    mildlatch::rect $layer [expr {$x1 - $a}] [expr {$y2 - $a}] [expr {$x2 + $b}] [expr {$y2 + $b}]
    mildlatch::rect $layer [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x1 + $b}] [expr {$y2 + $b}]
    mildlatch::rect $layer [expr {$x2 - $a}] [expr {$y1 - $a}] [expr {$x2 + $b}] [expr {$y2 + $b}]
}

# ---------------------------------------------------------------------
# Primitive
# ---------------------------------------------------------------------

# Draws the ring in a new cell and returns the cell name.  The cell's
# coordinates are the caller's, so it is placed at the origin.
proc mildlatch::guardring {name parameters {port TAP}} {
    set p [mildlatch::guardring_check $parameters]
    if {[lsearch [cellname list allcells] $name] >= 0} {
        error "guardring: cell $name exists already"
    }

    lassign [mildlatch::guardring_lines $p] x1 y1 x2 y2
    set width [mildlatch::iu [dict get $p width]]
    set type  [dict get $p type]
    if {$type eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }

    set parent [cellname list self]
    mildlatch::new_cell $name

    # Tap and contacts
    mildlatch::ring_paint $tap     $x1 $y1 $x2 $y2 $width
    mildlatch::ring_paint locali   $x1 $y1 $x2 $y2 [expr {max(66, $width - 20)}]
    mildlatch::ring_paint $contact $x1 $y1 $x2 $y2 34

    # Well over the ring and its inside
    if {$type eq "n"} {
        set grow [expr {$width / 2 + 36}]
        mildlatch::rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }

    # Metal
    set sites {}
    if {[dict get $p contacts] eq "met1"} {
        mildlatch::ring_paint mcon   $x1 $y1 $x2 $y2 34
        mildlatch::ring_paint metal1 $x1 $y1 $x2 $y2 [expr {max(58, $width - 24)}]
        set layer metal1
    } else {
        set layer locali
    }
    set half [expr {max(58, $width - 24) / 2}]
    set site [list $layer [expr {$x1 - $half}] [expr {$y1 - $half}] \
                  [expr {$x2 + $half}] [expr {$y1 + $half}]]
    mildlatch::add_port_site $name $port {*}$site
    mildlatch::label_port $port {*}$site 1

    if {$parent ne ""} {
        load $parent
    }
    return $name
}

# ---------------------------------------------------------------------
# Test instance helpers
# ---------------------------------------------------------------------

# Encloses a box of internal units, grown by margin um on every side,
# with a ring of the given type drawn in a new cell and placed at the
# origin of the edit cell.  Returns the ring's cell and centre lines.
proc mildlatch::ring_around {name box type port {margin 0.6}} {
    variable grid
    lassign $box x1 y1 x2 y2
    set inside [list [expr {[mildlatch::um $x1] - $margin}] [expr {[mildlatch::um $y1] - $margin}] \
                     [expr {[mildlatch::um $x2] + $margin}] [expr {[mildlatch::um $y2] + $margin}]]
    set inside [lmap value $inside {expr {round($value / $grid) * $grid}}]
    set parameters [dict create type $type box $inside width 0.43 contacts met1]
    set ring [mildlatch::guardring $name $parameters $port]
    mildlatch::place $ring ring 0 0
    list $ring [mildlatch::guardring_lines [mildlatch::guardring_check $parameters]]
}

# Ties a metal2 track to both vertical sides of a ring, through a strap
# along the track and a via1 on each centre line.
proc mildlatch::tie_to_ring {site lines} {
    lassign $site layer x1 y1 x2 y2
    lassign $lines rx1 ry1 rx2 ry2
    set ty [expr {($y1 + $y2) / 2}]
    mildlatch::rect metal2 [expr {$rx1 - 32}] $y1 [expr {$rx2 + 32}] $y2
    mildlatch::via1 $rx1 $ty
    mildlatch::via1 $rx2 $ty
}
