#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# all.tcl    Runs every test file of a folder in one interpreter
# ---------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5

namespace eval ::runner {
    variable folder    [file dirname [file normalize [info script]]]
    variable options   $::argv
    variable passed    {}
    variable failed    {}
    variable misses    [dict create]
    variable problems  {}
}

# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

if {[llength $::runner::options] > 0
        && ![string match -* [lindex $::runner::options 0]]} {
    set ::runner::folder  [file normalize [lindex $::runner::options 0]]
    set ::runner::options [lrange $::runner::options 1 end]
}

# Configure tcltest from the remaining options here. Otherwise it parses
# ::argv on first use and takes the folder name for a bad flag.
tcltest::configure -singleproc 1 {*}$::runner::options

# Scratch folders of the cases go under TMPDIR or /tmp, since tcltest would
# otherwise make them in the working folder, the project root.
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    tcltest::configure -tmpdir $::env(TMPDIR)
} else {
    tcltest::configure -tmpdir /tmp
}

# Test files then hold their counts for the closing cleanupTests call.
set ::tcltest::testSingleFile false

# ---------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------

proc ::runner::read_misses {} {
    variable folder
    variable misses
    variable problems

    # A folder by this name opens without complaint and fails on the first
    # read, so the whole read sits under one catch.
    set list_file [file join $folder known_misses.txt]
    if {[catch {
        set channel [open $list_file r]
        try {
            set lines [split [read $channel] \n]
        } finally {
            close $channel
        }
    } message]} {
        lappend problems "cannot read known_misses.txt: $message"
        return
    }

    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            dict set misses $name $reason
        } else {
            lappend problems "known_misses.txt line $number gives no reason\
                    for $line"
        }
    }
}

# ---------------------------------------------------------------------
# Test names by outcome
# ---------------------------------------------------------------------

# tcltest keeps counts but not the names of failed tests. The test
# command is wrapped to note each name by the counter that moved.
rename ::tcltest::test ::tcltest::CountedTest

proc ::tcltest::test {name args} {
    variable numTests
    set passed_before $numTests(Passed)
    set failed_before $numTests(Failed)

    catch {uplevel 1 [list ::tcltest::CountedTest $name {*}$args]} \
            result options

    if {$numTests(Failed) > $failed_before} {
        lappend ::runner::failed $name
    } elseif {$numTests(Passed) > $passed_before} {
        lappend ::runner::passed $name
    }
    return -options $options $result
}

# ---------------------------------------------------------------------
# Test files
# ---------------------------------------------------------------------

proc ::runner::source_tests {} {
    variable folder
    variable problems

    set files [lsort [glob -nocomplain -types f -directory $folder *.test]]
    foreach file $files {
        incr ::tcltest::numTestFiles
        puts [tcltest::outputChannel] [file tail $file]
        flush [tcltest::outputChannel]

        if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
            lappend problems "[file tail $file] failed to source: $message"
        }
    }
}

# ---------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------

proc ::runner::report {} {
    variable folder
    variable passed
    variable failed
    variable misses
    variable problems

    set count_passed   $::tcltest::numTests(Passed)
    set count_failed   $::tcltest::numTests(Failed)
    set count_skipped  $::tcltest::numTests(Skipped)

    tcltest::cleanupTests 1
    set out [tcltest::outputChannel]

    # Listed misses
    set listed_failures 0
    foreach name $failed {
        if {[dict exists $misses $name]} {
            incr listed_failures
            puts $out "listed miss failed: $name ([dict get $misses $name])"
        } else {
            puts $out "failed: $name"
        }
    }
    foreach name [dict keys $misses] {
        if {$name in $passed && $name ni $failed} {
            puts $out "listed miss now passes, prune it from\
                    known_misses.txt: $name"
        }
    }

    # A failure that no name accounts for still counts as unlisted.
    set unlisted_failures [expr {$count_failed - $listed_failures}]

    if {$count_passed + $count_failed == 0} {
        lappend problems "no test cases ran in $folder"
    }
    foreach problem $problems {
        puts $out "error: $problem"
    }

    # Closing line
    set closing "$count_passed passed, $count_failed failed"
    if {$count_skipped > 0} {
        append closing ", $count_skipped skipped"
    }
    flush stderr
    puts $out $closing
    flush $out

    expr {$unlisted_failures > 0 || [llength $problems] > 0}
}

# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

::runner::read_misses
::runner::source_tests
exit [::runner::report]
