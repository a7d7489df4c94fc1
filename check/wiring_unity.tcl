#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# wiring_unity.tcl    Decision time with unscaled wiring equals the plain bench's
# ---------------------------------------------------------------------

package require Tcl 8.6

namespace eval unity {
    variable columns   {row where value unit netlist}
    variable plain     decision_time
    variable wiring    decision_time_wiring
    variable corner    tt
    variable wheres    {{tt temp=-40} {tt temp=125}}
    variable number    {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable usage     "usage: tclsh wiring_unity.tcl VALUES_CSV"
}

# ---------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------

proc unity::Fail {message} {
    return -code error -errorcode {UNITY INPUT} $message
}

# Splits one CSV line. A quoted field may hold commas and doubled quotes,
# as in signoff's "ff, sigma of 40 samples".
proc unity::fields {line} {
    set fields {}
    set rest   $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(.*)$} $rest -> quoted rest]} {
                Fail "an unclosed quote"
            }
            lappend fields [string map {{""} {"}} $quoted]
        } else {
            regexp {^([^,"]*)(.*)$} $rest -> plain rest
            lappend fields $plain
        }
        if {$rest eq ""} {
            return $fields
        }
        if {[string index $rest 0] ne ","} {
            Fail "stray text \"$rest\" after a field"
        }
        set rest [string range $rest 1 end]
    }
}

# Returns a dict of row, where and the value as printed.
proc unity::read_values {file_name} {
    variable columns

    if {![file isfile $file_name]} {
        Fail "$file_name does not exist or is not a file"
    }
    if {[catch {open $file_name r} channel]} {
        Fail "cannot read $file_name: $channel"
    }
    try {
        set lines [split [string trimright [read $channel] \n] \n]
    } finally {
        close $channel
    }

    if {[string trimright [lindex $lines 0] \r] ne [join $columns ,]} {
        Fail "$file_name does not open with the header [join $columns ,]"
    }

    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {fields $line} fields]} {
            Fail "$file_name line $number cannot be read: $fields"
        }
        if {[llength $fields] != [llength $columns]} {
            Fail "$file_name line $number has [llength $fields] fields, not\
                    [llength $columns]"
        }
        lassign $fields row where value
        if {$row eq "" || $where eq ""} {
            Fail "$file_name line $number names no row or no corner"
        }
        dict lappend values $row $where $value
    }
    return $values
}

# ---------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------

# Value of a row at one where, or "" when the row is not there. A row
# given twice at one where fails, since it is unclear which one counts.
proc unity::value_at {values row where} {
    if {![dict exists $values $row]} {
        return ""
    }
    set found {}
    foreach {given value} [dict get $values $row] {
        if {$given eq $where} {
            lappend found $value
        }
    }
    if {[llength $found] > 1} {
        Fail "$row is given [llength $found] times at $where"
    }
    lindex $found 0
}

# The where entries to compare: both temperatures, and any other that
# either row gives at the corner.
proc unity::wheres {values} {
    variable plain
    variable wiring
    variable corner
    variable wheres

    set all $wheres
    foreach row [list $plain $wiring] {
        if {![dict exists $values $row]} {
            continue
        }
        foreach {where value} [dict get $values $row] {
            if {[regexp "^$corner\(\\s|\$)" $where] && $where ni $all} {
                lappend all $where
            }
        }
    }
    return $all
}

# Prints one line per where and returns the failures.
proc unity::compare {values} {
    variable plain
    variable wiring
    variable number

    set failures {}
    foreach where [wheres $values] {
        set first  [value_at $values $plain $where]
        set second [value_at $values $wiring $where]

        # Missing rows
        set missing {}
        foreach row [list $plain $wiring] value [list $first $second] {
            if {$value eq ""} {
                lappend missing $row
            }
        }
        if {[llength $missing] > 0} {
            puts [format "%-14s  %s missing" $where [join $missing " and "]]
            lappend failures "$where has no [join $missing { and }]"
            continue
        }

        # Values as printed
        set verdict equal
        if {![regexp $number $first] || ![regexp $number $second]} {
            set verdict "not a number"
            lappend failures "$where has a value that is not a number"
        } elseif {$first ne $second} {
            set verdict differ
            lappend failures "$where: $wiring $second differs from $plain $first"
        }
        puts [format "%-14s  %s %-10s  %s %-10s  %s" \
                $where $plain $first $wiring $second $verdict]
    }
    return $failures
}

# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

proc unity::main {arguments} {
    variable usage

    if {[llength $arguments] != 1} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        set failures [compare [read_values [lindex $arguments 0]]]
    } message]} {
        puts "wiring unity: FAIL $message"
        return 1
    }
    if {[llength $failures] > 0} {
        puts "wiring unity: FAIL [join $failures {; }]"
        return 1
    }
    puts "wiring unity: PASS"
    return 0
}

# Sourced by its tests, the script runs only when it is the program itself.
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [unity::main $::argv]
}
