# ---------------------------------------------------------------------
# verilog_compare.test    Bank model against a transistor-level array read
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

# The fixture is the run.log of the array bench at tt (puf_sa sign-off
# configuration, extracted puf_sa), from the bench that prints Q edges.
namespace eval ::verilog_cases {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable script   [file join $root check verilog_compare.tcl]
    variable verilog  [file join $root verilog]
    variable faults   [file join $root tests faults]
    variable cases    [file join $root tests cases verilog_compare]
    variable fixture  [file join $root tests fixtures verilog_compare run.log]
    variable limit    1.507
    variable sae_ns   25.05
    variable runs     0
    variable folders  {}
    variable base     /tmp
}

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set ::verilog_cases::base $::env(TMPDIR)
}

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc ::verilog_cases::folder {} {
    variable runs
    variable base
    variable folders
    incr runs
    set folder [file join $base verilog_compare_[pid]_${runs}_[clock clicks]]
    file mkdir $folder
    lappend folders $folder
    return $folder
}

proc ::verilog_cases::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::verilog_cases::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Writes an edited copy of the fixture and returns its path. An edit
# that changes nothing is an error, so no case passes on the fixture
# itself by mistake.
proc ::verilog_cases::edited {map} {
    variable fixture
    set text [read_text $fixture]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the edit $map changes nothing in the fixture"
    }
    set path [file join [folder] run.log]
    write_text $path $changed
    return $path
}

# A copy of verilog/ with one planted bug applied.
proc ::verilog_cases::patched {name} {
    variable verilog
    variable faults
    set folder [folder]
    file copy $verilog [file join $folder verilog]
    exec patch -p1 -s -d $folder -i [file join $faults $name.patch]
    file join $folder verilog
}

# Runs the check as make does. Returns its exit status and its last line.
proc ::verilog_cases::check {args} {
    variable script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        regsub {\nchild process exited abnormally$} $output "" output
    }
    set ::verilog_cases::output $output
    list $status [lindex [split $output \n] end]
}

# The line of the last run that opens with a label.
proc ::verilog_cases::line {label} {
    foreach line [split $::verilog_cases::output \n] {
        if {[string match "$label *" $line]} {
            return $line
        }
    }
    return "no $label line"
}

# Least delay from SAE to a transistor-level Q edge in the fixture.
proc ::verilog_cases::least_delay {} {
    variable fixture
    variable sae_ns
    set least ""
    foreach line [split [read_text $fixture] \n] {
        if {[regexp {^q_edge row (\d+) column \d+ \w+ (\S+) ns$} $line -> row time]} {
            set delay [expr {$time - 35 * $row - $sae_ns}]
            if {$least eq "" || $delay < $least} {
                set least $delay
            }
        }
    }
    return $least
}

# A decision time for the model, to the picosecond, that many ps from
# the least transistor-level delay plus the limit.
proc ::verilog_cases::decision {picoseconds} {
    variable limit
    set edge [expr {round(([least_delay] + $limit) * 1000)}]
    format %.3f [expr {($edge + $picoseconds) / 1000.0}]
}

# ---------------------------------------------------------------------
# Clean model
# ---------------------------------------------------------------------

test verilog-clean {the clean model agrees with the transistor-level read} -body {
    list [verilog_cases::check $verilog_cases::fixture] [verilog_cases::line bits]
} -result {{0 {verilog compare: PASS}} {bits equal    256 of 256}}

test verilog-clean-edges {the worst edge difference of the clean model is reported} -body {
    verilog_cases::check $verilog_cases::fixture
    verilog_cases::line edges
} -result {edges         119 transistor-level, worst difference 0.598 ns at row 7 column 1 rise, limit 1.507 ns}

test verilog-warnings {both models compile without a warning} -body {
    set image [file join [verilog_cases::folder] models.vvp]
    exec iverilog -Wall -g2005 -o $image \
            [file join $verilog_cases::verilog puf_sa.v] \
            [file join $verilog_cases::verilog puf_sa_bank.v] 2>@1
} -result {}

