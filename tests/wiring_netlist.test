# ---------------------------------------------------------------------
# wiring_netlist.test    Options and copies of wiring_netlist
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::copy_cases {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable script   [file join $root doc hand wiring_netlist.tcl]
    variable gds      [file join $root build gds puf_sa.gds]
    variable netlist  [file join $root build extracted puf_sa.spice]
    variable runs     0
    variable base     /tmp
}

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set ::copy_cases::base $::env(TMPDIR)
}

testConstraint puf_sa_build [expr {[file isfile $::copy_cases::gds]
        && [file isfile $::copy_cases::netlist]}]

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc ::copy_cases::folder {} {
    variable runs
    variable base
    incr runs
    set folder [file join $base wiring_netlist_[pid]_${runs}_[clock clicks]]
    file mkdir $folder
    return $folder
}

# Runs the script as a program. Returns its exit status and the last
# line that it printed on either channel.
proc ::copy_cases::run {args} {
    variable script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
            "child process exited abnormally"]
    list $status [lindex $lines end]
}

proc ::copy_cases::lines {file_name} {
    set channel [open $file_name r]
    try {
        return [split [read $channel] \n]
    } finally {
        close $channel
    }
}

# ---------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------

test copy-side-missing {a run without -side fails} -body {
    ::copy_cases::run -netlist x.spice -out y.spice
} -match glob -result {1 {wiring_netlist: -side is missing*}}

test copy-side-typical {the typical side is refused} -body {
    ::copy_cases::run -side typical -netlist x.spice -out y.spice
} -match glob -result {1 {wiring_netlist: -side must be high or low*}}

test copy-option-unknown {an unknown option fails} -body {
    ::copy_cases::run -side high -netlist x.spice -out y.spice -factor 2
} -match glob -result {1 {wiring_netlist: unknown option -factor*}}

test copy-option-odd {an option without its value fails} -body {
    ::copy_cases::run -side high -netlist
} -match glob -result {1 {wiring_netlist: usage:*}}

test copy-netlist-missing {a netlist that is not there fails} -body {
    set folder [::copy_cases::folder]
    ::copy_cases::run -side high -netlist [file join $folder none.spice] \
        -out [file join $folder copy.spice]
} -match glob -result {1 {wiring_netlist: *none.spice does not exist*}}

# ---------------------------------------------------------------------
# Copies of the extracted puf_sa
# ---------------------------------------------------------------------

# Both sides change the capacitor cards only, upward at the high side and
# downward at the low side.
test copy-puf-sa {each side scales the capacitors of puf_sa only} -constraints {
    puf_sa_build
} -body {
    set folder [::copy_cases::folder]
    set original [::copy_cases::lines $::copy_cases::netlist]
    set results {}
    foreach side {high low} {
        set copy [file join $folder $side.spice]
        lassign [::copy_cases::run -side $side -netlist $::copy_cases::netlist \
                -out $copy -folder [file join $folder wiring_$side]] status last
        set scaled [::copy_cases::lines $copy]
        set same [expr {[lsearch -all -inline -not -regexp $original {^[Cc]}]
                eq [lsearch -all -inline -not -regexp $scaled {^[Cc]}]}]
        regexp {^wiring_ratio = (\S+)$} $last -> ratio
        lappend results $side $status $same [expr {$side eq "high" ? $ratio > 1 : $ratio < 1}]
    }
    set results
} -result {high 0 1 1 low 0 1 1}

# ---------------------------------------------------------------------
# Clean-up
# ---------------------------------------------------------------------

foreach folder [glob -nocomplain -directory $::copy_cases::base wiring_netlist_[pid]_*] {
    file delete -force -- $folder
}

cleanupTests
