# ---------------------------------------------------------------------
# sbd_cell.test    Cell formula, netlist line and ngspice agreement
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::sbd_cases {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable tolerance  0.01
    variable missing    sbd_no_such_ngspice
}

source [file join $::sbd_cases::root model sbd_cell.tcl]

# The hard cell of the array, the weakest broken oxide against the
# leakiest unbroken one.
proc ::sbd_cases::cell {bit} {
    dict create bit $bit i0_broken 1n i0_intact 7.5n
}

proc ::sbd_cases::near {value target} {
    variable tolerance
    if {[sbd::agree $value $target $tolerance]} {
        return ok
    }
    return "$value is not within $tolerance of $target"
}

proc ::sbd_cases::verdict {measured expected} {
    variable tolerance
    set result {}
    foreach side {bl blb} {
        set value   [dict get $measured $side]
        set target  [dict get $expected $side]
        if {[sbd::agree $value $target $tolerance]} {
            lappend result $side agrees
        } else {
            lappend result $side "measured $value against $target"
        }
    }
    return $result
}

proc ::sbd_cases::agreement {measured expected} {
    variable tolerance
    list [sbd::agree [dict get $measured bl]  [dict get $expected bl]  $tolerance] \
         [sbd::agree [dict get $measured blb] [dict get $expected blb] $tolerance]
}

# ---------------------------------------------------------------------
# Formula
# ---------------------------------------------------------------------

test formula-broken-1v8 {the weakest broken oxide at 1.8 V gives 455 nA} -body {
    ::sbd_cases::near [sbd::current broken 1.8 1n] 455e-9
} -result ok

test formula-intact-1v8 {the leakiest unbroken oxide at 1.8 V gives 15.4 nA} -body {
    ::sbd_cases::near [sbd::current intact 1.8 7.5n] 15.4e-9
} -result ok

test formula-intact-1v95 {the leakiest unbroken oxide at 1.95 V gives 18.4 nA} -body {
    ::sbd_cases::near [sbd::current intact 1.95 7.5n] 18.4e-9
} -result ok

test formula-broken-1v6 {the weakest broken oxide at 1.60 V gives 117 nA} -body {
    ::sbd_cases::near [sbd::current broken 1.60 1n] 117e-9
} -result ok

test formula-zero-bias {both oxides carry no current at zero bias} -body {
    list [sbd::current broken 0 5n] [sbd::current intact 0 2n]
} -result {0.0 0.0}

test formula-oxide {an unknown oxide is refused} -body {
    sbd::current cracked 1.8 1n
} -returnCodes error -errorCode {SBD VALUE} -match glob -result {*"cracked"*}

test formula-volts {a volts value that is no number is refused} -body {
    sbd::current broken abc 1n
} -returnCodes error -errorCode {SBD VALUE} -match glob -result {*volts "abc"*}

test formula-i0-zero {a zero i0 is refused} -body {
    sbd::current broken 1.8 0
} -returnCodes error -errorCode {SBD VALUE} -match glob -result {*above zero*}

test formula-i0-negative {a negative i0 is refused} -body {
    sbd::current intact 1.8 -1n
} -returnCodes error -errorCode {SBD VALUE} -match glob -result {*above zero*}

test formula-i0-garbled {a garbled i0 is refused} -body {
    sbd::current broken 1.8 5nq
} -returnCodes error -errorCode {SBD VALUE} -match glob -result {*i0 "5nq"*}

test cell-bit1 {bit 1 puts the broken oxide on BL} -body {
    set currents [sbd::cell_currents [::sbd_cases::cell 1] 1.8 0 0]
    list [::sbd_cases::near [dict get $currents bl]  455e-9] \
         [::sbd_cases::near [dict get $currents blb] 15.4e-9]
} -result {ok ok}

test cell-bit0 {bit 0 puts the broken oxide on BLB} -body {
    set currents [sbd::cell_currents [::sbd_cases::cell 0] 1.8 0 0]
    list [::sbd_cases::near [dict get $currents bl]  15.4e-9] \
         [::sbd_cases::near [dict get $currents blb] 455e-9]
} -result {ok ok}

