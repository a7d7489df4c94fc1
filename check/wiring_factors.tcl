#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# wiring_factors.tcl    Wiring capacitance corner factors per net
# ---------------------------------------------------------------------

package require Tcl 8.6

namespace eval wiring {
    variable pdk          sky130A
    variable magic        magic
    variable layer_count  6
    variable spacing_rule 3
    variable tolerance    1e-6
    variable done_marker  "wiring extraction done"
    variable usage        "usage: tclsh wiring_factors.tcl -gds GDS -cell CELL\
                           -netlist NETLIST ?-folder DIR?"

    # Rule-file metal, then tech-file type and plane, of each layer
    variable layers {
        li1   {metal 1  type allli  plane locali}
        met1  {metal 2  type allm1  plane metal1}
        met2  {metal 3  type allm2  plane metal2}
        met3  {metal 4  type allm3  plane metal3}
        met4  {metal 5  type allm4  plane metal4}
        met5  {metal 6  type allm5  plane metal5}
    }

    variable rule_names {
        nominal  rules.openrcx.sky130A.nom.magic
        maximum  rules.openrcx.sky130A.max.magic
        minimum  rules.openrcx.sky130A.min.magic
    }

    variable shifts {
        f    -15
        p    -12
        n     -9
        u     -6
        m     -3
        k      3
        meg    6
    }

    # Magic log lines that stop the extraction
    variable troubles {(?i)error|couldn't be read|could not be read|used but not defined|is unavailable|nothing here to extract}
}

# ---------------------------------------------------------------------
# Values and files
# ---------------------------------------------------------------------

proc wiring::Fail {kind message} {
    return -code error -errorcode [list WIRING $kind] $message
}

# Decimal only through scan, because expr reads 010 as octal.
proc wiring::number {text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        Fail VALUE "\"$text\" is not a number"
    }
    set value [scan $text %g]
    if {abs($value) == Inf} {
        Fail VALUE "\"$text\" is out of range"
    }
    return [expr {double($value)}]
}

# SPICE reads M as milli, so meg is the only spelling of mega.
proc wiring::spice_number {text} {
    variable shifts

    set pattern {^([-+]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?(meg|[fpnumk])?$}
    if {![regexp -nocase $pattern $text -> sign digits exponent suffix]} {
        Fail VALUE "\"$text\" is not a number"
    }
    set power 0
    if {$exponent ne ""} {
        scan $exponent %d power
    }
    if {$suffix ne ""} {
        incr power [dict get $shifts [string tolower $suffix]]
    }
    set value [scan ${digits}e$power %g]
    if {abs($value) == Inf} {
        Fail VALUE "\"$text\" is out of range"
    }
    if {$sign eq "-"} {
        set value [expr {-$value}]
    }
    return [expr {double($value)}]
}

proc wiring::Value {where text} {
    if {[catch {number $text} value]} {
        Fail VALUE "$where: $value"
    }
    return $value
}

proc wiring::same {first second} {
    variable tolerance
    expr {abs($first - $second) <= $tolerance * max(abs($first), abs($second))}
}

proc wiring::Read {file_name} {
    if {![file isfile $file_name]} {
        Fail FILE "$file_name does not exist or is not a file"
    }
    if {[catch {open $file_name r} channel]} {
        Fail FILE "cannot read $file_name: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        Fail FILE "$file_name is empty"
    }
    return $text
}

proc wiring::Write {file_name contents} {
    set channel [open $file_name w]
    try {
        puts -nonewline $channel $contents
    } finally {
        close $channel
    }
}

proc wiring::Kit_file {args} {
    variable pdk
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail ENVIRONMENT "PDK_ROOT is not set, so the $pdk files cannot be found"
    }
    file join $::env(PDK_ROOT) $pdk libs.tech {*}$args
}

# ---------------------------------------------------------------------
# Rule files
# ---------------------------------------------------------------------

