# ---------------------------------------------------------------------
# pair_balance.test    Pair-balance check and its ngspice AC comparison
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::balance_cases {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable check    [file join $root check pair_balance.tcl]
    variable ac       [file join $root check pair_balance_ac.tcl]
    variable cases    [file join $root tests cases pair_balance]
}

# The number reader is tested in this interpreter, and the script itself
# only as a child process.
source $::balance_cases::check

proc ::balance_cases::case {name} {
    variable cases
    file join $cases $name
}

# The child's standard error is merged, so a message of a check that
# cannot run is its last line.
proc ::balance_cases::run {script args} {
    set channel [open |[list [info nameofexecutable] $script {*}$args 2>@1] r]
    set output  [read $channel]

    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set last_line [lindex [split [string trimright $output \n] \n] end]
    list $status $last_line $output
}

proc ::balance_cases::outcome {args} {
    variable check
    lrange [run $check {*}$args] 0 1
}

proc ::balance_cases::ac_outcome {args} {
    variable ac
    lrange [run $ac {*}$args] 0 1
}

proc ::balance_cases::output {args} {
    variable check
    lindex [run $check {*}$args] 2
}

# Values, difference and verdict
proc ::balance_cases::row {output kind first} {
    foreach line [split $output \n] {
        set cells [regexp -all -inline {\S+} $line]
        if {[lindex $cells 0] eq $kind && [lindex $cells 1] eq $first} {
            return [list [lindex $cells 2] [lindex $cells 4] \
                    [lindex $cells 6] [lindex $cells 7]]
        }
    }
    return "no $kind row for $first"
}

# Exit status and stated reason
proc ::balance_cases::stops {script name arguments message} {
    set words {}
    foreach argument $arguments {
        if {[string match *.spice $argument]} {
            set argument [case $argument]
        }
        lappend words $argument
    }
    lassign [run $script {*}$words] status last_line output
    list $status [string match "$name: cannot run, $message" [string trim $output]]
}

# ---------------------------------------------------------------------
# Balanced netlists
# ---------------------------------------------------------------------

test balance-balanced {a balanced netlist passes} -body {
    balance_cases::outcome [balance_cases::case balanced.spice]
} -result {0 {pair balance: PASS, worst 0.00% (wiring BL against BLB)}}

test balance-balanced-values {the balanced netlist gives the sums by hand} -body {
    set output [balance_cases::output [balance_cases::case balanced.spice]]
    list [balance_cases::row $output wiring BL] \
         [balance_cases::row $output wiring DA] \
         [balance_cases::row $output wiring LA] \
         [balance_cases::row $output area DA] \
         [balance_cases::row $output perimeter LA]
} -result {{6.0900 6.0900 0.00% ok} {5.3900 5.3900 0.00% ok}\
        {9.5500 9.5500 0.00% ok} {0.8700 0.8700 0.00% ok}\
        {5.1600 5.1600 0.00% ok}}

test balance-spelled {case, continuations and number forms read as balanced.spice} -body {
    set balanced [balance_cases::run $balance_cases::check \
            [balance_cases::case balanced.spice]]
    set spelled  [balance_cases::run $balance_cases::check \
            [balance_cases::case spelled.spice]]
    list [lindex $spelled 0] [expr {[lindex $spelled 2] eq [lindex $balanced 2]}]
} -result {0 1}

test balance-within {the coupling inside a pair is reported, not compared} -body {
    set output [balance_cases::output [balance_cases::case balanced.spice]]
    list [balance_cases::row $output within BL-BLB] \
         [balance_cases::row $output within DA-DB] \
         [balance_cases::row $output within LA-LB]
} -result {{2.0000 - - report} {0.3500 - - report} {3.4000 - - report}}