test verilog-bank-ports {the bank model has the 52 ports of its symbol in order} -body {
    set text [verilog_cases::read_text [file join $verilog_cases::verilog puf_sa_bank.v]]
    set bits 0
    set names {}
    foreach {- width name} [regexp -all -inline \
            {(?:input|output|inout)\s+wire\s+(\[15:0\])?\s*(\w+)} $text] {
        incr bits [expr {$width eq "" ? 1 : 16}]
        lappend names $name
    }
    list $bits $names
} -result {52 {BL BLB RST SAE Q VDD VSS}}

# ---------------------------------------------------------------------
# Port behaviour of puf_sa
# ---------------------------------------------------------------------

test verilog-ports {each port case gives the bit or the x of the model} -body {
    set image [file join [verilog_cases::folder] puf_sa_tb.vvp]
    set warnings [exec iverilog -Wall -g2005 -o $image \
            [file join $verilog_cases::cases puf_sa_tb.v] \
            [file join $verilog_cases::verilog puf_sa.v] 2>@1]
    list $warnings [exec vvp -n $image]
} -result [list {} [join {
    {power_up x}
    {before_decision x}
    {after_decision 1}
    {held_in_reset 1}
    {held_in_integration 1}
    {bit_zero 0}
    {bit_one 1}
    {both_high x}
    {both_low x}
    {unknown_bitline x}
    {evaluated_in_reset x}
    {cut_short x}
    {supply_off x}
    {supply_back x}
    {read_after_supply 0}
    {supply_open x}
    {ground_high x}
    {read_after_ground 1}
} \n]]

# ---------------------------------------------------------------------
# Planted bugs
# ---------------------------------------------------------------------

test verilog-inverted-column {a model with column 9 inverted fails on that column} -body {
    set model [verilog_cases::patched model_inverted_column]
    list [verilog_cases::check -verilog $model $verilog_cases::fixture] \
         [verilog_cases::line bits]
} -match glob -result {{1 {verilog compare: FAIL * mismatches, first row 0 column 9: model Q 1, transistor Q 0}} {bits equal    240 of 256}}

test verilog-late-read {a model with Q one read late fails} -body {
    set model [verilog_cases::patched model_late_read]
    list [verilog_cases::check -verilog $model $verilog_cases::fixture] \
         [verilog_cases::line bits] [verilog_cases::line edges]
} -match glob -result {{1 {verilog compare: FAIL * mismatches, first row 0 column 0: model Q x, transistor Q 1}} {bits equal    128 of 256} {edges * none matched}}

# ---------------------------------------------------------------------
# Edge limit
# ---------------------------------------------------------------------

# The worst edge of the fixture is 0.598 ns from the model's.
test verilog-limit-past {a limit 1 ps under the worst difference fails} -body {
    verilog_cases::check -limit 0.597 $verilog_cases::fixture
} -result {1 {verilog compare: FAIL row 7 column 1: model Q rise at 271.557 ns, transistor-level at 270.959 ns, 0.598 ns apart}}

test verilog-limit-inside {a limit 1 ps over the worst difference passes} -body {
    verilog_cases::check -limit 0.599 $verilog_cases::fixture
} -result {0 {verilog compare: PASS}}

test verilog-decision-past {model edges 2 ps past the limit of the fastest edge fail} -body {
    verilog_cases::check -decision [verilog_cases::decision 2] $verilog_cases::fixture
} -match glob -result {1 {verilog compare: FAIL * ns apart}}

test verilog-decision-inside {model edges 2 ps inside the limit of the fastest edge pass} -body {
    verilog_cases::check -decision [verilog_cases::decision -2] $verilog_cases::fixture
} -result {0 {verilog compare: PASS}}

# The model edge of row 2, column 0 is at 96.557 ns.
test verilog-late-edge-past {a transistor-level edge 2 ps later than the limit fails} -body {
    verilog_cases::check [verilog_cases::edited {
        {column 0 rise 95.9796 ns} {column 0 rise 98.066 ns}}]
} -result {1 {verilog compare: FAIL row 2 column 0: model Q rise at 96.557 ns, transistor-level at 98.066 ns, 1.509 ns apart}}

