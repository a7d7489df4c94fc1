# ---------------------------------------------------------------------
# decision_wiring.test    Wiring side, scaling and runs of decision_wiring
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::wired_cases {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cases    [file join $root tests cases decision_wiring]
    variable script   [file join $root benches decision_wiring.tcl]
    variable benches  [file join $root benches]
    variable standin  [file join $root tests cases puf_sa_standin.spice]
    variable runs     0
    variable base     /tmp
    variable calls    {}

    # Stand-in factors. A is larger than B at the high side and smaller at
    # the low side, and C is the largest at the high side and the smallest
    # at the low side, so Cw0 takes the first net's factor and Cw1 the
    # second's at both sides.
    variable factors {
        A    {high 1.20 low 0.80 weighted 1}
        B    {high 1.10 low 0.90 weighted 1}
        C    {high 1.30 low 0.70 weighted 0}
        VSS  {high 1.05 low 0.95 weighted 1}
    }
}

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set ::wired_cases::base $::env(TMPDIR)
}

source $::wired_cases::script
source [file join $::wired_cases::root tests benchrun.tcl]

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc ::wired_cases::case {name} {
    variable cases
    file join $cases $name
}

proc ::wired_cases::text {path} {
    set channel [open $path r]
    try {
        fconfigure $channel -translation binary
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::wired_cases::folder {} {
    variable runs
    variable base
    incr runs
    set folder [file join $base decision_wiring_[pid]_${runs}_[clock clicks]]
    file mkdir $folder
    return $folder
}

# Writes an edited copy of a case into a fresh folder and returns its path.
proc ::wired_cases::edited {name map} {
    set path [file join [folder] [file tail $name]]
    decision_wiring::Write $path [string map $map [text [case $name]]]
    return $path
}

# A stand-in header names the case folder in its includes.
proc ::wired_cases::header {name} {
    variable cases
    edited $name [list @CASES@ $cases]
}

# Copies a fake simulator into a fresh folder, since a checkout need not
# keep the executable bit.
proc ::wired_cases::simulator {name} {
    set path [file join [folder] $name]
    file copy [case $name] $path
    file attributes $path -permissions u+rwx
    return $path
}

proc ::wired_cases::side {name} {
    set path [case $name]
    decision_wiring::side $path [decision_wiring::Read $path]
}

# Values in fF of the scaled copy of a netlist at one side
proc ::wired_cases::scaled {path side} {
    variable factors
    set netlist [decision_wiring::read_netlist $path]
    set chosen  [decision_wiring::net_factors $side [decision_wiring::nets $netlist] \
            [dict create nets $factors]]
    set scaled  [decision_wiring::scale $netlist $side $chosen]
    set values  {}
    foreach line [split [dict get $scaled text] \n] {
        if {[regexp {^\s*[Cc]\S*\s+\S+\s+\S+\s+(\S+)\s*$} $line -> value]} {
            lappend values [format %.4f [expr {$value * 1e15}]]
        }
    }
    list $values [format %.4f [expr {[dict get $scaled original] * 1e15}]] \
         [format %.4f [expr {[dict get $scaled scaled] * 1e15}]]
}

# Writes an edited copy of a bench deck into a fresh folder.
proc ::wired_cases::bench_copy {name map} {
    variable benches
    set path [file join [folder] $name]
    decision_wiring::Write $path [string map $map [text [file join $benches $name]]]
    return $path
}

# Runs the bench in this interpreter as signoff would, with the stand-in
# factors and a simulator command. Returns the status, what the bench
# printed with any error after it, and the run folder.
proc ::wired_cases::run {netlist header command {deck ""}} {
    set folder [folder]
    set log    [file join $folder bench.log]
    set saved  [array get ::env SIGNOFF_*]
    set channel [open $log w]
    try {
        set ::env(SIGNOFF_NETLIST) $netlist
        set ::env(SIGNOFF_HEADER)  $header
        set ::env(SIGNOFF_DIR)     $folder
        set status [catch {decision_wiring::run $command $channel $deck} message options]
    } finally {
        close $channel
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
    set output [text $log]
    if {$status} {
        append output "[dict get $options -errorcode]: $message\n"
    }
    list $status $output $folder
}

proc ::wired_cases::figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

# Runs a bench deck through ngspice on a stand-in with the given defaults,
# every net at a high factor of 1.25. Returns the status, the wiring
# ratio, the named figure and what the bench printed.
proc ::wired_cases::standin_run {parameters deck name} {
    variable factors
    set netlist [file join [folder] puf_sa_standin.spice]
    decision_wiring::Write $netlist [benchrun::standin $parameters]

    set saved $factors
    set factors {}
    foreach net {sample timer held VSS} {
        dict set factors $net {high 1.25 low 0.8 weighted 1}
    }
    try {
        lassign [run $netlist [header standin_header_high.spice] ngspice \
                [file join $::wired_cases::benches $deck]] status output
    } finally {
        set factors $saved
    }
    list $status [figure $output wiring_ratio] [figure $output $name] $output
}

# The stand-in factors take the place of wiring::factors, whose own
# command comes back at the end of this file.
namespace eval ::wiring {}
if {[info commands ::wiring::factors] ne ""} {
    rename ::wiring::factors ::wired_cases::real_factors
}
proc ::wiring::factors {gds cell folder netlist} {
    lappend ::wired_cases::calls [list $gds $cell $folder $netlist]
    dict create layers {} fallback {high 1.3 low 0.7} nets $::wired_cases::factors
}

# ---------------------------------------------------------------------
# Side of the wiring corner
# ---------------------------------------------------------------------

foreach {name side} {
    header_high.spice     high
    header_low.spice      low
    header_typical.spice  typical
} {
    test side-$side "the header $name gives the $side side" -body {
        ::wired_cases::side $name
    } -result $side
}

test side-none {a header without a rescap corner fails} -body {
    ::wired_cases::side header_none.spice
} -returnCodes error -errorCode {DECISION_WIRING HEADER} -match glob \
  -result {*includes no rescap/res_*__cap_*.spice*}

test side-two {a header with two different corners fails} -body {
    ::wired_cases::side header_two.spice
} -returnCodes error -errorCode {DECISION_WIRING HEADER} -match glob \
  -result {*res_high__cap_high.spice and res_low__cap_low.spice, which are different corners}

test side-garbled {a header cut off inside the rescap name fails} -body {
    ::wired_cases::side header_garbled.spice
} -returnCodes error -errorCode {DECISION_WIRING HEADER} -match glob \
  -result {*line 6: cannot read the corner of res_high__ca}

test side-word {a cap corner of another name fails} -body {
    ::wired_cases::side header_word.spice
} -returnCodes error -errorCode {DECISION_WIRING HEADER} -match glob \
  -result {*cap corner "nominal" is none of high, low, typical}

test side-twin {a __lin twin of another corner fails} -body {
    ::wired_cases::side header_twin.spice
} -returnCodes error -errorCode {DECISION_WIRING HEADER} -match glob \
  -result {*res_low__cap_low__lin.spice, which is not the twin of res_high__cap_high.spice}

# ---------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------

test value-notation {SPICE values read as the same double as e-notation} -body {
    lmap {text plain} {
        1.09613e-15 1.09613e-15
        2.1f        2.1e-15
        2.1fF       2.1e-15
        4p          4e-12
        0.5pF       5e-13
        .3n         3e-10
        1meg        1e6
    } {
        expr {[decision_wiring::value $text] == $plain}
    }
} -result {1 1 1 1 1 1 1}

test value-unknown {a value with an unknown letter fails} -body {
    decision_wiring::value 2.1q
} -returnCodes error -errorCode {DECISION_WIRING VALUE} -result {"2.1q" is not a number}

test number-shortest {values are written in e-notation with the fewest digits} -body {
    lmap value {1.09613e-15 2.1e-15 4e-12 1000.0 0.0 -3.5e-16 1.3153559999999999e-15} {
        decision_wiring::spice_number $value
    }
} -result {1.09613e-15 2.1e-15 4e-12 1e+03 0e+00 -3.5e-16 1.315356e-15}

# ---------------------------------------------------------------------
# Scaling
# ---------------------------------------------------------------------

# Cw0 A B takes A's factor and Cw1 B C takes C's at both sides.
test scale-high {the high side takes the larger factor of either net} -body {
    ::wired_cases::scaled [::wired_cases::case small.spice] high
} -result {{1.3154 2.7300 5200.0000} 4003.1961 5204.0454}

test scale-low {the low side takes the smaller factor of either net} -body {
    ::wired_cases::scaled [::wired_cases::case small.spice] low
} -result {{0.8769 1.4700 2800.0000} 4003.1961 2802.3469}

test scale-typical {factor 1.0 leaves the total and every value unchanged} -body {
    ::wired_cases::scaled [::wired_cases::case small.spice] typical
} -result {{1.0961 2.1000 4000.0000} 4003.1961 4003.1961}

test scale-typical-text {factor 1.0 leaves the netlist text as it was} -body {
    set path    [::wired_cases::edited small.spice {2.1f 2.1e-15 4p 4e-12}]
    set netlist [decision_wiring::read_netlist $path]
    set chosen  [decision_wiring::net_factors typical [decision_wiring::nets $netlist]]
    expr {[dict get [decision_wiring::scale $netlist typical $chosen] text]
          eq [::wired_cases::text $path]}
} -result 1

test scale-other-lines {only the values of capacitor cards change} -body {
    set path    [::wired_cases::case small.spice]
    set netlist [decision_wiring::read_netlist $path]
    set chosen  [decision_wiring::net_factors high [decision_wiring::nets $netlist] \
            [dict create nets $::wired_cases::factors]]
    set before  [split [::wired_cases::text $path] \n]
    set after   [split [dict get [decision_wiring::scale $netlist high $chosen] text] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [llength $before] [llength $after] $changed
} -result {13 13 {{Cw0 A B 1.315356e-15} {Cw1  B   C   2.73e-15} {cw2 C VSS 5.2e-12}}}

test scale-unreadable {a capacitor value that cannot be read fails} -body {
    decision_wiring::read_netlist [::wired_cases::edited small.spice {2.1f {{cw1}}}]
} -returnCodes error -errorCode {DECISION_WIRING NETLIST} -match glob \
  -result {*line 10: capacitor Cw1 has the value "{cw1}", which cannot be read}

test scale-extra-field {a capacitor card with a fifth field fails} -body {
    decision_wiring::read_netlist [::wired_cases::edited small.spice {2.1f {2.1f m=2}}]
} -returnCodes error -errorCode {DECISION_WIRING NETLIST} -match glob \
  -result {*capacitor Cw1 needs two nets and a value*}

test scale-continued {a capacitor card continued on the next line fails} -body {
    decision_wiring::read_netlist [::wired_cases::edited small.spice {"4p\n" "4p\n+ m=1\n"}]
} -returnCodes error -errorCode {DECISION_WIRING NETLIST} -match glob \
  -result {*line 12 continues capacitor cw2*}

test scale-no-capacitor {a netlist without capacitors fails} -body {
    decision_wiring::read_netlist [::wired_cases::edited small.spice {Cw0 *Cw0 Cw1 *Cw1 cw2 *cw2}]
} -returnCodes error -errorCode {DECISION_WIRING NETLIST} -match glob \
  -result {*holds no capacitor*}

test factors-missing-net {a net that the factors leave out fails} -body {
    decision_wiring::net_factors high {A B D} [dict create nets $::wired_cases::factors]
} -returnCodes error -errorCode {DECISION_WIRING FACTORS} \
  -result {wiring::factors gives no high factor for net D}

test factors-not-number {a factor that is not a positive number fails} -body {
    decision_wiring::net_factors low {A} {nets {A {high 1.2 low -0.8}}}
} -returnCodes error -errorCode {DECISION_WIRING FACTORS} -match glob \
  -result {the low factor of net A is "-0.8"*}

test factors-no-file {a missing wiring_factors.tcl fails} -setup {
    rename ::wiring::factors ::wired_cases::stand_in
    set saved $decision_wiring::factors
    set decision_wiring::factors [file join [::wired_cases::folder] wiring_factors.tcl]
} -body {
    decision_wiring::load_factors
} -cleanup {
    set decision_wiring::factors $saved
    rename ::wired_cases::stand_in ::wiring::factors
} -returnCodes error -errorCode {DECISION_WIRING FACTORS} -match glob \
  -result {cannot load *wiring_factors.tcl*}

# ---------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------

test deck-assembly {the deck has the title, header, cells, body and parameters} -body {
    set deck [decision_wiring::deck "* tt\n.temp 27\n.param vdd=1.8\n" /x/cells.spice \
            "title\n.param vdd = 1.7\nVdd vdd 0 {vdd}\n.end\n"]
    split [string trimright $deck \n] \n
} -result {{puf_sa decision time with the wiring capacitors scaled} {* tt} {.temp 27} {.param vdd=1.8} {.include "/x/cells.spice"} {.param vdd = 1.7} {Vdd vdd 0 {vdd}} {.param vdd=1.8} .end}

# ---------------------------------------------------------------------
# Deck option and figures
# ---------------------------------------------------------------------

test options-default {no option chooses the decision deck} -body {
    string equal [decision_wiring::options {}] \
            [file join $::wired_cases::benches decision.sp]
} -result 1

test options-deck {-deck chooses the named deck} -body {
    string equal [decision_wiring::options [list -deck [file join $::wired_cases::benches offset.sp]]] \
            [file join $::wired_cases::benches offset.sp]
} -result 1

test options-unknown {an unknown option fails} -body {
    decision_wiring::options {-side high}
} -returnCodes error -errorCode {DECISION_WIRING USAGE} -match glob \
  -result {cannot read the options "-side high"; usage:*}

test options-no-value {-deck without a file name fails} -body {
    decision_wiring::options {-deck}
} -returnCodes error -errorCode {DECISION_WIRING USAGE} -match glob \
  -result {cannot read the options "-deck"; usage:*}

test options-empty-value {-deck with an empty file name fails} -body {
    decision_wiring::options {-deck {}}
} -returnCodes error -errorCode {DECISION_WIRING USAGE} -match glob \
  -result {-deck needs a file name*}

test outputs-benches {each bench deck gives its figure and its notice} -body {
    lmap name {decision offset idle} {
        set path [file join $::wired_cases::benches $name.sp]
        set outputs [decision_wiring::outputs $path [decision_wiring::Read $path]]
        list [dict get $outputs figures] [dict get $outputs notices]
    }
} -result {{decision_ns {{wrong bit read and no decision time printed}}} {offset_mv {{held bit not set in $&unset comparisons and no offset printed}}} {idle_na {{wrong bit held and no rest current printed}}}}

test outputs-cut {a deck cut off before its print fails} -body {
    set path [::wired_cases::bench_copy offset.sp [list "  print offset_mv\n" "" ".endc\n" "" ".end\n" ""]]
    decision_wiring::outputs $path [decision_wiring::Read $path]
} -returnCodes error -errorCode {DECISION_WIRING DECK} -match glob \
  -result {*offset.sp prints no figure with print in a control block}

test outputs-outside {a print outside the control block is no figure} -body {
    decision_wiring::outputs deck.sp "title\nprint offset_mv\n.control\necho done\n.endc\n"
} -returnCodes error -errorCode {DECISION_WIRING DECK} \
  -result {deck.sp prints no figure with print in a control block}

test notice-pattern {a notice matches with any word in place of its variable} -body {
    set pattern [decision_wiring::notice_pattern {held bit not set in $&unset comparisons and no offset printed}]
    lmap line {
        "held bit not set in 3 comparisons and no offset printed"
        "  held bit not set in 36 comparisons and no offset printed  "
        "held bit not set in comparisons and no offset printed"
        "held bit not set in 3 comparisons and no offset printed, see log"
    } {
        regexp $pattern $line
    }
} -result {1 1 0 0}

# ---------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------

test run-high {a run at the high side calls the factors and prints its figures} -body {
    set ::wired_cases::calls {}
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_high.spice] \
            [::wired_cases::simulator fake_decision.sh]] status output folder
    list $status [lmap name {wiring_fF wiring_scaled_fF wiring_ratio decision_ns} {
        ::wired_cases::figure $output $name
    }] [string match "*\n    C                  1.3000    fallback\n*" $output] \
       [expr {$::wired_cases::calls eq [list [list \
            [file join $::wired_cases::root build gds small.gds] small \
            [file join $folder wiring] [::wired_cases::case small.spice]]]}]
} -result {0 {4003.1961 5204.0454 1.3000 1.234567e+00} 1 1}

test run-typical-no-factors {a typical run does not call the factors} -body {
    set ::wired_cases::calls {}
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_typical.spice] \
            [::wired_cases::simulator fake_decision.sh]] status output
    list $status [::wired_cases::figure $output wiring_ratio] [llength $::wired_cases::calls]
} -result {0 1.0000 0}

