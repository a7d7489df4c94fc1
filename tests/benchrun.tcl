# ---------------------------------------------------------------------
# benchrun.tcl    Bench decks run on the puf_sa stand-in
# ---------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] model spicerun.tcl]

namespace eval benchrun {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable benches  [file join $root benches]
    variable models   [file join $root model]
    variable standin  [file join $root tests cases puf_sa_standin.spice]
    variable supply   1.8
    variable number   {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[fpnumFPNUM]?$}
    variable figure   {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)}
    variable log      {}
}

# ---------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------

proc benchrun::Fail {kind message} {
    return -code error -errorcode [list BENCHRUN $kind] $message
}

proc benchrun::Read {file_name} {
    if {[catch {open $file_name r} channel]} {
        Fail FILE "cannot read $file_name: $channel"
    }
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc benchrun::Write {file_name contents} {
    set channel [open $file_name w]
    try {
        puts -nonewline $channel $contents
    } finally {
        close $channel
    }
}

# ---------------------------------------------------------------------
# Stand-in
# ---------------------------------------------------------------------

# The chosen values replace the defaults on the .subckt header, so the
# bench's own instance lines stay as they are.
proc benchrun::standin {parameters} {
    variable standin
    variable number

    if {![string is list $parameters] || [llength $parameters] % 2 != 0} {
        Fail PARAMETER "parameters must be name and value pairs, got\
                {$parameters}"
    }

    set lines  [split [Read $standin] \n]
    set header [lsearch -regexp $lines {(?i)^\.subckt\s+puf_sa\M}]
    if {$header < 0} {
        Fail FILE "$standin holds no .subckt puf_sa"
    }
    set last $header
    while {[string index [lindex $lines $last+1] 0] eq "+"} {
        incr last
    }

    foreach {name value} $parameters {
        if {![regexp $number $value]} {
            Fail PARAMETER "$name value \"$value\" is not a SPICE number"
        }
        set found 0
        for {set index $header} {$index <= $last} {incr index} {
            set line [lindex $lines $index]
            if {[regsub -nocase "(\\m${name}\\s*=\\s*)\\S+" $line \
                    "\\1$value" line]} {
                lset lines $index $line
                incr found
            }
        }
        if {$found != 1} {
            Fail PARAMETER "$name is not a parameter of the stand-in"
        }
    }
    join $lines \n
}

# ---------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------

proc benchrun::Bench {bench} {
    variable benches
    if {[file pathtype $bench] eq "relative" && [file extension $bench] eq ""} {
        return [file join $benches $bench.sp]
    }
    return $bench
}

# signoff drops the bench's .end and closes the deck after the supply
# line that it adds, so the deck here ends the same way.
proc benchrun::deck {bench {parameters {}}} {
    variable models
    variable supply

    set lines [split [string trimright [Read [Bench $bench]] \n] \n]
    set title [lindex $lines 0]
    set body  {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            continue
        }
        regsub {^(\.include\s+["']?)\.\./model/} $line "\\1$models/" line
        if {[regexp -nocase {^\.(inc\w*|lib)\s+["']?([^"'\s]+)} $line -> kind path]
                && [file pathtype $path] ne "absolute"} {
            Fail DECK "$bench: cannot place \"$line\" outside benches/"
        }
        lappend body $line
    }

    join [list $title [standin $parameters] {*}$body \
            ".param vdd=$supply" ".end" ""] \n
}

# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

proc benchrun::Figures {output} {
    variable figure

    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp $figure $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            Fail PARSE "cannot read a number from \"[string trim $line]\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc benchrun::run {bench {parameters {}} {ngspice ngspice}} {
    variable log

    set log  {}
    set deck [deck $bench $parameters]

    # Run
    set failed [catch {spicerun::run $deck $ngspice} output]
    set log $output
    if {$failed} {
        Fail NGSPICE "$bench: $output"
    }
    Figures $output
}

# A bench that declines to print its figure says why, and a case checks
# that line so that a run that stopped early never counts as a decline.
proc benchrun::said {text} {
    variable log
    expr {[string first $text $log] >= 0}
}
