# ---------------------------------------------------------------------
# mildlatch.tcl    Loads the layout primitive library into Magic
# ---------------------------------------------------------------------

package provide mildlatch 1.0

namespace eval mildlatch {
    variable library [file dirname [file normalize [info script]]]
}

foreach part {params devices rows guardring diffpair mirror tile} {
    source [file join $mildlatch::library mildlatch $part.tcl]
}

# Magic draws in internal units of 5 nm here.
if {[info commands box] ne ""} {
    units internal
    snap internal
    set mildlatch::lambda_units [expr {[lindex [tech lambda] 1] / [lindex [tech lambda] 0]}]
}