test balance-columns {the figures of every row end under their headings} -body {
    set lines  [lrange [split [balance_cases::output \
            [balance_cases::case balanced.spice]] \n] 0 end-2]
    set header [lindex $lines 0]
    set ends   [list \
            [expr {[string first " value " $header] + 5}] \
            [expr {[string last " value " $header] + 5}] \
            [expr {[string first " difference " $header] + 10}]]
    set ragged {}
    foreach line [lrange $lines 1 end] {
        foreach end $ends {
            if {[string index $line $end] eq " "
                    || [string index $line $end+1] ne " "} {
                lappend ragged $line
                break
            }
        }
    }
    list [llength $lines] $ragged
} -result {24 {}}

# ---------------------------------------------------------------------
# Wiring capacitance
# ---------------------------------------------------------------------

foreach {name order} {first {10.0000 9.7900} second {9.7900 10.0000}} {
    test balance-wiring-past-$name "wiring 2.1% apart fails, larger on\
            the $name net" -body {
        lassign [balance_cases::run $balance_cases::check \
                [balance_cases::case wiring_past_$name.spice]] \
                status last_line output
        list $status [balance_cases::row $output wiring DA] $last_line
    } -result [list 1 [concat $order 2.10% FAIL] \
            {pair balance: FAIL, 2 items past 2%, worst 2.10% (wiring DA against DB)}]
}

foreach {name order} {first {10.0000 9.8100} second {9.8100 10.0000}} {
    test balance-wiring-within-$name "wiring 1.9% apart passes, larger on\
            the $name net" -body {
        lassign [balance_cases::run $balance_cases::check \
                [balance_cases::case wiring_within_$name.spice]] \
                status last_line output
        list $status [balance_cases::row $output wiring DA] $last_line
    } -result [list 0 [concat $order 1.90% ok] \
            {pair balance: PASS, worst 1.90% (wiring DA against DB)}]
}

# ---------------------------------------------------------------------
# Junctions
# ---------------------------------------------------------------------

test balance-area-past {drain area 2.05% apart fails} -body {
    balance_cases::outcome [balance_cases::case area_past.spice]
} -result {1 {pair balance: FAIL, 1 items past 2%, worst 2.05% (area DA against DB)}}

test balance-perimeter-past {source perimeter 2.05% apart fails} -body {
    balance_cases::outcome [balance_cases::case perimeter_past.spice]
} -result {1 {pair balance: FAIL, 1 items past 2%, worst 2.05% (perimeter BL against BLB)}}

test balance-same-net {a device with drain and source on one net counts both} -body {
    lassign [balance_cases::run $balance_cases::check \
            [balance_cases::case same_net.spice]] status last_line output
    list $status \
         [balance_cases::row $output area DA] \
         [balance_cases::row $output perimeter DA]
} -result {0 {1.0700 1.0700 0.00% ok} {9.5600 9.5600 0.00% ok}}

# ---------------------------------------------------------------------
# Couplings
# ---------------------------------------------------------------------

test balance-outside-past {an outside coupling 2.05% apart fails} -body {
    balance_cases::outcome [balance_cases::case outside_past.spice]
} -result {1 {pair balance: FAIL, 1 items past 2%, worst 2.05% (outside LA-SAE against LB-SAE)}}

test balance-one-zero {a coupling to one net of a pair only fails} -body {
    balance_cases::outcome [balance_cases::case one_zero.spice]
} -result {1 {pair balance: FAIL, 1 items past 2%, worst 100.00% (outside DA-Q against DB-Q)}}

test balance-mirror-wrong {equal direct couplings to BL fail as a mirror image} -body {
    lassign [balance_cases::run $balance_cases::check \
            [balance_cases::case mirror_wrong.spice]] status last_line output
    list $status \
         [balance_cases::row $output mirror DA-BL] \
         [balance_cases::row $output mirror DA-BLB]
} -result {1 {1.0000 0.5000 50.00% FAIL} {0.0000 1.0000 100.00% FAIL}}

test balance-mirror-right {a true mirror image passes} -body {
    lassign [balance_cases::run $balance_cases::check \
            [balance_cases::case mirror_right.spice]] status last_line output
    list [list $status $last_line] \
         [balance_cases::row $output mirror DA-BL] \
         [balance_cases::row $output mirror DA-BLB]
} -result {{0 {pair balance: PASS, worst 0.00% (wiring BL against BLB)}}\
        {1.0000 1.0000 0.00% ok} {0.5000 0.5000 0.00% ok}}

