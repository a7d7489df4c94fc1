# ---------------------------------------------------------------------
# rows.test    Track packing of the row router
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib mildlatch params.tcl]
source [file join $root lib mildlatch rows.tcl]

proc slots_of {packed} {
    set result {}
    foreach track [lsort -index 0 $packed] {
        lappend result [lindex $track 0] [lindex $track 3]
    }
    return $result
}

# ---------------------------------------------------------------------
# Packing
# ---------------------------------------------------------------------

test pack-disjoint {tracks far apart share the first slot} -body {
    slots_of [mildlatch::pack_tracks {{A 0 100} {B 200 300}}]
} -result {A 0 B 0}

test pack-overlap {overlapping tracks take separate slots} -body {
    slots_of [mildlatch::pack_tracks {{A 0 100} {B 50 300}}]
} -result {A 0 B 1}

test pack-overlap-reversed {the same tracks given in the other order pack alike} -body {
    slots_of [mildlatch::pack_tracks {{B 50 300} {A 0 100}}]
} -result {A 0 B 1}

test pack-spacing-inside {a gap of 39 units, just under the 40 unit spacing, splits the slot} -body {
    slots_of [mildlatch::pack_tracks {{A 0 100} {B 139 300}}]
} -result {A 0 B 1}

test pack-spacing-outside {a gap of 40 units shares the slot} -body {
    slots_of [mildlatch::pack_tracks {{A 0 100} {B 140 300}}]
} -result {A 0 B 0}

test pack-reuse {a later track drops back into a freed slot} -body {
    slots_of [mildlatch::pack_tracks {{A 0 100} {B 50 300} {C 400 500}}]
} -result {A 0 B 1 C 0}

test pack-empty {no tracks pack into no slots} -body {
    mildlatch::pack_tracks {}
} -result {}

test pack-garbled {a track without its ends is refused} -body {
    mildlatch::pack_tracks {{A 0}}
} -returnCodes error -match glob -result {*must be {net x1 x2}*}

test pack-inverted {a track whose ends are swapped is refused} -body {
    mildlatch::pack_tracks {{A 100 0}}
} -returnCodes error -match glob -result {*x1 <= x2*}

test pack-text {a track with text for an end is refused} -body {
    mildlatch::pack_tracks {{A 0 abc}}
} -returnCodes error -match glob -result {*must be {net x1 x2}*}

# ---------------------------------------------------------------------
# Tied units
# ---------------------------------------------------------------------

test tied-dummy {a unit with one net on every terminal is tied} -body {
    mildlatch::tied_unit {left VDD right VDD gate VDD}
} -result 1

foreach {name item} {
    gate  {left VDD right VDD gate BL}
    left  {left DA right VDD gate VDD}
    right {left VDD right DA gate VDD}
} {
    test tied-not-$name "a unit with a different $name net is not tied" -body {
        mildlatch::tied_unit $item
    } -result 0
}

# ---------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------

# Points {row kind x} of each net, for a cell 2000 units wide whose
# centre line is at x = 1000 (axis2 = 2000).
proc columns_of {points options {reach {}}} {
    set joined [dict keys $points]
    mildlatch::RouteColumns $joined $points {} 0 2000 $options 2000 $reach
}

set pair_points {
    DA  {{0 sd 300} {1 sd 500}}
    DB  {{0 sd 1700} {1 sd 1500}}
}

test column-pair-image {the partner of a mirror pair takes the image of the first column} -body {
    set found [columns_of $pair_points {mirror {DA DB}}]
    list [expr {[dict get $found DA] + [dict get $found DB]}] [expr {[dict get $found DA] < 1000}]
} -result {2000 1}

test column-pair-order {naming the pair the other way round puts the other net on the left} -body {
    set found [columns_of $pair_points {mirror {DB DA}}]
    list [expr {[dict get $found DB] < 1000}] [expr {[dict get $found DA] + [dict get $found DB]}]
} -result {1 2000}

