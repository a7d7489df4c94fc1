#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# wiring_netlist.tcl    Extracted puf_sa with its wiring at one corner
# ---------------------------------------------------------------------

package require Tcl 8.6

namespace eval wiring_netlist {
    variable root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage  "usage: tclsh wiring_netlist.tcl -side high|low -netlist FILE -out FILE ?-folder DIR?"
}

source [file join $wiring_netlist::root benches decision_wiring.tcl]
decision_wiring::load_factors

# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

proc wiring_netlist::options {arguments} {
    variable usage

    set options [dict create -folder build/wiring]
    if {[llength $arguments] % 2 != 0} {
        decision_wiring::Fail USAGE $usage
    }
    foreach {name value} $arguments {
        if {$name ni {-side -netlist -out -folder}} {
            decision_wiring::Fail USAGE "unknown option $name; $usage"
        }
        dict set options $name $value
    }
    foreach name {-side -netlist -out} {
        if {![dict exists $options $name]} {
            decision_wiring::Fail USAGE "$name is missing; $usage"
        }
    }
    if {[dict get $options -side] ni {high low}} {
        decision_wiring::Fail USAGE "-side must be high or low, got\
                \"[dict get $options -side]\""
    }
    return $options
}

# ---------------------------------------------------------------------
# Scaled copy
# ---------------------------------------------------------------------

# The copy is written by the bench's own procedures, so the offset and
# idle decks see the same capacitors as decision_wiring.
proc wiring_netlist::run {arguments} {
    variable root

    set options [options $arguments]
    set side    [dict get $options -side]
    set netlist [file normalize [dict get $options -netlist]]

    set cells   [decision_wiring::read_netlist $netlist]
    set cell    [dict get $cells cell]
    set factors [wiring::factors [file join $root build gds $cell.gds] $cell \
            [file normalize [dict get $options -folder]] $netlist]
    set chosen  [decision_wiring::net_factors $side [decision_wiring::nets $cells] $factors]
    set scaled  [decision_wiring::scale $cells $side $chosen]

    decision_wiring::Write [dict get $options -out] [dict get $scaled text]
    puts [format "wiring_ratio = %.4f" \
            [expr {[dict get $scaled scaled] / [dict get $scaled original]}]]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {wiring_netlist::run $::argv} message]} {
        puts stderr "wiring_netlist: $message"
        exit 1
    }
}