test balance-mirror-set-default {without -mirror the hold-latch nets are outside nets} -body {
    balance_cases::outcome [balance_cases::case mirror_set.spice]
} -result {1 {pair balance: FAIL, 2 items past 2%, worst 100.00% (outside LA-HQ against LB-HQ)}}

test balance-mirror-set {a mirror set compares the image} -body {
    balance_cases::outcome -mirror {hq hqb} [balance_cases::case mirror_set.spice]
} -result {0 {pair balance: PASS, worst 0.00% (wiring BL against BLB)}}

test balance-mirror-set-reversed {a mirror set reads alike in either order and case} -body {
    balance_cases::outcome -mirror {HQB hq} [balance_cases::case mirror_set.spice]
} -result {0 {pair balance: PASS, worst 0.00% (wiring BL against BLB)}}

test balance-mirror-set-past {a mirror-set coupling 2.1% apart fails} -body {
    balance_cases::outcome -mirror {hq hqb} [balance_cases::case mirror_set_past.spice]
} -result {1 {pair balance: FAIL, 1 items past 2%, worst 2.10% (mirror LA-HQ against LB-HQB)}}

# ---------------------------------------------------------------------
# Inputs that stop the check
# ---------------------------------------------------------------------

foreach {name arguments message} {
    missing-net     missing_net.spice     {pair net LB is not in the netlist}
    garbled         garbled.spice         {*line 22: a capacitor needs two nets and a value, got "Cw10 da tail"}
    unknown-card    unknown_card.spice    {*line 31: cannot read "R0 da db 100"}
    no-junction     no_junction.spice     {*line 6: device X3 has no ps}
    not-number      not_number.spice      {*capacitor Cw13: "1.2.f" is not a number}
    bad-parameter   bad_parameter.spice   {*device X2 ad: "0.29x" is not a number}
    multiplier      multiplier.spice      {*device X0 has parameter m, which this check does not read}
    named-twice     named_twice.spice     {*element Cw9 is named twice}
    no-ends         no_ends.spice         {*no_ends.spice has no .ends for .subckt puf_sa}
    no-subckt       no_subckt.spice       {*line 2: "X0 * comes before .subckt}
    empty           empty.spice           {*empty.spice is empty}
    missing-file    no_such_file.spice    {*no_such_file.spice does not exist}
    folder          {}                    {* is not a file}
} {
    if {$arguments eq ""} {
        set arguments [list $balance_cases::cases]
    }
    test balance-stop-$name "the check cannot run: $name" -body [list \
            balance_cases::stops $balance_cases::check "pair balance" \
            $arguments $message] -result {2 1}
}

# The usage line follows the reason of a bad command line.
foreach {name arguments message} {
    unknown-option  {-mirrors {hq hqb} balanced.spice}              {unknown option -mirrors}
    no-value        {-mirror}                                       {-mirror needs a list of nets}
    twice           {-mirror {hq hqb} -mirror {} mirror_set.spice}  {-mirror is given twice}
    no-netlist      {}                                              {one netlist is needed, got 0}
    two-netlists    {balanced.spice balanced.spice}                 {one netlist is needed, got 2}
} {
    test balance-stop-$name "the command line $name stops the check" -body [list \
            balance_cases::stops $balance_cases::check "pair balance" \
            $arguments "$message\nusage: *"] -result {2 1}
}

foreach {name arguments message} {
    mirror-odd      {-mirror {hq hqb ns} mirror_set.spice}  {-mirror needs nets in twos, got 3: HQ HQB NS}
    mirror-absent   {-mirror {hq hqc} mirror_set.spice}     {-mirror net HQC is not in the netlist}
    mirror-pair     {-mirror {hq la} mirror_set.spice}      {-mirror names LA, which is a matched pair net}
    mirror-repeat   {-mirror {hq hq} mirror_set.spice}      {-mirror names HQ twice}
} {
    test balance-stop-$name "a bad mirror set stops the check: $name" -body [list \
            balance_cases::stops $balance_cases::check "pair balance" \
            $arguments $message] -result {2 1}
}

# ---------------------------------------------------------------------
# SPICE numbers
# ---------------------------------------------------------------------

foreach {name text value} {
    femto      2f          2e-15
    pico       0.0023p     2.3e-15
    nano       3.4n        3.4e-9
    micro      1.2u        1.2e-6
    milli      580m        0.58
    milli-M    580M        0.58
    kilo       2.58k       2580
    mega       2meg        2e6
    mega-upper 2MEG        2e6
    exponent   1.3E-15     1.3e-15
    both       1e3p        1e-9
    point      .29         0.29
    leading    010         10
    negative   -3f         -3e-15
} {
    test balance-number-$name "$text reads as $value" -body {
        expr {[balance::number $text] == $value}
    } -result 1
}

foreach {name text} {
    trailing   5nq
    farad      1fF
    atto       500a
    mil        1mil
    letters    abc
    empty      {}
    points     1..2
    space      {5 n}
    huge       1e999
} {
    test balance-number-refused-$name "\"$text\" is refused" -body {
        balance::number $text
    } -returnCodes error -errorCode {BALANCE INPUT} -match glob \
            -result "*\"$text\"*"
}

# ---------------------------------------------------------------------
# ngspice AC comparison
# ---------------------------------------------------------------------

test balance-ac-known {DA of 7 fF by hand reads alike in the check and in ngspice} -body {
    balance_cases::ac_outcome [balance_cases::case ac_known.spice]
} -result {0 {pair balance AC: PASS, DA 7.0000 fF against 7.0000 fF, 0.00%}}

test balance-ac-doubled {one capacitor doubled in the check's copy fails} -body {
    balance_cases::ac_outcome \
            -figure-netlist [balance_cases::case ac_doubled.spice] \
            [balance_cases::case ac_known.spice]
} -result {1 {pair balance AC: FAIL, DA 9.0000 fF against 7.0000 fF, 22.22%}}

test balance-ac-past {a check figure 1.13% off fails} -body {
    balance_cases::ac_outcome \
            -figure-netlist [balance_cases::case ac_past.spice] \
            [balance_cases::case ac_known.spice]
} -result {1 {pair balance AC: FAIL, DA 7.0800 fF against 7.0000 fF, 1.13%}}

test balance-ac-within {a check figure 0.85% off passes} -body {
    balance_cases::ac_outcome \
            -figure-netlist [balance_cases::case ac_within.spice] \
            [balance_cases::case ac_known.spice]
} -result {0 {pair balance AC: PASS, DA 7.0600 fF against 7.0000 fF, 0.85%}}

test balance-ac-other-net {-net measures another net} -body {
    balance_cases::ac_outcome -net DB [balance_cases::case ac_known.spice]
} -result {0 {pair balance AC: PASS, DB 4.5000 fF against 4.5000 fF, 0.00%}}

foreach {name arguments message} {
    no-ngspice    {-ngspice balance_no_such_ngspice ac_known.spice}  {ngspice command "balance_no_such_ngspice" not found}
    absent-net    {-net hq ac_known.spice}                          {net HQ is not in *ac_known.spice}
    bare-net      {-net rst ac_known.spice}                         {net RST touches no capacitor}
    garbled       {garbled.spice}                                   {*line 22: a capacitor needs two nets and a value, got "Cw10 da tail"}
    missing-file  {no_such_file.spice}                              {*no_such_file.spice does not exist}
} {
    test balance-ac-stop-$name "the AC comparison cannot run: $name" -body [list \
            balance_cases::stops $balance_cases::ac "pair balance AC" \
            $arguments $message] -result {2 1}
}

test balance-ac-stop-option {an unknown option stops the AC comparison} -body {
    balance_cases::stops $balance_cases::ac "pair balance AC" \
            {-frequency 1meg ac_known.spice} "unknown option -frequency\nusage: *"
} -result {2 1}

cleanupTests
