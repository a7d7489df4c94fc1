# ---------------------------------------------------------------------
# sae_edge.test    Factor, gate nodes and runs of the sae_edge bench
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::sae_edge_cases {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cases    [file join $root tests cases sae_edge]
    variable script   [file join $root benches sae_edge.tcl]
    variable deck     [file join $root benches sae_edge.sp]
    variable base     /tmp
    variable runs     0

    # Layer one is the larger at the high side and layer two the smaller
    # at the low side, so each side is read with its choice first and last.
    variable ratios {
        one  {high 1.30 low 0.85}
        two  {high 1.20 low 0.75}
    }

    # The stand-in's 500 ohm and 2 pF, and the tolerance on 2.2 R C
    variable resistance   500
    variable capacitance  2e-12
    variable tolerance    0.01
}

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set ::sae_edge_cases::base $::env(TMPDIR)
}

source $::sae_edge_cases::script

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc ::sae_edge_cases::case {name} {
    variable cases
    file join $cases $name
}

proc ::sae_edge_cases::text {path} {
    set channel [open $path r]
    try {
        fconfigure $channel -translation binary
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::sae_edge_cases::folder {} {
    variable runs
    variable base
    incr runs
    set folder [file join $base sae_edge_cases_[pid]_${runs}_[clock clicks]]
    file mkdir $folder
    return $folder
}

# Writes an edited copy of a case into a fresh folder and returns its path.
proc ::sae_edge_cases::edited {name map} {
    set path [file join [folder] [file tail $name]]
    decision_wiring::Write $path [string map $map [text [case $name]]]
    return $path
}

# Copies a fake simulator into a fresh folder, since a checkout need not
# keep the executable bit.
proc ::sae_edge_cases::simulator {name} {
    set path [file join [folder] $name]
    file copy [case $name] $path
    file attributes $path -permissions u+rwx
    return $path
}

# A kit folder that holds only an empty standard-cell netlist
proc ::sae_edge_cases::stub_kit {} {
    set kit [folder]
    set spice [file join $kit sky130A libs.ref sky130_fd_sc_hd spice]
    file mkdir $spice
    decision_wiring::Write [file join $spice sky130_fd_sc_hd.spice] "* stub\n"
    return $kit
}

# Sets the named environment variables, an empty value unsetting one,
# runs the script in the caller and puts every variable back. A later
# setting of the same name wins, and the first one saves the old value.
proc ::sae_edge_cases::with_environment {settings script} {
    set saved [dict create]
    foreach {name value} $settings {
        if {![dict exists $saved $name]} {
            if {[info exists ::env($name)]} {
                dict set saved $name [list 1 $::env($name)]
            } else {
                dict set saved $name [list 0 {}]
            }
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name pair} $saved {
            lassign $pair existed value
            if {$existed} {
                set ::env($name) $value
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

proc ::sae_edge_cases::gates {path} {
    sae_edge::gates $path [split [text $path] \n] SAE
}

# Runs the bench in this interpreter as signoff would. Fake simulators
# run against the stub kit unless the settings name another. Returns the
# status, what the bench printed with any error after it, and the folder.
proc ::sae_edge_cases::run {netlist header command {ratios {}} {settings {}}} {
    set folder  [folder]
    set log     [file join $folder bench.log]
    set channel [open $log w]
    set all     [list PDK_ROOT [stub_kit] PDK sky130A SIGNOFF_NETLIST $netlist \
            SIGNOFF_HEADER $header SIGNOFF_DIR $folder {*}$settings]
    try {
        with_environment $all {
            set status [catch {sae_edge::run $command $channel $ratios} message options]
        }
    } finally {
        close $channel
    }
    set output [text $log]
    if {$status} {
        append output "[dict get $options -errorcode]: $message\n"
    }
    list $status $output $folder
}

proc ::sae_edge_cases::figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

proc ::sae_edge_cases::fake {simulator {header header_high.spice} {ratios default}} {
    if {$ratios eq "default"} {
        set ratios $::sae_edge_cases::ratios
    }
    run [case small_bank.spice] [case $header] [simulator $simulator] $ratios
}

# Writes an edited copy of the bench deck into a fresh folder.
proc ::sae_edge_cases::deck_copy {map} {
    variable deck
    set path [file join [folder] sae_edge.sp]
    decision_wiring::Write $path [string map $map [text $deck]]
    return $path
}

# A copy of the deck in which an ideal source drives the pin in place of
# the buffers
proc ::sae_edge_cases::ideal_deck {} {
    variable deck
    set text [text $deck]
    if {[regsub -line {^Xbuffer\s.*$} $text {Vlink sae edge 0} text] != 1
            || [regsub -all -line {^Xdriver_[ab]\s.*\n} $text {} text] != 2} {
        error "sae_edge.sp has no Xbuffer line and two Xdriver lines"
    }
    set path [file join [folder] sae_edge.sp]
    decision_wiring::Write $path $text
    return $path
}

# Runs ngspice on the stand-in bank with the kit named by PDK_ROOT and
# PDK, on the given deck, with the stand-in edited by the map.
proc ::sae_edge_cases::standin {header deck {ratios {}} {map {}}} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so the stand-in cannot load the kit"
        }
    }
    set kit    [file join $::env(PDK_ROOT) $::env(PDK)]
    set header [edited $header [list @KIT@ $kit]]
    set bank   [edited standin_bank.spice $map]

    set saved $sae_edge::deck
    set sae_edge::deck $deck
    try {
        run $bank $header ngspice $ratios \
                [list PDK_ROOT $::env(PDK_ROOT) PDK $::env(PDK)]
    } finally {
        set sae_edge::deck $saved
    }
}

proc ::sae_edge_cases::near {value target} {
    variable tolerance
    if {![string is double -strict $value]} {
        return "no figure"
    }
    if {abs($value - $target) <= $tolerance * $target} {
        return ok
    }
    return "[format %.4f $value] is not within [expr {$tolerance * 100}]% of\
            [format %.4f $target]"
}

# ---------------------------------------------------------------------
# Factor
# ---------------------------------------------------------------------

test factor-typical {the typical side takes 1.0 and reads no ratio} -body {
    sae_edge::factor typical
} -result {1.0 -}

set ::sae_edge_cases::swapped [list \
        two [dict get $::sae_edge_cases::ratios two] \
        one [dict get $::sae_edge_cases::ratios one]]

test factor-high-first {the largest high ratio wins as the first layer} -body {
    sae_edge::factor high $::sae_edge_cases::ratios
} -result {1.3 one}

test factor-high-last {the largest high ratio wins as the last layer} -body {
    sae_edge::factor high $::sae_edge_cases::swapped
} -result {1.3 one}

test factor-low-last {the least low ratio wins as the last layer} -body {
    sae_edge::factor low $::sae_edge_cases::ratios
} -result {0.75 two}

test factor-low-first {the least low ratio wins as the first layer} -body {
    sae_edge::factor low $::sae_edge_cases::swapped
} -result {0.75 two}

# Each layer ratio lies from 0.5 to 2.0, and the factor on its own side
# of 1.0. The second layer of each case stays inside both.
foreach {name side ratios outcome} {
    high-at-top      high  {one {high 2.0}    two {high 1.2}}  {ok 2.0000}
    high-past-top    high  {one {high 2.0001} two {high 1.2}}  {fails RATIO}
    high-at-one      high  {one {high 1.0}    two {high 0.9}}  {ok 1.0000}
    high-below-one   high  {one {high 0.9999} two {high 0.9}}  {fails RATIO}
    low-at-bottom    low   {one {low 0.5}     two {low 0.9}}   {ok 0.5000}
    low-past-bottom  low   {one {low 0.4999}  two {low 0.9}}   {fails RATIO}
    low-at-one       low   {one {low 1.0}     two {low 1.1}}   {ok 1.0000}
    low-above-one    low   {one {low 1.0001}  two {low 1.1}}   {fails RATIO}
} {
    test factor-$name "ratios $ratios at the $side side: [lindex $outcome 0]" -body {
        if {[catch {sae_edge::factor $side $ratios} result options]} {
            return [list fails [lindex [dict get $options -errorcode] 1]]
        }
        list ok [format %.4f [lindex $result 0]]
    } -result $outcome
}

test factor-past-one-layer {one layer past the range fails though another is chosen} -body {
    sae_edge::factor low {one {low 0.85} two {low 2.5}}
} -returnCodes error -errorCode {SAE_EDGE RATIO} -match glob \
  -result {the low ratio of two is 2.5, outside 0.5 to 2.0*}

test factor-no-side {a layer without the side's ratio fails} -body {
    sae_edge::factor low {one {high 1.3 low 0.85} two {high 1.2}}
} -returnCodes error -errorCode {SAE_EDGE FACTORS} \
  -result {wiring::kit_ratios gives no low ratio for two}

test factor-not-number {a ratio that is no number fails} -body {
    sae_edge::factor high {one {high 1.3O}}
} -returnCodes error -errorCode {SAE_EDGE FACTORS} \
  -result {the high ratio of one is "1.3O", not a number}

test factor-nan {a ratio of NaN fails} -body {
    sae_edge::factor high {one {high NaN}}
} -returnCodes error -errorCode {SAE_EDGE FACTORS} \
  -result {the high ratio of one is "NaN", not a number}

test factor-no-layer {no layer at all fails} -body {
    sae_edge::factor high {}
} -returnCodes error -errorCode {SAE_EDGE FACTORS} \
  -result {wiring::kit_ratios gives no layer}

test factor-side-word {a side of another name fails} -body {
    sae_edge::factor nominal $::sae_edge_cases::ratios
} -returnCodes error -errorCode {SAE_EDGE SIDE} -match glob \
  -result {the wiring side "nominal" is none of*}

test factor-kit {the kit gives met3's high ratio and met1's low ratio} -body {
    set ratios [wiring::kit_ratios]
    lmap side {high low} {
        lassign [sae_edge::factor $side $ratios] value layer
        list $layer [format %.4f $value]
    }
} -result {{met3 1.4762} {met1 0.8257}}

# ---------------------------------------------------------------------
# Gate nodes
# ---------------------------------------------------------------------

test gates-found {each gate on SAE or a piece counts once, in netlist order} -body {
    ::sae_edge_cases::gates [::sae_edge_cases::case small_bank.spice]
} -result {SAE__label0xt0 SAE SAE__label0xt1 SAE__label0xt3}

test gates-probes {a gate on the port is probed at the pin} -body {
    sae_edge::probes {SAE__label0xt0 SAE SAE__label0xt1 sae}
} -result {xbank.sae__label0xt0 sae xbank.sae__label0xt1}

test gates-none {a netlist with no gate on SAE fails} -body {
    ::sae_edge_cases::gates [::sae_edge_cases::edited small_bank.spice \
            {SAE__label0xt SAX__label0xt { SAE x1_saeb} { RST x1_saeb}}]
} -returnCodes error -errorCode {SAE_EDGE GATES} -match glob \
  -result {no transistor of *small_bank.spice has its gate on SAE or SAE__*}

test gates-garbled-parameter {a parameter without its = fails with its line} -body {
    ::sae_edge_cases::gates [::sae_edge_cases::edited small_bank.spice \
            {{w=0.42 l=0.15} {w=0.42 l 0.15}}]
} -returnCodes error -errorCode {SAE_EDGE DEVICE} -match glob \
  -result {*small_bank.spice line 14: cannot read the parameter "l" of*}

test gates-three-nets {a transistor line cut to three nets fails} -body {
    ::sae_edge_cases::gates [::sae_edge_cases::edited small_bank.spice \
            {{X1 x0_saeb SAE__label0xt0 VSS VSS} {X1 x0_saeb SAE__label0xt0 VSS}}]
} -returnCodes error -errorCode {SAE_EDGE DEVICE} -match glob \
  -result {*line 10: transistor X1 of sky130_fd_pr__nfet_01v8 has 3 nets,*}

test gates-no-model {a device line with a net and nothing else fails} -body {
    ::sae_edge_cases::gates [::sae_edge_cases::edited small_bank.spice \
            {{M7 Q SAE__label0xt3 VSS VSS standin_nmos w=1u l=0.15u} {M7 Q}}]
} -returnCodes error -errorCode {SAE_EDGE DEVICE} -match glob \
  -result {*line 17: cannot read nets and a model in "M7 Q"}

test gates-continued {a garbled continuation fails at the line of its device} -body {
    ::sae_edge_cases::gates [::sae_edge_cases::edited small_bank.spice \
            [list "+ ad=0.29" "+ ad 0.29"]]
} -returnCodes error -errorCode {SAE_EDGE DEVICE} -match glob \
  -result {*line 12: cannot read nets and a model in "X3 x1_saeb SAE__label0xt1 VSS VSS sky130_fd_pr__nfet_01v8 ad 0.29 *}

# ---------------------------------------------------------------------
# Standard cells
# ---------------------------------------------------------------------

foreach name {PDK_ROOT PDK} {
    test cells-no-[string tolower $name] "an unset $name fails" -body {
        ::sae_edge_cases::with_environment [list PDK_ROOT [::sae_edge_cases::stub_kit] \
                PDK sky130A $name {}] {
            sae_edge::standard_cells
        }
    } -returnCodes error -errorCode {SAE_EDGE KIT} \
      -result "$name is not set, so the kit's standard-cell netlist cannot be found"
}

test cells-missing {a kit without the standard-cell netlist fails} -body {
    ::sae_edge_cases::with_environment [list PDK_ROOT [::sae_edge_cases::folder] PDK sky130A] {
        sae_edge::standard_cells
    }
} -returnCodes error -errorCode {SAE_EDGE KIT} -match glob \
  -result {the kit's standard-cell netlist *sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice does not exist or is not a file}

test cells-found {the path is built from PDK_ROOT and PDK} -body {
    set kit [::sae_edge_cases::stub_kit]
    ::sae_edge_cases::with_environment [list PDK_ROOT $kit PDK sky130A] {
        string equal [sae_edge::standard_cells] \
                [file join $kit sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    }
} -result 1

# ---------------------------------------------------------------------
# Runs with fake simulators
# ---------------------------------------------------------------------

test run-high {a high run scales by 1.30 and prints every figure} -body {
    lassign [::sae_edge_cases::fake fake_edge.sh] status output folder
    set deck [::sae_edge_cases::text [file join $folder sae_edge.sp]]
    list $status [lmap name {wiring_factor wiring_fF wiring_scaled_fF sae_pin_edge_ns sae_edge_ns} {
        ::sae_edge_cases::figure $output $name
    }] [regexp -line {^wiring factor at the high side, from one$} $output] \
       [regexp -all -line {^meas tran gate_low_\d+ } $deck] \
       [regexp -all -line {^meas tran gate_high_\d+ } $deck] \
       [regexp -line {^meas tran gate_low_1  when v\(sae\)=} $deck] \
       [regexp -line {^\.include ".*/sky130A/libs\.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd\.spice"$} $deck] \
       [regexp -line "^\\.include \"[file join $folder bank_scaled.spice]\"\$" $deck] \
       [regexp -line {^print sae_edge_ns$} $deck]
} -result {0 {1.3000 10.0000 13.0000 8.500000e-01 8.510000e-01} 1 4 4 1 1 1 1}

test run-low {a low run scales by 0.75} -body {
    lassign [::sae_edge_cases::fake fake_edge.sh header_low.spice] status output
    list $status [::sae_edge_cases::figure $output wiring_factor] \
         [::sae_edge_cases::figure $output wiring_scaled_fF]
} -result {0 0.7500 7.5000}

test run-typical {a typical run keeps the total at factor 1.0} -body {
    lassign [::sae_edge_cases::fake fake_edge.sh header_typical.spice {}] status output
    list $status [lmap name {wiring_factor wiring_fF wiring_scaled_fF} {
        ::sae_edge_cases::figure $output $name
    }] [regexp -line {^wiring factor at the typical side$} $output]
} -result {0 {1.0000 10.0000 10.0000} 1}

test run-silent {a simulator that prints no largest edge fails} -body {
    lassign [::sae_edge_cases::fake fake_silent.sh] status output
    list $status [string match {*OUTPUT: ngspice printed no sae_edge_ns*} $output] \
         [::sae_edge_cases::figure $output sae_pin_edge_ns]
} -result {1 1 none}

test run-garbled {a largest edge that is no number fails} -body {
    lassign [::sae_edge_cases::fake fake_garbled.sh] status output
    list $status [string match {*sae_edge_ns = 8.51e-0l, which is not a number*} $output]
} -result {1 1}

test run-zero {a largest edge of zero fails} -body {
    lassign [::sae_edge_cases::fake fake_zero.sh] status output
    list $status [string match {*sae_edge_ns = 0.000000e+00, which is not a positive time*} $output]
} -result {1 1}

test run-interval {a gate measure out of its interval fails} -body {
    lassign [::sae_edge_cases::fake fake_interval.sh] status output
    list $status [string match {*ngspice reported an error: Error: measure  gate_high_2 *out of interval*} $output] \
         [::sae_edge_cases::figure $output sae_edge_ns]
} -result {1 1 none}

test run-failed-line {a measure called failed with no error line fails} -body {
    lassign [::sae_edge_cases::fake fake_failed.sh] status output
    list $status [string match {*MEASURE: ngspice could not measure: meas tran gate_high_2 *failed!*} $output] \
         [::sae_edge_cases::figure $output sae_edge_ns]
} -result {1 1 none}

test run-exit-status {a simulator that exits non-zero fails} -body {
    lassign [::sae_edge_cases::run [::sae_edge_cases::case small_bank.spice] \
            [::sae_edge_cases::case header_typical.spice] false] status output
    list $status [string match {*NGSPICE: ngspice failed*} $output]
} -result {1 1}

test run-no-pdk-root {a run without PDK_ROOT fails before the simulator} -body {
    lassign [::sae_edge_cases::run [::sae_edge_cases::case small_bank.spice] \
            [::sae_edge_cases::case header_high.spice] \
            [::sae_edge_cases::simulator fake_edge.sh] $::sae_edge_cases::ratios \
            {PDK_ROOT {}}] status output folder
    list $status [string match {*KIT: PDK_ROOT is not set*} $output] \
         [file exists [file join $folder sae_edge.log]]
} -result {1 1 0}

test run-no-cells {a kit without the standard-cell netlist fails before the simulator} -body {
    lassign [::sae_edge_cases::run [::sae_edge_cases::case small_bank.spice] \
            [::sae_edge_cases::case header_high.spice] \
            [::sae_edge_cases::simulator fake_edge.sh] $::sae_edge_cases::ratios \
            [list PDK_ROOT [::sae_edge_cases::folder]]] status output folder
    list $status [string match {*KIT: the kit's standard-cell netlist * does not exist*} $output] \
         [file exists [file join $folder sae_edge.log]]
} -result {1 1 0}

test run-no-gates {a bank with no gate on SAE fails before the simulator} -body {
    set bank [::sae_edge_cases::edited small_bank.spice \
            {SAE__label0xt SAX__label0xt { SAE x1_saeb} { RST x1_saeb}}]
    lassign [::sae_edge_cases::run $bank [::sae_edge_cases::case header_high.spice] \
            [::sae_edge_cases::simulator fake_edge.sh] $::sae_edge_cases::ratios] \
            status output folder
    list $status [string match {*GATES: no transistor*} $output] \
         [file exists [file join $folder sae_edge.log]]
} -result {1 1 0}

test run-wrong-cell {a netlist of another cell fails} -body {
    set bank [::sae_edge_cases::edited small_bank.spice {puf_sa_bank puf_sa}]
    lassign [::sae_edge_cases::run $bank [::sae_edge_cases::case header_high.spice] \
            [::sae_edge_cases::simulator fake_edge.sh] $::sae_edge_cases::ratios] \
            status output
    list $status [string match {*holds .subckt puf_sa, not puf_sa_bank*} $output]
} -result {1 1}

test run-deck-no-print {a deck that prints no pin edge fails before the simulator} -setup {
    set saved $sae_edge::deck
    set sae_edge::deck [::sae_edge_cases::deck_copy [list "print sae_pin_edge_ns\n" ""]]
} -body {
    lassign [::sae_edge_cases::fake fake_edge.sh] status output folder
    list $status [string match {*DECK: *sae_edge.sp prints no sae_pin_edge_ns*} $output] \
         [file exists [file join $folder sae_edge.log]]
} -cleanup {
    set sae_edge::deck $saved
} -result {1 1 0}

test run-script-no-folder {the script without SIGNOFF_DIR exits 1} -body {
    ::sae_edge_cases::with_environment [list \
            SIGNOFF_HEADER [::sae_edge_cases::case header_typical.spice] \
            SIGNOFF_NETLIST [::sae_edge_cases::case small_bank.spice] \
            SIGNOFF_DIR {}] {
        set status [catch {exec [info nameofexecutable] $::sae_edge_cases::script 2>@1} output]
    }
    list $status [lindex [split $output \n] 0]
} -result {1 {sae_edge: SIGNOFF_DIR is not set, so the bench is not under signoff sim}}

# ---------------------------------------------------------------------
# Runs of ngspice on the stand-in bank
# ---------------------------------------------------------------------

# With the pin driven ideally, the gate pieces rise as the stand-in's
# R C, 2.2 R C from 10% to 90%, and the pin keeps the 0.1 ns ramp.
test standin-typical {the gate pieces rise in 2.2 R C at factor 1.0} -body {
    lassign [::sae_edge_cases::standin standin_header.spice \
            [::sae_edge_cases::ideal_deck]] status output
    list $status [::sae_edge_cases::figure $output wiring_factor] \
         [::sae_edge_cases::near [::sae_edge_cases::figure $output sae_edge_ns] \
                [expr {2.2 * $::sae_edge_cases::resistance * $::sae_edge_cases::capacitance * 1e9}]] \
         [::sae_edge_cases::near [::sae_edge_cases::figure $output sae_pin_edge_ns] 0.08]
} -result {0 1.0000 ok ok}

test standin-high {a factor of 1.25 on the stand-in gives 2.2 R 1.25 C} -body {
    lassign [::sae_edge_cases::standin standin_header_high.spice \
            [::sae_edge_cases::ideal_deck] {met1 {high 1.25 low 0.8}}] status output
    list $status [::sae_edge_cases::figure $output wiring_factor] \
         [::sae_edge_cases::near [::sae_edge_cases::figure $output sae_edge_ns] \
                [expr {2.2 * $::sae_edge_cases::resistance * 1.25 * $::sae_edge_cases::capacitance * 1e9}]]
} -result {0 1.2500 ok}

# The 90% crossing of an edge of 2.2 R C after the 0.25 ns foot lies at
# 4.86 ns with 4 pF, inside the 5 ns transient, and at 5.09 ns with
# 4.2 pF, just past it.
test standin-window-inside {an edge that ends at 4.86 ns is measured} -body {
    lassign [::sae_edge_cases::standin standin_header.spice \
            [::sae_edge_cases::ideal_deck] {} {{VSS 2p} {VSS 4p}}] status output
    list $status [::sae_edge_cases::near [::sae_edge_cases::figure $output sae_edge_ns] \
            [expr {2.2 * $::sae_edge_cases::resistance * 4e-12 * 1e9}]]
} -result {0 ok}

test standin-window-past {an edge that ends at 5.09 ns fails} -body {
    lassign [::sae_edge_cases::standin standin_header.spice \
            [::sae_edge_cases::ideal_deck] {} {{VSS 2p} {VSS 4.2p}}] status output
    list $status [string match {*out of interval*} $output] \
         [::sae_edge_cases::figure $output sae_edge_ns]
} -result {1 1 none}

# The buffers' own resistance adds to the stand-in's 500 ohm, so both
# edges are slower than with the ideal source.
test standin-drivers {the deck's own buffers drive the stand-in} -body {
    lassign [::sae_edge_cases::standin standin_header.spice $::sae_edge_cases::deck] \
            status output
    set pin  [::sae_edge_cases::figure $output sae_pin_edge_ns]
    set edge [::sae_edge_cases::figure $output sae_edge_ns]
    list $status [expr {$pin > 0.08 && $edge > $pin
                        && $edge > 2.2 * $::sae_edge_cases::resistance
                                   * $::sae_edge_cases::capacitance * 1e9}]
} -result {0 1}

# ---------------------------------------------------------------------
# Cleanup
# ---------------------------------------------------------------------

file delete -force {*}[glob -nocomplain -directory $::sae_edge_cases::base sae_edge_cases_[pid]_*]

cleanupTests
