# ---------------------------------------------------------------------
# benches.test    Bench deck measurements on the puf_sa stand-in
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchrun.tcl]

# Nine bisection steps over +-320 mV stop half a step short of the range
# end. The powerup bench raises SAE of the first read from 34.0 ns to
# 34.1 ns.
namespace eval ::bench_cases {
    variable offset_step        1.25
    variable range_end          319.375
    variable time_tolerance     0.1
    variable current_tolerance  0.05
    variable powerup_sae        34.05
    variable missing            benchrun_no_such_ngspice
    variable copies             {}
}

proc ::bench_cases::near {figures name target tolerance} {
    if {![dict exists $figures $name]} {
        return "no $name printed"
    }
    set value [dict get $figures $name]
    if {abs($value - $target) <= $tolerance} {
        return ok
    }
    return "$name = $value is not within $tolerance of $target"
}

proc ::bench_cases::declined {figures name message} {
    if {[dict exists $figures $name]} {
        return "printed $name = [dict get $figures $name]"
    }
    if {![benchrun::said $message]} {
        return "printed no \"$message\""
    }
    return declined
}

# A broken copy of a bench is written outside the project and removed at
# the end of the file.
proc ::bench_cases::broken {bench pattern replacement} {
    variable copies

    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base bench_cases_[pid]]
    file mkdir $folder
    lappend copies $folder

    set text [benchrun::Read [file join $benchrun::benches $bench.sp]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "$bench.sp has no line matching $pattern"
    }
    set copy [file join $folder $bench.sp]
    benchrun::Write $copy $text
    return $copy
}

# ---------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------

test offset-positive {a +5 mV stand-in gives about +5 mV} -body {
    bench_cases::near [benchrun::run offset {offset_low 5m offset_high 5m}] \
            offset_mv 5 $bench_cases::offset_step
} -result ok

test offset-negative {a -5 mV stand-in gives about -5 mV} -body {
    bench_cases::near [benchrun::run offset {offset_low -5m offset_high -5m}] \
            offset_mv -5 $bench_cases::offset_step
} -result ok

test offset-common-high-worst {-7 mV at 0.2 V outweighs +3 mV at 0.04 V} -body {
    bench_cases::near [benchrun::run offset {offset_low 3m offset_high -7m}] \
            offset_mv -7 $bench_cases::offset_step
} -result ok

test offset-common-low-worst {-7 mV at 0.04 V outweighs +3 mV at 0.2 V} -body {
    bench_cases::near [benchrun::run offset {offset_low -7m offset_high 3m}] \
            offset_mv -7 $bench_cases::offset_step
} -result ok

test offset-held-one-worst {a held 1 that shifts 2 mV to 8 mV gives 8 mV} -body {
    bench_cases::near [benchrun::run offset \
            {offset_low 2m offset_high 2m held_shift 6m}] \
            offset_mv 8 $bench_cases::offset_step
} -result ok

test offset-held-zero-worst {a held 1 that shifts 8 mV to 2 mV gives 8 mV} -body {
    bench_cases::near [benchrun::run offset \
            {offset_low 8m offset_high 8m held_shift -6m}] \
            offset_mv 8 $bench_cases::offset_step
} -result ok

test offset-held-one-negative {a held 1 that shifts 3 mV to -9 mV gives -9 mV} -body {
    bench_cases::near [benchrun::run offset \
            {offset_low 3m offset_high 3m held_shift -12m}] \
            offset_mv -9 $bench_cases::offset_step
} -result ok

# The offset at 0.2 V stays at zero, so the set reads at 0.125 V common
# mode still resolve the 250 mV input.
test offset-range-inside {+315 mV inside the range gives about +315 mV} -body {
    bench_cases::near [benchrun::run offset {offset_low 315m offset_high 0}] \
            offset_mv 315 $bench_cases::offset_step
} -result ok

test offset-range-past {+330 mV past the range gives the end of the range} -body {
    bench_cases::near [benchrun::run offset {offset_low 330m offset_high 0}] \
            offset_mv $bench_cases::range_end 0.01
} -result ok

test offset-range-past-negative {-330 mV gives the negative end of the range} -body {
    bench_cases::near [benchrun::run offset {offset_low -330m offset_high 0}] \
            offset_mv -$bench_cases::range_end 0.01
} -result ok

test offset-unset-one {a Q stuck at 0 fails the held-1 set and prints nothing} -body {
    bench_cases::declined [benchrun::run offset {stuck 1 start_bit 0}] \
            offset_mv "no offset printed"
} -result declined

test offset-unset-zero {a Q stuck at 1 fails the held-0 set and prints nothing} -body {
    bench_cases::declined [benchrun::run offset {stuck 1 start_bit 1}] \
            offset_mv "no offset printed"
} -result declined

