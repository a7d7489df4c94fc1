# ---------------------------------------------------------------------
# spicerun.tcl    One batch ngspice run in a scratch folder
# ---------------------------------------------------------------------

package require Tcl 8.6

package provide spicerun 1.0

namespace eval spicerun {
    variable errors  {(?i)^\s*error|error:|warning from checkvalid|^\s*undefined parameter}
    variable runs    0
}

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc spicerun::Fail {message} {
    return -code error -errorcode {SPICERUN FAILED} $message
}

proc spicerun::Write {file_name contents} {
    set channel [open $file_name w]
    try {
        puts -nonewline $channel $contents
    } finally {
        close $channel
    }
}

proc spicerun::Folder {} {
    variable runs

    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    while 1 {
        incr runs
        set folder [file join $base spicerun_[pid]_${runs}_[clock clicks]]
        if {![file exists $folder]} {
            break
        }
    }
    file mkdir $folder
    return $folder
}

proc spicerun::Lines {lines} {
    join [lsearch -all -inline -not -exact $lines {}] " | "
}

# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

# Runs the deck text with one thread and returns what ngspice printed. A
# missing command, a non-zero exit, an error line, an undefined parameter
# or a checkvalid warning raises an error. After a checkvalid warning
# ngspice goes on with a false value, so that warning counts as an error.
# A garbled stop time can turn a transient of nanoseconds into one of
# seconds, so a run longer than the time limit is ended and fails.
proc spicerun::run {deck {command ngspice} {limit 600}} {
    variable errors

    set program [auto_execok $command]
    if {$program eq ""} {
        Fail "ngspice command \"$command\" not found"
    }
    set timeout [auto_execok timeout]
    if {$timeout eq ""} {
        Fail "timeout command not found"
    }

    set folder [Folder]
    set here   [pwd]
    try {
        Write [file join $folder .spiceinit] "set num_threads=1\n"
        Write [file join $folder deck.sp] $deck

        # ngspice reads .spiceinit from the folder it starts in.
        cd $folder
        set status [catch {exec {*}$timeout $limit {*}$program -b deck.sp << {} 2>@1} output options]
    } finally {
        cd $here
        file delete -force -- $folder
    }

    # A fatal stop names its cause a few lines above its own error line,
    # so a failed run reports the error lines and the last lines.
    set found [lsearch -all -inline -regexp [split $output \n] $errors]
    if {$status != 0} {
        set code [dict get $options -errorcode]
    }
    if {$status != 0 && [lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
        Fail "ngspice did not finish within $limit s"
    }
    if {$status != 0} {
        set last [lrange [split [string trim $output] \n] end-4 end]
        Fail "ngspice failed: [Lines [concat [lrange $found 0 4] $last]]"
    }
    if {[llength $found] > 0} {
        Fail "ngspice reported an error: [Lines [lrange $found 0 4]]"
    }
    return $output
}