test verilog-late-edge-inside {a transistor-level edge 2 ps inside the late limit passes} -body {
    verilog_cases::check [verilog_cases::edited {
        {column 0 rise 95.9796 ns} {column 0 rise 98.062 ns}}]
} -result {0 {verilog compare: PASS}}

test verilog-early-edge-past {a transistor-level edge 2 ps earlier than the limit fails} -body {
    verilog_cases::check [verilog_cases::edited {
        {column 0 rise 95.9796 ns} {column 0 rise 95.048 ns}}]
} -result {1 {verilog compare: FAIL row 2 column 0: model Q rise at 96.557 ns, transistor-level at 95.048 ns, 1.509 ns apart}}

test verilog-early-edge-inside {a transistor-level edge 2 ps inside the early limit passes} -body {
    verilog_cases::check [verilog_cases::edited {
        {column 0 rise 95.9796 ns} {column 0 rise 95.052 ns}}]
} -result {0 {verilog compare: PASS}}

# The model edge of row 12, column 15 is at 446.557 ns.
test verilog-worst-first {the worst edge is found when it comes first} -body {
    verilog_cases::check [verilog_cases::edited {
        {column 0 rise 95.9796 ns}   {column 0 rise 97.757 ns}
        {column 15 rise 445.967 ns}  {column 15 rise 447.557 ns}}]
    verilog_cases::line edges
} -result {edges         119 transistor-level, worst difference 1.200 ns at row 2 column 0 rise, limit 1.507 ns}

test verilog-worst-last {the worst edge is found when it comes last} -body {
    verilog_cases::check [verilog_cases::edited {
        {column 0 rise 95.9796 ns}   {column 0 rise 97.557 ns}
        {column 15 rise 445.967 ns}  {column 15 rise 447.757 ns}}]
    verilog_cases::line edges
} -result {edges         119 transistor-level, worst difference 1.200 ns at row 12 column 15 rise, limit 1.507 ns}

# ---------------------------------------------------------------------
# Edges that do not pair
# ---------------------------------------------------------------------

test verilog-missing-edge {a model edge with no transistor-level edge fails} -body {
    verilog_cases::check [verilog_cases::edited {
        "q_edge row 2 column 0 rise 95.9796 ns\n" ""}]
} -result {1 {verilog compare: FAIL row 2 column 0: model Q rise at 96.557 ns has no transistor-level edge}}

test verilog-extra-edge {a transistor-level glitch with no model edge fails} -body {
    verilog_cases::check [verilog_cases::edited {
        "q_edge row 2 column 0 rise 95.9796 ns\n"
        "q_edge row 2 column 0 rise 95.9796 ns\nq_edge row 3 column 0 fall 131.5 ns\nq_edge row 3 column 0 rise 131.6 ns\n"}]
} -result {1 {verilog compare: FAIL 2 mismatches, first row 3 column 0: transistor-level Q fall at 131.5 ns has no model edge}}

test verilog-wrong-direction {a first bit whose edge goes the wrong way fails} -body {
    verilog_cases::check [verilog_cases::edited {
        {column 9 fall 26.1296 ns} {column 9 rise 26.1296 ns}}]
} -result {1 {verilog compare: FAIL row 0 column 9: transistor-level Q rise at 26.1296 ns has no model edge}}

# ---------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------

test verilog-missing-log {a missing run.log fails} -body {
    verilog_cases::check [file join [verilog_cases::folder] run.log]
} -match glob -result {1 {verilog compare: FAIL no run.log at */run.log}}

test verilog-empty-log {an empty run.log fails} -body {
    set path [file join [verilog_cases::folder] run.log]
    verilog_cases::write_text $path ""
    verilog_cases::check $path
} -match glob -result {1 {verilog compare: FAIL * names no corner in its circuit title}}

test verilog-garbled-edge {a garbled q_edge line fails} -body {
    verilog_cases::check [verilog_cases::edited {
        {column 0 rise 95.9796 ns} {column 0 rise 95.97x6 ns}}]
} -match glob -result {1 {verilog compare: FAIL * is not a q_edge line: q_edge row 2 column 0 rise 95.97x6 ns}}

