# ---------------------------------------------------------------------
# lef.tcl    Writes the LEF abstract of one built layout
# ---------------------------------------------------------------------

# Magic carries on after a Tcl error in a script named on its command
# line and exits 0, so the work runs under catch and a failure leaves
# Magic with a non-zero status and no LEF.

package require sha256

namespace eval abstract {

    # Direction and use of each port, by the port's name less its index
    variable pins {
        BL    {input   analog}
        BLB   {input   analog}
        RST   {input   signal}
        SAE   {input   signal}
        Q     {output  signal}
        VDD   {inout   power}
        VSS   {inout   ground}
    }
}

# ---------------------------------------------------------------------
# Digest of the inputs
# ---------------------------------------------------------------------

# The same text as sha256sum prints for the files in sorted order, and
# its own sha256, so that the digest can be checked from a shell.
proc abstract::digest {files} {
    set listing ""
    foreach path [lsort -unique $files] {
        if {![file isfile $path]} {
            error "lef: input $path does not exist"
        }
        append listing "[sha2::sha256 -hex -filename $path]  $path\n"
    }
    return [sha2::sha256 -hex $listing]
}

# ---------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------

proc abstract::set_pins {cell} {
    variable pins

    set count 0
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        regsub {\[[0-9]+\]$} $name {} base
        if {![dict exists $pins $base]} {
            error "lef: $cell port $name has no direction and use"
        }
        lassign [dict get $pins $base] direction use
        port $index class $direction
        port $index use $use
        incr count
        if {$index == [port last]} {
            break
        }
    }
    if {$count == 0} {
        error "lef: $cell has no ports"
    }
    return $count
}

# ---------------------------------------------------------------------
# Abstract
# ---------------------------------------------------------------------

proc abstract::write {cell gds output inputs} {
    set digest [digest $inputs]
    set scratch $output.magic

    gds readonly true
    gds read $gds
    load $cell
    select top cell
    set count [set_pins $cell]

    # Only the labelled shapes become PIN; the rest of each net's metal
    # goes to OBS with the wiring of the cell.
    file delete -force $scratch
    lef write $scratch -pinonly
    if {![file exists $scratch]} {
        error "lef: Magic wrote no abstract of $cell"
    }

    set channel [open $scratch r]
    set body [read $channel]
    close $channel
    file delete $scratch

    set rule [string repeat - 69]
    set channel [open $output w]
    puts $channel "# $rule"
    puts $channel "# [file tail $output]    Abstract of $cell, $count pins"
    puts $channel "# $rule"
    puts $channel "# Written by layout/lef.tcl with Magic lef write -pinonly from $gds."
    puts $channel "# sha256 of the inputs $digest"
    foreach path [lsort -unique $inputs] {
        puts $channel "#     $path"
    }
    puts -nonewline $channel $body
    close $channel
}

# ---------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------

foreach name {LEF_CELL LEF_GDS LEF_OUTPUT LEF_INPUTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "lef: $name is not set"
        exit 1
    }
}
file delete -force $::env(LEF_OUTPUT)
if {[catch {abstract::write $::env(LEF_CELL) $::env(LEF_GDS) $::env(LEF_OUTPUT) \
                $::env(LEF_INPUTS)} message options]} {
    puts stderr "lef: $::env(LEF_CELL): $message"
    puts stderr [dict get $options -errorinfo]
    file delete -force $::env(LEF_OUTPUT)
    exit 1
}
quit -noprompt
