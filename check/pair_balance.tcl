#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# pair_balance.tcl    Capacitance balance of the matched pairs of puf_sa
# ---------------------------------------------------------------------

package require Tcl 8.6

namespace eval balance {
    variable pairs      {{bl blb} {da db} {la lb}}
    variable tolerance  0.02
    variable junction   {ad pd as ps}
    variable sizes      {w l}
    variable usage      "usage: tclsh pair_balance.tcl ?-mirror {net net ...}? NETLIST"

    variable shifts {
        f    -15
        p    -12
        n     -9
        u     -6
        m     -3
        k      3
        meg    6
    }
}

# ---------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------

proc balance::Fail {message} {
    return -code error -errorcode {BALANCE INPUT} $message
}

# Digits and exponent go through scan, which reads decimal only, because
# expr in Tcl 8.6 takes 010 for octal 8. SPICE reads M as milli, so meg
# is the only spelling of mega.
proc balance::number {text} {
    variable shifts

    set pattern {^([-+]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?(meg|[fpnumk])?$}
    if {![regexp -nocase $pattern $text -> sign digits exponent suffix]} {
        Fail "\"$text\" is not a number"
    }

    # Power of ten
    set power 0
    if {$exponent ne ""} {
        scan $exponent %d power
    }
    if {$suffix ne ""} {
        incr power [dict get $shifts [string tolower $suffix]]
    }

    set value [scan ${digits}e$power %f]
    if {![string is double -strict $value] || abs($value) == Inf} {
        Fail "\"$text\" is out of range"
    }
    if {$sign eq "-"} {
        set value [expr {-$value}]
    }
    return [expr {double($value)}]
}

proc balance::agree {first second} {
    variable tolerance
    set scale [expr {max(abs($first), abs($second))}]
    expr {abs($first - $second) <= $tolerance * $scale}
}

proc balance::percent {first second} {
    set scale [expr {max(abs($first), abs($second))}]
    if {$scale == 0} {
        return 0.0
    }
    expr {100.0 * abs($first - $second) / $scale}
}

# ---------------------------------------------------------------------
# Cards
# ---------------------------------------------------------------------

proc balance::Read {file_name} {
    if {![file exists $file_name]} {
        Fail "$file_name does not exist"
    }
    if {![file isfile $file_name]} {
        Fail "$file_name is not a file"
    }
    if {[catch {open $file_name r} channel]} {
        Fail "cannot read $file_name: $channel"
    }
    try {
        if {[catch {read $channel} text]} {
            Fail "cannot read $file_name: $text"
        }
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        Fail "$file_name is empty"
    }
    return $text
}

# Comment and blank lines drop out before continuations are joined, as
# in ngspice, so a comment between a card and its + line splits nothing.
proc balance::cards {file_name text} {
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
                Fail "$file_name line $number: continuation line with no card\
                        before it"
            }
            lassign [lindex $cards end] first card
            lset cards end [list $first "$card [string range $line 1 end]"]
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# ---------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------

proc balance::Net {where name} {
    if {![regexp {^[^\s=()]+$} $name]} {
        Fail "$where: \"$name\" is not a net name"
    }
    string tolower $name
}

proc balance::Value {where text} {
    if {[catch {number $text} value]} {
        Fail "$where: $value"
    }
    return $value
}

# Any parameter outside ad, pd, as, ps, w and l is refused. A multiplier
# such as m or nf would scale the junctions without this check knowing.
proc balance::Device {where fields} {
    variable junction
    variable sizes

    set card  [join $fields " "]
    regsub -all {\s*=\s*} $card = card
    set fields [regexp -all -inline {\S+} $card]

    set first [lsearch -glob $fields *=*]
    if {$first < 0} {
        set first [llength $fields]
    }
    if {$first != 6} {
        Fail "$where: a device needs four nets and a model before its\
                parameters, got \"$card\""
    }
    lassign $fields name drain gate source bulk model

    set parameters [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=([^=]+)$} $field -> key text]} {
            Fail "$where: device $name has a malformed parameter \"$field\""
        }
        set key [string tolower $key]
        if {$key ni [concat $junction $sizes]} {
            Fail "$where: device $name has parameter $key, which this check\
                    does not read"
        }
        if {[dict exists $parameters $key]} {
            Fail "$where: device $name gives $key twice"
        }
        dict set parameters $key [Value "$where, device $name $key" $text]
    }
    foreach key $junction {
        if {![dict exists $parameters $key]} {
            Fail "$where: device $name has no $key"
        }
    }

    dict create \
            name    $name \
            drain   [Net $where $drain] \
            gate    [Net $where $gate] \
            source  [Net $where $source] \
            bulk    [Net $where $bulk] \
            model   $model \
            ad      [dict get $parameters ad] \
            pd      [dict get $parameters pd] \
            as      [dict get $parameters as] \
            ps      [dict get $parameters ps]
}