test verilog-garbled-word {a garbled read_row word fails} -body {
    verilog_cases::check [verilog_cases::edited {{read_row3 = 36843} {read_row3 = 368#43}}]
} -match glob -result {1 {verilog compare: FAIL * is not a read_row word: read_row3 = 368#43}}

test verilog-word-range {a read_row word over 16 bits fails} -body {
    verilog_cases::check [verilog_cases::edited {{read_row3 = 36843} {read_row3 = 65536}}]
} -match glob -result {1 {verilog compare: FAIL * gives 65536, not a word of 16 bits}}

test verilog-missing-word {a run.log without one read_row word fails} -body {
    verilog_cases::check [verilog_cases::edited {"read_row3 = 36843\n" ""}]
} -match glob -result {1 {verilog compare: FAIL * gives no read_row3}}

test verilog-edge-row {an edge in the window of another row fails} -body {
    verilog_cases::check [verilog_cases::edited {
        {row 2 column 0 rise 95.9796} {row 3 column 0 rise 95.9796}}]
} -match glob -result {1 {verilog compare: FAIL * puts an edge at 95.9796 ns in row 3}}

test verilog-no-edges {a run.log of a bench that prints no edges fails} -body {
    set kept {}
    foreach line [split [verilog_cases::read_text $verilog_cases::fixture] \n] {
        if {![string match q_edge* $line]} {
            lappend kept $line
        }
    }
    set path [file join [verilog_cases::folder] run.log]
    verilog_cases::write_text $path [join $kept \n]
    verilog_cases::check $path
} -match glob -result {1 {verilog compare: FAIL * holds no q_edge line, so its bench prints no Q edges}}

test verilog-other-corner {a run.log from another corner fails} -body {
    verilog_cases::check [verilog_cases::edited {{run at tt,} {run at ss,}}]
} -match glob -result {1 {verilog compare: FAIL * is a run at ss, not at tt}}

test verilog-garbled-map {a bit map with a garbled row fails} -body {
    set path [file join [verilog_cases::folder] puf_array16.map]
    verilog_cases::write_text $path [string map {1011110000110110 101111000011011x} \
            [verilog_cases::read_text [file join $verilog_cases::root model puf_array16.map]]]
    verilog_cases::check -map $path $verilog_cases::fixture
} -match glob -result {1 {verilog compare: FAIL * is not a row of 16 bits: 101111000011011x}}

# ---------------------------------------------------------------------
# Tools and models that cannot run
# ---------------------------------------------------------------------

test verilog-no-iverilog {a missing compiler fails} -body {
    verilog_cases::check -iverilog verilog_no_such_iverilog $verilog_cases::fixture
} -result {1 {verilog compare: FAIL cannot run verilog_no_such_iverilog: not found}}

test verilog-no-model {a folder without the models fails} -body {
    verilog_cases::check -verilog [verilog_cases::folder] $verilog_cases::fixture
} -match glob -result {1 {verilog compare: FAIL no model at */puf_sa_bank.v}}

test verilog-broken-model {a model that does not compile fails} -body {
    set folder [verilog_cases::folder]
    file copy [file join $verilog_cases::verilog puf_sa_bank.v] $folder
    verilog_cases::write_text [file join $folder puf_sa.v] [string map {endmodule {}} \
            [verilog_cases::read_text [file join $verilog_cases::verilog puf_sa.v]]]
    verilog_cases::check -verilog $folder $verilog_cases::fixture
} -match glob -result {1 {verilog compare: FAIL iverilog failed: *}}

test verilog-warning-model {a model that compiles with a warning fails} -body {
    set folder [verilog_cases::folder]
    file copy [file join $verilog_cases::verilog puf_sa_bank.v] $folder
    verilog_cases::write_text [file join $folder puf_sa.v] [string map {{`timescale 1ns/1ps} {}} \
            [verilog_cases::read_text [file join $verilog_cases::verilog puf_sa.v]]]
    verilog_cases::check -verilog $folder $verilog_cases::fixture
} -match glob -result {1 {verilog compare: FAIL iverilog warned: *}}

test verilog-usage {an unknown option is a usage error} -body {
    lindex [verilog_cases::check -seed 3 $verilog_cases::fixture] 0
} -result 2

foreach folder $::verilog_cases::folders {
    file delete -force $folder
}
cleanupTests
