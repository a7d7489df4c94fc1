# ---------------------------------------------------------------------
# bank_input_cap.test    Bank input capacitance bench on its stand-in
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchrun.tcl]

# The default stand-in shows 100 fF on RST and on SAE, and sixteen column
# leaks of 29.0 Mohm put a pin at 84.98 degrees at 10 MHz, 29.2 Mohm at
# 85.02 degrees.
namespace eval ::bank_input_cap_cases {
    variable standin    [file join [file dirname [file normalize [info script]]] \
                                cases bank_input_cap puf_sa_bank_standin.spice]
    variable tolerance  0.01
    variable nominal    100
    variable floor      {below 29.0e6 above 29.2e6}
    variable missing    benchrun_no_such_ngspice
    variable copies     {}
}

# The stand-in of this bench replaces the shared one for one run only,
# since every test file runs in the same interpreter.
proc ::bank_input_cap_cases::run {{parameters {}} {bench bank_input_cap} {ngspice ngspice}} {
    variable standin

    set shared $benchrun::standin
    set benchrun::standin $standin
    try {
        return [benchrun::run $bench $parameters $ngspice]
    } finally {
        set benchrun::standin $shared
    }
}

proc ::bank_input_cap_cases::near {figures name target} {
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

proc ::bank_input_cap_cases::declined {figures name message} {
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
proc ::bank_input_cap_cases::broken {pattern replacement} {
    variable copies

    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base bank_input_cap_cases_[pid]]
    file mkdir $folder
    lappend copies $folder

    set text [benchrun::Read [file join $benchrun::benches bank_input_cap.sp]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "bank_input_cap.sp has no line matching $pattern"
    }
    set copy [file join $folder bank_input_cap.sp]
    benchrun::Write $copy $text
    return $copy
}

# ---------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------

test bank_input_cap-defaults {the stand-in's own values come back} -body {
    set figures [bank_input_cap_cases::run]
    list [bank_input_cap_cases::near $figures cin_rst_ff $bank_input_cap_cases::nominal] \
            [bank_input_cap_cases::near $figures cin_sae_ff $bank_input_cap_cases::nominal]
} -result {ok ok}

# ---------------------------------------------------------------------
# Largest state
# ---------------------------------------------------------------------

# Sixteen columns of 7 fF and the 20 fF strap give 132 fF, and columns of
# 6 fF give 116 fF.
foreach pin {rst sae} {
    foreach {large small} {high low low high} {
        test bank_input_cap-$pin-$large-largest "$pin $large at 132 fF outweighs 116 fF" -body {
            bank_input_cap_cases::near [bank_input_cap_cases::run \
                    [list c_${pin}_$large 7f c_${pin}_$small 6f]] cin_${pin}_ff 132
        } -result ok
    }
}

# ---------------------------------------------------------------------
# Phase floor
# ---------------------------------------------------------------------

foreach {pin name} {rst RST sae SAE} {
    test bank_input_cap-$pin-floor-below "$name at 84.98 degrees prints no figure" -body {
        bank_input_cap_cases::declined [bank_input_cap_cases::run \
                [list r_$pin [dict get $bank_input_cap_cases::floor below]]] \
                cin_${pin}_ff "$name is not capacitive"
    } -result declined

    test bank_input_cap-$pin-floor-above "$name at 85.02 degrees keeps its figure" -body {
        bank_input_cap_cases::near [bank_input_cap_cases::run \
                [list r_$pin [dict get $bank_input_cap_cases::floor above]]] \
                cin_${pin}_ff $bank_input_cap_cases::nominal
    } -result ok
}

# ---------------------------------------------------------------------
# Latch decisions
# ---------------------------------------------------------------------

# Both evaluate states expect every Q at 0, so Q held at 0 spoils nothing
# and Q held at the supply spoils both pins.
test bank_input_cap-q-low {Q that never rises keeps both figures} -body {
    set figures [bank_input_cap_cases::run {q_set 0}]
    list [bank_input_cap_cases::near $figures cin_rst_ff $bank_input_cap_cases::nominal] \
            [bank_input_cap_cases::near $figures cin_sae_ff $bank_input_cap_cases::nominal]
} -result {ok ok}

test bank_input_cap-q-high {Q that never falls declines both pins} -body {
    set figures [bank_input_cap_cases::run {q_clear 0}]
    list [bank_input_cap_cases::declined $figures cin_rst_ff "RST is not capacitive"] \
            [bank_input_cap_cases::declined $figures cin_sae_ff "SAE is not capacitive"]
} -result {declined declined}

# The first, a middle and the last column, so that a check of fewer
# columns than sixteen is caught at either end.
foreach column {0 7 15} {
    test bank_input_cap-column-$column-wrong "one wrong bit in column $column declines both pins" -body {
        set figures [bank_input_cap_cases::run [list flipped_column $column]]
        list [bank_input_cap_cases::declined $figures cin_rst_ff "RST is not capacitive"] \
                [bank_input_cap_cases::declined $figures cin_sae_ff "SAE is not capacitive"]
    } -result {declined declined}
}

# ngspice only warns about a nodeset on a missing node, so a misspelt name
# would leave a latch unsteered without any error.
test bank_input_cap-nodesets {every nodeset of the bench lands on a latch node} -body {
    bank_input_cap_cases::run
    benchrun::said "non-existent node"
} -result 0

# ---------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------

test bank_input_cap-no-ngspice {a missing ngspice raises an error} -body {
    bank_input_cap_cases::run {} bank_input_cap $bank_input_cap_cases::missing
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*not found*}

test bank_input_cap-no-analysis {a bench without its AC analysis raises an error} -body {
    bank_input_cap_cases::run {} [bank_input_cap_cases::broken {^ac lin 1 10meg 10meg$} \
            "* no analysis"]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*frequency*}

test bank_input_cap-no-operating-point {a bench without its operating point raises an error} -body {
    bank_input_cap_cases::run {} [bank_input_cap_cases::broken {^op$} "* no operating point"]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*op1.bits_rst*}

test bank_input_cap-no-q {a Q that the check cannot read raises an error} -body {
    bank_input_cap_cases::run {} [bank_input_cap_cases::broken \
            {v\(q_rst_evaluate_\$column\)} {v(q_rst_missing_$column)}]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*q_rst_missing_*}

test bank_input_cap-garbled-value {a stand-in value that is no number raises an error} -body {
    bank_input_cap_cases::run {c_rst_high 7fx}
} -returnCodes error -errorCode {BENCHRUN PARAMETER} -match glob -result {*"7fx"*}

test bank_input_cap-shared-standin {the shared stand-in is restored after a run} -body {
    catch {bank_input_cap_cases::run {c_rst_high 7fx}}
    file tail [file dirname $benchrun::standin]
} -result cases

test bank_input_cap-cleanup {no run folder is left behind} -body {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    glob -nocomplain -directory $base benchrun_[pid]_* spicerun_[pid]_*
} -result {}

# ---------------------------------------------------------------------
# Cleanup
# ---------------------------------------------------------------------

foreach folder [lsort -unique $::bank_input_cap_cases::copies] {
    file delete -force -- $folder
}

cleanupTests