test run-wrong-bit {a wrong bit is printed with no decision time and no error} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_low.spice] \
            [::wired_cases::simulator fake_wrong_bit.sh]] status output
    list $status [::wired_cases::figure $output decision_ns] \
         [regexp -line {^wrong bit read and no decision time printed$} $output]
} -result {0 none 1}

test run-exit-status {a simulator that exits non-zero fails} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_typical.spice] false] status output
    list $status [string match {*NGSPICE: ngspice failed*} $output] \
         [::wired_cases::figure $output decision_ns]
} -result {1 1 none}

test run-error-line {a simulator that prints an error line fails} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_typical.spice] \
            [::wired_cases::simulator fake_error.sh]] status output
    list $status [string match {*ngspice reported an error: Error: unknown subckt*} $output] \
         [::wired_cases::figure $output decision_ns]
} -result {1 1 none}

test run-no-figure {a simulator that prints no decision time fails} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_typical.spice] \
            [::wired_cases::simulator fake_silent.sh]] status output
    list $status [string match {*printed no decision_ns and no wrong bit*} $output]
} -result {1 1}

test run-no-ngspice {a simulator that does not exist fails} -body {
    decision_wiring::simulate [::wired_cases::folder] "" decision_wiring_no_such_ngspice
} -returnCodes error -errorCode {DECISION_WIRING NGSPICE} -match glob -result {*not found}

