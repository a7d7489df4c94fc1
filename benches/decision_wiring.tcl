#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# decision_wiring.tcl    Bench decks at the kit's wiring capacitance corners
# ---------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] \
        model spicerun.tcl]

namespace eval decision_wiring {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable deck       [file join $root benches decision.sp]
    variable factors    [file join $root check wiring_factors.tcl]
    variable sides      {high low typical}
    variable copy_name  cells_scaled.spice
    variable stem       decision_wiring
    variable title      "puf_sa decision time with the wiring capacitors scaled"
    variable usage      "usage: tclsh benches/decision_wiring.tcl ?-deck DECK?"

    variable shifts {
        t     12
        g      9
        meg    6
        k      3
        m     -3
        u     -6
        n     -9
        p    -12
        f    -15
        a    -18
    }
}

# ---------------------------------------------------------------------
# Values and files
# ---------------------------------------------------------------------

proc decision_wiring::Fail {kind message} {
    return -code error -errorcode [list DECISION_WIRING $kind] $message
}

# Digits and exponent go through scan, which reads decimal only, and in
# one piece, so that 2.1f reads as the same double as 2.1e-15. A lone f
# is femto, as in SPICE, and an f after a scale is the farad.
proc decision_wiring::value {text} {
    variable shifts

    set pattern {^([-+]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?(meg|[tgkmunpfa])?f?$}
    if {![regexp -nocase $pattern $text -> sign digits exponent suffix]} {
        Fail VALUE "\"$text\" is not a number"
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
        Fail VALUE "\"$text\" is out of range"
    }
    if {$sign eq "-"} {
        set value [expr {-$value}]
    }
    return [expr {double($value)}]
}

# Plain e-notation to ten significant digits without trailing zeros, so
# that a value of up to ten digits times 1.0 is written as it was read.
proc decision_wiring::spice_number {value} {
    regexp {^(-?[0-9])\.([0-9]*)(e.*)$} [format %.9e $value] -> lead fraction exponent
    set fraction [string trimright $fraction 0]
    if {$fraction eq ""} {
        return $lead$exponent
    }
    return $lead.$fraction$exponent
}

proc decision_wiring::Read {file_name} {
    if {![file isfile $file_name]} {
        Fail FILE "$file_name does not exist or is not a file"
    }
    if {[catch {open $file_name r} channel]} {
        Fail FILE "cannot read $file_name: $channel"
    }
    try {
        fconfigure $channel -translation binary
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        Fail FILE "$file_name is empty"
    }
    return $text
}

proc decision_wiring::Write {file_name contents} {
    set channel [open $file_name w]
    try {
        fconfigure $channel -translation binary
        puts -nonewline $channel $contents
    } finally {
        close $channel
    }
}

# ---------------------------------------------------------------------
# Side of the wiring corner
# ---------------------------------------------------------------------

# The header includes the kit's rescap file of the corner and its __lin
# twin. The cap word of that file names the side, and any other file of
# the same folder, such as the cap_vpp models, is passed over.
proc decision_wiring::side {file_name text} {
    variable sides

    set kits   [dict create]
    set twins  [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            continue
        }
        set tail [file tail $path]
        if {[file tail [file dirname $path]] ne "rescap" || ![string match res_* $tail]} {
            continue
        }
        if {![regexp {^res_([A-Za-z]+)__cap_([A-Za-z]+)(__lin)?\.spice$} $tail \
                -> res cap twin]} {
            Fail HEADER "$file_name line $number: cannot read the corner of $tail"
        }
        if {$twin eq ""} {
            dict set kits $tail [list $res $cap]
        } else {
            dict set twins $tail [list $res $cap]
        }
    }

    # One corner
    switch -- [dict size $kits] {
        0 {
            Fail HEADER "$file_name includes no rescap/res_*__cap_*.spice of the kit"
        }
        1 {}
        default {
            Fail HEADER "$file_name includes [join [dict keys $kits] { and }],\
                    which are different corners"
        }
    }
    lassign [dict values $kits] corner
    dict for {tail pair} $twins {
        if {$pair ne $corner} {
            Fail HEADER "$file_name includes $tail, which is not the twin of\
                    [dict keys $kits]"
        }
    }
    set cap [lindex $corner 1]
    if {$cap ni $sides} {
        Fail HEADER "$file_name includes [dict keys $kits], whose cap corner\
                \"$cap\" is none of [join $sides {, }]"
    }
    return $cap
}

# ---------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------

