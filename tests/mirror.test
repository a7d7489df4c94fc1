# ---------------------------------------------------------------------
# mirror.test    Current mirrors drawn in batch Magic
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::mirror_cases {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable pdk      [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    variable magicrc  [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    variable scratch  [file join [::tcltest::temporaryDirectory] mirror_[pid]]
    variable probe    [file join $root tests cases mirror_probe.tcl]

    # Ratio and dummies of mirror_defaults, for the set drawn without
    # parameters
    variable defaults {ratio 1 dummies 1}

    variable labels {r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 defaults}
}

# ---------------------------------------------------------------------
# Probe output
# ---------------------------------------------------------------------

# Runs Magic on the probe and returns {exit-status output}.
proc ::mirror_cases::magic_run {arguments} {
    variable magicrc
    set command [list magic -dnull -noconsole -rcfile $magicrc {*}$arguments]
    set status [catch {exec -ignorestderr {*}$command < /dev/null 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code $output
}

# Rest of the first probe line that starts with the tag and key.
proc ::mirror_cases::line {tag key} {
    variable output
    foreach text [split $output \n] {
        if {[string match "$tag $key *" $text]} {
            return [string range $text [string length "$tag $key "] end]
        }
    }
    return ""
}

# The probe prints each value as one list element after its key.
proc ::mirror_cases::value {tag key} {
    lindex [line $tag $key] 0
}

proc ::mirror_cases::refusal {label} {
    set text [line REFUSED $label]
    if {$text eq ""} {
        return "not refused"
    }
    string range $text 2 end
}

proc ::mirror_cases::parameter {label name} {
    variable defaults
    set parameters [dict merge $defaults [value SET $label]]
    dict get $parameters $name
}

proc ::mirror_cases::places {label} {
    lsort -integer -index 1 [value PLACES $label]
}

# ---------------------------------------------------------------------
# Expectations
# ---------------------------------------------------------------------

# Letters of the row, with the outputs alternately left and right of
# the reference, the first on the left, and dummies at both ends.
proc ::mirror_cases::expected_letters {ratio dummies} {
    set row R
    for {set output 1} {$output <= $ratio} {incr output} {
        if {$output % 2 == 1} {
            set row O$row
        } else {
            set row ${row}O
        }
    }
    set ends [string repeat D $dummies]
    return $ends$row$ends
}

proc ::mirror_cases::letters {label} {
    join [lmap place [places $label] {lindex $place 0}] ""
}

proc ::mirror_cases::end_dummies {label} {
    set row [letters $label]
    regexp {^D*} $row left
    regexp {D*$} $row right
    list [string length $left] [string length $right]
}

# Position of the reference against the row centre, in words.
proc ::mirror_cases::reference_position {label} {
    set sorted [places $label]
    set first  [lindex $sorted 0 1]
    set last   [lindex $sorted end 1]
    set pitch  [expr {[lindex $sorted 1 1] - $first}]
    set index  [lsearch -index 0 $sorted R]
    set x      [lindex $sorted $index 1]

    set offset [expr {2 * $x - $first - $last}]
    if {$offset == 0} {
        return middle
    }
    if {$offset == $pitch && [lindex $sorted $index-1 0] eq "O"} {
        return "one pitch right of the middle output"
    }
    return "at $x with the row from $first to $last and pitch $pitch"
}

proc ::mirror_cases::spacing {label} {
    set sorted [places $label]
    set steps {}
    set heights {}
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        lappend steps [expr {[lindex $right 1] - [lindex $left 1]}]
    }
    foreach place $sorted {
        lappend heights [lindex $place 2]
    }
    set steps [lsort -unique $steps]
    if {[llength $steps] == 1 && $steps > 0 && [llength [lsort -unique $heights]] == 1} {
        return equal
    }
    list steps $steps heights [lsort -unique $heights]
}

# Port labels of the saved cell as {name index layer x1 y1 x2 y2}.
proc ::mirror_cases::saved_labels {label} {
    variable scratch
    set channel [open [file join $scratch saved mirror_$label.mag] r]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set last {}
    foreach text $lines {
        if {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} \
                 $text -> layer x1 y1 x2 y2 name]} {
            set last [list $name $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^port (\d+)} $text -> index] && $last ne ""} {
            lassign $last name layer x1 y1 x2 y2
            lappend found [list $name $index $layer $x1 $y1 $x2 $y2]
            set last {}
        } else {
            set last {}
        }
    }
    lsort -integer -index 1 $found
}