# Returns a dict of rule-file metal and its Metal N OVER 0 table, the
# wire over substrate with nothing above it. Every other table is skipped.
proc wiring::Rule_tables {file_name} {
    variable layer_count

    set tables   [dict create]
    set widths   [dict create]
    set count    ""
    set section  ""
    set state    outside
    set number   0

    foreach line [split [Read $file_name] \n] {
        incr number
        set where  "$file_name line $number"
        set text   [string trim $line]
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] == 0} {
            continue
        }

        switch -- $state {
            outside {
                if {[regexp {^LayerCount\s+(\S+)$} $text -> value]} {
                    set count [Value $where $value]
                } elseif {[regexp {^Metal\s+([0-9]+)\s+OVER\s+0$} $text -> metal]} {
                    scan $metal %d metal
                    if {[dict exists $tables $metal]} {
                        Fail RULES "$where: a second Metal $metal OVER 0 table"
                    }
                    set opened $number
                    set state  header
                } elseif {[regexp {^Metal\s+([0-9]+)\s+(\S+)$} $text -> metal kind]} {
                    scan $metal %d metal
                    set section [list $metal $kind]
                } elseif {[regexp {^WIDTH Table\s+(\S+)\s+entries:\s*(.*)$} $text -> entries value]
                        && [lindex $section 1] eq "OVER"} {
                    if {$entries ne "1"} {
                        Fail RULES "$where: Metal [lindex $section 0] OVER has\
                                $entries widths, and one is expected"
                    }
                    dict set widths [lindex $section 0] [Value $where $value]
                }
            }
            header {
                if {![regexp {^DIST\s+count\s+([0-9]+)\s+width\s+(\S+)$} $text \
                        -> expected value]} {
                    Fail RULES "$where: Metal $metal OVER 0 opens at line $opened\
                            without a DIST line"
                }
                scan $expected %d expected
                set width [Value $where $value]
                set rows  {}
                set state rows
            }
            rows {
                if {$text eq "END DIST"} {
                    if {[llength $rows] != $expected} {
                        Fail RULES "$where: Metal $metal OVER 0 ends after\
                                [llength $rows] rows, and its DIST line gives $expected"
                    }
                    dict set tables $metal [dict create width $width line $opened rows $rows]
                    set state outside
                    continue
                }
                if {[llength $rows] == $expected} {
                    Fail RULES "$where: Metal $metal OVER 0 has more than the\
                            $expected rows of its DIST line"
                }
                if {[llength $fields] != 4} {
                    Fail RULES "$where: a row of Metal $metal OVER 0 needs\
                            four numbers, got \"$text\""
                }
                set row {}
                foreach value $fields {
                    lappend row [Value $where $value]
                }
                lappend rows $row
            }
        }
    }

    # Truncated file
    if {$state ne "outside"} {
        Fail RULES "$file_name ends inside the Metal $metal OVER 0 table\
                that opens at line $opened"
    }

    if {$count eq ""} {
        Fail RULES "$file_name has no LayerCount line"
    }
    if {$count != $layer_count} {
        Fail RULES "$file_name gives LayerCount $count, not $layer_count"
    }
    for {set metal 1} {$metal <= $layer_count} {incr metal} {
        if {![dict exists $tables $metal]} {
            Fail RULES "$file_name has no Metal $metal OVER 0 table"
        }
        set table [dict get $tables $metal]
        if {[dict exists $widths $metal]
                && ![same [dict get $widths $metal] [dict get $table width]]} {
            Fail RULES "$file_name line [dict get $table line]: Metal $metal\
                    OVER 0 is for width [dict get $table width] um, and its\
                    WIDTH Table gives [dict get $widths $metal] um"
        }
    }
    return $tables
}

# Returns a dict of layer and its width and fringe table. Rows run
# distance, coupling, fringe, resistance.
proc wiring::rule_table {file_name} {
    variable layers

    set tables [Rule_tables $file_name]
    set result [dict create]
    dict for {layer facts} $layers {
        set metal [dict get $facts metal]
        set table [dict get $tables $metal]
        set where "$file_name line [dict get $table line], Metal $metal OVER 0"
        set rows  [dict get $table rows]

        # The closing rows with coupling 0 are the wire with no neighbour,
        # whose fringe is its whole ground capacitance, so they stay out of
        # the table that is interpolated.
        set last [expr {[llength $rows] - 1}]
        if {$last < 0 || [lindex $rows $last 1] != 0} {
            Fail RULES "$where: the last row has a neighbour, and a closing\
                    row with coupling 0 is expected"
        }
        while {$last >= 0 && [lindex $rows $last 1] == 0} {
            incr last -1
        }
        if {$last < 0} {
            Fail RULES "$where: no row has a neighbour"
        }

        # Coupling stays unused, since the nominal file keeps it at about
        # half of min and max. The bench scales each coupling capacitor
        # with the ground factors of its two nets.
        set fringes  {}
        set previous -Inf
        foreach row [lrange $rows 0 $last] {
            lassign $row distance coupling fringe
            if {$distance <= $previous} {
                Fail RULES "$where: distance $distance um does not follow\
                        $previous um upwards"
            }
            if {$fringe <= 0} {
                Fail RULES "$where: the fringe at $distance um is $fringe"
            }
            lappend fringes [list $distance $fringe]
            set previous $distance
        }
        dict set result $layer [dict create width [dict get $table width] \
                table $fringes where $where]
    }
    return $result
}

