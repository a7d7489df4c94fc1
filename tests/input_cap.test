# ---------------------------------------------------------------------
# input_cap.test    Input capacitance bench on its capacitive stand-in
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchrun.tcl]

# A leak of 8.9 Mohm beside 20 fF puts the pin at 84.9 degrees at 10 MHz,
# and 9.3 Mohm at 85.1 degrees. Beside 5 fF the same two angles take
# 35.7 Mohm and 37.1 Mohm.
namespace eval ::input_cap_cases {
    variable standin    [file join [file dirname [file normalize [info script]]] \
                                cases input_cap puf_sa_standin.spice]
    variable tolerance  0.01
    variable bitline    {below 8.9e6 above 9.3e6}
    variable control    {below 35.7e6 above 37.1e6}
    variable missing    benchrun_no_such_ngspice
    variable copies     {}
}

# The stand-in of this bench replaces the shared one for one run only,
# since every test file runs in the same interpreter.
proc ::input_cap_cases::run {{parameters {}} {bench input_cap} {ngspice ngspice}} {
    variable standin

    set shared $benchrun::standin
    set benchrun::standin $standin
    try {
        return [benchrun::run $bench $parameters $ngspice]
    } finally {
        set benchrun::standin $shared
    }
}

proc ::input_cap_cases::near {figures name target} {
    variable tolerance

    if {![dict exists $figures $name]} {
        return "no $name printed"
    }
    set value [dict get $figures $name]
    if {abs($value - $target) <= $tolerance} {
        return ok
    }
    return "$name = $value is not within $tolerance of $target"
}

proc ::input_cap_cases::declined {figures name message} {
    if {[dict exists $figures $name]} {
        return "printed $name = [dict get $figures $name]"
    }
    if {![benchrun::said $message]} {
        return "printed no \"$message\""
    }
    return declined
}

# A broken copy of the bench is written outside the project and removed at
# the end of the file.
proc ::input_cap_cases::broken {pattern replacement} {
    variable copies

    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base input_cap_cases_[pid]]
    file mkdir $folder
    lappend copies $folder

    set text [benchrun::Read [file join $benchrun::benches input_cap.sp]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "input_cap.sp has no line matching $pattern"
    }
    set copy [file join $folder input_cap.sp]
    benchrun::Write $copy $text
    return $copy
}

# ---------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------

test input_cap-defaults {the stand-in's own values come back} -body {
    set figures [input_cap_cases::run]
    list [input_cap_cases::near $figures cin_bl_ff 20] \
            [input_cap_cases::near $figures cin_blb_ff 20] \
            [input_cap_cases::near $figures cin_rst_ff 5] \
            [input_cap_cases::near $figures cin_sae_ff 5]
} -result {ok ok ok ok}

# ---------------------------------------------------------------------
# Largest state
# ---------------------------------------------------------------------

foreach pin {bl blb} {
    foreach state {integrate_low integrate_high evaluate_low evaluate_high} {
        test input_cap-$pin-$state-largest "30 fF at $pin $state outweighs 20 fF" -body {
            input_cap_cases::near [input_cap_cases::run [list c_${pin}_$state 30f]] \
                    cin_${pin}_ff 30
        } -result ok
    }
}

foreach pin {rst sae} {
    foreach {large small} {high low low high} {
        test input_cap-$pin-$large-largest "7 fF with $pin $large outweighs 6 fF" -body {
            input_cap_cases::near [input_cap_cases::run \
                    [list c_${pin}_$large 7f c_${pin}_$small 6f]] cin_${pin}_ff 7
        } -result ok
    }
}

# ---------------------------------------------------------------------
# Phase floor
# ---------------------------------------------------------------------

foreach {pin name resistances} [list \
        bl  BL  $input_cap_cases::bitline \
        blb BLB $input_cap_cases::bitline \
        rst RST $input_cap_cases::control \
        sae SAE $input_cap_cases::control] {
    set capacitance [expr {$pin in {bl blb} ? 20 : 5}]

    test input_cap-$pin-floor-below "$name at 84.9 degrees prints no figure" -body {
        input_cap_cases::declined [input_cap_cases::run \
                [list r_$pin [dict get $resistances below]]] \
                cin_${pin}_ff "$name is not capacitive"
    } -result declined

    test input_cap-$pin-floor-above "$name at 85.1 degrees keeps its figure" -body {
        input_cap_cases::near [input_cap_cases::run \
                [list r_$pin [dict get $resistances above]]] \
                cin_${pin}_ff $capacitance
    } -result ok
}

# ---------------------------------------------------------------------
# Latch decision
# ---------------------------------------------------------------------

# Q held at 0 spoils only the bitline states that read a 1. Q held at the
# supply spoils every pin, since each has a state that reads a 0.
test input_cap-q-low {Q that never rises declines BL and BLB only} -body {
    set figures [input_cap_cases::run {q_set 0}]
    list [input_cap_cases::declined $figures cin_bl_ff "BL is not capacitive"] \
            [input_cap_cases::declined $figures cin_blb_ff "BLB is not capacitive"] \
            [input_cap_cases::near $figures cin_rst_ff 5] \
            [input_cap_cases::near $figures cin_sae_ff 5]
} -result {declined declined ok ok}

test input_cap-q-high {Q that never falls declines every pin} -body {
    set figures [input_cap_cases::run {q_clear 0}]
    list [input_cap_cases::declined $figures cin_bl_ff "BL is not capacitive"] \
            [input_cap_cases::declined $figures cin_blb_ff "BLB is not capacitive"] \
            [input_cap_cases::declined $figures cin_rst_ff "RST is not capacitive"] \
            [input_cap_cases::declined $figures cin_sae_ff "SAE is not capacitive"]
} -result {declined declined declined declined}

# ---------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------

test input_cap-no-ngspice {a missing ngspice raises an error} -body {
    input_cap_cases::run {} input_cap $input_cap_cases::missing
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*not found*}

test input_cap-no-analysis {a bench without its AC analysis raises an error} -body {
    input_cap_cases::run {} [input_cap_cases::broken {^ac lin 1 10meg 10meg$} \
            "* no analysis"]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*frequency*}

test input_cap-garbled-value {a stand-in value that is no number raises an error} -body {
    input_cap_cases::run {c_rst_high 7fx}
} -returnCodes error -errorCode {BENCHRUN PARAMETER} -match glob -result {*"7fx"*}

test input_cap-shared-standin {the shared stand-in is restored after a run} -body {
    catch {input_cap_cases::run {c_rst_high 7fx}}
    file tail [file dirname $benchrun::standin]
} -result cases

test input_cap-cleanup {no run folder is left behind} -body {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    glob -nocomplain -directory $base benchrun_[pid]_* spicerun_[pid]_*
} -result {}

# ---------------------------------------------------------------------
# Cleanup
# ---------------------------------------------------------------------

foreach folder [lsort -unique $::input_cap_cases::copies] {
    file delete -force -- $folder
}

cleanupTests
