# ---------------------------------------------------------------------
# wiring_factors.test    Corner factors of the wiring capacitance
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::wiring_cases {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable script   [file join $root check wiring_factors.tcl]
    variable cases    [file join $root tests cases wiring_factors]
    variable gds      [file join $root build gds puf_sa.gds]
    variable netlist  [file join $root build extracted puf_sa.spice]
    variable pdk      [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    variable base     /tmp
    variable runs     0
}

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set ::wiring_cases::base $::env(TMPDIR)
}

source $::wiring_cases::script

# The extraction of puf_sa needs what make layout and make balance write,
# and shows as skipped without them.
testConstraint puf_sa_build [expr {[file isfile $::wiring_cases::gds]
                                   && [file isfile $::wiring_cases::netlist]}]

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc ::wiring_cases::case {name} {
    variable cases
    file join $cases $name
}

proc ::wiring_cases::kit {args} {
    variable pdk
    file join $pdk sky130A libs.tech {*}$args
}

proc ::wiring_cases::tech {} {
    kit magic sky130A.tech
}

proc ::wiring_cases::rules {corner} {
    kit openlane rules.openrcx.sky130A.$corner.magic
}

proc ::wiring_cases::folder {} {
    variable runs
    variable base
    incr runs
    set folder [file join $base wiring_factors_[pid]_${runs}_[clock clicks]]
    file mkdir $folder
    return $folder
}

proc ::wiring_cases::text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Writes an edited copy of a case into a folder and returns its path.
proc ::wiring_cases::edited {folder name map} {
    set path [file join $folder [file tail $name]]
    wiring::Write $path [string map $map [text [case $name]]]
    return $path
}

# Error code and message of a script, or ok and its result
proc ::wiring_cases::outcome {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    }
    list ok $message
}

proc ::wiring_cases::rounded {dictionary keys} {
    set result {}
    dict for {name entry} $dictionary {
        lappend result $name
        foreach key $keys {
            lappend result [format %.4f [dict get $entry $key]]
        }
    }
    return $result
}

proc ::wiring_cases::small {rules} {
    wiring::net_factors [wiring::kit_ratios [case $rules]] [tech] \
            [case two_layer.ext] [case two_layer_own.spice] \
            [case two_layer_netlist.spice]
}

# The child's standard error is kept apart from its output.
proc ::wiring_cases::run {args} {
    variable script
    set errors [file join [folder] stderr.txt]
    set channel [open |[list [info nameofexecutable] $script {*}$args 2> $errors] r]
    set output  [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    list $status $output [string trim [text $errors]]
}

# A GDS library of one cell, top, which places the named cell if one is
# given. The library defines no other cell.
proc ::wiring_cases::gds_file {path {placed ""}} {
    set placement {}
    if {$placed ne ""} {
        set placement [list \
                10 0 "" \
                18 6 $placed \
                16 3 [binary format I2 {0 0}] \
                17 0 ""]
    }

    # Record type, data type and data, strings padded to an even length
    set data ""
    foreach {type kind bytes} [list \
            0  2 [binary format S 600] \
            1  2 [binary format S12 [lrepeat 12 0]] \
            2  6 lib\0 \
            3  5 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51] \
            5  2 [binary format S12 [lrepeat 12 0]] \
            6  6 top\0 \
            {*}$placement \
            7  0 "" \
            4  0 ""] {
        append data [binary format Scc [expr {4 + [string length $bytes]}] $type $kind]
        append data $bytes
    }
    set channel [open $path wb]
    try {
        puts -nonewline $channel $data
    } finally {
        close $channel
    }
    return $path
}

# ---------------------------------------------------------------------
# Kit rule files
# ---------------------------------------------------------------------

test wiring-kit-ratios {the kit's rule files give the high and low ratios} -body {
    set ratios [wiring::rule_ratios [wiring_cases::rules nom] \
            [wiring_cases::rules max] [wiring_cases::rules min]]
    set result {}
    dict for {layer facts} $ratios {
        lappend result $layer [format %.3f [dict get $facts high]] \
                [format %.3f [dict get $facts low]]
    }
    return $result
} -result {li1 1.238 0.840 met1 1.279 0.826 met2 1.266 0.854 met3 1.476 1.076\
        met4 1.176 0.880 met5 1.167 0.890}

test wiring-kit-spacing {the typical spacing is three table widths} -body {
    set result {}
    dict for {layer facts} [wiring::kit_ratios] {
        lappend result $layer [format %g [dict get $facts width]] \
                [format %g [dict get $facts spacing]]
    }
    return $result
} -result {li1 0.17 0.51 met1 0.14 0.42 met2 0.14 0.42 met3 0.3 0.9 met4 0.3 0.9\
        met5 1.6 4.8}