# ---------------------------------------------------------------------
# SPICE numbers
# ---------------------------------------------------------------------

foreach {name text value} {
    nano       5n       5e-9
    exponent   7.5e-9   7.5e-9
    fraction   0.2n     2e-10
    hundred    100n     1e-7
    upper      5N       5e-9
    femto      3f       3e-15
    pico       4p       4e-12
    micro      2u       2e-6
    milli      300m     0.3
    both       1e3p     1e-9
    leading    010      10
    plain      1.8      1.8
} {
    test number-$name "$text reads as $value" -body {
        expr {[sbd::number $text] == $value}
    } -result 1
}

foreach {name text} {
    trailing   5nq
    letters    abc
    empty      {}
    points     1..2
    mega       1meg
    space      {5 n}
    huge       1e999
} {
    test number-refused-$name "\"$text\" is refused" -body {
        sbd::number $text
    } -returnCodes error -errorCode {SBD VALUE} -match glob -result "*\"$text\"*"
}

# ---------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------

test agree-inside {values 1.00% apart agree} -body {
    sbd::agree 101.01 100 0.01
} -result 1

test agree-inside-reversed {the same values in the other order agree} -body {
    sbd::agree 100 101.01 0.01
} -result 1

test agree-outside {values 1.01% apart disagree} -body {
    sbd::agree 101.02 100 0.01
} -result 0

test agree-outside-reversed {the same values in the other order disagree} -body {
    sbd::agree 100 101.02 0.01
} -result 0

test agree-garbled {a measured value that is no number is refused} -body {
    sbd::agree abc 100 0.01
} -returnCodes error -errorCode {SBD VALUE} -match glob -result {*measured "abc"*}

test agree-tolerance {a negative tolerance is refused} -body {
    sbd::agree 100 100 -0.01
} -returnCodes error -errorCode {SBD VALUE} -match glob -result {*must not be negative*}

# ---------------------------------------------------------------------
# Instance line
# ---------------------------------------------------------------------

test instance-line {a full dict gives one sbd_cell line} -body {
    sbd::instance Xcell row bl blb {bit 1 i0_broken 1n i0_intact 7.5n}
} -result {Xcell row bl blb sbd_cell bit=1 i0_broken=1e-9 i0_intact=7.5e-9}

foreach {name parameters message} {
    missing    {bit 1 i0_broken 1n}                      {*i0_intact is missing*}
    unknown    {bit 1 i0_broken 1n i0_intact 7.5n c 7}   {*c is not a parameter*}
    twice      {bit 1 bit 0 i0_broken 1n i0_intact 7.5n} {*bit is given twice*}
    odd        {bit 1 i0_broken}                         {*name and value pairs*}
    bit        {bit 2 i0_broken 1n i0_intact 7.5n}       {*bit must be 0 or 1*}
    garbled    {bit 1 i0_broken abc i0_intact 7.5n}      {*i0_broken "abc"*}
    suffix     {bit 1 i0_broken 5nq i0_intact 7.5n}      {*i0_broken "5nq"*}
    zero       {bit 0 i0_broken 1n i0_intact 0}          {*i0_intact must be above zero*}
    negative   {bit 0 i0_broken -1n i0_intact 7.5n}      {*i0_broken must be above zero*}
} {
    test instance-$name "a dict with a $name entry is refused" -body {
        sbd::instance Xcell row bl blb $parameters
    } -returnCodes error -errorCode {SBD PARAMETER} -match glob -result $message
}

test instance-name {an instance name without X is refused} -body {
    sbd::instance cell row bl blb {bit 1 i0_broken 1n i0_intact 7.5n}
} -returnCodes error -errorCode {SBD PARAMETER} -match glob -result {*begin with X*}

# ---------------------------------------------------------------------
# ngspice against the formula
# ---------------------------------------------------------------------

