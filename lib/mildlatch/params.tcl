# ---------------------------------------------------------------------
# params.tcl    Parameter defaults and checks for layout primitives
# ---------------------------------------------------------------------

package require Tcl 8.6

package provide mildlatch::params 1.0

namespace eval mildlatch {
    variable grid       0.005
    variable tolerance  1e-9
    variable kit_name   sky130A
    variable prefix     sky130_fd_pr__

    variable devices {
        sky130_fd_pr__nfet_01v8      {wmin 0.42  lmin 0.15  well p}
        sky130_fd_pr__nfet_01v8_lvt  {wmin 0.42  lmin 0.15  well p}
        sky130_fd_pr__pfet_01v8      {wmin 0.42  lmin 0.15  well n}
        sky130_fd_pr__pfet_01v8_lvt  {wmin 0.42  lmin 0.35  well n}
        sky130_fd_pr__pfet_01v8_hvt  {wmin 0.42  lmin 0.15  well n}
    }

    variable gate_maximum      100
    variable dummies_maximum   4
    variable ring_inside       1.0
    variable ring_width_min    0.43
    variable ring_width_max    5
    variable ratio_maximum     16
    variable tile_maximum      64
    variable tile_mirrors      {none x y xy}
}

# ---------------------------------------------------------------------
# Value helpers
# ---------------------------------------------------------------------

proc mildlatch::Fail {primitive message} {
    return -code error -errorcode {MILDLATCH PARAM} "$primitive: $message"
}

proc mildlatch::Given {value} {
    if {$value eq ""} {
        return {""}
    }
    return $value
}

