# ---------------------------------------------------------------------
# tile.test    Cell arrays drawn by tile in batch Magic
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::tile_cases {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable pdk      [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    variable magicrc  [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    variable scratch  [file join [::tcltest::temporaryDirectory] tile_[pid]]
    variable probe    [file join $root tests cases tile_probe.tcl]

    # Values of tile_defaults for the parameters a set leaves out.
    variable defaults {cell {} rows 1 columns 2 mirror none pitch {} names {%p[%i]} common {}}

    variable labels {t1x1 t1x2 t1x16 t2x4 t3x3 t4x1 t2x2 t2x3 t3x2 t1x3 t2x1 t4x4 pad1x2 gds}
    variable records [dict create]
}

# ---------------------------------------------------------------------
# Probe output
# ---------------------------------------------------------------------

# Runs Magic on the probe and returns {exit-status output}.
proc ::tile_cases::magic_run {arguments} {
    variable magicrc
    set command [list magic -dnull -noconsole -rcfile $magicrc {*}$arguments]
    set status [catch {exec -ignorestderr {*}$command < /dev/null 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code $output
}

# Each data line is a list of the tag and its keys, with the value last.
proc ::tile_cases::read_records {text} {
    variable records
    foreach line [split $text \n] {
        set tag [lindex [split $line] 0]
        if {$tag ni {SET PLACES PINS SITES CELLS}} {
            continue
        }
        set rest [string range $line [string length $tag]+1 end]
        dict set records [list $tag {*}[lrange $rest 0 end-1]] [lindex $rest end]
    }
}

proc ::tile_cases::record {args} {
    variable records
    if {![dict exists $records $args]} {
        return ""
    }
    dict get $records $args
}

proc ::tile_cases::refusal {label} {
    variable output
    foreach line [split $output \n] {
        if {[string match "REFUSED *" $line]
                && [lindex [split $line] 1] eq $label} {
            return [string range $line [string length "REFUSED $label | "] end]
        }
    }
    return "not refused"
}

proc ::tile_cases::parameter {label name} {
    variable defaults
    dict get [dict merge $defaults [record SET $label]] $name
}

# ---------------------------------------------------------------------
# Saved cells
# ---------------------------------------------------------------------

# Instances, port labels and painted layers of a .mag file, with every
# coordinate in internal units. Magic writes a cell whose coordinates
# are all even in lambda and leaves out the magscale line, so the scale
# is taken from that line.
proc ::tile_cases::read_mag {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set scale   2
    set uses    {}
    set labels  {}
    set layers  {}
    set use     {}
    set label   {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni {checkpaint labels end properties}} {
                lappend layers $section
            }
        } elseif {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance]} {
            set use [list $cell $instance]
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} \
                       $line -> a b c d e f]} {
            lappend use $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend uses [list {*}$use {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]]
        } elseif {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} \
                       $line -> layer x1 y1 x2 y2 text]} {
            set label [list $text $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]]
            continue
        } elseif {[regexp {^port (\d+)} $line -> index] && $label ne ""} {
            lappend labels [list [lindex $label 0] $index {*}[lrange $label 1 end]]
        }
        set label {}
    }
    dict create uses $uses labels [lsort -integer -index 1 $labels] layers $layers
}

proc ::tile_cases::saved {cell} {
    variable scratch
    read_mag [file join $scratch saved $cell.mag]
}

# Ports of a unit cell in port order as {name layer x1 y1 x2 y2}, the
# first label of each name.
proc ::tile_cases::unit_ports {cell} {
    set ports {}
    set seen {}
    foreach label [dict get [saved $cell] labels] {
        lassign $label name index layer x1 y1 x2 y2
        if {$name ni $seen} {
            lappend seen $name
            lappend ports [list $name $layer $x1 $y1 $x2 $y2]
        }
    }
    return $ports
}

# ---------------------------------------------------------------------
# Expectations
# ---------------------------------------------------------------------