# Returns the cell, the lines and the capacitor cards of the extracted
# netlist. Each card gives its line index, name, nets and value in F.
proc decision_wiring::read_netlist {file_name} {
    set lines      [split [Read $file_name] \n]
    set cell       ""
    set capacitors {}
    set previous   ""
    set number     0

    foreach line $lines {
        incr number
        set where   "$file_name line $number"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }

        # A continued capacitor card would hide its value from the scaling.
        if {[string index $trimmed 0] eq "+"} {
            if {$previous ne ""} {
                Fail NETLIST "$where continues capacitor $previous, and a\
                        capacitor card must stand on one line"
            }
            continue
        }
        set previous ""

        set fields [regexp -all -inline {\S+} $trimmed]
        set name   [lindex $fields 0]
        if {[string equal -nocase $name .subckt]} {
            if {$cell ne ""} {
                Fail NETLIST "$where: a second .subckt after $cell"
            }
            set cell [lindex $fields 1]
            if {$cell eq ""} {
                Fail NETLIST "$where: .subckt without a name"
            }
            continue
        }
        if {[string index $name 0] ni {C c}} {
            continue
        }

        if {[llength $fields] != 4} {
            Fail NETLIST "$where: capacitor $name needs two nets and a value,\
                    got \"$trimmed\""
        }
        lassign $fields name first second text
        if {[catch {value $text} farads]} {
            Fail NETLIST "$where: capacitor $name has the value \"$text\",\
                    which cannot be read"
        }
        lappend capacitors [dict create index [expr {$number - 1}] name $name \
                nets [list $first $second] farads $farads]
        set previous $name
    }

    if {$cell eq ""} {
        Fail NETLIST "$file_name holds no .subckt"
    }
    if {[llength $capacitors] == 0} {
        Fail NETLIST "$file_name holds no capacitor, so it was extracted\
                without wiring capacitance"
    }
    dict create cell $cell lines $lines capacitors $capacitors
}

proc decision_wiring::nets {netlist} {
    set nets {}
    foreach card [dict get $netlist capacitors] {
        lappend nets {*}[dict get $card nets]
    }
    lsort -dictionary -unique $nets
}

# ---------------------------------------------------------------------
# Factors
# ---------------------------------------------------------------------

