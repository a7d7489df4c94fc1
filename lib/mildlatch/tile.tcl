# ---------------------------------------------------------------------
# tile.tcl    Array of one cell at an abutment pitch
# ---------------------------------------------------------------------

package provide mildlatch::tile 1.0

namespace eval mildlatch {
    # Placed instances of each drawn tile: cell -> list of
    # {index row column x y orientation}
    variable tile_places [dict create]
}

# ---------------------------------------------------------------------
# Ports of a saved cell
# ---------------------------------------------------------------------

# Reads the port labels of a .mag file as a list of
# {name index layer x1 y1 x2 y2}, in the order of the file.
proc mildlatch::read_mag_ports {path} {
    lassign [mildlatch::read_mag $path] lines scale

    set ports {}
    set label {}
    foreach line $lines {
        if {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} \
                 $line -> layer x1 y1 x2 y2 text]} {
            set label [list $text $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ -?\d+ -?\d+ (\S+)$} \
                       $line -> layer x1 y1 x2 y2 text]} {
            set label [list $text $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^port (\d+) } "$line " -> index] && $label ne ""} {
            lassign $label text layer x1 y1 x2 y2
            lappend ports [list $text $index $layer \
                               {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
            set label {}
        } else {
            set label {}
        }
    }
    return $ports
}

# Ports of a cell in the Magic session, read from a saved copy
proc mildlatch::cell_ports {cell} {
    mildlatch::read_mag_ports [mildlatch::saved_copy $cell]
}

# Reads a cell with its subcells from the GDS file of an earlier build,
# so that an array holds the very cell that was signed off alone.
proc mildlatch::read_cell {path cell} {
    if {![file exists $path]} {
        error "mildlatch: no $path; build $cell first"
    }
    gds read $path
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "mildlatch: $path holds no cell $cell"
    }
    return $cell
}

# ---------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------

# A site {layer x1 y1 x2 y2} of the cell, moved to an instance whose
# origin is at (x, y) in the given orientation.
proc mildlatch::tile_site {site x y orientation} {
    lassign $site layer x1 y1 x2 y2
    switch -- $orientation {
        0   { list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] }
        h   { list $layer [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}] }
        v   { list $layer [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}] }
        180 { list $layer [expr {$x - $x2}] [expr {$y - $y2}] [expr {$x - $x1}] [expr {$y - $y1}] }
        default {
            error "tile: orientation must be 0, h, v or 180, got $orientation"
        }
    }
}

# Origin of an instance whose bounding box {x1 y1 x2 y2} is to start at
# the slot corner (sx, sy) after the orientation is applied.
proc mildlatch::tile_origin {bbox sx sy orientation} {
    lassign $bbox x1 y1 x2 y2
    set ox [expr {$orientation in {h 180} ? $sx + $x2 : $sx - $x1}]
    set oy [expr {$orientation in {v 180} ? $sy + $y2 : $sy - $y1}]
    list $ox $oy
}

# ---------------------------------------------------------------------
# Primitive
# ---------------------------------------------------------------------

# Draws rows by columns instances of one cell in a new cell and returns
# its name.  Slot (row, column) has its lower left corner at
# (column * pitch x, row * pitch y), and each instance fills its slot
# with its bounding box.  A common port is labelled once, on instance 0,
# and its other instances must join it by abutment or by the caller's
# wiring.
proc mildlatch::tile {name parameters} {
    set p [mildlatch::tile_check $parameters]
    set cell    [dict get $p cell]
    set rows    [dict get $p rows]
    set columns [dict get $p columns]
    set mirror  [dict get $p mirror]
    set names   [dict get $p names]
    set common  [dict get $p common]

    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        mildlatch::Fail tile "cell must name a drawn cell, got $cell"
    }
    if {$name eq $cell} {
        mildlatch::Fail tile "the tile must not take the name of its cell, got $name"
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "tile: cell $name exists already"
    }

    # Ports of the cell, each on its first rectangle
    set ports {}
    set seen {}
    foreach port [lsort -integer -index 1 [mildlatch::cell_ports $cell]] {
        if {[lindex $port 0] ni $seen} {
            lappend seen [lindex $port 0]
            lappend ports $port
        }
    }
    if {[llength $ports] == 0} {
        mildlatch::Fail tile "cell must have ports, got $cell with none"
    }
    set port_names [lmap port $ports {lindex $port 0}]
    foreach port $common {
        if {$port ni $port_names} {
            mildlatch::Fail tile "common port $port is not a port of $cell,\
                    which has [join $port_names {, }]"
        }
    }
    foreach port $ports {
        lassign $port text index layer x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            mildlatch::Fail tile "port $text of $cell must have an area, got\
                    {$x1 $y1 $x2 $y2}"
        }
    }

    # Pin names, all distinct
    set given $common
    foreach port $port_names {
        if {$port in $common} {
            continue
        }
        for {set index 0} {$index < $rows * $columns} {incr index} {
            set pin [mildlatch::tile_name $names $port $index \
                         [expr {$index / $columns}] [expr {$index % $columns}]]
            if {$pin in $given} {
                mildlatch::Fail tile "names must give distinct pins, got $names,\
                        which gives $pin twice"
            }
            lappend given $pin
        }
    }

    # Pitch
    set bbox [mildlatch::cell_bbox $cell]
    lassign $bbox bx1 by1 bx2 by2
    set pitch [dict get $p pitch]
    if {$pitch eq ""} {
        set px [expr {$bx2 - $bx1}]
        set py [expr {$by2 - $by1}]
    } else {
        set px [mildlatch::iu [lindex $pitch 0]]
        set py [mildlatch::iu [lindex $pitch 1]]
    }

    set parent [cellname list self]
    mildlatch::new_cell $name

    # Instances
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set index [expr {$row * $columns + $column}]
            set orientation [mildlatch::tile_orientation $mirror $row $column]
            lassign [mildlatch::tile_origin $bbox [expr {$column * $px}] [expr {$row * $py}] \
                         $orientation] ox oy
            mildlatch::place $cell ${cell}_$index $ox $oy $orientation
            lappend places [list $index $row $column $ox $oy $orientation]
        }
    }
    dict set mildlatch::tile_places $name $places

    # Ports, each port of the cell in its order, instances in index order
    set number 1
    foreach port $ports {
        lassign $port text index layer x1 y1 x2 y2
        foreach place $places {
            lassign $place instance row column ox oy orientation
            set site [mildlatch::tile_site [list $layer $x1 $y1 $x2 $y2] $ox $oy $orientation]
            if {$text in $common} {
                mildlatch::add_port_site $name $text {*}$site
                if {$instance == 0} {
                    mildlatch::top_port $text $site $number
                    incr number
                }
            } else {
                set pin [mildlatch::tile_name $names $text $instance $row $column]
                mildlatch::add_port_site $name $pin {*}$site
                mildlatch::top_port $pin $site $number
                incr number
            }
        }
    }

    if {$parent ne ""} {
        load $parent
    }
    return $name
}