proc ::tile_cases::orientation {mirror row column} {
    set flip_x [expr {$mirror in {x xy} && $column % 2 == 1}]
    set flip_y [expr {$mirror in {y xy} && $row % 2 == 1}]
    if {$flip_x && $flip_y} {
        return 180
    } elseif {$flip_x} {
        return h
    } elseif {$flip_y} {
        return v
    }
    return 0
}

proc ::tile_cases::transform_orientation {a e} {
    dict get {{1 1} 0 {-1 1} h {1 -1} v {-1 -1} 180} [list $a $e]
}

# Bounding box of the unit as the tile's instances carry it.
proc ::tile_cases::unit_box {label} {
    lrange [lindex [dict get [saved tile_$label] uses] 0] 8 11
}

proc ::tile_cases::pitch {label} {
    set pitch [parameter $label pitch]
    if {$pitch ne ""} {
        return [lmap value $pitch {expr {round($value / 0.005)}}]
    }
    lassign [unit_box $label] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# Each slot as {index row column orientation x y}, where x and y are
# the instance origin that puts its turned box on the slot corner.
proc ::tile_cases::slots {label} {
    set rows    [parameter $label rows]
    set columns [parameter $label columns]
    set mirror  [parameter $label mirror]
    lassign [pitch $label] pitch_x pitch_y
    lassign [unit_box $label] x1 y1 x2 y2

    set slots {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set turn   [orientation $mirror $row $column]
            set corner_x [expr {$column * $pitch_x}]
            set corner_y [expr {$row * $pitch_y}]
            set x [expr {$turn in {h 180} ? $corner_x + $x2 : $corner_x - $x1}]
            set y [expr {$turn in {v 180} ? $corner_y + $y2 : $corner_y - $y1}]
            lappend slots [list [expr {$row * $columns + $column}] $row $column $turn $x $y]
        }
    }
    return $slots
}

proc ::tile_cases::moved_site {site turn x y} {
    lassign $site layer x1 y1 x2 y2
    if {$turn in {h 180}} {
        lassign [list [expr {$x - $x2}] [expr {$x - $x1}]] x1 x2
    } else {
        lassign [list [expr {$x + $x1}] [expr {$x + $x2}]] x1 x2
    }
    if {$turn in {v 180}} {
        lassign [list [expr {$y - $y2}] [expr {$y - $y1}]] y1 y2
    } else {
        lassign [list [expr {$y + $y1}] [expr {$y + $y2}]] y1 y2
    }
    list $layer $x1 $y1 $x2 $y2
}

proc ::tile_cases::pin_name {names port index row column} {
    string map [list %p $port %i $index %r $row %c $column] $names
}

# Every pin of the tile in order as {pin sites label_site}.
proc ::tile_cases::expected_pins {label unit} {
    set names  [parameter $label names]
    set common [parameter $label common]
    set slots  [slots $label]

    set pins {}
    foreach port [unit_ports $unit] {
        set name [lindex $port 0]
        set site [lrange $port 1 end]
        if {$name in $common} {
            set sites [lmap slot $slots {moved_site $site {*}[lrange $slot 3 5]}]
            lappend pins [list $name $sites [lindex $sites 0]]
            continue
        }
        foreach slot $slots {
            lassign $slot index row column turn x y
            set moved [moved_site $site $turn $x $y]
            lappend pins [list [pin_name $names $name $index $row $column] [list $moved] $moved]
        }
    }
    return $pins
}

# ---------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------

proc ::tile_cases::check_count {label} {
    set uses [dict get [saved tile_$label] uses]
    set expected [lmap slot [slots $label] {lrange $slot 0 2}]
    set placed   [lmap place [record PLACES $label] {lrange $place 0 2}]
    list [llength $uses] [expr {$placed eq $expected}]
}

proc ::tile_cases::check_orientation {label} {
    set uses [dict get [saved tile_$label] uses]
    set wrong {}
    foreach slot [slots $label] place [record PLACES $label] {
        lassign $slot index row column turn
        set use [lsearch -inline -exact -index 1 $uses "[parameter $label cell]_$index"]
        set drawn [transform_orientation [lindex $use 2] [lindex $use 6]]
        if {[lindex $place 5] ne $turn || $drawn ne $turn} {
            lappend wrong "instance $index at row $row column $column is\
                    [lindex $place 5] in the places and $drawn in the cell, not $turn"
        }
    }
    return $wrong
}

