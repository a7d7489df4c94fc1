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
    variable gate_maximum

    set result [Merge diffpair [diffpair_defaults] $parameters]
    kit_check [dict get $result kit] diffpair

    set device [DeviceName diffpair [dict get $result device]]
    dict set result device $device
    set limits [device_limits $device diffpair]

    set note " for $device"
    CheckMeasure diffpair w [dict get $result w] \
            [dict get $limits wmin] $gate_maximum $note
    CheckMeasure diffpair l [dict get $result l] \
            [dict get $limits lmin] $gate_maximum $note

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