proc wiring::fringe_at {table spacing} {
    if {![string is double -strict $spacing]} {
        Fail VALUE "spacing \"$spacing\" is not a number"
    }
    if {[llength $table] == 0} {
        Fail TABLE "the fringe table is empty"
    }
    set first [lindex $table 0 0]
    set last  [lindex $table end 0]
    if {$spacing < $first || $spacing > $last} {
        Fail EDGE "spacing $spacing um lies outside the table, which runs\
                from $first to $last um"
    }

    # Linear between the neighbouring rows
    lassign [lindex $table 0] below_distance below_fringe
    foreach row $table {
        lassign $row distance fringe
        if {$distance == $spacing} {
            return $fringe
        }
        if {$distance > $spacing} {
            return [expr {$below_fringe + ($fringe - $below_fringe)
                    * ($spacing - $below_distance) / ($distance - $below_distance)}]
        }
        set below_distance $distance
        set below_fringe   $fringe
    }
}

# Rule-file capacitances are in pF per um of wire, so the nominal fringe
# is given in aF/um.
proc wiring::rule_ratios {nominal maximum minimum} {
    variable layers
    variable spacing_rule

    set files [dict create nominal $nominal maximum $maximum minimum $minimum]
    set read  [dict create]
    dict for {corner file_name} $files {
        dict set read $corner [rule_table $file_name]
    }

    set ratios [dict create]
    foreach layer [dict keys $layers] {
        set width [dict get $read nominal $layer width]
        set spacing [expr {$spacing_rule * $width}]

        # Fringe at the typical spacing
        set fringe [dict create]
        dict for {corner file_name} $files {
            set table [dict get $read $corner $layer]
            if {![same [dict get $table width] $width]} {
                Fail RULES "[dict get $table where]: width [dict get $table width]\
                        um, and $nominal gives $width um"
            }
            try {
                dict set fringe $corner [fringe_at [dict get $table table] $spacing]
            } trap {WIRING EDGE} message {
                Fail EDGE "[dict get $table where]: $message"
            }
        }

        set typical [dict get $fringe nominal]
        dict set ratios $layer [dict create \
                width        $width \
                spacing      $spacing \
                nominal_af   [expr {$typical * 1e6}] \
                high         [expr {[dict get $fringe maximum] / $typical}] \
                low          [expr {[dict get $fringe minimum] / $typical}]]
    }
    return $ratios
}

proc wiring::kit_ratios {{folder ""}} {
    variable rule_names
    if {$folder eq ""} {
        set folder [Kit_file openlane]
    }
    set files {}
    foreach corner {nominal maximum minimum} {
        lappend files [file join $folder [dict get $rule_names $corner]]
    }
    rule_ratios {*}$files
}

# ---------------------------------------------------------------------
# Tech file
# ---------------------------------------------------------------------

# Reads the first style of the extract section for one variant. Each
# value is taken at its first line that the variant sees, since the
# hrhc, lrhc, hrlc and lrlc blocks repeat the same keys further down.
# Resist lines of None make no class.
proc wiring::Tech_read {file_name {variant ()}} {
    variable layers

    set state    before
    set style    ""
    set active   1
    set classes  {}
    set found    [dict create]
    set number   0

    foreach line [split [Read $file_name] \n] {
        incr number
        set where "$file_name line $number"

        # Extract section
        switch -- $state {
            before {
                if {[regexp {^extract\s*$} $line]} {
                    set state inside
                }
                continue
            }
            inside {
                if {[regexp {^end\s*$} $line]} {
                    set state after
                    break
                }
            }
        }

        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields  [regexp -all -inline {\S+} $text]
        set keyword [lindex $fields 0]

        switch -- $keyword {
            style {
                if {$style ne ""} {
                    set state after
                    break
                }
                set style [lindex $fields 1]
                continue
            }
            variants {
                set list   [lindex $fields 1]
                set active [expr {$list eq "*" || $variant in [split $list ,]}]
                continue
            }
        }
        if {!$active} {
            continue
        }

        switch -- $keyword {
            resist {
                if {[llength $fields] < 3 || [lindex $fields 2] eq "None"} {
                    continue
                }
                if {![regexp {^(.*)/([^/]+)$} [lindex $fields 1] -> types plane]} {
                    Fail TECH "$where: cannot read \"$text\""
                }
                set types [split [string trim $types ()] ,]
                dict for {layer facts} $layers {
                    if {[dict get $facts type] in $types
                            && [dict get $facts plane] eq $plane
                            && ![dict exists $found $layer class]} {
                        dict set found $layer class [llength $classes]
                    }
                }
                lappend classes [Value $where [lindex $fields 2]]
            }
            defaultareacap -
            defaultperimeter {
                if {[llength $fields] != 4} {
                    continue
                }
                lassign $fields keyword type plane text
                set key [dict get {defaultareacap areacap defaultperimeter perimeter} $keyword]
                dict for {layer facts} $layers {
                    if {[dict get $facts type] eq $type
                            && [dict get $facts plane] eq $plane
                            && ![dict exists $found $layer $key]} {
                        dict set found $layer $key [Value $where $text]
                    }
                }
            }
        }
    }

    if {$state eq "before"} {
        Fail TECH "$file_name has no extract section"
    }
    if {$state eq "inside"} {
        Fail TECH "$file_name ends inside its extract section"
    }

    set result [dict create]
    dict for {layer facts} $layers {
        foreach key {class areacap perimeter} {
            if {![dict exists $found $layer $key]} {
                Fail TECH "$file_name gives no $key for\
                        [dict get $facts type] [dict get $facts plane]\
                        in variant $variant of style $style"
            }
            dict set result $layer $key [dict get $found $layer $key]
        }
    }
    dict create style $style layers $result classes $classes
}