# Sourced on first use, so that the typical side, which needs no
# extraction, runs without it.
proc decision_wiring::load_factors {} {
    variable factors
    if {[info commands ::wiring::factors] ne ""} {
        return
    }
    if {[catch {uplevel #0 [list source $factors]} message]} {
        Fail FACTORS "cannot load $factors: $message"
    }
    if {[info commands ::wiring::factors] eq ""} {
        Fail FACTORS "$factors defines no wiring::factors"
    }
}

# Returns a dict of net and its factor and source at one side. Every
# net is 1.0 at the typical side.
proc decision_wiring::net_factors {side nets {factors {}}} {
    set chosen [dict create]
    foreach net $nets {
        if {$side eq "typical"} {
            dict set chosen $net [list 1.0 typical]
            continue
        }
        if {![dict exists $factors nets $net $side]} {
            Fail FACTORS "wiring::factors gives no $side factor for net $net"
        }
        set factor [dict get $factors nets $net $side]
        if {![string is double -strict $factor] || !($factor > 0 && $factor < Inf)} {
            Fail FACTORS "the $side factor of net $net is \"$factor\", not a\
                    positive number"
        }
        set source fallback
        if {[dict exists $factors nets $net weighted]
                && [dict get $factors nets $net weighted] eq "1"} {
            set source layers
        }
        dict set chosen $net [list [expr {double($factor)}] $source]
    }
    return $chosen
}

# The larger factor of the two nets at the high side and the smaller at
# the low side, so each end of a coupling capacitor is covered.
proc decision_wiring::card_factor {side chosen nets} {
    lassign $nets first second
    set one [lindex [dict get $chosen $first] 0]
    set two [lindex [dict get $chosen $second] 0]
    if {$side eq "low"} {
        return [expr {min($one, $two)}]
    }
    expr {max($one, $two)}
}

proc decision_wiring::print_factors {channel side chosen} {
    puts $channel "wiring factors at the $side side"
    puts $channel [format "    %-16s %8s    %s" net factor from]
    dict for {net pair} $chosen {
        lassign $pair factor source
        puts $channel [format "    %-16s %8.4f    %s" $net $factor $source]
    }
}

# ---------------------------------------------------------------------
# Scaled copy
# ---------------------------------------------------------------------

# Returns the text of the scaled copy and both totals in F. Only the
# value of a capacitor card changes, and every other byte stays.
proc decision_wiring::scale {netlist side chosen} {
    set lines    [dict get $netlist lines]
    set original 0.0
    set scaled   0.0
    foreach card [dict get $netlist capacitors] {
        set index  [dict get $card index]
        set farads [dict get $card farads]
        set value  [expr {$farads * [card_factor $side $chosen [dict get $card nets]]}]
        regexp {^(\s*(?:\S+\s+){3})\S+(\s*)$} [lindex $lines $index] -> head tail
        lset lines $index "$head[spice_number $value]$tail"
        set original [expr {$original + $farads}]
        set scaled   [expr {$scaled + $value}]
    }
    dict create text [join $lines \n] original $original scaled $scaled
}

# ---------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------

# Assembled as signoff assembles a deck bench: the header, the cells and
# the deck without its title line. The header's parameters follow once
# more before .end, because ngspice keeps the last value of a parameter
# and the deck sets a vdd of its own.
proc decision_wiring::deck {header_text cells deck_text {title ""}} {
    if {$title eq ""} {
        set title $decision_wiring::title
    }

    set body {}
    foreach line [lrange [split $deck_text \n] 1 end] {
        if {[string equal -nocase [string trim $line] .end]} {
            break
        }
        lappend body $line
    }
    set parameters [lsearch -all -inline -regexp [split $header_text \n] {(?i)^\s*\.param\s}]

    set text "$title\n"
    append text [string trimright $header_text \n]\n
    append text ".include \"$cells\"\n"
    append text [join $body \n]\n
    foreach line $parameters {
        append text $line\n
    }
    append text ".end\n"
}

# Returns the figures that the deck's control block prints and the
# notices that it echoes in their place, such as a wrong bit read.
proc decision_wiring::outputs {file_name text} {
    set figures {}
    set notices {}
    set inside  0
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.control\M} $trimmed]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.endc\M} $trimmed]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^print\s+([A-Za-z_]\w*)$} $trimmed -> name]} {
            lappend figures [string tolower $name]
        } elseif {[regexp -nocase {^echo\s+(.*\mand no\M.*\mprinted)$} $trimmed -> notice]} {
            lappend notices $notice
        }
    }
    if {[llength $figures] == 0} {
        Fail DECK "$file_name prints no figure with print in a control block"
    }
    dict create figures [lsort -unique $figures] notices $notices
}

# A variable that the deck expands in a notice, $name or $&name, stands
# for any one word of the output.
proc decision_wiring::notice_pattern {notice} {
    regsub -all {[][{}()*+?.\\^$|]} $notice {\\&} escaped
    regsub -all {\\\$&?[A-Za-z_]\w*} $escaped {\\S+} pattern
    return "^\\s*$pattern\\s*\$"
}

# ---------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------

# Runs the deck with one thread in the folder and returns the log. A
# non-zero exit, an error line or a checkvalid warning stops the bench.
proc decision_wiring::simulate {folder deck {command ngspice} {stem ""}} {
    if {$stem eq ""} {
        set stem $decision_wiring::stem
    }
    set deck_name $stem.sp
    set log_name  $stem.log

    set program [auto_execok $command]
    if {$program eq ""} {
        Fail NGSPICE "ngspice command \"$command\" not found"
    }
    Write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    Write [file join $folder $deck_name] $deck

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$program -b $deck_name << {} >& $log_name} message]
    } finally {
        cd $here
    }
    set output ""
    if {[file isfile [file join $folder $log_name]]} {
        set channel [open [file join $folder $log_name] r]
        set output [read $channel]
        close $channel
    }

    set found [lsearch -all -inline -regexp [split $output \n] $::spicerun::errors]
    if {$status != 0} {
        set last [lrange [split [string trim $output] \n] end-4 end]
        if {[llength $last] == 0} {
            set last [list $message]
        }
        Fail NGSPICE "ngspice failed: [join [concat [lrange $found 0 4] $last] { | }]"
    }
    if {[llength $found] > 0} {
        Fail NGSPICE "ngspice reported an error: [join [lrange $found 0 4] { | }]"
    }
    return $output
}