test run-bad-header {a header without a wiring corner fails before any run} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_none.spice] \
            [::wired_cases::simulator fake_decision.sh]] status output
    list $status [string match {*includes no rescap*} $output] \
         [::wired_cases::figure $output wiring_fF]
} -result {1 1 none}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    test run-no-[string tolower $name] "the script without $name exits 1" -body {
        set saved [array get ::env SIGNOFF_*]
        try {
            set ::env(SIGNOFF_HEADER)  [::wired_cases::case header_typical.spice]
            set ::env(SIGNOFF_NETLIST) [::wired_cases::case small.spice]
            set ::env(SIGNOFF_DIR)     [::wired_cases::folder]
            unset ::env($name)
            set status [catch {exec [info nameofexecutable] $::wired_cases::script 2>@1} output]
        } finally {
            foreach each [array names ::env SIGNOFF_*] {
                unset ::env($each)
            }
            array set ::env $saved
        }
        list $status [lindex [split $output \n] 0]
    } -result [list 1 "decision_wiring: $name is not set, so the bench is not under signoff sim"]
}

test run-deck-offset {the offset deck runs on the scaled copy and its figure passes} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_high.spice] \
            [::wired_cases::simulator fake_offset.sh] \
            [file join $::wired_cases::benches offset.sp]] status output folder
    set deck [split [::wired_cases::text [file join $folder offset_wiring.sp]] \n]
    list $status [::wired_cases::figure $output wiring_ratio] \
         [::wired_cases::figure $output offset_mv] [::wired_cases::figure $output decision_ns] \
         [lindex $deck 0] \
         [expr {[lsearch -exact $deck ".include \"[file join $folder cells_scaled.spice]\""] >= 0}] \
         [file isfile [file join $folder offset_wiring.log]] \
         [file exists [file join $folder decision_wiring.sp]]
} -result {0 1.3000 2.437500000e+01 none {puf_sa input-referred offset by bisection, wiring capacitors scaled} 1 1 0}

