#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# sae_edge.tcl    Driven SAE edge of the bank at wiring corners
# ---------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] decision_wiring.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] \
        check wiring_factors.tcl]

namespace eval sae_edge {
    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable deck        [file join $root benches sae_edge.sp]
    variable cell        puf_sa_bank
    variable net         SAE
    variable pin         sae
    variable instance    xbank
    variable copy_name   bank_scaled.spice
    variable stem        sae_edge
    variable title       "puf_sa_bank SAE edge from two buf_16 drivers,\
                          wiring capacitors scaled"
    variable cells_path  {libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice}
    variable figures     {sae_pin_edge_ns sae_edge_ns}

    # Each layer ratio of the side must lie within ratio_range, and the
    # chosen factor on its own side of 1.0.
    variable ratio_range {0.5 2.0}
}

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc sae_edge::Fail {kind message} {
    return -code error -errorcode [list SAE_EDGE $kind] $message
}

proc sae_edge::standard_cells {} {
    variable cells_path
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            Fail KIT "$name is not set, so the kit's standard-cell netlist\
                    cannot be found"
        }
    }
    set path [file join $::env(PDK_ROOT) $::env(PDK) {*}$cells_path]
    if {![file isfile $path]} {
        Fail KIT "the kit's standard-cell netlist $path does not exist or is\
                not a file"
    }
    return $path
}

# ---------------------------------------------------------------------
# Factor
# ---------------------------------------------------------------------

# The bank's flattened net pieces carry no layer, so one factor covers
# every capacitor card. It is the largest high ratio over the layers at
# the high side and the least low ratio at the low side. Returns the
# factor and the layer that gave it.
proc sae_edge::factor {side {ratios {}}} {
    variable ratio_range

    if {$side eq "typical"} {
        return [list 1.0 -]
    }
    if {$side ni {high low}} {
        Fail SIDE "the wiring side \"$side\" is none of high, low, typical"
    }
    if {[dict size $ratios] == 0} {
        Fail FACTORS "wiring::kit_ratios gives no layer"
    }

    lassign $ratio_range least most
    set chosen ""
    dict for {layer facts} $ratios {
        if {![dict exists $facts $side]} {
            Fail FACTORS "wiring::kit_ratios gives no $side ratio for $layer"
        }
        set ratio [dict get $facts $side]
        if {![string is double -strict $ratio]
                || [catch {expr {double($ratio)}} ratio]} {
            Fail FACTORS "the $side ratio of $layer is \"[dict get $facts $side]\",\
                    not a number"
        }
        if {!($ratio >= $least && $ratio <= $most)} {
            Fail RATIO "the $side ratio of $layer is $ratio, outside $least to\
                    $most, which points to a misread rule file"
        }
        if {$chosen eq ""
                || ($side eq "high" && $ratio > $chosen)
                || ($side eq "low" && $ratio < $chosen)} {
            set chosen $ratio
            set from   $layer
        }
    }

    # Direction
    if {$side eq "high" && $chosen < 1.0} {
        Fail RATIO "the largest high ratio, $chosen of $from, is below 1.0\
                and would lower the wiring capacitance"
    }
    if {$side eq "low" && $chosen > 1.0} {
        Fail RATIO "the least low ratio, $chosen of $from, is above 1.0 and\
                would raise the wiring capacitance"
    }
    list $chosen $from
}

# ---------------------------------------------------------------------
# Gate nodes
# ---------------------------------------------------------------------

# Returns each statement of the netlist with the number of its first
# line, with any continuation lines joined to it.
proc sae_edge::Statements {lines} {
    set statements {}
    set number     0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+" && [llength $statements] > 0} {
            lassign [lindex $statements end] first text
            set more [string trim [string range $trimmed 1 end]]
            lset statements end [list $first "$text $more"]
            continue
        }
        lappend statements [list $number $trimmed]
    }
    return $statements
}

# A device line is its name, its nets, its model and then only name=value
# parameters. Returns the name, the nets and the model.
proc sae_edge::Device {where text} {
    set fields [regexp -all -inline {\S+} $text]
    set first  [lsearch -regexp $fields =]
    if {$first < 0} {
        set first [llength $fields]
    }
    foreach field [lrange $fields $first end] {
        if {![regexp {^[^=]+=[^=]+$} $field]} {
            Fail DEVICE "$where: cannot read the parameter \"$field\" of\
                    \"$text\""
        }
    }
    if {$first < 3 || ![regexp {^[A-Za-z_][\w.]*$} [lindex $fields $first-1]]} {
        Fail DEVICE "$where: cannot read nets and a model in \"$text\""
    }
    list [lindex $fields 0] [lrange $fields 1 $first-2] [lindex $fields $first-1]
}

# The net's pieces are NET__* in an rc extraction. Returns the gate nets
# of the transistors on the net or its pieces, each once, in netlist order.
proc sae_edge::gates {file_name lines net} {
    set found {}
    foreach statement [Statements $lines] {
        lassign $statement number text
        set kind [string tolower [string index $text 0]]
        if {$kind ni {x m}} {
            continue
        }
        set where "$file_name line $number"
        lassign [Device $where $text] name nets model

        if {$kind eq "x" && ![regexp -nocase {fet} $model]} {
            continue
        }
        if {[llength $nets] != 4} {
            Fail DEVICE "$where: transistor $name of $model has\
                    [llength $nets] nets, and drain, gate, source and body\
                    are expected"
        }
        set gate [lindex $nets 1]
        if {([string equal -nocase $gate $net]
                || [string match -nocase ${net}__* $gate]) && $gate ni $found} {
            lappend found $gate
        }
    }
    if {[llength $found] == 0} {
        Fail GATES "no transistor of $file_name has its gate on $net or\
                ${net}__*"
    }
    return $found
}

