# ---------------------------------------------------------------------
# layout.test    Primitives drawn in batch Magic
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
# Without PDK_ROOT every case below fails on the missing rc file.
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

# Runs Magic on a script and returns {exit-status output}.
proc magic_run {arguments} {
    global magicrc root
    set command [list magic -dnull -noconsole -rcfile $magicrc {*}$arguments]
    set status [catch {exec -ignorestderr {*}$command < /dev/null 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code $output
}

proc probe_lines {output tag} {
    set found {}
    foreach line [split $output "\n"] {
        if {[string match "$tag *" $line]} {
            lappend found [string range $line [string length $tag]+1 end]
        }
    }
    return $found
}

# Mean x and y of the units of one letter in a drawn pair.
proc drawn_centroid {places cell letter} {
    set count 0
    set x_sum 0
    set y_sum 0
    foreach place $places {
        lassign $place name found x y
        if {$name eq $cell && $found eq $letter} {
            incr count
            incr x_sum $x
            incr y_sum $y
        }
    }
    if {$count == 0} {
        error "no unit $letter in $cell"
    }
    list $count [expr {double($x_sum) / $count}] [expr {double($y_sum) / $count}]
}

set scratch [file join [::tcltest::temporaryDirectory] probe_[pid]]
file mkdir $scratch
cd $root
lassign [magic_run [list [file join $root tests cases draw_probe.tcl] $scratch]] \
    probe_status probe_output
set refusals [probe_lines $probe_output REFUSED]
set drawn    [probe_lines $probe_output DRAWN]
set places   [probe_lines $probe_output PLACE]

proc refusal_of {label} {
    global refusals
    foreach line $refusals {
        if {[lindex [split $line |] 0] eq "$label "} {
            return [string trim [join [lrange [split $line |] 1 end] |]]
        }
    }
    return "not refused"
}

# ---------------------------------------------------------------------
# Refused parameters draw no cell
# ---------------------------------------------------------------------

test probe-ran {the probe script ran to its end in Magic} -body {
    list $probe_status [llength $drawn]
} -result {0 7}

foreach {label pattern} {
    fingers3  {diffpair: fingers must be an even integer of at least 2, got 3 | new cells: 0}
    nokit     {diffpair: kit must be sky130A, got nokit | new cells: 0}
    device    {diffpair: unknown device, got nfet_99v9 | new cells: 0}
    width     {diffpair: w * | new cells: 0}
    offgrid   {diffpair: w * grid* | new cells: 0}
    garbled   {diffpair: l * abc | new cells: 0}
    ringtype  {guardring: type must be p or n, got q | new cells: 0}
    ringkit   {guardring: kit must be sky130A, got nokit | new cells: 0}
    ringbox   {guardring: box must be at least 1.0 um wide inside* | new cells: 0}
    unitsize    {unit M1: w must be at least 0.42 um for sky130_fd_pr__nfet_01v8, got 0.3 | new cells: 0}
    unitmissing {unit: l is missing from * | new cells: 0}
    lonenet     {mildlatch: net * has one terminal and is not kept for a port | new cells: 0}
    railrow     {mildlatch: rail VSS has a terminal in row 1, outside its rows 0 | new cells: 0}
} {
    test refused-$label "bad parameters ($label) stop with a clear error and no cell" -body {
        string match $pattern [refusal_of $label]
    } -result 1
}

# ---------------------------------------------------------------------
# Drawn pairs are common centroid
# ---------------------------------------------------------------------

foreach {fingers rows} {2 1  4 1  2 2  4 2  6 2} {
    set cell pair_${fingers}_$rows
    test centroid-$cell "the drawn units of A and B share one centroid ($cell)" -body {
        lassign [drawn_centroid $places $cell A] count_a ax ay
        lassign [drawn_centroid $places $cell B] count_b bx by
        list $count_a $count_b [expr {abs($ax - $bx) <= 1}] [expr {abs($ay - $by) <= 1}]
    } -result [list $fingers $fingers 1 1]

    test dummies-$cell "each row of $cell ends in a dummy at both sides" -body {
        set rows_seen [dict create]
        foreach place $places {
            lassign $place name letter x y
            if {$name eq $cell} {
                dict lappend rows_seen $y [list $x $letter]
            }
        }
        set ends {}
        dict for {y units} $rows_seen {
            set sorted [lsort -integer -index 0 $units]
            lappend ends [lindex $sorted 0 1][lindex $sorted end 1]
        }
        lsort -unique $ends
    } -result DD
}

test ports-diffpair {a drawn pair has the seven ports in order} -body {
    lindex [probe_lines $probe_output PORTS] 0
} -result {pair_4_1 DA GA SA DB GB SB DUMMY}

test ports-guardring {a drawn ring has its one tap port} -body {
    lindex [probe_lines $probe_output PORTS] 1
} -result {ring_n TAP}

test ports-no-dummies {a pair drawn without dummies has no DUMMY port} -body {
    lindex [probe_lines $probe_output PORTS] 2
} -result {pair_nodummy DA GA SA DB GB SB}

# ---------------------------------------------------------------------
# Build wrapper
# ---------------------------------------------------------------------

test build-refused {a cell script whose primitive is refused fails the build and leaves no GDS} -body {
    set work [file join [::tcltest::temporaryDirectory] broken_[pid]]
    file mkdir $work
    set here [pwd]
    cd $work
    lassign [magic_run [list [file join $root layout build.tcl] \
                             [file join $root tests cases broken_layout.tcl]]] code output
    cd $here
    set left [file exists [file join $work build gds broken_layout.gds]]
    file delete -force $work
    list $code $left [string match "*layout: broken_layout: diffpair: fingers*" $output]
} -result {1 0 1}

test build-missing-script {a missing cell script fails the build} -body {
    set work [file join [::tcltest::temporaryDirectory] missing_[pid]]
    file mkdir $work
    set here [pwd]
    cd $work
    lassign [magic_run [list [file join $root layout build.tcl] no_such_cell.tcl]] code output
    cd $here
    file delete -force $work
    set code
} -result 1

file delete -force $scratch
cleanupTests