test run-deck-unset {an unset held bit is printed with no offset and no error} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_low.spice] \
            [::wired_cases::simulator fake_unset.sh] \
            [file join $::wired_cases::benches offset.sp]] status output
    list $status [::wired_cases::figure $output offset_mv] \
         [regexp -line {^held bit not set in 9 comparisons and no offset printed$} $output]
} -result {0 none 1}

test run-deck-silent {a simulator that prints no offset and no notice fails} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_typical.spice] \
            [::wired_cases::simulator fake_silent.sh] \
            [file join $::wired_cases::benches offset.sp]] status output
    list $status [string match {*printed no offset_mv and no held bit not set in N comparisons notice*} $output]
} -result {1 1}

test run-deck-twice {an offset printed twice fails} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_typical.spice] \
            [::wired_cases::simulator fake_offset_twice.sh] \
            [file join $::wired_cases::benches offset.sp]] status output
    list $status [string match {*ngspice printed offset_mv 2 times*} $output] \
         [::wired_cases::figure $output offset_mv]
} -result {1 1 none}

test run-deck-garbled-figure {an offset that is no number fails} -body {
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_typical.spice] \
            [::wired_cases::simulator fake_offset_garbled.sh] \
            [file join $::wired_cases::benches offset.sp]] status output
    list $status [string match {*offset_mv = 2.4375e+0l, which is not a number*} $output]
} -result {1 1}