proc wiring::tech_layers {file_name {variant ()}} {
    dict get [Tech_read $file_name $variant] layers
}

# ---------------------------------------------------------------------
# Ext file
# ---------------------------------------------------------------------

# Node and substrate lines carry one area and perimeter pair per
# resistance class. Device lines give l and w in the linear unit, which
# is the third number of the scale line times 1e-8 um.
proc wiring::Ext_read {file_name} {
    set unit     ""
    set classes  ""
    set style    ""
    set nodes    [dict create]
    set devices  {}
    set number   0

    foreach line [split [Read $file_name] \n] {
        incr number
        set where  "$file_name line $number"
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            style {
                set style [lindex $fields 1]
            }
            scale {
                if {[llength $fields] != 4} {
                    Fail EXT "$where: a scale line needs three numbers"
                }
                set unit [expr {[Value $where [lindex $fields 3]] * 1e-8}]
                if {$unit <= 0} {
                    Fail EXT "$where: the linear scale is not positive"
                }
            }
            resistclasses {
                set classes {}
                foreach text [lrange $fields 1 end] {
                    lappend classes [Value $where $text]
                }
            }
            node -
            substrate {
                if {$classes eq ""} {
                    Fail EXT "$where: a node before the resistclasses line"
                }
                if {![regexp {^\s*\S+\s+"([^"]*)"\s+(.*)$} $line -> name rest]} {
                    Fail EXT "$where: cannot read the node name"
                }
                set values [regexp -all -inline {\S+} $rest]
                set pairs  [lrange $values 5 end]
                if {[llength $pairs] != 2 * [llength $classes]} {
                    Fail EXT "$where: node $name has [llength $pairs] area and\
                            perimeter values for [llength $classes] classes"
                }
                set sizes {}
                foreach text $pairs {
                    lappend sizes [Value $where $text]
                }

                # A substrate and a node of one name are one net.
                if {[dict exists $nodes $name]} {
                    set sizes [lmap old [dict get $nodes $name] new $sizes {
                        expr {$old + $new}
                    }]
                }
                dict set nodes $name $sizes
            }
            merge {
                Fail EXT "$where: merge lines come from a hierarchical\
                        extraction, and only a flat one is read"
            }
            device {
                set head  [lindex [split $line \"] 0]
                set words [regexp -all -inline {\S+} $head]
                set sizes [dict create]
                foreach word [lrange $words 3 end] {
                    if {[regexp {^([lw])=(\S+)$} $word -> key text]} {
                        dict set sizes $key [Value $where $text]
                    }
                }
                if {[dict size $sizes] == 2} {
                    lappend devices [dict create model [lindex $words 2] \
                            w [dict get $sizes w] l [dict get $sizes l] line $number]
                }
            }
        }
    }

    if {$unit eq ""} {
        Fail EXT "$file_name has no scale line"
    }
    if {$classes eq ""} {
        Fail EXT "$file_name has no resistclasses line"
    }
    dict create unit $unit classes $classes style $style nodes $nodes \
            devices $devices
}

proc wiring::Node_areas {file_name ext layers} {
    set unit    [dict get $ext unit]
    set count   [llength [dict get $ext classes]]
    dict for {layer facts} $layers {
        if {[dict get $facts class] >= $count} {
            Fail EXT "$file_name lists $count resistance classes, and $layer\
                    is class [dict get $facts class]"
        }
    }

    set result [dict create]
    dict for {node sizes} [dict get $ext nodes] {
        dict set result $node [dict create]
        dict for {layer facts} $layers {
            set class [dict get $facts class]
            set area      [lindex $sizes [expr {2 * $class}]]
            set perimeter [lindex $sizes [expr {2 * $class + 1}]]
            dict set result $node $layer [list [expr {$area * $unit * $unit}] \
                    [expr {$perimeter * $unit}]]
        }
    }
    return $result
}

proc wiring::read_ext {file_name layers} {
    Node_areas $file_name [Ext_read $file_name] $layers
}

# ---------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------

# Comment and blank lines drop out before continuations are joined, as
# in ngspice.
proc wiring::Cards {file_name text} {
    set cards  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                Fail NETLIST "$file_name line $number: continuation line with\
                        no card before it"
            }
            lassign [lindex $cards end] first card
            lset cards end [list $first "$card [string range $line 1 end]"]
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

proc wiring::Net {where name} {
    if {![regexp {^[^\s=(){}]+$} $name]} {
        Fail NETLIST "$where: \"$name\" is not a net name"
    }
    return $name
}

# Returns the cell, its devices in order and every spelling of a net on
# an element card in order of first use. Only a flat netlist of one
# .subckt is read.
proc wiring::Spice_read {file_name} {
    set state    before
    set cell     ""
    set devices  {}
    set nets     [dict create]

    foreach entry [Cards $file_name [Read $file_name]] {
        lassign $entry number card
        set where   "$file_name line $number"
        regsub -all {\s*=\s*} $card = card
        set fields  [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $fields 0]]

        switch -glob -- $state,$keyword {
            before,.subckt {
                set cell [lindex $fields 1]
                if {$cell eq ""} {
                    Fail NETLIST "$where: .subckt without a name"
                }
                set state inside
                continue
            }
            inside,.subckt -
            after,.subckt {
                Fail NETLIST "$where: a second .subckt after $cell, and only\
                        a flat netlist is read"
            }
            inside,.ends {
                set state after
                continue
            }
            before,.* -
            after,* {
                continue
            }
            before,* {
                Fail NETLIST "$where: \"$card\" comes before .subckt"
            }
        }

        # Element cards
        switch -glob -- $keyword {
            x* -
            m* {
                set first [lsearch -glob $fields *=*]
                if {$first < 0} {
                    set first [llength $fields]
                }
                if {$first < 3} {
                    Fail NETLIST "$where: a device needs nets and a model,\
                            got \"$card\""
                }
                set terminals [lrange $fields 1 $first-2]
                set sizes [dict create]
                foreach field [lrange $fields $first end] {
                    if {![regexp {^([^=]+)=([^=]+)$} $field -> key text]} {
                        Fail NETLIST "$where: malformed parameter \"$field\""
                    }
                    set key [string tolower $key]
                    if {$key in {w l}} {
                        if {[catch {spice_number $text} value]} {
                            Fail NETLIST "$where: $key of [lindex $fields 0]: $value"
                        }
                        dict set sizes $key $value
                    }
                }
                lappend devices [dict create name [lindex $fields 0] \
                        nets $terminals model [lindex $fields $first-1] \
                        sizes $sizes line $number]
            }
            c* -
            r* -
            l* -
            d* {
                if {[llength $fields] < 4} {
                    Fail NETLIST "$where: \"$card\" needs two nets and a value"
                }
                set terminals [lrange $fields 1 2]
            }
            default {
                Fail NETLIST "$where: cannot read \"$card\""
            }
        }
        foreach net $terminals {
            dict set nets [Net $where $net] 1
        }
    }

    switch -- $state {
        before {
            Fail NETLIST "$file_name holds no .subckt"
        }
        inside {
            Fail NETLIST "$file_name has no .ends for .subckt $cell"
        }
    }
    dict create cell $cell devices $devices nets [dict keys $nets]
}

