#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# pair_balance_ac.tcl    Wiring capacitance of one net against ngspice AC
# ---------------------------------------------------------------------

package require Tcl 8.6

namespace eval balance_ac {
    variable folder     [file dirname [file normalize [info script]]]
    variable tolerance  0.01
    variable frequency  1e6
    variable prefix     pair_balance_ac_capacitance
    variable trouble    {(?i)singular matrix|gmin stepping|source stepping}
    variable usage      "usage: tclsh pair_balance_ac.tcl ?-net NET?\
            ?-figure-netlist FILE? ?-ngspice COMMAND? NETLIST"
}

source [file join $balance_ac::folder pair_balance.tcl]
source [file join [file dirname $balance_ac::folder] model spicerun.tcl]

proc balance_ac::Fail {message} {
    return -code error -errorcode {BALANCE INPUT} $message
}

# ---------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------

# The capacitor cards go to ngspice as written, so ngspice reads every
# value itself and a misreading by the check's own reader shows up as a
# difference.
proc balance_ac::deck {netlist net} {
    variable frequency
    variable prefix

    set net [string tolower $net]
    if {$net ni [dict get $netlist nets]} {
        Fail "net [string toupper $net] is not in the netlist"
    }
    if {[balance::wiring $netlist $net] == 0} {
        Fail "net [string toupper $net] touches no capacitor"
    }

    # Capacitors as written
    set lines [list "pair balance AC measurement of net $net" "" \
            "* Wiring capacitors of [dict get $netlist cell]"]
    set others {}
    foreach capacitor [dict get $netlist capacitors] {
        lappend lines [dict get $capacitor card]
        foreach end {first second} {
            set name [dict get $capacitor $end]
            if {$name ne $net && $name ni $others} {
                lappend others $name
            }
        }
    }

    # Grounds
    lappend lines "" "* Every other net held at ground"
    set index 0
    foreach name $others {
        lappend lines [format "Vground%-4d %-12s 0  dc 0" [incr index] $name]
    }

    # A node held by capacitors alone has no DC solution, and the
    # operating point before the AC run fails on it. The 1 Gohm path to
    # ground adds only a real part to I/V and leaves its imaginary part,
    # the capacitance, as it is.
    lappend lines "" "* Drive" \
            "Rhold  $net 0  1g" \
            "Idrive 0 $net  dc 0 ac 1" \
            "" \
            ".control" \
            "ac lin 1 $frequency $frequency" \
            "let admittance  = 1 / v($net)" \
            "let capacitance = imag(admittance) / (2 * pi * real(frequency))" \
            "echo \"$prefix \$&capacitance\"" \
            ".endc" \
            ".end" \
            ""
    join $lines \n
}

proc balance_ac::simulate {netlist net ngspice} {
    variable prefix
    variable trouble

    # Run
    if {[catch {spicerun::run [deck $netlist $net] $ngspice} output]} {
        Fail $output
    }
    set found [lsearch -all -inline -regexp [split $output \n] $trouble]
    if {[llength $found] > 0} {
        Fail "ngspice found no operating point: [lindex $found 0]"
    }

    # Capacitance line
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$prefix\\s+(\\S+)\\s*\$" $line -> text]} {
            lappend values $text
        }
    }
    if {[llength $values] != 1} {
        Fail "ngspice printed [llength $values] capacitance lines, expected one"
    }
    if {![string is double -strict [lindex $values 0]]} {
        Fail "ngspice printed capacitance \"[lindex $values 0]\""
    }
    return [lindex $values 0]
}

# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

proc balance_ac::options {arguments} {
    variable usage

    set options [dict create net da figure-netlist "" ngspice ngspice]
    set given   {}
    while {[llength $arguments] > 0
            && [string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        set key [string range $option 1 end]
        if {$option ni {-net -figure-netlist -ngspice}} {
            Fail "unknown option $option\n$usage"
        }
        if {[llength $arguments] == 0} {
            Fail "$option needs a value\n$usage"
        }
        if {$option in $given} {
            Fail "$option is given twice\n$usage"
        }
        lappend given $option
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {[llength $arguments] != 1} {
        Fail "one netlist is needed, got [llength $arguments]\n$usage"
    }
    dict set options netlist [lindex $arguments 0]
    if {[dict get $options figure-netlist] eq ""} {
        dict set options figure-netlist [lindex $arguments 0]
    }
    return $options
}

proc balance_ac::main {arguments} {
    variable tolerance
    variable frequency

    # Figures
    if {[catch {
        set options   [options $arguments]
        set net       [string tolower [dict get $options net]]
        set simulated [balance::read_netlist [dict get $options netlist]]
        set figured   [balance::read_netlist [dict get $options figure-netlist]]
        if {$net ni [dict get $figured nets]} {
            Fail "net [string toupper $net] is not in\
                    [dict get $options figure-netlist]"
        }
        set check     [expr {1e15 * [balance::wiring $figured $net]}]
        set ngspice   [expr {1e15 * [simulate $simulated $net \
                                             [dict get $options ngspice]]}]
    } message]} {
        puts stderr "pair balance AC: cannot run, $message"
        return 2
    }

    # Verdict
    set name   [string toupper $net]
    set scale  [expr {max(abs($check), abs($ngspice))}]
    set share  [expr {$scale == 0 ? 0.0 : 100.0 * abs($check - $ngspice) / $scale}]
    set agrees [expr {abs($check - $ngspice) <= $tolerance * $scale}]

    puts [format "%-14s %s" "net" $name]
    puts [format "%-14s %10.4f fF  %s" "pair balance" $check \
            [dict get $options figure-netlist]]
    puts [format "%-14s %10.4f fF  %s at %g MHz" "ngspice AC" $ngspice \
            [dict get $options netlist] [expr {$frequency / 1e6}]]
    puts [format "%-14s %10.2f%%" "difference" $share]

    set verdict [expr {$agrees ? "PASS" : "FAIL"}]
    puts [format "pair balance AC: %s, %s %.4f fF against %.4f fF, %.2f%%" \
            $verdict $name $check $ngspice $share]
    expr {$agrees ? 0 : 1}
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [balance_ac::main $::argv]
}