# The drawn box of each instance starts on its slot corner, and the
# places name the origin that the cell holds.
proc ::tile_cases::check_corner {label} {
    set uses [dict get [saved tile_$label] uses]
    lassign [pitch $label] pitch_x pitch_y
    set wrong {}
    foreach slot [slots $label] place [record PLACES $label] {
        lassign $slot index row column
        set use [lsearch -inline -exact -index 1 $uses "[parameter $label cell]_$index"]
        lassign $use cell instance a b c d e f x1 y1 x2 y2
        set low_x [expr {min($a * $x1 + $b * $y1, $a * $x2 + $b * $y2) + $c}]
        set low_y [expr {min($d * $x1 + $e * $y1, $d * $x2 + $e * $y2) + $f}]
        set corner [list [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]]
        if {[list $low_x $low_y] ne $corner} {
            lappend wrong "instance $index starts at $low_x $low_y, not $corner"
        }
        if {[lrange $place 3 4] ne [list $c $f]} {
            lappend wrong "instance $index is placed at [lrange $place 3 4], not $c $f"
        }
    }
    return $wrong
}

proc ::tile_cases::check_pins {label unit} {
    set expected [lmap pin [expected_pins $label $unit] {lindex $pin 0}]
    set found    [record PINS $label]
    if {$found eq $expected} {
        return {}
    }
    list found $found expected $expected
}

proc ::tile_cases::check_sites {label unit} {
    set wrong {}
    foreach pin [expected_pins $label $unit] {
        lassign $pin name sites
        set found [record SITES $label $name]
        if {$found ne $sites} {
            lappend wrong "$name at {$found}, not {$sites}"
        }
    }
    return $wrong
}

# Each pin is labelled once in pin order, a common port only on
# instance 0.
proc ::tile_cases::check_labels {label unit} {
    set found [dict get [saved tile_$label] labels]
    set expected {}
    set index 1
    foreach pin [expected_pins $label $unit] {
        lassign $pin name sites site
        lappend expected [list $name $index {*}$site]
        incr index
    }
    set wrong {}
    foreach have $found want $expected {
        if {$have ne $want} {
            lappend wrong "label {$have}, not {$want}"
        }
    }
    return $wrong
}

proc ::tile_cases::check_common {label port} {
    set pins   [record PINS $label]
    set labels [dict get [saved tile_$label] labels]
    list [llength [lsearch -all -exact $pins $port]] \
         [llength [record SITES $label $port]] \
         [llength [lsearch -all -index 0 -exact $labels $port]]
}

# ---------------------------------------------------------------------
# Probe runs
# ---------------------------------------------------------------------

file delete -force $::tile_cases::scratch
file mkdir $::tile_cases::scratch
lassign [::tile_cases::magic_run [list $::tile_cases::probe draw $::tile_cases::scratch]] \
    ::tile_cases::status_draw ::tile_cases::output_draw
lassign [::tile_cases::magic_run [list $::tile_cases::probe gds $::tile_cases::scratch]] \
    ::tile_cases::status_gds ::tile_cases::output_gds
set ::tile_cases::output $::tile_cases::output_draw\n$::tile_cases::output_gds
::tile_cases::read_records $::tile_cases::output

# Besides the sets, the draw run draws unit_mirror and the stale tile.
test tile-probe-ran {both tile probe runs ended cleanly and drew every set} -body {
    set drawn [regexp -all -line {^DRAWN } $::tile_cases::output]
    list $::tile_cases::status_draw $::tile_cases::status_gds $drawn
} -result [list 0 0 [expr {[llength $::tile_cases::labels] + 2}]]

