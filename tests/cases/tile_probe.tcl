# ---------------------------------------------------------------------
# tile_probe.tcl    Draws tiles in Magic and prints what came out
# ---------------------------------------------------------------------

# A gds run reads back the GDS file that a draw run wrote before it.
set mode    [lindex $argv end-1]
set scratch [file normalize [lindex $argv end]]
source [file join [file dirname [file normalize [info script]]] .. .. lib mildlatch.tcl]

# Magic loads a cell from a .mag file of that name in the working
# folder, so the probe works in its own scratch folder.
cd $scratch
set saved [file join $scratch saved]
file mkdir $saved
set mildlatch::scratch [file join $scratch mag_$mode]
load probe_top

source [file join [file dirname [file normalize [info script]]] probe_attempt.tcl]

proc save_copy {cell} {
    global saved
    load $cell
    cellname filepath $cell $saved
    save
    load probe_top
}

proc um_grid {units} {
    expr {round([mildlatch::um $units] / 0.005) * 0.005}
}

# Draws one tile set and prints its places, pins and sites.
proc draw_set {label parameters} {
    set name tile_$label
    puts "SET [list $label $parameters]"
    if {![attempt $label [list mildlatch::tile $name $parameters]]} {
        return
    }
    puts "PLACES [list $label [dict get $mildlatch::tile_places $name]]"
    puts "PINS [list $label [mildlatch::ports_of $name]]"
    foreach pin [mildlatch::ports_of $name] {
        puts "SITES [list $label $pin [mildlatch::port_sites $name $pin]]"
    }
    save_copy $name
}

# ---------------------------------------------------------------------
# Second run on the GDS copy
# ---------------------------------------------------------------------

if {$mode eq "gds"} {
    gds read [file join $scratch gds unit_ring.gds]
    load probe_top
    puts "CELLS [list [lsort [cellname list allcells]]]"
    draw_set gds {cell unit_ring rows 2 columns 3 mirror xy common SUB}
    quit -noprompt
}

# ---------------------------------------------------------------------
# Unit cells
# ---------------------------------------------------------------------

attempt unit_mirror {mildlatch::mirror unit_mirror {device nfet_01v8 w 0.42 l 0.15 ratio 2 dummies 1}}
save_copy unit_mirror

# One NMOS inside its substrate ring, as in prim_guardring
set margin      0.6
set ring_width  0.43

load unit_ring
units internal
set rows [list [list [dict create kind unit name M1 device sky130_fd_pr__nfet_01v8 \
                          w 0.42 l 0.15 left S right D gate G]]]
set routed [mildlatch::route_rows $rows [dict create x0 0 y0 0 columns 0 keep {D G S}]]
lassign [dict get $routed extent] x1 y1 x2 y2
set inside [list [expr {[mildlatch::um $x1] - $margin}] [expr {[mildlatch::um $y1] - $margin}] \
                 [expr {[mildlatch::um $x2] + $margin}] [expr {[mildlatch::um $y2] + $margin}]]
set inside [lmap v $inside {expr {round($v / 0.005) * 0.005}}]
set ring [mildlatch::guardring unit_ring_ring [dict create type p box $inside width $ring_width] SUB]
mildlatch::place $ring ring 0 0
set index 1
foreach port {D G S} {
    mildlatch::top_port $port [lindex [dict get $routed sites $port] 0] $index
    incr index
}
mildlatch::top_port SUB [lindex [mildlatch::port_sites $ring SUB] 0] $index
load probe_top
save_copy unit_ring

# A cell on the 10 nm grid alone, which Magic saves in lambda with no
# magscale line
load unit_pad
units internal
mildlatch::rect metal2 0 0 200 52
mildlatch::label_port A metal2 0 0 200 52 1
mildlatch::rect metal1 100 100 160 300
mildlatch::label_port B metal1 100 100 160 300 2
load probe_top
save_copy unit_pad

