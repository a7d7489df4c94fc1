# ---------------------------------------------------------------------
# sbd_cell.tcl    Soft-breakdown cell currents, netlist lines and ngspice check
# ---------------------------------------------------------------------

package require Tcl 8.6

package provide sbd 1.0

source [file join [file dirname [file normalize [info script]]] spicerun.tcl]

namespace eval sbd {
    variable folder  [file dirname [file normalize [info script]]]
    variable model   [file join $folder sbd_cell.spice]

    variable oxides {
        broken  {c 6.8  vref 0.9}
        intact  {c 1.0  vref 0.9}
    }

    variable shifts {
        f  -15
        p  -12
        n   -9
        u   -6
        m   -3
    }

    variable keys    {bit i0_broken i0_intact}
    variable node    {^[A-Za-z0-9_.<>\[\]]+$}
    variable prefix  sbd_simulate_current
}

# ---------------------------------------------------------------------
# Value helpers
# ---------------------------------------------------------------------

proc sbd::Fail {kind command message} {
    return -code error -errorcode [list SBD $kind] "$command: $message"
}

proc sbd::Read {command name text} {
    if {[catch {number $text} value]} {
        Fail VALUE $command "$name \"$text\" is not a SPICE number"
    }
    return $value
}

# The exponent is added to the suffix shift and the digits read once, so
# 5n gives the same double as 5e-9. Tcl 8.6 would read 010 as octal 8 in
# expr, so digits and exponent go through scan, which reads decimal only.
proc sbd::number {text} {
    variable shifts

    set pattern {^([-+]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?([fpnumFPNUM]?)$}
    if {![regexp $pattern $text -> sign digits exponent suffix]} {
        Fail VALUE sbd::number "\"$text\" is not a SPICE number"
    }

    set power 0
    if {$exponent ne ""} {
        scan $exponent %d power
    }
    if {$suffix ne ""} {
        incr power [dict get $shifts [string tolower $suffix]]
    }

    set value [scan ${digits}e$power %f]
    if {![string is double -strict $value] || abs($value) == Inf} {
        Fail VALUE sbd::number "\"$text\" is out of range"
    }
    if {$sign eq "-"} {
        set value [expr {-$value}]
    }
    return [expr {double($value)}]
}

# ---------------------------------------------------------------------
# Formula
# ---------------------------------------------------------------------

proc sbd::current {oxide volts i0} {
    variable oxides

    if {![dict exists $oxides $oxide]} {
        Fail VALUE sbd::current "oxide must be one of\
                [join [dict keys $oxides] {, }], got \"$oxide\""
    }
    set volts [Read sbd::current volts $volts]
    set i0    [Read sbd::current i0 $i0]
    if {$i0 <= 0} {
        Fail VALUE sbd::current "i0 must be above zero, got $i0"
    }

    set c     [dict get $oxides $oxide c]
    set vref  [dict get $oxides $oxide vref]
    expr {$i0 * (exp($c * ($volts - $vref)) - exp(-$c * $vref))}
}

proc sbd::cell_currents {parameters row_volts bl_volts blb_volts} {
    set values [Parameters sbd::cell_currents $parameters]
    set row    [Read sbd::cell_currents row_volts $row_volts]
    set bl     [Read sbd::cell_currents bl_volts  $bl_volts]
    set blb    [Read sbd::cell_currents blb_volts $blb_volts]

    set broken  [dict get $values i0_broken]
    set intact  [dict get $values i0_intact]
    if {[dict get $values bit]} {
        dict create \
                bl  [current broken [expr {$row - $bl}]  $broken] \
                blb [current intact [expr {$row - $blb}] $intact]
    } else {
        dict create \
                bl  [current intact [expr {$row - $bl}]  $intact] \
                blb [current broken [expr {$row - $blb}] $broken]
    }
}

# The difference is taken against the larger of the two magnitudes, so
# swapping measured and expected never changes the verdict.
proc sbd::agree {measured expected tolerance} {
    set measured   [Read sbd::agree measured  $measured]
    set expected   [Read sbd::agree expected  $expected]
    set tolerance  [Read sbd::agree tolerance $tolerance]
    if {$tolerance < 0} {
        Fail VALUE sbd::agree "tolerance must not be negative, got $tolerance"
    }

    set scale [expr {max(abs($measured), abs($expected))}]
    expr {abs($measured - $expected) <= $tolerance * $scale}
}

# ---------------------------------------------------------------------
# Netlist line
# ---------------------------------------------------------------------

proc sbd::Parameters {command parameters} {
    variable keys

    if {![string is list $parameters] || [llength $parameters] % 2 != 0} {
        Fail PARAMETER $command "parameters must be name and value pairs,\
                got {$parameters}"
    }

    set values [dict create]
    foreach {key value} $parameters {
        if {$key ni $keys} {
            Fail PARAMETER $command "$key is not a parameter of sbd_cell,\
                    expected [join $keys {, }]"
        }
        if {[dict exists $values $key]} {
            Fail PARAMETER $command "$key is given twice"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            Fail PARAMETER $command "$key is missing"
        }
    }

    if {[dict get $values bit] ni {0 1}} {
        Fail PARAMETER $command "bit must be 0 or 1,\
                got \"[dict get $values bit]\""
    }
    foreach key {i0_broken i0_intact} {
        set text [dict get $values $key]
        if {[catch {number $text} value]} {
            Fail PARAMETER $command "$key \"$text\" is not a SPICE number"
        }
        if {$value <= 0} {
            Fail PARAMETER $command "$key must be above zero, got \"$text\""
        }
        dict set values $key $value
    }
    return $values
}

# The values are written as the doubles read here, so ngspice sees the
# same numbers that were checked whatever its own suffix reading.
proc sbd::instance {name row bl blb parameters} {
    variable node

    if {![regexp {^[Xx]} $name] || ![regexp $node $name]} {
        Fail PARAMETER sbd::instance "instance name must begin with X and\
                hold no spaces, got \"$name\""
    }
    foreach {port text} [list row $row bl $bl blb $blb] {
        if {![regexp $node $text]} {
            Fail PARAMETER sbd::instance "$port node \"$text\" is not a\
                    plain node name"
        }
    }
    set values [Parameters sbd::instance $parameters]

    format {%s %s %s %s sbd_cell bit=%s i0_broken=%s i0_intact=%s} \
            $name $row $bl $blb \
            [dict get $values bit] \
            [dict get $values i0_broken] \
            [dict get $values i0_intact]
}

# ---------------------------------------------------------------------
# ngspice check
# ---------------------------------------------------------------------

proc sbd::Deck {cell row bl blb} {
    variable model
    variable prefix

    return [join [list \
            "sbd_cell single-cell check" \
            ".include \"$model\"" \
            "Vrow row 0 dc $row" \
            "Vbl  bl  0 dc $bl" \
            "Vblb blb 0 dc $blb" \
            $cell \
            ".control" \
            "op" \
            "let sbd_bl  = i(Vbl)" \
            "let sbd_blb = i(Vblb)" \
            "echo \"$prefix bl \$&sbd_bl\"" \
            "echo \"$prefix blb \$&sbd_blb\"" \
            ".endc" \
            ".end" \
            ""] \n]
}

proc sbd::Lines {output count} {
    set lines {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line ne "" && [llength $lines] < $count} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        return "no output"
    }
    join $lines " | "
}

