# ---------------------------------------------------------------------
# resolution.test    Current resolution bench on its stand-in
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchrun.tcl]

# The stand-in adds 1 fF to the 16 fF of each bench bitline. In the 20 ns
# of integration the 7.5 nA unbroken oxide lifts its bitline by 17.9 mV.
# With the row at 1.8 V the broken oxide gives 454.9 nA per nA of I0 into
# a bitline at 0 V, falling as exp(-6.8 V) while the bitline rises to V,
# so its bitline reaches V when
#
#     I0 = 17 fF * (exp(6.8 V) - 1) / (6.8 * 454.9 * 20 ns)
#
# Leads of 0, +10 mV and -10 mV over the unbroken bitline then need
# 0.0356 nA, 0.0575 nA and 0.0152 nA. With 24 fF more on each input the
# unbroken bitline reaches 7.7 mV, 2 nA leads by 199.6 mV, and leads of
# 194 mV and 205 mV need 1.90 nA and 2.10 nA.
namespace eval ::resolution_cases {
    variable standin       [file join [file dirname [file normalize [info script]]] \
                                   cases resolution puf_sa_standin.spice]
    variable tolerance     0.05
    variable level_lead    0.0356
    variable offset_lead   0.0575
    variable inside_top    1.90
    variable wide_input    24f
    variable inside_mv     194
    variable past_mv       205
    variable names         {wrong_held_na right_held_na resolution_na}
    variable missing       benchrun_no_such_ngspice
    variable copies        {}
}

# The stand-in of this bench replaces the shared one for one run only,
# since every test file runs in the same interpreter.
proc ::resolution_cases::run {{parameters {}} {bench resolution} {ngspice ngspice}} {
    variable standin

    set shared $benchrun::standin
    set benchrun::standin $standin
    try {
        return [benchrun::run $bench $parameters $ngspice]
    } finally {
        set benchrun::standin $shared
    }
}

proc ::resolution_cases::near {figures name target} {
    variable tolerance

    if {![dict exists $figures $name]} {
        return "no $name printed"
    }
    set value [dict get $figures $name]
    if {abs($value - $target) <= $tolerance * $target} {
        return ok
    }
    return "$name = $value is not within [expr {$tolerance * 100}]% of $target"
}

# ngspice drops the comma of the decline line, so the message stops short
# of it.
proc ::resolution_cases::declined {figures message} {
    variable names

    foreach name $names {
        if {[dict exists $figures $name]} {
            return "printed $name = [dict get $figures $name]"
        }
    }
    if {![benchrun::said $message]} {
        return "printed no \"$message\""
    }
    return declined
}

proc ::resolution_cases::Folder {} {
    variable copies

    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base resolution_cases_[pid]]
    file mkdir $folder
    lappend copies $folder
    return $folder
}

# A broken copy of the bench is written outside the project and removed at
# the end of the file.
proc ::resolution_cases::broken {pattern replacement} {
    set text [benchrun::Read [file join $benchrun::benches resolution.sp]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "resolution.sp has no line matching $pattern"
    }
    set copy [file join [Folder] resolution.sp]
    benchrun::Write $copy $text
    return $copy
}

proc ::resolution_cases::truncated {line} {
    set text  [benchrun::Read [file join $benchrun::benches resolution.sp]]
    set index [string first \n$line\n $text]
    if {$index < 0} {
        error "resolution.sp has no line \"$line\""
    }
    set copy [file join [Folder] resolution.sp]
    benchrun::Write $copy [string range $text 0 $index]
    return $copy
}

# ---------------------------------------------------------------------
# Offset polarity
# ---------------------------------------------------------------------

# The bench reads the broken oxide on BL first. A positive offset makes
# that bitline the worse one, and a negative offset the BLB one read after
# it.
test resolution-offset-positive {+10 mV picks the BL figure, read first} -body {
    set figures [resolution_cases::run {offset_low 10m offset_high 10m}]
    lmap name $resolution_cases::names {
        resolution_cases::near $figures $name $resolution_cases::offset_lead
    }
} -result {ok ok ok}

test resolution-offset-negative {-10 mV picks the BLB figure, read second} -body {
    set figures [resolution_cases::run {offset_low -10m offset_high -10m}]
    lmap name $resolution_cases::names {
        resolution_cases::near $figures $name $resolution_cases::offset_lead
    }
} -result {ok ok ok}

# ---------------------------------------------------------------------
# Held bit
# ---------------------------------------------------------------------

# A held 1 that adds 10 mV to the offset is the right bit for BL and the
# wrong bit for BLB.
test resolution-held-right-worst {a held 1 that adds 10 mV makes right_held_na worst} -body {
    set figures [resolution_cases::run {held_shift 10m}]
    list [resolution_cases::near $figures wrong_held_na $resolution_cases::level_lead] \
            [resolution_cases::near $figures right_held_na $resolution_cases::offset_lead] \
            [resolution_cases::near $figures resolution_na $resolution_cases::offset_lead]
} -result {ok ok ok}

test resolution-held-wrong-worst {a held 1 that takes 10 mV makes wrong_held_na worst} -body {
    set figures [resolution_cases::run {held_shift -10m}]
    list [resolution_cases::near $figures wrong_held_na $resolution_cases::offset_lead] \
            [resolution_cases::near $figures right_held_na $resolution_cases::level_lead] \
            [resolution_cases::near $figures resolution_na $resolution_cases::offset_lead]
} -result {ok ok ok}

# ---------------------------------------------------------------------
# Top of the bracket
# ---------------------------------------------------------------------