proc balance::Capacitor {where fields card} {
    if {[llength $fields] != 4} {
        Fail "$where: a capacitor needs two nets and a value, got \"$card\""
    }
    lassign $fields name first second text
    set first  [Net $where $first]
    set second [Net $where $second]
    if {$first eq $second} {
        Fail "$where: capacitor $name has both ends on [string toupper $first]"
    }
    dict create name $name first $first second $second \
            value [Value "$where, capacitor $name" $text] card $card
}

proc balance::read_netlist {file_name} {
    set cards [cards $file_name [Read $file_name]]

    set state       before
    set cell        ""
    set ports       {}
    set devices     {}
    set capacitors  {}
    set names       [dict create]
    set nets        [dict create]

    # Cards in order
    foreach entry $cards {
        lassign $entry number card
        set where   "$file_name line $number"
        set fields  [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $fields 0]]

        switch -glob -- $state,$keyword {
            before,.subckt {
                if {[llength $fields] < 2} {
                    Fail "$where: .subckt without a name"
                }
                set cell  [lindex $fields 1]
                foreach port [lrange $fields 2 end] {
                    set port [Net $where $port]
                    lappend ports $port
                    dict set nets $port 1
                }
                set state inside
            }
            inside,.subckt {
                Fail "$where: .subckt inside .subckt $cell"
            }
            inside,.ends {
                if {[llength $fields] > 2
                        || ([llength $fields] == 2
                            && ![string equal -nocase [lindex $fields 1] $cell])} {
                    Fail "$where: \"$card\" does not close .subckt $cell"
                }
                set state after
            }
            after,.end {
                set state end
            }
            inside,x* {
                set device [Device $where $fields]
                set name   [string tolower [dict get $device name]]
                if {[dict exists $names $name]} {
                    Fail "$where: element [dict get $device name] is named twice"
                }
                dict set names $name 1
                foreach terminal {drain gate source bulk} {
                    dict set nets [dict get $device $terminal] 1
                }
                lappend devices $device
            }
            inside,c* {
                set capacitor [Capacitor $where $fields $card]
                set name      [string tolower [dict get $capacitor name]]
                if {[dict exists $names $name]} {
                    Fail "$where: element [dict get $capacitor name] is named twice"
                }
                dict set names $name 1
                dict set nets [dict get $capacitor first]  1
                dict set nets [dict get $capacitor second] 1
                lappend capacitors $capacitor
            }
            before,* {
                Fail "$where: \"$card\" comes before .subckt"
            }
            after,* -
            end,* {
                Fail "$where: \"$card\" follows the end of .subckt $cell"
            }
            default {
                Fail "$where: cannot read \"$card\""
            }
        }
    }

    # Unclosed cell
    switch -- $state {
        before {
            Fail "$file_name holds no .subckt"
        }
        inside {
            Fail "$file_name has no .ends for .subckt $cell"
        }
    }

    dict create cell $cell ports $ports nets [dict keys $nets] \
            devices $devices capacitors $capacitors
}

# ---------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------