proc sbd::Currents {output} {
    variable prefix

    set currents [dict create]
    foreach line [split $output \n] {
        set line [string trimright $line \r]
        if {[string first $prefix $line] < 0} {
            continue
        }
        if {![regexp "^$prefix (bl|blb) (\\S+)\$" $line -> side text]
                || [catch {number $text} value]} {
            Fail NGSPICE sbd::simulate "cannot read the current from\
                    \"$line\""
        }
        if {[dict exists $currents $side]} {
            Fail NGSPICE sbd::simulate "ngspice printed the $side current twice"
        }
        dict set currents $side $value
    }

    foreach side {bl blb} {
        if {![dict exists $currents $side]} {
            Fail NGSPICE sbd::simulate "ngspice printed no $side current:\
                    [Lines $output 5]"
        }
    }
    dict create bl [dict get $currents bl] blb [dict get $currents blb]
}

# With -raw the parameter text goes onto the instance line unchecked, so
# that a test can show ngspice itself stopping on a bad parameter.
proc sbd::simulate {args} {
    set raw 0
    if {[lindex $args 0] eq "-raw"} {
        set raw  1
        set args [lrange $args 1 end]
    }
    if {[llength $args] ni {4 5}} {
        Fail USAGE sbd::simulate "usage: sbd::simulate ?-raw? parameters\
                row_volts bl_volts blb_volts ?ngspice?"
    }
    lassign $args parameters row_volts bl_volts blb_volts ngspice
    if {[llength $args] == 4} {
        set ngspice ngspice
    }

    # Instance line
    if {$raw} {
        if {[string first \n $parameters] >= 0} {
            Fail PARAMETER sbd::simulate "raw parameters must fit on one line"
        }
        set cell "Xcell row bl blb sbd_cell $parameters"
    } else {
        set cell [instance Xcell row bl blb $parameters]
    }
    set row  [Read sbd::simulate row_volts $row_volts]
    set bl   [Read sbd::simulate bl_volts  $bl_volts]
    set blb  [Read sbd::simulate blb_volts $blb_volts]

    # Run
    if {[catch {spicerun::run [Deck $cell $row $bl $blb] $ngspice} output]} {
        Fail NGSPICE sbd::simulate $output
    }
    Currents $output
}
