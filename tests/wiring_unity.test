# ---------------------------------------------------------------------
# wiring_unity.test    Decision rows at tt read by wiring_unity
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::unity_cases {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases decision_wiring]
    variable script  [file join $root check wiring_unity.tcl]
    variable runs    0
    variable base    /tmp
}

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set ::unity_cases::base $::env(TMPDIR)
}

source $::unity_cases::script

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc ::unity_cases::case {name} {
    variable cases
    file join $cases $name
}

proc ::unity_cases::folder {} {
    variable runs
    variable base
    incr runs
    set folder [file join $base wiring_unity_[pid]_${runs}_[clock clicks]]
    file mkdir $folder
    return $folder
}

# Writes an edited copy of a case into a fresh folder and returns its path.
proc ::unity_cases::edited {name map} {
    set channel [open [case $name] r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set path [file join [folder] $name]
    set channel [open $path w]
    try {
        puts -nonewline $channel [string map $map $text]
    } finally {
        close $channel
    }
    return $path
}

# Runs the check as make does. Returns its exit status, its last line
# and the number of lines that it printed.
proc ::unity_cases::check {args} {
    variable script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        regsub {\nchild process exited abnormally$} $output "" output
    }
    set lines [split $output \n]
    list $status [lindex $lines end] [llength $lines]
}

# ---------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------

test unity-equal {equal values at both temperatures pass} -body {
    ::unity_cases::check [::unity_cases::case values_equal.csv]
} -result {0 {wiring unity: PASS} 3}

test unity-lines {one line is printed per temperature} -body {
    exec [info nameofexecutable] $::unity_cases::script [::unity_cases::case values_equal.csv]
} -result "tt temp=-40     decision_time 1.385416    decision_time_wiring 1.385416    equal
tt temp=125     decision_time 1.405071    decision_time_wiring 1.405071    equal
wiring unity: PASS"

test unity-last-digit {a value that differs in its last digit fails} -body {
    ::unity_cases::check [::unity_cases::case values_last_digit.csv]
} -result {1 {wiring unity: FAIL tt temp=125: decision_time_wiring 1.405072 differs from decision_time 1.405071} 3}

test unity-missing-temperature {a row missing at one temperature fails} -body {
    ::unity_cases::check [::unity_cases::case values_missing.csv]
} -result {1 {wiring unity: FAIL tt temp=125 has no decision_time_wiring} 3}

test unity-missing-both {both rows moved to another temperature fail at 125 C} -body {
    ::unity_cases::check [::unity_cases::edited values_equal.csv {temp=125 temp=85}]
} -result {1 {wiring unity: FAIL tt temp=125 has no decision_time and decision_time_wiring} 4}

test unity-trailing-zero {a value printed with another number of digits fails} -body {
    ::unity_cases::check [::unity_cases::edited values_equal.csv {
        decision_time_wiring,tt\ temp=-40,1.385416 decision_time_wiring,tt\ temp=-40,1.3854160
    }]
} -result {1 {wiring unity: FAIL tt temp=-40: decision_time_wiring 1.3854160 differs from decision_time 1.385416} 3}

test unity-other-corner {a difference at another corner does not count} -body {
    ::unity_cases::check [::unity_cases::edited values_equal.csv {2.604112 2.604113}]
} -result {0 {wiring unity: PASS} 3}

test unity-twice {a row given twice at one temperature fails} -body {
    ::unity_cases::check [::unity_cases::edited values_equal.csv {
        area,tt, decision_time,tt\ temp=125,1.405071,ns,layout\narea,tt,
    }]
} -result {1 {wiring unity: FAIL decision_time is given 2 times at tt temp=125} 2}

test unity-not-number {a value that is not a number fails} -body {
    ::unity_cases::check [::unity_cases::edited values_equal.csv {1.385416 nan}]
} -result {1 {wiring unity: FAIL tt temp=-40 has a value that is not a number} 3}

# ---------------------------------------------------------------------
# Reading values.csv
# ---------------------------------------------------------------------

test unity-garbled {a line with a field missing fails} -body {
    ::unity_cases::check [::unity_cases::case values_garbled.csv]
} -result {1 {wiring unity: FAIL *values_garbled.csv line 5 has 4 fields, not 5} 1} \
  -match glob

test unity-open-quote {a line with an unclosed quote fails} -body {
    ::unity_cases::check [::unity_cases::edited values_equal.csv {{samples",} {samples,}}]
} -match glob -result {1 {wiring unity: FAIL *line 2 cannot be read: an unclosed quote} 1}

test unity-no-header {a file without the header line fails} -body {
    ::unity_cases::check [::unity_cases::edited values_equal.csv {row,where,value,unit,netlist\n {}}]
} -match glob -result {1 {wiring unity: FAIL *does not open with the header row,where,value,unit,netlist} 1}

test unity-missing-file {a missing file fails} -body {
    ::unity_cases::check [file join [::unity_cases::folder] values.csv]
} -match glob -result {1 {wiring unity: FAIL *values.csv does not exist or is not a file} 1}

test unity-usage {no argument gives the usage and exit 2} -body {
    ::unity_cases::check
} -result {2 {usage: tclsh wiring_unity.tcl VALUES_CSV} 1}

test fields-quoted {a quoted field keeps its comma and doubled quotes} -body {
    unity::fields {offset_sigma,"ff, sigma of ""40"" samples",5.7,mV,layout}
} -result {offset_sigma {ff, sigma of "40" samples} 5.7 mV layout}

test fields-empty {empty fields are kept} -body {
    unity::fields {array_read,ff,0.0,,layout}
} -result {array_read ff 0.0 {} layout}

file delete -force {*}[glob -nocomplain -directory $::unity_cases::base wiring_unity_[pid]_*]

cleanupTests