test run-deck-missing {a deck that does not exist fails before any extraction} -body {
    set ::wired_cases::calls {}
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_high.spice] \
            [::wired_cases::simulator fake_offset.sh] \
            [file join [::wired_cases::folder] offset.sp]] status output
    list $status [string match {*FILE: *offset.sp does not exist or is not a file*} $output] \
         [::wired_cases::figure $output wiring_fF] [llength $::wired_cases::calls]
} -result {1 1 none 0}

test run-deck-cut {a deck cut off before its print fails before any extraction} -body {
    set ::wired_cases::calls {}
    set deck [::wired_cases::bench_copy idle.sp [list "  print idle_na\n" "" ".endc\n" "" ".end\n" ""]]
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_high.spice] \
            [::wired_cases::simulator fake_offset.sh] $deck] status output
    list $status [string match {*DECK: *idle.sp prints no figure*} $output] \
         [::wired_cases::figure $output wiring_fF] [llength $::wired_cases::calls]
} -result {1 1 none 0}

test run-deck-empty {an empty deck fails} -body {
    set deck [file join [::wired_cases::folder] idle.sp]
    decision_wiring::Write $deck ""
    lassign [::wired_cases::run [::wired_cases::case small.spice] \
            [::wired_cases::case header_typical.spice] \
            [::wired_cases::simulator fake_offset.sh] $deck] status output
    list $status [string match {*FILE: *idle.sp is empty*} $output]
} -result {1 1}