# Only finite numbers in plain decimal text are accepted. Tcl 8.6 reads 010
# as octal 8 and 0x10 as hex 16, so those forms are refused, not misread.
proc mildlatch::IsNumber {text} {
    if {![regexp {^-?(0|[1-9][0-9]*)?(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    if {![string is double -strict $text]} {
        return 0
    }
    expr {abs($text) < Inf}
}

proc mildlatch::IsInteger {text} {
    regexp {^-?(0|[1-9][0-9]*)$} $text
}

proc mildlatch::OnGrid {value} {
    variable grid
    variable tolerance
    set steps [expr {round($value / $grid)}]
    expr {abs($value - $steps * $grid) <= $tolerance}
}

# Limits allow the same slack as the grid check, so a computed width such
# as 0.57 - 0.15 = 0.41999999999999993 meets its limit the way 0.42 does.
proc mildlatch::Below {value limit} {
    variable tolerance
    expr {$value < $limit - $tolerance}
}

proc mildlatch::Above {value limit} {
    variable tolerance
    expr {$value > $limit + $tolerance}
}

# ---------------------------------------------------------------------
# Parameter helpers
# ---------------------------------------------------------------------

proc mildlatch::Merge {primitive defaults parameters} {
    if {![string is list $parameters] || [llength $parameters] % 2 != 0} {
        Fail $primitive "parameters must be name and value pairs,\
                got {$parameters}"
    }

    dict for {name value} $parameters {
        if {![dict exists $defaults $name]} {
            Fail $primitive "$name is not a known parameter,\
                    got $name [Given $value]"
        }
    }

    dict merge $defaults $parameters
}

proc mildlatch::CheckMeasure {primitive name value minimum maximum {note ""}} {
    variable grid

    if {![IsNumber $value]} {
        Fail $primitive "$name must be a number in um, got [Given $value]"
    }
    if {$value <= 0} {
        Fail $primitive "$name must be above zero, got $value"
    }
    if {[Below $value $minimum]} {
        Fail $primitive "$name must be at least $minimum um$note, got $value"
    }
    if {[Above $value $maximum]} {
        Fail $primitive "$name must be at most $maximum um, got $value"
    }
    if {![OnGrid $value]} {
        Fail $primitive "$name must lie on the $grid um grid, got $value"
    }
    return $value
}

proc mildlatch::CheckFingers {primitive fingers} {
    if {![IsInteger $fingers] || $fingers < 2 || $fingers % 2 != 0} {
        Fail $primitive "fingers must be an even integer of at least 2,\
                got [Given $fingers]"
    }
    return $fingers
}

proc mildlatch::CheckRows {primitive rows} {
    if {![IsInteger $rows] || ($rows != 1 && $rows != 2)} {
        Fail $primitive "rows must be 1 or 2, got [Given $rows]"
    }
    return $rows
}

proc mildlatch::CheckDummies {primitive dummies} {
    variable dummies_maximum
    if {![IsInteger $dummies] || $dummies < 0 || $dummies > $dummies_maximum} {
        Fail $primitive "dummies must be an integer from 0 to\
                $dummies_maximum, got [Given $dummies]"
    }
    return $dummies
}

proc mildlatch::CheckBox {primitive name box} {
    if {![string is list $box] || [llength $box] != 4} {
        Fail $primitive "$name must be four numbers in um, got {$box}"
    }
    foreach value $box {
        if {![IsNumber $value]} {
            Fail $primitive "$name must be four numbers in um, got {$box}"
        }
    }
    return $box
}

# Device, w and l of a primitive's units; the device comes back in full.
proc mildlatch::CheckGate {primitive parameters} {
    variable gate_maximum

    set device [DeviceName $primitive [dict get $parameters device]]
    dict set parameters device $device
    set limits [device_limits $device $primitive]

    set note " for $device"
    CheckMeasure $primitive w [dict get $parameters w] \
            [dict get $limits wmin] $gate_maximum $note
    CheckMeasure $primitive l [dict get $parameters l] \
            [dict get $limits lmin] $gate_maximum $note
    return $parameters
}

# ---------------------------------------------------------------------
# Grid, kit and devices
# ---------------------------------------------------------------------

proc mildlatch::grid {} {
    variable grid
    return $grid
}

proc mildlatch::on_grid {value} {
    if {![IsNumber $value]} {
        Fail on_grid "value must be a number, got [Given $value]"
    }
    OnGrid $value
}

proc mildlatch::kit_check {kit {primitive kit_check}} {
    variable kit_name

    if {$kit ne $kit_name} {
        Fail $primitive "kit must be $kit_name, got [Given $kit]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail $primitive "kit $kit needs PDK_ROOT, which is not set"
    }

    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        Fail $primitive "kit $kit is not installed, no folder $folder"
    }
    return $kit
}

proc mildlatch::DeviceName {primitive device} {
    variable devices
    variable prefix

    if {[dict exists $devices $device]} {
        return $device
    }
    if {$device ne "" && [dict exists $devices $prefix$device]} {
        return $prefix$device
    }
    Fail $primitive "unknown device, got [Given $device]"
}

proc mildlatch::device_limits {device {primitive device_limits}} {
    variable devices
    dict create {*}[dict get $devices [DeviceName $primitive $device]]
}

# ---------------------------------------------------------------------
# Loose units
# ---------------------------------------------------------------------

# A transistor unit given straight to the row router.
proc mildlatch::unit_check {item} {
    variable gate_maximum

    foreach key {name device w l left right gate} {
        if {![dict exists $item $key]} {
            Fail unit "$key is missing from {$item}"
        }
    }
    set name   [dict get $item name]
    set device [DeviceName "unit $name" [dict get $item device]]
    set limits [device_limits $device "unit $name"]
    CheckMeasure "unit $name" w [dict get $item w] \
            [dict get $limits wmin] $gate_maximum " for $device"
    CheckMeasure "unit $name" l [dict get $item l] \
            [dict get $limits lmin] $gate_maximum " for $device"
    return $item
}

# ---------------------------------------------------------------------
# Differential pair
# ---------------------------------------------------------------------

proc mildlatch::diffpair_defaults {} {
    dict create \
        device   sky130_fd_pr__pfet_01v8 \
        w        2 \
        l        0.6 \
        fingers  4 \
        rows     1 \
        dummies  1 \
        kit      sky130A
}

proc mildlatch::diffpair_check {parameters} {
    set result [Merge diffpair [diffpair_defaults] $parameters]
    kit_check [dict get $result kit] diffpair
    set result [CheckGate diffpair $result]

    CheckFingers diffpair [dict get $result fingers]
    CheckRows    diffpair [dict get $result rows]
    CheckDummies diffpair [dict get $result dummies]
    return $result
}

proc mildlatch::diffpair_pattern {fingers rows} {
    CheckFingers diffpair $fingers
    CheckRows    diffpair $rows

    if {$rows == 1} {
        return [list [string repeat ABBA [expr {$fingers / 2}]]]
    }

    # Two rows
    set half   [expr {$fingers / 2}]
    set bottom [string repeat ABBA [expr {$half / 2}]]
    if {$half % 2 != 0} {
        append bottom AB
    }
    list $bottom [string map {A B B A} $bottom]
}

proc mildlatch::centroid {pattern letter} {
    if {![string is list $pattern] || [llength $pattern] == 0} {
        Fail centroid "pattern must hold at least one row,\
                got {$pattern}"
    }

    set count 0
    set x_sum 0
    set y_sum 0
    set y     0
    foreach row $pattern {
        if {![regexp {^[AB]+$} $row]} {
            Fail centroid "pattern row $y must hold only A and B,\
                    got [Given $row]"
        }
        set x 0
        foreach unit [split $row ""] {
            if {$unit eq $letter} {
                incr count
                incr x_sum $x
                incr y_sum $y
            }
            incr x
        }
        incr y
    }

    if {$count == 0} {
        Fail centroid "letter must occur in the pattern, got [Given $letter]"
    }
    list [expr {double($x_sum) / $count}] [expr {double($y_sum) / $count}]
}

# ---------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------

proc mildlatch::guardring_defaults {} {
    dict create \
        type      p \
        box       {0 0 5 5} \
        width     0.43 \
        contacts  met1 \
        kit       sky130A
}

proc mildlatch::guardring_check {parameters} {
    variable grid
    variable ring_inside
    variable ring_width_min
    variable ring_width_max

    set result [Merge guardring [guardring_defaults] $parameters]
    kit_check [dict get $result kit] guardring

    set type [dict get $result type]
    if {$type ni {p n}} {
        Fail guardring "type must be p or n, got [Given $type]"
    }

    # Ring box
    set box [CheckBox guardring box [dict get $result box]]
    foreach value $box {
        if {![OnGrid $value]} {
            Fail guardring "box must lie on the $grid um grid, got {$box}"
        }
    }
    lassign $box x1 y1 x2 y2
    lassign [lsort -real [list $x1 $x2]] llx urx
    lassign [lsort -real [list $y1 $y2]] lly ury
    if {[Below [expr {$urx - $llx}] $ring_inside]} {
        Fail guardring "box must be at least $ring_inside um wide inside,\
                got {$box}"
    }
    if {[Below [expr {$ury - $lly}] $ring_inside]} {
        Fail guardring "box must be at least $ring_inside um high inside,\
                got {$box}"
    }
    dict set result box [list $llx $lly $urx $ury]

    CheckMeasure guardring width [dict get $result width] \
            $ring_width_min $ring_width_max

    set contacts [dict get $result contacts]
    if {$contacts ni {li met1}} {
        Fail guardring "contacts must be li or met1, got [Given $contacts]"
    }
    return $result
}

# ---------------------------------------------------------------------
# Current mirror
# ---------------------------------------------------------------------

proc mildlatch::mirror_defaults {} {
    dict create \
        device   sky130_fd_pr__nfet_01v8 \
        w        1 \
        l        0.5 \
        ratio    1 \
        dummies  1 \
        kit      sky130A
}

proc mildlatch::mirror_check {parameters} {
    set result [Merge mirror [mirror_defaults] $parameters]
    kit_check [dict get $result kit] mirror
    set result [CheckGate mirror $result]

    CheckRatio   mirror [dict get $result ratio]
    CheckDummies mirror [dict get $result dummies]
    return $result
}

proc mildlatch::CheckRatio {primitive ratio} {
    variable ratio_maximum
    if {![IsInteger $ratio] || $ratio < 1 || $ratio > $ratio_maximum} {
        Fail $primitive "ratio must be an integer from 1 to\
                $ratio_maximum, got [Given $ratio]"
    }
    return $ratio
}

# The reference R stands in the middle and the output units O are placed
# alternately left and right of it, the first on the left.
proc mildlatch::mirror_pattern {ratio} {
    CheckRatio mirror $ratio
    set left  [expr {($ratio + 1) / 2}]
    set right [expr {$ratio / 2}]
    return "[string repeat O $left]R[string repeat O $right]"
}

# ---------------------------------------------------------------------
# Tile
# ---------------------------------------------------------------------

proc mildlatch::tile_defaults {} {
    dict create \
        cell     "" \
        rows     1 \
        columns  2 \
        mirror   none \
        pitch    {} \
        names    {%p[%i]} \
        common   {} \
        kit      sky130A
}

proc mildlatch::CheckCount {primitive name value} {
    variable tile_maximum
    if {![IsInteger $value] || $value < 1 || $value > $tile_maximum} {
        Fail $primitive "$name must be an integer from 1 to $tile_maximum,\
                got [Given $value]"
    }
    return $value
}

# The cell itself is looked up by mildlatch::tile, which needs Magic; this
# check only refuses a name that no Magic cell can have.
proc mildlatch::tile_check {parameters} {
    variable tile_mirrors

    set result [Merge tile [tile_defaults] $parameters]
    kit_check [dict get $result kit] tile

    set cell [dict get $result cell]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        Fail tile "cell must name a drawn cell, got [Given $cell]"
    }

    CheckCount tile rows    [dict get $result rows]
    CheckCount tile columns [dict get $result columns]

    set mirror [dict get $result mirror]
    if {$mirror ni $tile_mirrors} {
        Fail tile "mirror must be one of [join $tile_mirrors {, }],\
                got [Given $mirror]"
    }

    # Pitch
    set pitch [dict get $result pitch]
    if {![string is list $pitch] || [llength $pitch] ni {0 2}} {
        Fail tile "pitch must be empty or two numbers in um, got {$pitch}"
    }
    foreach value $pitch axis {x y} {
        if {$pitch eq ""} {
            break
        }
        CheckMeasure tile "pitch $axis" $value 0 1000
    }

    # Pin names
    set names [dict get $result names]
    if {[string first %p $names] < 0} {
        Fail tile "names must hold %p for the port name, got [Given $names]"
    }
    set rest [string map {%p "" %i "" %r "" %c ""} $names]
    if {[string first % $rest] >= 0} {
        Fail tile "names may hold only %p, %i, %r and %c, got [Given $names]"
    }
    if {![string match *%i* $names]
            && !([string match *%r* $names] && [string match *%c* $names])} {
        Fail tile "names must hold %i, or %r and %c, got [Given $names]"
    }
    if {![regexp {^[A-Za-z0-9_%\[\]]+$} $names]} {
        Fail tile "names must be letters, digits, _, \[, \] and\
                the % fields, got [Given $names]"
    }

    set common [dict get $result common]
    if {![string is list $common]} {
        Fail tile "common must be a list of port names, got {$common}"
    }
    return $result
}

proc mildlatch::tile_name {names port index row column} {
    string map [list %p $port %i $index %r $row %c $column] $names
}

# Orientation of the tile instance in a row and column: h turns x to -x,
# v turns y to -y, and 180 does both.
proc mildlatch::tile_orientation {mirror row column} {
    set flip_x [expr {$mirror in {x xy} && $column % 2 == 1}]
    set flip_y [expr {$mirror in {y xy} && $row % 2 == 1}]
    lindex {0 h v 180} [expr {$flip_x + 2 * $flip_y}]
}

# ---------------------------------------------------------------------
# Boxes
# ---------------------------------------------------------------------

proc mildlatch::bbox_union {a b} {
    foreach name {a b} {
        set box [CheckBox bbox_union "box $name" [set $name]]
        lassign $box llx lly urx ury
        if {$llx > $urx || $lly > $ury} {
            Fail bbox_union "box $name is inverted, got {$box}"
        }
    }

    lassign $a a_llx a_lly a_urx a_ury
    lassign $b b_llx b_lly b_urx b_ury
    list [expr {$a_llx <= $b_llx ? $a_llx : $b_llx}] \
         [expr {$a_lly <= $b_lly ? $a_lly : $b_lly}] \
         [expr {$a_urx >= $b_urx ? $a_urx : $b_urx}] \
         [expr {$a_ury >= $b_ury ? $a_ury : $b_ury}]
}