test column-axis {a net that reaches y0 and is in no pair takes the axis} -body {
    dict get [columns_of {TAIL {{0 sd 200} {0 sd 1800}}} {mirror {DA DB}} TAIL] TAIL
} -result 1000

test column-axis-taken {a second such net takes a mirrored pair of columns beside it} -body {
    set found [columns_of {TAIL {{0 sd 200} {0 sd 1800}} SAEB {{0 gate 200} {1 gate 1800}}} \
                   {mirror {DA DB}} {TAIL SAEB}]
    lassign [dict get $found SAEB] left right
    list [dict get $found TAIL] [expr {$left + $right}] [expr {abs($left - 1000) >= 126}]
} -result {1000 2000 1}

test column-share-apart {a column clear of a reaching column by a whole channel shares its x} -body {
    set points {TAIL {{0 sd 200} {0 sd 1800}} Q {{2 sd 1000} {3 gate 1000}}}
    dict get [columns_of $points {mirror {DA DB}} TAIL] Q
} -result 1000

test column-share-adjacent {a column in the next channel keeps a pitch away} -body {
    set points {TAIL {{0 sd 200} {0 sd 1800}} Q {{0 gate 1000} {3 gate 1000}}}
    expr {abs([dict get [columns_of $points {mirror {DA DB}} TAIL] Q] - 1000) >= 126}
} -result 1

test column-beside {a free column packs one pitch beside a taken one, the lower x on a tie} -body {
    mildlatch::ColumnSearch 1000 "" "" 0 2000 {{1000 0 5}} "" {0 5}
} -result 874

test column-beside-right {with the left side walled off the column goes one pitch right} -body {
    mildlatch::ColumnSearch 1000 "" "" 0 2000 {{1000 0 5} {874 0 5} {800 0 5}} "" {0 5}
} -result 1126

test column-full {no free place left is an error} -body {
    mildlatch::RouteColumns {A B} {A {{0 sd 100} {1 sd 100}} B {{0 sd 150} {1 sd 150}}} {} \
        0 200 {} "" {}
} -returnCodes error -match glob -result {*no free column for net B*}

test column-reach-unequal {a pair with one net reaching y0 and one not is refused} -body {
    columns_of $pair_points {mirror {DA DB}} DA
} -returnCodes error -match glob -result {*DA DB must both*}

test column-pair-half {a mirror pair with a column for only one of its nets is refused} -body {
    mildlatch::RouteColumns {DB} {DB {{0 sd 1700} {1 sd 1500}} DA {{0 sd 300}}} {} \
        0 2000 {mirror {DA DB}} 2000 {}
} -returnCodes error -match glob -result {*DA DB must both*}

test tie-inside {a tied net with a strip inside its row is refused before drawing} -body {
    mildlatch::RouteTies {0} {{{{VDD sd 100 0 50} {VDD sd 300 0 50} {TAIL sd 500 0 50}} {}}} \
        {VDD {0 900}} {VDD 0}
} -returnCodes error -match glob -result {*VDD has a strip inside row 0*}

test tie-ends {tied strips at both ends of a row give a bar to each rail line} -body {
    mildlatch::RouteTies {1000} {{{{VDD sd 100 0 50} {TAIL sd 300 0 50} {VDD sd 500 0 50}} {}}} \
        {VDD {-50 650}} {VDD 0}
} -result {{-50 1000 126 1050} {474 1000 650 1050}}

test tie-no-rail {a tied net without a rail is refused} -body {
    mildlatch::RouteTies {0} {{{{VDD sd 100 0 50}} {}}} {} {VDD 0}
} -returnCodes error -match glob -result {*VDD has no rail*}

test mirror-odd {mirror pairs must come in twos} -body {
    mildlatch::mirror_map {DA DB LA}
} -returnCodes error -match glob -result {*in twos*}

test mirror-twice {a net named in two pairs is refused} -body {
    mildlatch::mirror_map {DA DB DA LA}
} -returnCodes error -match glob -result {*named twice*}

test mirror-self {a net paired with itself is refused} -body {
    mildlatch::mirror_map {DA DA}
} -returnCodes error -match glob -result {*named twice*}

cleanupTests