foreach {name arguments message} {
    missing-deck  {-deck /decision_wiring_no_such_folder/offset.sp}
                  {decision_wiring: /decision_wiring_no_such_folder/offset.sp does not exist or is not a file}
    no-value      {-deck}
                  {decision_wiring: cannot read the options "-deck"; usage: tclsh benches/decision_wiring.tcl ?-deck DECK?}
    unknown       {-side high}
                  {decision_wiring: cannot read the options "-side high"; usage: tclsh benches/decision_wiring.tcl ?-deck DECK?}
} {
    test run-script-$name "the script with $arguments exits 1" -body {
        set saved [array get ::env SIGNOFF_*]
        try {
            set ::env(SIGNOFF_HEADER)  [::wired_cases::case header_typical.spice]
            set ::env(SIGNOFF_NETLIST) [::wired_cases::case small.spice]
            set ::env(SIGNOFF_DIR)     [::wired_cases::folder]
            set status [catch {exec [info nameofexecutable] $::wired_cases::script \
                    {*}$arguments 2>@1} output]
        } finally {
            foreach each [array names ::env SIGNOFF_*] {
                unset ::env($each)
            }
            array set ::env $saved
        }
        list $status [lindex [split $output \n] 0]
    } -result [list 1 $message]
}

# The stand-in's timer runs at 1 V/ns on a 1 pF capacitor, so a factor
# of 1.25 on it slows the decision from 1 ns to 1.25 ns.
test run-standin-typical {ngspice on the stand-in gives its 1 ns decision} -body {
    lassign [::wired_cases::run $::wired_cases::standin \
            [::wired_cases::header standin_header.spice] ngspice] status output
    list $status [::wired_cases::figure $output wiring_ratio] \
         [format %.3f [::wired_cases::figure $output decision_ns]]
} -result {0 1.0000 1.000}

