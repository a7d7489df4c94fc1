# ---------------------------------------------------------------------
# probe_attempt.tcl    Runs one drawing of a probe and reports it
# ---------------------------------------------------------------------

# Prints DRAWN with the result, or REFUSED with the error code, the
# message and the number of cells the failed attempt left behind.
proc attempt {label script} {
    set before [cellname list allcells]
    if {[catch {uplevel 1 $script} message options]} {
        set made {}
        foreach cell [cellname list allcells] {
            if {$cell ni $before} {
                lappend made $cell
            }
        }
        set code [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : ""}]
        puts "REFUSED $label | $code | $message | new cells: [llength $made]"
        return 0
    }
    puts "DRAWN $label | $message"
    return 1
}