proc balance::wiring {netlist net} {
    set net   [string tolower $net]
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        if {[dict get $capacitor first] eq $net
                || [dict get $capacitor second] eq $net} {
            set total [expr {$total + [dict get $capacitor value]}]
        }
    }
    return $total
}

proc balance::junction {netlist net} {
    set net        [string tolower $net]
    set area       0.0
    set perimeter  0.0
    foreach device [dict get $netlist devices] {
        if {[dict get $device drain] eq $net} {
            set area       [expr {$area + [dict get $device ad]}]
            set perimeter  [expr {$perimeter + [dict get $device pd]}]
        }
        if {[dict get $device source] eq $net} {
            set area       [expr {$area + [dict get $device as]}]
            set perimeter  [expr {$perimeter + [dict get $device ps]}]
        }
    }
    list $area $perimeter
}

proc balance::couplings {netlist} {
    # Parallel capacitors add
    set table [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        set key [lsort [list [dict get $capacitor first] \
                             [dict get $capacitor second]]]
        dict set table $key [expr {[Coupling $table {*}$key]
                                   + [dict get $capacitor value]}]
    }
    return $table
}

proc balance::Coupling {table first second} {
    set key [lsort [list $first $second]]
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return 0.0
}

# ---------------------------------------------------------------------
# Items
# ---------------------------------------------------------------------

proc balance::Item {kind unit first second first_value second_value} {
    dict create kind $kind unit $unit \
            first [string toupper $first] second [string toupper $second] \
            first_value $first_value second_value $second_value
}

proc balance::Link {first second} {
    return "$first-$second"
}

proc balance::mirror_sets {netlist names} {
    variable pairs

    if {![string is list $names]} {
        Fail "-mirror takes a list of net names, got \"$names\""
    }
    if {[llength $names] % 2 != 0} {
        Fail "-mirror needs nets in twos, got [llength $names]:\
                [string toupper $names]"
    }

    set taken [concat {*}$pairs]
    set seen  {}
    set sets  {}
    foreach {first second} [string tolower $names] {
        foreach net [list $first $second] {
            if {$net in $taken} {
                Fail "-mirror names [string toupper $net], which is a\
                        matched pair net"
            }
            if {$net in $seen} {
                Fail "-mirror names [string toupper $net] twice"
            }
            if {$net ni [dict get $netlist nets]} {
                Fail "-mirror net [string toupper $net] is not in\
                        the netlist"
            }
            lappend seen $net
        }
        lappend sets [list $first $second]
    }
    return $sets
}

proc balance::items {netlist sets} {
    variable pairs

    # Pair nets present
    foreach pair $pairs {
        foreach net $pair {
            if {$net ni [dict get $netlist nets]} {
                Fail "pair net [string toupper $net] is not in the netlist"
            }
        }
    }

    set table   [couplings $netlist]
    set special [concat {*}$pairs {*}$sets]
    set items   {}

    for {set index 0} {$index < [llength $pairs]} {incr index} {
        lassign [lindex $pairs $index] first second

        # Own capacitance and junctions
        lappend items [Item wiring fF $first $second \
                [expr {1e15 * [wiring $netlist $first]}] \
                [expr {1e15 * [wiring $netlist $second]}]]
        lassign [junction $netlist $first]  first_area  first_perimeter
        lassign [junction $netlist $second] second_area second_perimeter
        lappend items [Item area um2 $first $second $first_area $second_area]
        lappend items [Item perimeter um $first $second \
                $first_perimeter $second_perimeter]

        # Inner coupling
        lappend items [Item within fF [Link $first $second] "" \
                [expr {1e15 * [Coupling $table $first $second]}] ""]

        # Outside couplings
        set outside {}
        dict for {key value} $table {
            foreach net $key {
                if {$net ni $special && $net ni $outside
                        && ($first in $key || $second in $key)} {
                    lappend outside $net
                }
            }
        }
        foreach net [lsort -dictionary $outside] {
            lappend items [Item outside fF \
                    [Link $first $net] [Link $second $net] \
                    [expr {1e15 * [Coupling $table $first $net]}] \
                    [expr {1e15 * [Coupling $table $second $net]}]]
        }

        # Mirror couplings
        foreach other [concat [lrange $pairs 0 $index-1] $sets] {
            lassign $other near far
            foreach {one two} [list $near $far $far $near] {
                lappend items [Item mirror fF \
                        [Link $first $one] [Link $second $two] \
                        [expr {1e15 * [Coupling $table $first $one]}] \
                        [expr {1e15 * [Coupling $table $second $two]}]]
            }
        }
    }
    return $items
}