proc wiring::Size_text {device} {
    set words {}
    foreach key {w l} {
        if {[dict exists $device sizes $key]} {
            lappend words $key=[format %g [dict get $device sizes $key]]
        }
    }
    join $words " "
}

# Device by device and terminal by terminal. SPICE names are matched
# without regard to case.
proc wiring::Map {own_file own netlist_file netlist} {
    set own_devices [dict get $own devices]
    set net_devices [dict get $netlist devices]
    if {[llength $own_devices] != [llength $net_devices]} {
        Fail MAP "$netlist_file holds [llength $net_devices] devices and\
                $own_file holds [llength $own_devices]"
    }

    set map   [dict create]
    set taken [dict create]
    foreach mine $own_devices theirs $net_devices {
        set own_where "$own_file line [dict get $mine line]"
        set where     "$netlist_file line [dict get $theirs line]"
        set name      [dict get $theirs name]
        set own_name  [dict get $mine name]

        # Model, w and l
        if {![string equal -nocase [dict get $mine model] [dict get $theirs model]]} {
            Fail MAP "$where: device $name is [dict get $theirs model], and\
                    device $own_name at $own_where is [dict get $mine model]"
        }
        foreach key {w l} {
            foreach device [list $theirs $mine] place [list $where $own_where] {
                if {![dict exists $device sizes $key]} {
                    Fail MAP "$place: device [dict get $device name] has no $key"
                }
            }
            if {![same [dict get $mine sizes $key] [dict get $theirs sizes $key]]} {
                Fail MAP "$where: device $name has [Size_text $theirs], and\
                        device $own_name at $own_where has [Size_text $mine]"
            }
        }

        # Terminals
        set own_nets [dict get $mine nets]
        set nets     [dict get $theirs nets]
        if {[llength $own_nets] != [llength $nets]} {
            Fail MAP "$where: device $name has [llength $nets] terminals, and\
                    device $own_name at $own_where has [llength $own_nets]"
        }
        foreach own_net $own_nets net $nets {
            set key [string tolower $net]
            if {[dict exists $map $own_net]
                    && [string tolower [dict get $map $own_net]] ne $key} {
                Fail MAP "$where: $own_name net $own_net of $own_file maps to\
                        both [dict get $map $own_net] and $net"
            }
            if {[dict exists $taken $key] && [dict get $taken $key] ne $own_net} {
                Fail MAP "$where: net $net takes both [dict get $taken $key]\
                        and $own_net of $own_file"
            }
            if {![dict exists $map $own_net]} {
                dict set map $own_net $net
            }
            dict set taken $key $own_net
        }
    }
    return $map
}