test wiring-kit-last-row {each table stops at its last row with a neighbour} -body {
    set result {}
    dict for {layer facts} [wiring::rule_table [wiring_cases::rules nom]] {
        lappend result $layer [lindex [dict get $facts table] end 0]
    }
    return $result
} -result {li1 1.7 met1 1.4 met2 1.4 met3 3.0 met4 3.0 met5 7.2}

# ---------------------------------------------------------------------
# Table edges
# ---------------------------------------------------------------------

test wiring-edge-exact {a spacing exactly at either edge takes that row} -body {
    set result {}
    dict for {layer facts} [wiring::rule_table [wiring_cases::rules nom]] {
        set table [dict get $facts table]
        lappend result [expr {
            [wiring::fringe_at $table [lindex $table 0 0]] == [lindex $table 0 1]
            && [wiring::fringe_at $table [lindex $table end 0]] == [lindex $table end 1]}]
    }
    return $result
} -result {1 1 1 1 1 1}

test wiring-edge-below {a spacing just below the first row fails} -body {
    set result {}
    dict for {layer facts} [wiring::rule_table [wiring_cases::rules nom]] {
        set table [dict get $facts table]
        lappend result [lindex [wiring_cases::outcome {
            wiring::fringe_at $table [expr {[lindex $table 0 0] - 1e-6}]
        }] 0]
    }
    return $result
} -result {EDGE EDGE EDGE EDGE EDGE EDGE}

test wiring-edge-above {a spacing just above the last row with a neighbour fails} -body {
    set result {}
    dict for {layer facts} [wiring::rule_table [wiring_cases::rules nom]] {
        set table [dict get $facts table]
        lappend result [lindex [wiring_cases::outcome {
            wiring::fringe_at $table [expr {[lindex $table end 0] + 1e-6}]
        }] 0]
    }
    return $result
} -result {EDGE EDGE EDGE EDGE EDGE EDGE}

# 10 + (20 - 10) * 0.25 = 12.5
test wiring-interpolate {the fringe is linear between neighbouring rows} -body {
    wiring::fringe_at {{1.0 10.0} {2.0 20.0} {4.0 25.0}} 1.25
} -result 12.5

# ---------------------------------------------------------------------
# Broken rule files
# ---------------------------------------------------------------------

test wiring-rules-missing {a missing rule file fails} -setup {
    set folder [wiring_cases::folder]
} -body {
    set rules [wiring_cases::case rules_a]
    set absent [file join $folder rules.openrcx.sky130A.max.magic]
    wiring_cases::outcome {
        wiring::rule_ratios [file join $rules rules.openrcx.sky130A.nom.magic] \
                $absent [file join $rules rules.openrcx.sky130A.min.magic]
    }
} -cleanup {
    file delete -force -- $folder
} -match glob -result {FILE {*/rules.openrcx.sky130A.max.magic does not exist or is not a file}}

test wiring-rules-truncated {a rule file cut inside a DIST table fails} -setup {
    set folder [wiring_cases::folder]
} -body {
    set lines [split [wiring_cases::text \
            [wiring_cases::case rules_a/rules.openrcx.sky130A.nom.magic]] \n]
    set opened [expr {[lsearch -exact $lines "Metal 3 OVER 0"] + 1}]
    set path   [file join $folder rules.openrcx.sky130A.nom.magic]
    wiring::Write $path [join [lrange $lines 0 $opened+2] \n]\n
    lassign [wiring_cases::outcome {wiring::rule_table $path}] kind message
    list $kind [string map [list $path FILE] $message]
} -cleanup {
    file delete -force -- $folder
} -result {RULES {FILE ends inside the Metal 3 OVER 0 table that opens at line 74}}

test wiring-rules-garbled {a row with a non-number fails on its line} -setup {
    set folder [wiring_cases::folder]
} -body {
    set path [wiring_cases::edited $folder rules_a/rules.openrcx.sky130A.max.magic \
            {"0.28 0.0004 2.4e-05" "0.28 0.0004 2.4e-O5"}]
    lassign [wiring_cases::outcome {wiring::rule_table $path}] kind message
    list $kind [string map [list $path FILE] $message]
} -cleanup {
    file delete -force -- $folder
} -result {VALUE {FILE line 51: "2.4e-O5" is not a number}}