# ---------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------

proc balance::Value_text {value} {
    if {$value eq ""} {
        return -
    }
    format %.4f $value
}

proc balance::Label {item} {
    set label "[dict get $item kind] [dict get $item first]"
    if {[dict get $item second] ne ""} {
        append label " against [dict get $item second]"
    }
    return $label
}

proc balance::report {items} {
    set rows    [list {check first value second value unit difference verdict}]
    set failed  0
    set worst   -1.0
    set label   ""

    # Rows and verdicts
    foreach item $items {
        set first_value   [dict get $item first_value]
        set second_value  [dict get $item second_value]

        if {[dict get $item kind] eq "within"} {
            set difference -
            set verdict    report
        } else {
            set share      [percent $first_value $second_value]
            set difference [format %.2f%% $share]
            if {[agree $first_value $second_value]} {
                set verdict ok
            } else {
                set verdict FAIL
                incr failed
            }
            if {$share > $worst} {
                set worst $share
                set label [Label $item]
            }
        }

        set second [dict get $item second]
        if {$second eq ""} {
            set second -
        }
        lappend rows [list [dict get $item kind] [dict get $item first] \
                [Value_text $first_value] $second \
                [Value_text $second_value] [dict get $item unit] \
                $difference $verdict]
    }

    # Column widths
    set widths {}
    foreach column [lindex $rows 0] {
        lappend widths 0
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column],
                                            [string length $cell])}]
            incr column
        }
    }

    # Left text, right figures
    set sides {- - "" - "" - "" -}
    foreach row $rows {
        set line {}
        foreach cell $row width $widths side $sides {
            lappend line [format "%${side}${width}s" $cell]
        }
        puts [string trimright [join $line "  "]]
    }

    # Closing line
    if {$failed == 0} {
        puts [format "pair balance: PASS, worst %.2f%% (%s)" $worst $label]
        return 0
    }
    puts [format "pair balance: FAIL, %d items past 2%%, worst %.2f%% (%s)" \
            $failed $worst $label]
    return 1
}

# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

proc balance::options {arguments} {
    variable usage

    set options [dict create mirror {}]
    set given   {}
    while {[llength $arguments] > 0
            && [string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -mirror {
                if {[llength $arguments] == 0} {
                    Fail "-mirror needs a list of nets\n$usage"
                }
                if {$option in $given} {
                    Fail "$option is given twice\n$usage"
                }
                lappend given $option
                set arguments [lassign $arguments value]
                dict set options mirror $value
            }
            default {
                Fail "unknown option $option\n$usage"
            }
        }
    }
    if {[llength $arguments] != 1} {
        Fail "one netlist is needed, got [llength $arguments]\n$usage"
    }
    dict set options netlist [lindex $arguments 0]
    return $options
}

proc balance::main {arguments} {
    # Netlist and items
    if {[catch {
        set options [options $arguments]
        set netlist [read_netlist [dict get $options netlist]]
        set sets    [mirror_sets $netlist [dict get $options mirror]]
        set items   [items $netlist $sets]
    } message]} {
        puts stderr "pair balance: cannot run, $message"
        return 2
    }

    # An error while printing is a crash of the check, never a verdict.
    if {[catch {report $items} status]} {
        puts stderr "pair balance: cannot run, $status"
        return 2
    }
    return $status
}

# Sourced by the AC comparison for its reader, the script runs only when
# it is the program itself.
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [balance::main $::argv]
}