proc wiring::map_names {own_spice netlist} {
    Map $own_spice [Spice_read $own_spice] $netlist [Spice_read $netlist]
}

# ---------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------

proc wiring::extract {gds cell folder} {
    variable pdk
    variable magic
    variable done_marker
    variable troubles

    set gds    [file normalize $gds]
    set folder [file normalize $folder]
    if {![file isfile $gds]} {
        Fail FILE "$gds does not exist or is not a file"
    }
    set rc [Kit_file magic $pdk.magicrc]
    if {![file isfile $rc]} {
        Fail FILE "$rc does not exist or is not a file"
    }
    file mkdir $folder

    set flat   ${cell}_flat
    set ext    [file join $folder $flat.ext]
    set spice  [file join $folder $flat.spice]
    set script [file join $folder wiring_extract.tcl]
    set log    [file join $folder wiring_extract.log]
    file delete -- $ext $spice $log

    # Magic script
    set lines [list \
            {crashbackups stop} \
            {drc off} \
            [list cd $folder] \
            [list gds read $gds] \
            [format {if {[cellname list exists %s] eq 0} {error %s}} \
                    [list $cell] [list "cell $cell is not in $gds"]] \
            [list load $cell] \
            {select top cell} \
            {expand} \
            [list flatten $flat] \
            [list load $flat] \
            {extract do local} \
            {extract no resistance} \
            {extract all} \
            {ext2spice lvs} \
            {ext2spice cthresh 0} \
            [list ext2spice -o $flat.spice] \
            [list puts $done_marker] \
            {quit -noprompt}]
    Write $script [join $lines \n]\n

    # Magic stays at its prompt after an error in the script, so its
    # input is closed and the log must end with the marker.
    set command [list $magic -dnull -noconsole -rcfile $rc $script]
    if {[catch {exec {*}$command < /dev/null >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            Fail MAGIC "Magic stopped with status [lindex $code 2] on $gds,\
                    see $log"
        }
        Fail MAGIC "cannot run $magic: $message"
    }

    # Log
    set number 0
    set ended  0
    foreach line [split [Read $log] \n] {
        incr number
        if {[regexp $troubles $line]} {
            Fail EXTRACT "$log line $number: [string trim $line]"
        }
        if {[string trim $line] eq $done_marker} {
            set ended 1
        }
    }
    if {!$ended} {
        Fail EXTRACT "$log: Magic did not reach the end of $script"
    }
    foreach file_name [list $ext $spice] {
        if {![file isfile $file_name] || [file size $file_name] == 0} {
            Fail EXTRACT "Magic wrote no $file_name, see $log"
        }
    }
    dict create ext $ext spice $spice
}

# ---------------------------------------------------------------------
# Factors
# ---------------------------------------------------------------------

proc wiring::Style_variant {file_name style} {
    if {![regexp {^([^(]+)(\(.*\))?$} $style -> name variant]} {
        Fail EXT "$file_name has no style line"
    }
    if {$variant eq ""} {
        set variant ()
    }
    list $name $variant
}

# The resistance classes of the tech file must be those of the ext file,
# value by value, or the layers would be read from the wrong pairs.
proc wiring::Check_classes {tech_file tech ext_file ext} {
    set tech_classes [dict get $tech classes]
    set ext_classes  [dict get $ext classes]
    if {[llength $tech_classes] != [llength $ext_classes]} {
        Fail CLASSES "$tech_file gives [llength $tech_classes] resistance\
                classes, and $ext_file lists [llength $ext_classes]"
    }
    dict for {layer facts} [dict get $tech layers] {
        set class [dict get $facts class]
        if {![same [lindex $tech_classes $class] [lindex $ext_classes $class]]} {
            Fail CLASSES "$layer is class $class of $tech_file at\
                    [lindex $tech_classes $class] mohm/sq, and class $class\
                    of $ext_file is [lindex $ext_classes $class]"
        }
    }
}

# Model first, then l, then w
proc wiring::Sorted {sizes} {
    lsort -index 0 [lsort -real -index 2 [lsort -real -index 1 $sizes]]
}

# The linear unit is proved when every device of the ext file, scaled by
# it, has the w and l of a device of the same model in the netlist.
proc wiring::Check_scale {ext_file ext own_file own} {
    set unit [dict get $ext unit]
    set ext_sizes {}
    foreach device [dict get $ext devices] {
        lappend ext_sizes [list [string tolower [dict get $device model]] \
                [expr {[dict get $device w] * $unit}] \
                [expr {[dict get $device l] * $unit}] \
                "$ext_file line [dict get $device line]"]
    }
    set own_sizes {}
    foreach device [dict get $own devices] {
        set where "$own_file line [dict get $device line]"
        foreach key {w l} {
            if {![dict exists $device sizes $key]} {
                Fail SCALE "$where: device [dict get $device name] has no $key"
            }
        }
        lappend own_sizes [list [string tolower [dict get $device model]] \
                [dict get $device sizes w] [dict get $device sizes l] $where]
    }
    if {[llength $ext_sizes] != [llength $own_sizes]} {
        Fail SCALE "$ext_file has [llength $ext_sizes] device lines with l\
                and w, and $own_file has [llength $own_sizes] devices"
    }

    foreach first [Sorted $ext_sizes] second [Sorted $own_sizes] {
        lassign $first model w l where
        lassign $second other_model other_w other_l other_where
        if {$model ne $other_model || ![same $w $other_w] || ![same $l $other_l]} {
            Fail SCALE "$where: a $model of w=[format %g $w] l=[format %g $l]\
                    at [format %g $unit] um a unit, and its partner at\
                    $other_where is a $other_model of w=[format %g $other_w]\
                    l=[format %g $other_l]"
        }
    }
}

# Each netlist net takes the weighted mean of the layer ratios over the
# capacitance of its own node to substrate. A net without metal, or one
# that no device places, takes the fallback, which is the widest ratio
# of the layers that the block uses.
proc wiring::net_factors {ratios tech_file ext_file own_spice netlist} {
    variable layers

    set ext     [Ext_read $ext_file]
    lassign [Style_variant $ext_file [dict get $ext style]] style variant
    set tech    [Tech_read $tech_file $variant]
    if {[dict get $tech style] ne $style} {
        Fail TECH "$ext_file was extracted with style $style, and the first\
                extract style of $tech_file is [dict get $tech style]"
    }
    Check_classes $tech_file $tech $ext_file $ext
    set own     [Spice_read $own_spice]
    Check_scale $ext_file $ext $own_spice $own
    set areas   [Node_areas $ext_file $ext [dict get $tech layers]]
    set theirs  [Spice_read $netlist]
    set map     [Map $own_spice $own $netlist $theirs]

    # Weight of each node on each layer in aF
    set weights [dict create]
    set used    {}
    dict for {node table} $areas {
        dict for {layer pair} $table {
            lassign $pair area perimeter
            set facts  [dict get $tech layers $layer]
            set weight [expr {$area * [dict get $facts areacap]
                              + $perimeter * [dict get $facts perimeter]}]
            dict set weights $node $layer $weight
            if {$weight > 0 && $layer ni $used} {
                lappend used $layer
            }
        }
    }
    if {[llength $used] == 0} {
        Fail EXT "no node of $ext_file has any metal"
    }

    # Fallback
    set high -Inf
    set low  Inf
    foreach layer [dict keys $layers] {
        if {$layer in $used} {
            set high [expr {max($high, [dict get $ratios $layer high])}]
            set low  [expr {min($low,  [dict get $ratios $layer low])}]
        }
    }
    set fallback [dict create high $high low $low]

    # Nets
    set owner [dict create]
    dict for {node net} $map {
        dict set owner [string tolower $net] $node
    }
    set nets [dict create]
    foreach net [dict get $theirs nets] {
        set entry [dict merge $fallback {weighted 0}]
        set key   [string tolower $net]
        if {[dict exists $owner $key]} {
            set node [dict get $owner $key]
            if {![dict exists $weights $node]} {
                Fail EXT "$ext_file has no node $node, which $own_spice\
                        places on a device"
            }
            set total  0.0
            set higher 0.0
            set lower  0.0
            dict for {layer weight} [dict get $weights $node] {
                set total  [expr {$total + $weight}]
                set higher [expr {$higher + $weight * [dict get $ratios $layer high]}]
                set lower  [expr {$lower + $weight * [dict get $ratios $layer low]}]
            }
            if {$total > 0} {
                set entry [dict create high [expr {$higher / $total}] \
                        low [expr {$lower / $total}] weighted 1]
            }
        }
        dict set nets $net $entry
    }

    dict create layers $ratios fallback $fallback nets $nets
}

proc wiring::factors {gds cell folder netlist {rules_folder ""} {tech_file ""}} {
    variable pdk
    if {$tech_file eq ""} {
        set tech_file [Kit_file magic $pdk.tech]
    }
    set ratios [kit_ratios $rules_folder]

    set cells [Spice_read $netlist]
    if {![string equal -nocase [dict get $cells cell] $cell]} {
        Fail NETLIST "$netlist holds .subckt [dict get $cells cell], not $cell"
    }

    set files  [extract $gds $cell $folder]
    net_factors $ratios $tech_file [dict get $files ext] [dict get $files spice] \
            $netlist
}

# ---------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------

# Sides are - for left text and "" for right figures.
proc wiring::Table {rows sides} {
    set widths [lrepeat [llength $sides] 0]
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column],
                                            [string length $cell])}]
            incr column
        }
    }
    foreach row $rows {
        set line {}
        foreach cell $row width $widths side $sides {
            lappend line [format "%${side}${width}s" $cell]
        }
        puts [string trimright [join $line "  "]]
    }
}

