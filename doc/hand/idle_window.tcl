#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# idle_window.tcl    Rest current of puf_sa over ten microseconds
# ---------------------------------------------------------------------

# Usage: tclsh doc/hand/idle_window.tcl IDLE_RUN_FOLDER WORK_FOLDER
# IDLE_RUN_FOLDER is one corner of an idle run that signoff left, for
# example build/signoff/puf_sa/spec/idle/ff_temp_125. The deck is copied
# with a 10 us transient in place of the bench's 1.1 us one.

lassign $argv source work
if {$source eq "" || $work eq ""} {
    puts stderr "usage: idle_window.tcl IDLE_RUN_FOLDER WORK_FOLDER"
    exit 2
}
foreach name {run.sp cells.spice} {
    if {![file exists [file join $source $name]]} {
        puts stderr "idle_window: no $name in $source"
        exit 1
    }
}

# ---------------------------------------------------------------------
# Deck with a long transient
# ---------------------------------------------------------------------

file mkdir $work
file copy -force [file join $source cells.spice] $work
set channel [open [file join $source run.sp]]
set deck [read $channel]
close $channel

set first [string first "tran 1n 1.108u" $deck]
set last  [string first ".endc" $deck]
if {$first < 0 || $last < 0} {
    puts stderr "idle_window: the deck has no tran 1n 1.108u line or no .endc"
    exit 1
}

# Times after the end of the read, which the bench puts at 8 ns.
set windows {0.1 0.3 1.0 2.0 5.0 9.9}
set control "set num_threads=1\ntran 2n 10.008u 0 2n\n"
foreach window $windows {
    set from [expr {$window + 0.008}]
    set to   [expr {$from + 0.1}]
    foreach side {one zero} {
        append control "meas tran ${side}_$window avg i(vdd_$side) from=${from}u to=${to}u\n"
    }
}
set deck [string replace $deck $first [expr {$last - 1}] $control]
set channel [open [file join $work window.sp] w]
puts -nonewline $channel $deck
close $channel

# ---------------------------------------------------------------------
# Run and report
# ---------------------------------------------------------------------

set env(OMP_NUM_THREADS) 1
set log [file join $work window.log]
if {[catch {exec ngspice -b [file join $work window.sp] > $log 2>@1} message]} {
    puts stderr "idle_window: ngspice failed: $message"
    exit 1
}
set channel [open $log]
set text [read $channel]
close $channel

puts [format "%-22s %10s %10s" "after the read, us" "held 1, nA" "held 0, nA"]
foreach window $windows {
    set row {}
    foreach side {one zero} {
        if {![regexp -line "^${side}_$window\\s+=\\s+(\\S+)" $text -> value]} {
            puts stderr "idle_window: no figure ${side}_$window in $log"
            exit 1
        }
        lappend row [expr {-$value * 1e9}]
    }
    puts [format "%-22s %10.2f %10.2f" $window {*}$row]
}