test tile-gds-read {the second run tiles unit_ring as read from GDS and draws no unit} -body {
    list [expr {"unit_ring" in [::tile_cases::record CELLS]}] \
         [regexp -all -line {^DRAWN } $::tile_cases::output_gds]
} -result {1 1}

# ---------------------------------------------------------------------
# Refused parameters draw no cell
# ---------------------------------------------------------------------

foreach {label pattern} {
    cell       {MILDLATCH PARAM | tile: cell must name a drawn cell, got no_such_cell | new cells: 0}
    rows0      {MILDLATCH PARAM | tile: rows must be an integer from 1 to 64, got 0 | new cells: 0}
    columns65  {MILDLATCH PARAM | tile: columns must be an integer from 1 to 64, got 65 | new cells: 0}
    negative   {MILDLATCH PARAM | tile: pitch x must be above zero, got -1 | new cells: 0}
    offgrid    {MILDLATCH PARAM | tile: pitch x must lie on the 0.005 um grid, got 3.0025 | new cells: 0}
    mirror     {MILDLATCH PARAM | tile: mirror must be one of none, x, y, xy, got q | new cells: 0}
    noport     {MILDLATCH PARAM | tile: names must hold %p for the port name, got pin_%i | new cells: 0}
    repeat     {MILDLATCH PARAM | tile: names must give distinct pins, got %p%r%c, which gives D110 twice | new cells: 0}
    common     {MILDLATCH PARAM | tile: common port VDD is not a port of unit_ring, which has D, G, S, SUB | new cells: 0}
    nokit      {MILDLATCH PARAM | tile: kit must be sky130A, got nokit | new cells: 0}
} {
    test tile-refused-$label "a tile with bad parameters ($label) stops and draws no cell" -body {
        ::tile_cases::refusal $label
    } -result $pattern
}

# ---------------------------------------------------------------------
# Drawn tiles
# ---------------------------------------------------------------------

foreach label $::tile_cases::labels {
    set unit    [::tile_cases::parameter $label cell]
    set rows    [::tile_cases::parameter $label rows]
    set columns [::tile_cases::parameter $label columns]
    set count   [expr {$rows * $columns}]

    test tile-count-$label "$label holds $count instances in index order" -body {
        ::tile_cases::check_count $label
    } -result [list $count 1]

    test tile-orientation-$label "each instance of $label turns by its row and column parity" -body {
        ::tile_cases::check_orientation $label
    } -result {}

    test tile-corner-$label "each instance box of $label starts on its slot corner" -body {
        ::tile_cases::check_corner $label
    } -result {}

    test tile-pins-$label "$label names its pins port by port in index order" -body {
        ::tile_cases::check_pins $label $unit
    } -result {}

    test tile-sites-$label "each pin site of $label is the unit's port site moved to its instance" -body {
        ::tile_cases::check_sites $label $unit
    } -result {}

    test tile-labels-$label "$label labels each pin once, in order, on its site" -body {
        ::tile_cases::check_labels $label $unit
    } -result {}

    foreach port [::tile_cases::parameter $label common] {
        test tile-common-$label-$port "common $port of $label is one pin with a site per instance" -body {
            ::tile_cases::check_common $label $port
        } -result [list 1 $count 1]
    }
}

# ---------------------------------------------------------------------
# Stale cell file
# ---------------------------------------------------------------------

# A new tile must not take in the paint of a .mag file that happens to
# carry its name in Magic's search path.
test tile-stale-file {a tile named like a stale .mag file is drawn fresh or refused} -body {
    set refused [::tile_cases::refusal stale]
    if {$refused ne "not refused"} {
        expr {[string match "*new cells: 0" $refused] ? "refused" : $refused}
    } else {
        set cell [::tile_cases::saved tile_stale]
        if {[llength [dict get $cell uses]] == 1 && "metal5" ni [dict get $cell layers]} {
            set result fresh
        } else {
            set result "holds [llength [dict get $cell uses]] instances and\
                    the layers [dict get $cell layers]"
        }
    }
} -match regexp -result {^(fresh|refused)$}

file delete -force $::tile_cases::scratch
cleanupTests