# ---------------------------------------------------------------------
# Decision
# ---------------------------------------------------------------------

test decision-fall-slower {a 2 ns fall after a 1 ns rise gives 2 ns} -body {
    bench_cases::near [benchrun::run decision {delay_rise 1n delay_fall 2n}] \
            decision_ns 2.0 $bench_cases::time_tolerance
} -result ok

test decision-rise-slower {a 2 ns rise before a 1 ns fall gives 2 ns} -body {
    bench_cases::near [benchrun::run decision {delay_rise 2n delay_fall 1n}] \
            decision_ns 2.0 $bench_cases::time_tolerance
} -result ok

# A linear SAE ramp of 1.25 ns crosses 50% 0.625 ns after its foot and
# 90% 0.5 ns later, so a time taken from either end would miss 2 ns by
# more than the tolerance.
test decision-ramp-rise-slower {a 2 ns rise after a 1.25 ns SAE ramp gives 2 ns} -body {
    set deck [bench_cases::broken decision {^\.param sae_ramp  = 0\.1n$} \
            {.param sae_ramp  = 1.25n}]
    bench_cases::near [benchrun::run $deck {delay_rise 2n delay_fall 1n}] \
            decision_ns 2.0 $bench_cases::time_tolerance
} -result ok

test decision-ramp-fall-slower {a 2 ns fall after a 1.25 ns SAE ramp gives 2 ns} -body {
    set deck [bench_cases::broken decision {^\.param sae_ramp  = 0\.1n$} \
            {.param sae_ramp  = 1.25n}]
    bench_cases::near [benchrun::run $deck {delay_rise 1n delay_fall 2n}] \
            decision_ns 2.0 $bench_cases::time_tolerance
} -result ok

test decision-inside-window {a 9.5 ns rise inside the 10 ns window is timed} -body {
    bench_cases::near [benchrun::run decision {delay_rise 9.5n delay_fall 1n}] \
            decision_ns 9.5 $bench_cases::time_tolerance
} -result ok

test decision-past-window {a 10.5 ns rise is lost and prints nothing} -body {
    bench_cases::declined [benchrun::run decision {delay_rise 10.5n delay_fall 1n}] \
            decision_ns "no decision time printed"
} -result declined

test decision-offset-positive {a +15 mV offset misreads +10 mV and prints nothing} -body {
    bench_cases::declined [benchrun::run decision {offset_low 15m offset_high 15m}] \
            decision_ns "no decision time printed"
} -result declined

test decision-offset-negative {a -15 mV offset misreads -10 mV and prints nothing} -body {
    bench_cases::declined [benchrun::run decision {offset_low -15m offset_high -15m}] \
            decision_ns "no decision time printed"
} -result declined

# ---------------------------------------------------------------------
# Idle
# ---------------------------------------------------------------------

test idle-zero-larger {1 nA after a 1 and 2 nA after a 0 give +2 nA} -body {
    bench_cases::near [benchrun::run idle {idle_one 1n idle_zero 2n}] \
            idle_na 2 $bench_cases::current_tolerance
} -result ok

test idle-one-larger {2 nA after a 1 and 1 nA after a 0 give +2 nA} -body {
    bench_cases::near [benchrun::run idle {idle_one 2n idle_zero 1n}] \
            idle_na 2 $bench_cases::current_tolerance
} -result ok

test idle-stuck {a Q stuck at 0 holds the wrong bit and prints nothing} -body {
    bench_cases::declined [benchrun::run idle {stuck 1 start_bit 0}] \
            idle_na "no rest current printed"
} -result declined

test idle-misread {a +300 mV offset reads the 1 as a 0 and prints nothing} -body {
    bench_cases::declined [benchrun::run idle {offset_low 300m offset_high 300m}] \
            idle_na "no rest current printed"
} -result declined

# ---------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------

test powerup-zero-slower {a 2.5 ns 0 column outweighs a 1 ns 1 column} -body {
    bench_cases::near [benchrun::run powerup {delay_rise 1n delay_fall 2.5n}] \
            powerup_ns [expr {$bench_cases::powerup_sae + 2.5}] \
            $bench_cases::time_tolerance
} -result ok

test powerup-one-slower {a 2.5 ns 1 column outweighs a 1 ns 0 column} -body {
    bench_cases::near [benchrun::run powerup {delay_rise 2.5n delay_fall 1n}] \
            powerup_ns [expr {$bench_cases::powerup_sae + 2.5}] \
            $bench_cases::time_tolerance
} -result ok

