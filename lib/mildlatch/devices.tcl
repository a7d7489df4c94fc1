# ---------------------------------------------------------------------
# devices.tcl    Transistor units from the kit's Magic generator
# ---------------------------------------------------------------------

package provide mildlatch::devices 1.0

namespace eval mildlatch {
    variable unit_cache    [dict create]
    variable scratch       ""
    variable lambda_units  2
}

# ---------------------------------------------------------------------
# Internal units
# ---------------------------------------------------------------------

# Magic runs at magscale 1 2 on this kit, so one internal unit is 5 nm.
proc mildlatch::iu {um} {
    return [expr {int(round($um / 0.005))}]
}

proc mildlatch::um {units} {
    return [expr {$units * 0.005}]
}

proc mildlatch::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "mildlatch: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Makes a new empty cell the edit cell.  The cell is created before it
# is loaded, because load alone would read a stale NAME.mag from Magic's
# search path into it.
proc mildlatch::new_cell {name} {
    cellname create $name
    load $name
    units internal
}

proc mildlatch::scratch_folder {} {
    variable scratch
    if {$scratch eq ""} {
        set scratch [file join [pwd] build scratch mag]
    }
    file mkdir $scratch
    return $scratch
}

# ---------------------------------------------------------------------
# Geometry of a saved cell
# ---------------------------------------------------------------------

# Lines of a saved .mag file and the factor from its coordinates to
# internal units.  Magic saves a cell whose coordinates are all even in
# lambda, without a magscale line, so its numbers are half the internal
# ones on this kit.
proc mildlatch::read_mag {path} {
    variable lambda_units
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set numerator   1
    set denominator 1
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            break
        }
        if {[string match "<<*" $line]} {
            break
        }
    }
    set scaled [expr {$lambda_units * $numerator}]
    if {$scaled % $denominator != 0} {
        error "mildlatch: $path has magscale $numerator $denominator,\
                which is no whole number of internal units"
    }
    list $lines [expr {$scaled / $denominator}]
}

# Reads the rectangles of a .mag file into a dict of layer -> list.
proc mildlatch::read_mag_rects {path} {
    lassign [mildlatch::read_mag $path] lines scale

    set rects [dict create]
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    return $rects
}

proc mildlatch::rects_bbox {list} {
    if {[llength $list] == 0} {
        error "mildlatch: no rectangles to bound"
    }
    lassign [lindex $list 0] llx lly urx ury
    foreach r $list {
        lassign $r x1 y1 x2 y2
        set llx [expr {min($llx, $x1)}]
        set lly [expr {min($lly, $y1)}]
        set urx [expr {max($urx, $x2)}]
        set ury [expr {max($ury, $y2)}]
    }
    return [list $llx $lly $urx $ury]
}

# Saves a copy of a cell of the Magic session in the scratch folder and
# returns its path, so that a cell read from GDS can be read back as
# well as one drawn by the library.
proc mildlatch::saved_copy {cell} {
    set folder [file join [mildlatch::scratch_folder] saved]
    file mkdir $folder
    set parent [cellname list self]
    load $cell
    cellname filepath $cell $folder
    save
    if {$parent ne ""} {
        load $parent
    }
    file join $folder $cell.mag
}

# Rectangles painted in the cell itself, subcells left out, as a dict of
# layer -> list in internal units.
proc mildlatch::cell_rects {cell} {
    mildlatch::read_mag_rects [mildlatch::saved_copy $cell]
}

# ---------------------------------------------------------------------
# Single-finger unit
# ---------------------------------------------------------------------

# Draws one nf=1 device with its gate contact on top only, so that the
# source and drain strips can be carried downwards without meeting the
# gate pad.  Returns a dict with the cell name and its geometry in the
# cell's own internal units.
proc mildlatch::unit {device w l} {
    variable unit_cache

    set limits [mildlatch::device_limits $device]
    set full   $device
    if {![string match sky130_fd_pr__* $full]} {
        set full sky130_fd_pr__$full
    }
    set key    [list $full $w $l]
    if {[dict exists $unit_cache $key]} {
        return [dict get $unit_cache $key]
    }

    set parent [cellname list self]
    set cell [magic::gencell_makecell sky130::$full \
                  w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 \
                  viasrc 100 viadrn 100 viagate 100]
    if {$cell eq "" || [lsearch [cellname list allcells] $cell] < 0} {
        error "mildlatch: the kit generator drew no cell for $full w=$w l=$l"
    }

    # The edit cell from before the generator ran is loaded again,
    # whichever cell the generator left in its place.
    set rects [mildlatch::cell_rects $cell]
    if {$parent ne ""} {
        load $parent
    }

    set diff {}
    foreach layer {pdiff ndiff pdiffc ndiffc} {
        if {[dict exists $rects $layer]} {
            lappend diff {*}[dict get $rects $layer]
        }
    }
    set diffbox [mildlatch::rects_bbox $diff]
    lassign $diffbox dx1 dy1 dx2 dy2

    set all {}
    dict for {layer list} $rects {
        if {$layer ne "checkpaint"} {
            lappend all {*}$list
        }
    }
    set bbox [mildlatch::rects_bbox $all]

    set gate {}
    set left {}
    set right {}
    foreach r [dict get $rects metal1] {
        lassign $r x1 y1 x2 y2
        if {$y1 >= $dy2} {
            lappend gate $r
        } elseif {$x1 + $x2 < 0} {
            lappend left $r
        } else {
            lappend right $r
        }
    }
    if {[llength $gate] == 0 || [llength $left] == 0 || [llength $right] == 0} {
        error "mildlatch: unexpected metal1 in $cell"
    }

    set implant none
    if {[dict exists $rects hvtp]} {
        set implant hvtp
    } elseif {[dict exists $rects lvtn]} {
        set implant lvtn
    }

    set info [dict create \
        cell    $cell \
        device  $full \
        w       $w \
        l       $l \
        well    [dict get $limits well] \
        implant $implant \
        bbox    $bbox \
        diff    $diffbox \
        gate    [mildlatch::rects_bbox $gate] \
        left    [mildlatch::rects_bbox $left] \
        right   [mildlatch::rects_bbox $right]]
    dict set unit_cache $key $info
    return $info
}