# Returns {notice LINE} when the deck echoed a notice in place of its
# figures, else {figures {NAME TEXT ...}} with each value as printed.
proc decision_wiring::figures {output outputs} {
    set lines   [split $output \n]
    set figures [dict get $outputs figures]
    set notices [dict get $outputs notices]

    # Notice
    foreach notice $notices {
        set line [lsearch -inline -regexp $lines [notice_pattern $notice]]
        if {$line ne ""} {
            return [list notice [string trim $line]]
        }
    }

    # Figures
    set found   {}
    set missing {}
    foreach name $figures {
        set matches [regexp -all -inline -line -nocase "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $output]
        if {[llength $matches] == 0} {
            lappend missing $name
            continue
        }
        if {[llength $matches] > 2} {
            Fail OUTPUT "ngspice printed $name [expr {[llength $matches] / 2}] times"
        }
        set text [lindex $matches 1]
        if {[catch {value $text}]} {
            Fail OUTPUT "ngspice printed $name = $text, which is not a number"
        }
        lappend found $name $text
    }
    if {[llength $missing] > 0} {
        set labels {}
        foreach notice $notices {
            set label [regsub { and no .*$} $notice {}]
            lappend labels [regsub -all {\$&?[A-Za-z_]\w*} $label N]
        }
        set message "ngspice printed no [join $missing { and no }]"
        if {[llength $labels] > 0} {
            append message " and no [join $labels { or }] notice"
        }
        Fail OUTPUT $message
    }
    list figures $found
}

# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

proc decision_wiring::Environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        Fail ENVIRONMENT "$name is not set, so the bench is not under signoff sim"
    }
    return $::env($name)
}

# The chosen deck, the decision deck when no option is given
proc decision_wiring::options {arguments} {
    variable deck
    variable usage

    if {[llength $arguments] == 0} {
        return $deck
    }
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "-deck"} {
        Fail USAGE "cannot read the options \"$arguments\"; $usage"
    }
    set chosen [lindex $arguments 1]
    if {[string trim $chosen] eq ""} {
        Fail USAGE "-deck needs a file name; $usage"
    }
    file normalize $chosen
}

proc decision_wiring::run {{command ngspice} {channel stdout} {deck_file ""}} {
    variable root
    variable deck
    variable copy_name

    if {$deck_file eq ""} {
        set deck_file $deck
    }

    set header  [file normalize [Environment SIGNOFF_HEADER]]
    set netlist [file normalize [Environment SIGNOFF_NETLIST]]
    set folder  [file normalize [Environment SIGNOFF_DIR]]
    if {![file isdirectory $folder]} {
        Fail ENVIRONMENT "SIGNOFF_DIR $folder is not a folder"
    }

    set header_text [Read $header]
    set side        [side $header $header_text]
    set cells       [read_netlist $netlist]
    set nets        [nets $cells]
    set cell        [dict get $cells cell]

    # Deck
    set deck_text [Read $deck_file]
    set outputs   [outputs $deck_file $deck_text]
    set stem      [file rootname [file tail $deck_file]]_wiring
    set title     "[string trim [lindex [split $deck_text \n] 0]], wiring capacitors scaled"

    # Factors
    if {$side eq "typical"} {
        set chosen [net_factors typical $nets]
    } else {
        load_factors
        set factors [wiring::factors [file join $root build gds $cell.gds] $cell \
                [file join $folder wiring] $netlist]
        set chosen [net_factors $side $nets $factors]
    }
    print_factors $channel $side $chosen

    # Scaled copy
    set scaled [scale $cells $side $chosen]
    set copy   [file join $folder $copy_name]
    Write $copy [dict get $scaled text]
    set original [dict get $scaled original]
    if {!($original > 0)} {
        Fail NETLIST "the capacitors of $netlist add up to $original F"
    }
    puts $channel [format "wiring_fF = %.4f" [expr {$original * 1e15}]]
    puts $channel [format "wiring_scaled_fF = %.4f" [expr {[dict get $scaled scaled] * 1e15}]]
    puts $channel [format "wiring_ratio = %.4f" [expr {[dict get $scaled scaled] / $original}]]

    # Figures of the deck
    set output [simulate $folder [deck $header_text $copy $deck_text $title] $command $stem]
    lassign [figures $output $outputs] kind found
    if {$kind eq "notice"} {
        puts $channel $found
        return
    }
    foreach {name text} $found {
        puts $channel "$name = $text"
    }
}

proc decision_wiring::main {arguments} {
    if {[catch {run ngspice stdout [options $arguments]} message]} {
        flush stdout
        puts stderr "decision_wiring: $message"
        return 1
    }
    return 0
}

# Sourced by its tests, the script runs only when it is the program itself.
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [decision_wiring::main $::argv]
}
