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

cleanupTests