proc ::mirror_cases::expected_labels {label} {
    set expected {}
    set index 1
    foreach port [value PORTS $label] {
        set site [lindex [value SITES "$label $port"] 0]
        lappend expected [list $port $index {*}$site]
        incr index
    }
    return $expected
}

# ---------------------------------------------------------------------
# Probe run
# ---------------------------------------------------------------------

file delete -force $::mirror_cases::scratch
file mkdir $::mirror_cases::scratch
lassign [::mirror_cases::magic_run [list $::mirror_cases::probe $::mirror_cases::scratch]] \
    ::mirror_cases::status ::mirror_cases::output

test mirror-probe-ran {the mirror probe ran to its end and drew every set} -body {
    set drawn [regexp -all -line {^DRAWN } $::mirror_cases::output]
    list $::mirror_cases::status $drawn
} -result [list 0 [llength $::mirror_cases::labels]]

# ---------------------------------------------------------------------
# Refused parameters draw no cell
# ---------------------------------------------------------------------

foreach {label pattern} {
    nokit     {MILDLATCH PARAM | mirror: kit must be sky130A, got nokit | new cells: 0}
    device    {MILDLATCH PARAM | mirror: unknown device, got nfet_99v9 | new cells: 0}
    nodevice  {MILDLATCH PARAM | mirror: unknown device, got nokit | new cells: 0}
    width     {MILDLATCH PARAM | mirror: w must be above zero, got -1 | new cells: 0}
    offgrid   {MILDLATCH PARAM | mirror: l must lie on the 0.005 um grid, got 0.1525 | new cells: 0}
    ratio0    {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16, got 0 | new cells: 0}
    dummies5  {MILDLATCH PARAM | mirror: dummies must be an integer from 0 to 4, got 5 | new cells: 0}
} {
    test mirror-refused-$label "a mirror with bad parameters ($label) stops and draws no cell" -body {
        ::mirror_cases::refusal $label
    } -result $pattern
}

# ---------------------------------------------------------------------
# Drawn rows
# ---------------------------------------------------------------------

foreach label $::mirror_cases::labels {
    set ratio   [::mirror_cases::parameter $label ratio]
    set dummies [::mirror_cases::parameter $label dummies]

    test mirror-order-$label "units of $label read by x give the interdigitated row" -body {
        ::mirror_cases::letters $label
    } -result [::mirror_cases::expected_letters $ratio $dummies]

    test mirror-ends-$label "$label has $dummies dummies at each end" -body {
        ::mirror_cases::end_dummies $label
    } -result [list $dummies $dummies]

    if {$ratio % 2 == 0} {
        set position middle
    } else {
        set position "one pitch right of the middle output"
    }
    test mirror-reference-$label "the reference of $label at ratio $ratio is $position" -body {
        ::mirror_cases::reference_position $label
    } -result $position

    test mirror-spacing-$label "units of $label sit in one row at one pitch" -body {
        ::mirror_cases::spacing $label
    } -result equal

    set ports {REF OUT S}
    if {$dummies > 0} {
        lappend ports DUMMY
    }
    test mirror-ports-$label "$label has the ports $ports in order" -body {
        ::mirror_cases::value PORTS $label
    } -result $ports

    test mirror-labels-$label "each port of $label is labelled in order on its metal2 track" -body {
        set labels [::mirror_cases::saved_labels $label]
        list [expr {$labels eq [::mirror_cases::expected_labels $label]}] \
             [lsort -unique [lmap item $labels {lindex $item 2}]]
    } -result {1 metal2}
}

file delete -force $::mirror_cases::scratch
cleanupTests