test run-standin-high {a factor of 1.25 on the stand-in's timer slows it to 1.25 ns} -setup {
    set saved $::wired_cases::factors
    set ::wired_cases::factors {}
    foreach net {sample timer held VSS} {
        dict set ::wired_cases::factors $net {high 1.25 low 0.8 weighted 1}
    }
} -body {
    lassign [::wired_cases::run $::wired_cases::standin \
            [::wired_cases::header standin_header_high.spice] ngspice] status output
    list $status [::wired_cases::figure $output wiring_ratio] \
         [format %.3f [::wired_cases::figure $output decision_ns]]
} -cleanup {
    set ::wired_cases::factors $saved
} -result {0 1.2500 1.250}

# The stand-in's offset and rest current do not follow its capacitors,
# so a figure just past its limit on the scaled copy must come through
# as the deck printed it. Nine bisection steps put 24.4 mV at 24.375 mV.
test run-standin-offset-past-high {a +24.4 mV offset comes through past +24 mV} -body {
    lassign [::wired_cases::standin_run {offset_low 24.4m offset_high 24.4m} \
            offset.sp offset_mv] status ratio value
    list $status $ratio [format %.3f $value]
} -result {0 1.2500 24.375}

test run-standin-offset-past-low {a -24.4 mV offset comes through past -24 mV} -body {
    lassign [::wired_cases::standin_run {offset_low -24.4m offset_high -24.4m} \
            offset.sp offset_mv] status ratio value
    list $status $ratio [format %.3f $value]
} -result {0 1.2500 -24.375}

test run-standin-offset-unset {a stuck Q gives the unset notice and no offset} -body {
    lassign [::wired_cases::standin_run {stuck 1} offset.sp offset_mv] status ratio value output
    list $status $value [regexp -line {^held bit not set in \d+ comparisons and no offset printed$} $output]
} -result {0 none 1}

test run-standin-idle-past {5.01 nA after a 1 comes through past 5 nA} -body {
    lassign [::wired_cases::standin_run {idle_one 5.01n idle_zero 1n} idle.sp idle_na] \
            status ratio value
    list $status $ratio [format %.2f $value]
} -result {0 1.2500 5.01}

test run-standin-idle-past-zero {5.01 nA after a 0 comes through past 5 nA} -body {
    lassign [::wired_cases::standin_run {idle_one 1n idle_zero 5.01n} idle.sp idle_na] \
            status ratio value
    list $status $ratio [format %.2f $value]
} -result {0 1.2500 5.01}

test run-standin-idle-wrong {a stuck Q gives the wrong-bit notice and no current} -body {
    lassign [::wired_cases::standin_run {stuck 1} idle.sp idle_na] status ratio value output
    list $status $value [regexp -line {^wrong bit held and no rest current printed$} $output]
} -result {0 none 1}

# ---------------------------------------------------------------------
# Cleanup
# ---------------------------------------------------------------------

rename ::wiring::factors {}
if {[info commands ::wired_cases::real_factors] ne ""} {
    rename ::wired_cases::real_factors ::wiring::factors
}
file delete -force {*}[glob -nocomplain -directory $::wired_cases::base decision_wiring_[pid]_*]

cleanupTests