# A gate on the port itself is the pin, which the deck measures already.
proc sae_edge::probes {gates} {
    variable net
    variable pin
    variable instance

    set probes {}
    foreach gate $gates {
        if {[string equal -nocase $gate $net]} {
            set node $pin
        } else {
            set node $instance.[string tolower $gate]
        }
        if {$node ni $probes} {
            lappend probes $node
        }
    }
    return $probes
}

# ---------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------

# The deck sets low_level, high_level and sae_edge before its .endc,
# where the lines of each gate node go.
proc sae_edge::measures {probes} {
    set lines [list "" "* Edge at each gate node on SAE"]
    set index 0
    foreach node $probes {
        lappend lines \
                "meas tran gate_low_$index  when v($node)=\$&low_level  rise=1" \
                "meas tran gate_high_$index when v($node)=\$&high_level rise=1" \
                "let sae_edge = max(sae_edge, gate_high_$index - gate_low_$index)"
        incr index
    }
    lappend lines "" "let sae_edge_ns = sae_edge * 1e9" "print sae_edge_ns"
    return $lines
}

# The deck with the kit's standard cells after its title and the gate
# measures before the end of its control block
proc sae_edge::edit {file_name deck_text standard_cells probes} {
    set lines [split [string trimright $deck_text \n] \n]
    set close [lsearch -all -regexp $lines {(?i)^\s*\.endc\M}]
    if {[llength $close] != 1} {
        Fail DECK "$file_name has [llength $close] .endc lines, and one is expected"
    }
    set close [lindex $close 0]

    set edited [list [lindex $lines 0] ".include \"$standard_cells\""]
    lappend edited {*}[lrange $lines 1 $close-1] {*}[measures $probes] \
            {*}[lrange $lines $close end]
    return [join $edited \n]\n
}

# ---------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------

# ngspice follows the error line of a measure out of its interval with a
# line that calls the measure failed, and that line alone also stops the
# bench. Returns each figure as printed, and each must be a positive time.
proc sae_edge::checked {output outputs} {
    set failed [lsearch -inline -regexp [split $output \n] \
            {(?i)^\s*meas\M.*\mfailed!?\s*$}]
    if {$failed ne ""} {
        Fail MEASURE "ngspice could not measure: [string trim $failed]"
    }

    set found [lindex [decision_wiring::figures $output $outputs] 1]
    foreach {name text} $found {
        if {!([decision_wiring::value $text] > 0)} {
            Fail OUTPUT "ngspice printed $name = $text, which is not a\
                    positive time"
        }
    }
    return $found
}

# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

# The layer ratios come from the kit when none are given, and only at the
# high and low sides.
proc sae_edge::run {{command ngspice} {channel stdout} {ratios {}}} {
    variable deck
    variable cell
    variable net
    variable copy_name
    variable stem
    variable title
    variable figures

    set header  [file normalize [decision_wiring::Environment SIGNOFF_HEADER]]
    set netlist [file normalize [decision_wiring::Environment SIGNOFF_NETLIST]]
    set folder  [file normalize [decision_wiring::Environment SIGNOFF_DIR]]
    if {![file isdirectory $folder]} {
        Fail ENVIRONMENT "SIGNOFF_DIR $folder is not a folder"
    }

    set header_text    [decision_wiring::Read $header]
    set side           [decision_wiring::side $header $header_text]
    set standard_cells [standard_cells]
    set deck_text      [decision_wiring::Read $deck]

    # Netlist
    set cells [decision_wiring::read_netlist $netlist]
    if {[dict get $cells cell] ne $cell} {
        Fail NETLIST "$netlist holds .subckt [dict get $cells cell], not $cell"
    }
    set probes [probes [gates $netlist [dict get $cells lines] $net]]

    # Factor
    if {$side ne "typical" && [dict size $ratios] == 0} {
        set ratios [wiring::kit_ratios]
    }
    lassign [factor $side $ratios] value layer
    if {$side eq "typical"} {
        puts $channel "wiring factor at the typical side"
    } else {
        puts $channel "wiring factor at the $side side, from $layer"
    }

    # Scaled copy
    set chosen [dict create]
    foreach name [decision_wiring::nets $cells] {
        dict set chosen $name [list $value kit]
    }
    set scaled   [decision_wiring::scale $cells $side $chosen]
    set copy     [file join $folder $copy_name]
    set original [dict get $scaled original]
    if {!($original > 0)} {
        Fail NETLIST "the capacitors of $netlist add up to $original F"
    }
    decision_wiring::Write $copy [dict get $scaled text]
    puts $channel [format "wiring_factor = %.4f" $value]
    puts $channel [format "wiring_fF = %.4f" [expr {$original * 1e15}]]
    puts $channel [format "wiring_scaled_fF = %.4f" [expr {[dict get $scaled scaled] * 1e15}]]
    puts $channel "gate nodes on $net: [llength $probes]"

    # Simulation
    set text    [edit $deck $deck_text $standard_cells $probes]
    set outputs [decision_wiring::outputs $deck $text]
    foreach name $figures {
        if {$name ni [dict get $outputs figures]} {
            Fail DECK "$deck prints no $name"
        }
    }
    set output  [decision_wiring::simulate $folder \
            [decision_wiring::deck $header_text $copy $text $title] $command $stem]
    set found   [checked $output $outputs]
    foreach name $figures {
        puts $channel "$name = [dict get $found $name]"
    }
}

proc sae_edge::main {} {
    if {[catch {run} message]} {
        flush stdout
        puts stderr "sae_edge: $message"
        return 1
    }
    return 0
}

# Sourced by its tests, the script runs only when it is the program itself.
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sae_edge::main]
}