foreach bit {1 0} {
    foreach {name row bl blb} {
        row-0v9     0.9  0    0
        row-1v6     1.6  0    0
        row-1v8     1.8  0    0
        bl-raised   1.8  0.3  0
        blb-raised  1.8  0    0.3
    } {
        test simulate-bit$bit-$name "ngspice matches the formula, bit $bit,\
                row $row V, BL $bl V, BLB $blb V" -body {
            set parameters [::sbd_cases::cell $bit]
            ::sbd_cases::verdict \
                    [sbd::simulate $parameters $row $bl $blb] \
                    [sbd::cell_currents $parameters $row $bl $blb]
        } -result {bl agrees blb agrees}
    }
}

test simulate-swapped {the bit 0 currents fail against the bit 1 expectation} -body {
    ::sbd_cases::agreement \
            [sbd::simulate [::sbd_cases::cell 0] 1.8 0 0] \
            [sbd::cell_currents [::sbd_cases::cell 1] 1.8 0 0]
} -result {0 0}

test simulate-doubled {currents at twice the formula fail the comparison} -body {
    set expected [sbd::cell_currents [::sbd_cases::cell 1] 1.8 0 0]
    dict for {side value} $expected {
        dict set expected $side [expr {2 * $value}]
    }
    ::sbd_cases::agreement [sbd::simulate [::sbd_cases::cell 1] 1.8 0 0] $expected
} -result {0 0}

# ---------------------------------------------------------------------
# Bad parameters and a bad simulator
# ---------------------------------------------------------------------

test simulate-raw-clean {clean raw parameters pass through to ngspice} -body {
    ::sbd_cases::verdict \
            [sbd::simulate -raw {bit=1 i0_broken=1n i0_intact=7.5n} 1.8 0 0] \
            [sbd::cell_currents [::sbd_cases::cell 1] 1.8 0 0]
} -result {bl agrees blb agrees}

test simulate-raw-missing {ngspice stops on a missing parameter} -body {
    sbd::simulate -raw {bit=1 i0_broken=1n} 1.8 0 0
} -returnCodes error -errorCode {SBD NGSPICE} -match glob -result {*i0_intact*}

test simulate-raw-garbled {ngspice stops on a garbled parameter} -body {
    sbd::simulate -raw {bit=1 i0_broken=abc i0_intact=7.5n} 1.8 0 0
} -returnCodes error -errorCode {SBD NGSPICE} -match glob -result {*abc*}

# Each checked case names a simulator that does not exist, so an error
# from the parameter check shows that ngspice was never reached.
foreach {name parameters message} {
    missing   {bit 1 i0_broken 1n}                  {*i0_intact is missing*}
    garbled   {bit 1 i0_broken abc i0_intact 7.5n}  {*i0_broken "abc"*}
    suffix    {bit 1 i0_broken 5nq i0_intact 7.5n}  {*i0_broken "5nq"*}
} {
    test simulate-checked-$name "a $name parameter is refused before ngspice" -body {
        sbd::simulate $parameters 1.8 0 0 $::sbd_cases::missing
    } -returnCodes error -errorCode {SBD PARAMETER} -match glob -result $message
}

test simulate-volts {a row voltage that is no number is refused} -body {
    sbd::simulate [::sbd_cases::cell 1] abc 0 0
} -returnCodes error -errorCode {SBD VALUE} -match glob -result {*row_volts "abc"*}

test simulate-no-ngspice {a simulator that does not exist raises an error} -body {
    sbd::simulate [::sbd_cases::cell 1] 1.8 0 0 $::sbd_cases::missing
} -returnCodes error -errorCode {SBD NGSPICE} -match glob -result {*not found*}

test simulate-silent {a simulator that prints nothing raises an error} -body {
    sbd::simulate [::sbd_cases::cell 1] 1.8 0 0 true
} -returnCodes error -errorCode {SBD NGSPICE} -match glob -result {*no bl current*}

test simulate-exit-status {a simulator that exits non-zero raises an error} -body {
    sbd::simulate [::sbd_cases::cell 1] 1.8 0 0 false
} -returnCodes error -errorCode {SBD NGSPICE} -match glob -result {*ngspice failed*}

test simulate-cleanup {no run folder is left behind} -body {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    glob -nocomplain -directory $base sbd_cell_[pid]_*
} -result {}

cleanupTests