# ---------------------------------------------------------------------
# Tech and ext files
# ---------------------------------------------------------------------

test wiring-tech-layers {classes and nominal caps come from the extract section} -body {
    set result {}
    dict for {layer facts} [wiring::tech_layers [wiring_cases::tech]] {
        lappend result $layer [dict get $facts class] [dict get $facts areacap] \
                [dict get $facts perimeter]
    }
    return $result
} -result {li1 17 36.99 40.7 met1 18 25.78 40.57 met2 19 17.5 37.76\
        met3 20 12.37 40.99 met4 21 8.42 36.68 met5 22 6.32 38.85}

# li1 40000 * 0.005^2 = 1 um2 and 800 * 0.005 = 4 um
test wiring-read-ext {node pairs scale to um2 and um} -body {
    set nodes [wiring::read_ext [wiring_cases::case two_layer.ext] \
            [wiring::tech_layers [wiring_cases::tech]]]
    list [dict get $nodes a_12_34# li1] [dict get $nodes a_12_34# met1] \
            [dict get $nodes a_12_34# met2] [dict get $nodes VSS li1]
} -result {{1.0 4.0} {2.0 6.0} {0.0 0.0} {1.0 4.0}}

test wiring-scale {an ext device whose w disagrees at the linear unit fails} -setup {
    set folder [wiring_cases::folder]
} -body {
    set ext [wiring_cases::edited $folder two_layer.ext {w=400 w=500}]
    lindex [wiring_cases::outcome {
        wiring::net_factors [wiring::kit_ratios [wiring_cases::case rules_a]] \
                [wiring_cases::tech] $ext [wiring_cases::case two_layer_own.spice] \
                [wiring_cases::case two_layer_netlist.spice]
    }] 0
} -cleanup {
    file delete -force -- $folder
} -result SCALE

# ---------------------------------------------------------------------
# Net factors
# ---------------------------------------------------------------------

# li1 1*36.99 + 4*40.70 = 199.79 aF, met1 2*25.78 + 6*40.57 = 294.98 aF
# high (199.79*1.30 + 294.98*1.20) / 494.77 = 1.2404
# low  (199.79*0.90 + 294.98*0.80) / 494.77 = 0.8404
test wiring-weighted {a net on li1 and met1 takes the weighted ratios} -body {
    set nets [dict get [wiring_cases::small rules_a] nets]
    list [format %.4f [dict get $nets in high]] [format %.4f [dict get $nets in low]] \
            [dict get $nets in weighted]
} -result {1.2404 0.8404 1}

test wiring-fallback-first {li1 gives the high fallback and met1 the low one} -body {
    wiring_cases::rounded [list fallback [dict get [wiring_cases::small rules_a] fallback]] \
            {high low}
} -result {fallback 1.3000 0.8000}

test wiring-fallback-second {met1 gives the high fallback and li1 the low one} -body {
    wiring_cases::rounded [list fallback [dict get [wiring_cases::small rules_b] fallback]] \
            {high low}
} -result {fallback 1.2500 0.8500}

test wiring-no-metal {a net without metal and a net on no device take the fallback} -body {
    set nets [dict get [wiring_cases::small rules_b] nets]
    list [wiring_cases::rounded [dict filter $nets key out spare] {high low}] \
            [dict get $nets out weighted] [dict get $nets spare weighted]
} -result {{out 1.2500 0.8500 spare 1.2500 0.8500} 0 0}

test wiring-every-net {every net of an element card has an entry} -body {
    lsort [dict keys [dict get [wiring_cases::small rules_a] nets]]
} -result {VDD VSS in out spare}

# ---------------------------------------------------------------------
# Name mapping
# ---------------------------------------------------------------------

test wiring-map {names map device by device} -body {
    wiring::map_names [wiring_cases::case two_layer_own.spice] \
            [wiring_cases::case two_layer_netlist.spice]
} -result {a_56_78# out a_12_34# in VSS VSS VDD VDD}

test wiring-map-count {a netlist with another device count fails} -setup {
    set folder [wiring_cases::folder]
} -body {
    set netlist [wiring_cases::edited $folder two_layer_netlist.spice \
            [list "X1 out in VDD VDD" "* X1 out in VDD VDD"]]
    lassign [wiring_cases::outcome {
        wiring::map_names [wiring_cases::case two_layer_own.spice] $netlist
    }] kind message
    list $kind [string match "$netlist holds 1 devices and *two_layer_own.spice\
            holds 2" $message]
} -cleanup {
    file delete -force -- $folder
} -result {MAP 1}

test wiring-map-width {a device of another w fails on its line} -setup {
    set folder [wiring_cases::folder]
} -body {
    set netlist [wiring_cases::edited $folder two_layer_netlist.spice \
            {"w=2 l=0.15" "w=2.5 l=0.15"}]
    lassign [wiring_cases::outcome {
        wiring::map_names [wiring_cases::case two_layer_own.spice] $netlist
    }] kind message
    list $kind [string match "$netlist line 4: device X1 has w=2.5 l=0.15,\
            and device X1 at *two_layer_own.spice line 5 has w=2 l=0.15" $message]
} -cleanup {
    file delete -force -- $folder
} -result {MAP 1}

test wiring-map-split {an own net that maps to two netlist nets fails} -setup {
    set folder [wiring_cases::folder]
} -body {
    set netlist [wiring_cases::edited $folder two_layer_netlist.spice \
            {"X1 out in" "X1 other in"}]
    lindex [wiring_cases::outcome {
        wiring::map_names [wiring_cases::case two_layer_own.spice] $netlist
    }] 0
} -cleanup {
    file delete -force -- $folder
} -result MAP

# ---------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------

test wiring-extract-absent {a GDS cell that Magic cannot read fails} -setup {
    set folder [wiring_cases::folder]
} -body {
    set gds [wiring_cases::gds_file [file join $folder absent.gds] absent]
    lassign [wiring_cases::outcome {
        wiring::extract $gds top [file join $folder extract]
    }] kind message
    list $kind [string match "*wiring_extract.log line *: Error while reading\
            cell \"top\"*absent was used but not defined." $message]
} -cleanup {
    file delete -force -- $folder
} -result {EXTRACT 1}

test wiring-extract-cell {a cell that the GDS lacks fails} -setup {
    set folder [wiring_cases::folder]
} -body {
    set gds [wiring_cases::gds_file [file join $folder top.gds]]
    lassign [wiring_cases::outcome {
        wiring::extract $gds other [file join $folder extract]
    }] kind message
    list $kind [string match "*cell other is not in $gds*" $message]
} -cleanup {
    file delete -force -- $folder
} -result {EXTRACT 1}

test wiring-extract-no-magic {a Magic that cannot start fails} -setup {
    set folder [wiring_cases::folder]
    set saved  $wiring::magic
    set wiring::magic [file join $folder no_such_magic]
} -body {
    set gds [wiring_cases::gds_file [file join $folder absent.gds] absent]
    lindex [wiring_cases::outcome {
        wiring::extract $gds top [file join $folder extract]
    }] 0
} -cleanup {
    set wiring::magic $saved
    file delete -force -- $folder
} -result MAGIC

# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

test wiring-command-usage {a missing option exits 1 with the reason} -body {
    lassign [wiring_cases::run -gds x.gds -cell puf_sa] status output errors
    list $status [lindex [split $errors \n] 0]
} -result {1 {wiring_factors: -netlist is missing}}

test wiring-puf-sa {the extraction of puf_sa weighs every net of its netlist} -constraints {
    puf_sa_build
} -setup {
    set folder [wiring_cases::folder]
} -body {
    lassign [wiring_cases::run -gds $wiring_cases::gds -cell puf_sa \
            -netlist $wiring_cases::netlist -folder $folder] status output errors

    # Layer rows, then net rows after the blank line
    set layers {}
    set nets   [dict create]
    set part   layers
    foreach line [lrange [split [string trimright $output \n] \n] 1 end] {
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] == 0} {
            set part nets
            continue
        }
        if {$part eq "layers"} {
            lappend layers [lindex $cells 0] [format %.3f [lindex $cells 4]] \
                    [format %.3f [lindex $cells 5]]
        } elseif {[lindex $cells 0] ni {net (fallback)}} {
            dict set nets [lindex $cells 0] [lindex $cells 3]
        }
    }

    set wanted [dict get [wiring::Spice_read $wiring_cases::netlist] nets]
    set sources [lsort -unique [dict values $nets]]
    list $status $errors $layers \
            [expr {[lsort $wanted] eq [lsort [dict keys $nets]]}] $sources
} -cleanup {
    file delete -force -- $folder
} -result {0 {} {li1 1.238 0.840 met1 1.279 0.826 met2 1.266 0.854 met3 1.476 1.076\
        met4 1.176 0.880 met5 1.167 0.890} 1 weighted}

file delete -force {*}[glob -nocomplain -directory $::wiring_cases::base \
        wiring_factors_[pid]_*]

cleanupTests