# Q of the 1 column holds a 1 from power-up and never moves, so only LB
# can time that column.
test powerup-held-start {a hold latch that starts at 1 is timed on LB} -body {
    bench_cases::near [benchrun::run powerup \
            {delay_rise 2.5n delay_fall 1n start_bit 1}] \
            powerup_ns [expr {$bench_cases::powerup_sae + 2.5}] \
            $bench_cases::time_tolerance
} -result ok

test powerup-stuck-zero {a Q stuck at 0 misses the 1 column and prints nothing} -body {
    bench_cases::declined [benchrun::run powerup {stuck 1 start_bit 0}] \
            powerup_ns "no power-up time printed"
} -result declined

test powerup-stuck-one {a Q stuck at 1 misses the 0 column and prints nothing} -body {
    bench_cases::declined [benchrun::run powerup {stuck 1 start_bit 1}] \
            powerup_ns "no power-up time printed"
} -result declined

# The hold latch starts at 0, so Q of the 0 column is right although its
# decision is lost after the 5 ns window.
test powerup-late-zero {a 0 decision lost after the window prints nothing} -body {
    bench_cases::declined [benchrun::run powerup {delay_rise 1n delay_fall 5.5n}] \
            powerup_ns "no power-up time printed"
} -result declined

# ---------------------------------------------------------------------
# Deck assembly
# ---------------------------------------------------------------------

test benchrun-deck {title, stand-in, bench, model path and supply in order} -body {
    set lines  [split [string trimright [benchrun::deck powerup \
            {delay_fall 2.5n}] \n] \n]
    set bench  [split [benchrun::Read [file join $benchrun::benches powerup.sp]] \n]
    set model  [file join $benchrun::models sbd_cell.spice]
    list [expr {[lindex $lines 0] eq [lindex $bench 0]}] \
         [expr {[lsearch -regexp $lines {^\.subckt puf_sa}]
                < [lsearch -exact $lines "Xone  bl_one  blb_one  rst sae q_one  vdd 0 puf_sa"]}] \
         [llength [lsearch -all -regexp $lines {delay_fall\s*=\s*2\.5n}]] \
         [expr {".include $model" in $lines}] \
         [llength [lsearch -all -regexp $lines {\.\./model}]] \
         [join [lrange $lines end-1 end] " | "]
} -result {1 1 1 1 0 {.param vdd=1.8 | .end}}

test benchrun-unknown-parameter {a parameter the stand-in lacks is refused} -body {
    benchrun::run decision {gain 2}
} -returnCodes error -errorCode {BENCHRUN PARAMETER} \
        -match glob -result {*gain is not a parameter*}

test benchrun-garbled-parameter {a value that is no SPICE number is refused} -body {
    benchrun::run decision {offset_low 5mq}
} -returnCodes error -errorCode {BENCHRUN PARAMETER} \
        -match glob -result {*"5mq"*}

test benchrun-outside-include {an include that leaves the project is refused} -body {
    benchrun::run [bench_cases::broken decision {^Xdut .*$} \
            ".include ../other/cell.spice\n&"]
} -returnCodes error -errorCode {BENCHRUN DECK} \
        -match glob -result {*../other/cell.spice*}

# ---------------------------------------------------------------------
# Simulator failures
# ---------------------------------------------------------------------

test benchrun-no-ngspice {a missing ngspice raises an error} -body {
    benchrun::run decision {} $bench_cases::missing
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*not found*}

test benchrun-exit-status {an ngspice that exits non-zero raises an error} -body {
    benchrun::run decision {} false
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*ngspice failed*}

test benchrun-missing-include {a model file that is missing raises an error} -body {
    benchrun::run [bench_cases::broken powerup {sbd_cell\.spice} none.spice]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*none.spice*}

# Both broken decks still print decision_ns and exit 0.
test benchrun-error-line {an Error line beside a figure raises an error} -body {
    benchrun::run [bench_cases::broken decision {^tran 10p 48n 0 50p$} \
            "&\nmeas tran q_late find v(q) at=60n"]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*Error: measure*}

test benchrun-checkvalid {a checkvalid warning beside a figure raises an error} -body {
    benchrun::run [bench_cases::broken decision {^tran 10p 48n 0 50p$} \
            "&\nprint decision_time"]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*checkvalid*}

test benchrun-garbled-figure {a figure that is no number raises an error} -body {
    benchrun::run [bench_cases::broken decision {^  print decision_ns$} \
            "  echo decision_ns = fast"]
} -returnCodes error -errorCode {BENCHRUN PARSE} -match glob -result {*decision_ns = fast*}

test benchrun-cleanup {no run folder is left behind} -body {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    glob -nocomplain -directory $base benchrun_[pid]_*
} -result {}

# ---------------------------------------------------------------------
# Cleanup
# ---------------------------------------------------------------------

foreach folder [lsort -unique $::bench_cases::copies] {
    file delete -force -- $folder
}

cleanupTests