proc wiring::report {result} {
    set rows [list {layer width_um spacing_um nominal_af_um high low}]
    dict for {layer facts} [dict get $result layers] {
        lappend rows [list $layer \
                [format %.3f [dict get $facts width]] \
                [format %.3f [dict get $facts spacing]] \
                [format %.3f [dict get $facts nominal_af]] \
                [format %.4f [dict get $facts high]] \
                [format %.4f [dict get $facts low]]]
    }
    Table $rows {- "" "" "" "" ""}
    puts ""

    set rows [list {net high low source}]
    set nets [dict get $result nets]
    foreach net [lsort -dictionary [dict keys $nets]] {
        set source fallback
        if {[dict get $nets $net weighted]} {
            set source weighted
        }
        lappend rows [list $net \
                [format %.4f [dict get $nets $net high]] \
                [format %.4f [dict get $nets $net low]] $source]
    }
    lappend rows [list (fallback) \
            [format %.4f [dict get $result fallback high]] \
            [format %.4f [dict get $result fallback low]] -]
    Table $rows {- "" "" -}
}

# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

proc wiring::options {arguments} {
    variable usage

    set options [dict create]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option ni {-gds -cell -netlist -folder}} {
            Fail USAGE "unknown option $option\n$usage"
        }
        if {[llength $arguments] == 0} {
            Fail USAGE "$option needs a value\n$usage"
        }
        set key [string range $option 1 end]
        if {[dict exists $options $key]} {
            Fail USAGE "$option is given twice\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    foreach key {gds cell netlist} {
        if {![dict exists $options $key]} {
            Fail USAGE "-$key is missing\n$usage"
        }
    }
    return $options
}

# Without -folder the extraction runs in a scratch folder that is
# removed afterwards.
proc wiring::main {arguments} {
    set scratch ""
    try {
        set options [options $arguments]
        if {[dict exists $options folder]} {
            set folder [dict get $options folder]
        } else {
            set base /tmp
            if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
                set base $::env(TMPDIR)
            }
            set folder  [file join $base wiring_factors_[pid]_[clock clicks]]
            set scratch $folder
        }
        set result [factors [dict get $options gds] [dict get $options cell] \
                $folder [dict get $options netlist]]
        report $result
    } on error message {
        puts stderr "wiring_factors: $message"
        return 1
    } finally {
        if {$scratch ne ""} {
            file delete -force -- $scratch
        }
    }
    return 0
}

# Sourced by the wiring bench and the tests, the script runs only when
# it is the program itself.
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [wiring::main $::argv]
}