# GDS copy for the second run
file mkdir [file join $scratch gds]
load unit_ring
gds write [file join $scratch gds unit_ring.gds]
load probe_top

# ---------------------------------------------------------------------
# Pitches
# ---------------------------------------------------------------------

# Pitch with shared ring lines
lassign [mildlatch::cell_bbox unit_ring] rx1 ry1 rx2 ry2
set overlap [list [expr {[um_grid [expr {$rx2 - $rx1}]] - $ring_width}] \
                  [expr {[um_grid [expr {$ry2 - $ry1}]] - $ring_width}]]
set overlap [lmap v $overlap {expr {round($v / 0.005) * 0.005}}]

# Pitch with a gap
lassign [mildlatch::cell_bbox unit_mirror] mx1 my1 mx2 my2
set open [list [expr {[um_grid [expr {$mx2 - $mx1}]] + 1}] \
               [expr {[um_grid [expr {$my2 - $my1}]] + 0.5}]]
set open [lmap v $open {expr {round($v / 0.005) * 0.005}}]

# ---------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------

attempt cell      {mildlatch::tile bad_cell      {cell no_such_cell}}
attempt rows0     {mildlatch::tile bad_rows      {cell unit_ring rows 0}}
attempt columns65 {mildlatch::tile bad_columns   {cell unit_ring columns 65}}
attempt negative  {mildlatch::tile bad_negative  {cell unit_ring pitch {-1 2}}}
attempt offgrid   {mildlatch::tile bad_grid      {cell unit_ring pitch {3.0025 2}}}
attempt mirror    {mildlatch::tile bad_mirror    {cell unit_ring mirror q}}
attempt noport    {mildlatch::tile bad_names     {cell unit_ring names {pin_%i}}}
attempt repeat    {mildlatch::tile bad_repeat    {cell unit_ring rows 12 columns 12 names {%p%r%c}}}
attempt common    {mildlatch::tile bad_common    {cell unit_ring common VDD}}
attempt nokit     {mildlatch::tile bad_kit       {cell unit_ring kit nokit}}

# ---------------------------------------------------------------------
# Tiles
# ---------------------------------------------------------------------

set sets [list \
    t1x1   {cell unit_ring    rows 1  columns 1} \
    t1x2   {cell unit_mirror  rows 1  columns 2   mirror x} \
    t1x16  {cell unit_mirror  rows 1  columns 16  names %p_%r_%c} \
    t2x4   [list cell unit_ring    rows 2  columns 4   mirror xy  pitch $overlap  common SUB] \
    t3x3   {cell unit_ring    rows 3  columns 3   mirror y   names T_%p[%i]} \
    t4x1   {cell unit_mirror  rows 4  columns 1   mirror y   common S} \
    t2x2   [list cell unit_mirror  rows 2  columns 2   mirror xy  pitch $open] \
    t2x3   {cell unit_ring    rows 2  columns 3   mirror x   names %p_%r_%c  common {G SUB}} \
    t3x2   [list cell unit_mirror  rows 3  columns 2   pitch $open  names A_%p%i] \
    t1x3   [list cell unit_ring    rows 1  columns 3   mirror xy  pitch $overlap] \
    t2x1   {cell unit_ring    rows 2  columns 1   mirror x} \
    t4x4   [list cell unit_ring    rows 4  columns 4   mirror xy  pitch $overlap  names %p%r_%c  common SUB] \
    pad1x2 {cell unit_pad     rows 1  columns 2   mirror x} \
]

foreach {label parameters} $sets {
    draw_set $label $parameters
}

# ---------------------------------------------------------------------
# Stale file
# ---------------------------------------------------------------------

# A .mag file by the tile's name waits in the working folder, where
# Magic's load finds it.
set channel [open [file join $scratch tile_stale.mag] w]
puts $channel "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal5 >>\nrect 0 0 1000 1000\n<< end >>"
close $channel
draw_set stale {cell unit_ring rows 1 columns 1}

quit -noprompt
