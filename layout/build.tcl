# ---------------------------------------------------------------------
# build.tcl    Runs one layout script in batch Magic
# ---------------------------------------------------------------------

# Magic carries on after a Tcl error in a script named on its command
# line and exits 0, so the script runs under catch here and a failure
# leaves Magic with a non-zero status and no GDS.

set script [lindex $argv end]
set cell   [file rootname [file tail $script]]
set gds    [file join build gds $cell.gds]

file delete -force $gds
source [file join [file dirname [info script]] .. lib mildlatch.tcl]
set mildlatch::scratch [file join [pwd] build scratch $cell]
file delete -force $mildlatch::scratch

if {[catch {source $script} message options]} {
    puts stderr "layout: $cell: $message"
    puts stderr [dict get $options -errorinfo]
    file delete -force $gds
    exit 1
}
if {![file exists $gds]} {
    puts stderr "layout: $cell: the script wrote no $gds"
    exit 1
}
quit -noprompt