foreach {sign bitline} {+ BL - BLB} {
    set inside [list c_input $resolution_cases::wide_input \
            offset_low  $sign${resolution_cases::inside_mv}m \
            offset_high $sign${resolution_cases::inside_mv}m]
    set past   [list c_input $resolution_cases::wide_input \
            offset_low  $sign${resolution_cases::past_mv}m \
            offset_high $sign${resolution_cases::past_mv}m]

    test resolution-top-inside-$bitline "$sign$resolution_cases::inside_mv mV on\
            $bitline needs 1.90 nA, inside the bracket" -body {
        resolution_cases::near [resolution_cases::run $inside] resolution_na \
                $resolution_cases::inside_top
    } -result ok

    test resolution-top-past-$bitline "$sign$resolution_cases::past_mv mV on\
            $bitline needs 2.10 nA and prints nothing" -body {
        resolution_cases::declined [resolution_cases::run $past] \
                "held bit not set in 0 reads and top misread in 2 cases"
    } -result declined
}

# ---------------------------------------------------------------------
# Latch decision
# ---------------------------------------------------------------------

# Inside the 10 mV dead band Q keeps the held bit. Were that counted, the
# right bit held would need only the 0.0152 nA of a -10 mV lead.
test resolution-dead-band {an undecided latch on the right held bit never counts} -body {
    set figures [resolution_cases::run {dead_band 10m}]
    lmap name $resolution_cases::names {
        resolution_cases::near $figures $name $resolution_cases::offset_lead
    }
} -result {ok ok ok}

# A 0.22 V dead band passes the 0.25 V of read 1 and swallows the 199.6 mV
# of read 2, so all four bisections misread the top.
test resolution-undecided {a latch that never decides in read 2 prints nothing} -body {
    resolution_cases::declined [resolution_cases::run \
            [list c_input $resolution_cases::wide_input dead_band 0.22]] \
            "held bit not set in 0 reads and top misread in 4 cases"
} -result declined

# Q short of 80% for a 1 or above 20% for a 0 misreads the top of both
# bisections of that bit. A latch node short of half the supply misreads
# the top of all four.
foreach {parameter short long count} {
        q_high     0.79 0.81 2
        q_low      0.21 0.19 2
        latch_high 0.49 0.51 4} {
    test resolution-$parameter-short "$parameter = $short misreads and prints\
            nothing" -body {
        resolution_cases::declined [resolution_cases::run [list $parameter $short]] \
                "held bit not set in 0 reads and top misread in $count cases"
    } -result declined

    test resolution-$parameter-long "$parameter = $long reads right" -body {
        resolution_cases::near [resolution_cases::run [list $parameter $long]] \
                resolution_na $resolution_cases::level_lead
    } -result ok
}

# ---------------------------------------------------------------------
# Hold latch
# ---------------------------------------------------------------------

# A Q stuck at 0 misreads the top of both BL bisections, one read each,
# and reads all 13 steps of both BLB bisections. A held 1 is asked for in
# one of the two BL reads and in the 13 reads of one BLB bisection, so 14
# reads are unset. A Q stuck at 1 gives the same count with the bitlines
# exchanged.
foreach {start stuck} {0 1 1 0} {
    test resolution-stuck-$start "a Q stuck at $start fails the held-$stuck set\
            and prints nothing" -body {
        resolution_cases::declined [resolution_cases::run \
                [list stuck 1 start_bit $start]] \
                "held bit not set in 14 reads and top misread in 2 cases"
    } -result declined
}

# ---------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------

test resolution-no-deck {a missing bench deck raises an error} -body {
    resolution_cases::run {} [file join [resolution_cases::Folder] none.sp]
} -returnCodes error -errorCode {BENCHRUN FILE} -match glob -result {*none.sp*}

test resolution-truncated {a deck cut off inside its control block raises an error} -body {
    resolution_cases::run {} [resolution_cases::truncated "      reset"]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*netlist*}

test resolution-lost-leak {a cell without its unbroken I0 raises an error} -body {
    resolution_cases::run {} [resolution_cases::broken {^\+ i0_intact=\{i0_leaky\}$} ""]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} \
        -match glob -result {*sbd_i0_intact_not_given*}

test resolution-no-latch-node {a latch node that the stand-in lacks raises an error} -body {
    resolution_cases::run {} [resolution_cases::broken {xdut\.lb} xdut.lc]
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*xdut.lc*}

test resolution-garbled-figure {a figure that is no number raises an error} -body {
    resolution_cases::run {} [resolution_cases::broken {^  print resolution_na$} \
            "  echo resolution_na = none"]
} -returnCodes error -errorCode {BENCHRUN PARSE} -match glob -result {*resolution_na = none*}

test resolution-garbled-value {a stand-in value that is no number raises an error} -body {
    resolution_cases::run {dead_band 10mx}
} -returnCodes error -errorCode {BENCHRUN PARAMETER} -match glob -result {*"10mx"*}

test resolution-no-ngspice {a missing ngspice raises an error} -body {
    resolution_cases::run {} resolution $resolution_cases::missing
} -returnCodes error -errorCode {BENCHRUN NGSPICE} -match glob -result {*not found*}

test resolution-shared-standin {the shared stand-in is restored after a run} -body {
    catch {resolution_cases::run {dead_band 10mx}}
    file tail [file dirname $benchrun::standin]
} -result cases

test resolution-cleanup {no run folder is left behind} -body {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    glob -nocomplain -directory $base benchrun_[pid]_* spicerun_[pid]_*
} -result {}

# ---------------------------------------------------------------------
# Cleanup
# ---------------------------------------------------------------------

foreach folder [lsort -unique $::resolution_cases::copies] {
    file delete -force -- $folder
}

cleanupTests
