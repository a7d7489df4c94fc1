# ---------------------------------------------------------------------
# mirror_probe.tcl    Draws current mirrors in Magic and prints them
# ---------------------------------------------------------------------

set scratch [file normalize [lindex $argv end]]
source [file join [file dirname [file normalize [info script]]] .. .. lib mildlatch.tcl]

# Magic loads a cell from a .mag file of that name in the working
# folder, so the probe works in its empty scratch folder.
cd $scratch
set mildlatch::scratch [file join $scratch mag]
set saved [file join $scratch saved]
file mkdir $saved
load probe_top

source [file join [file dirname [file normalize [info script]]] probe_attempt.tcl]

# ---------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------

attempt nokit    {mildlatch::mirror bad_kit     {kit nokit}}
attempt device   {mildlatch::mirror bad_device  {device nfet_99v9}}
attempt nodevice {mildlatch::mirror bad_nokit   {device nokit}}
attempt width    {mildlatch::mirror bad_width   {w -1}}
attempt offgrid  {mildlatch::mirror bad_grid    {l 0.1525}}
attempt ratio0   {mildlatch::mirror bad_ratio   {ratio 0}}
attempt dummies5 {mildlatch::mirror bad_dummies {dummies 5}}

# ---------------------------------------------------------------------
# Drawn mirrors
# ---------------------------------------------------------------------

set sets {
    r1        {device nfet_01v8                    w 0.42  l 0.15  ratio 1   dummies 0}
    r2        {device sky130_fd_pr__nfet_01v8_lvt  w 0.5   l 0.25  ratio 2   dummies 1}
    r3        {device pfet_01v8                    w 1     l 0.5   ratio 3   dummies 2}
    r4        {device sky130_fd_pr__pfet_01v8_lvt  w 2     l 0.35  ratio 4   dummies 3}
    r5        {device pfet_01v8_hvt                w 0.84  l 1     ratio 5   dummies 4}
    r6        {device sky130_fd_pr__nfet_01v8      w 1.5   l 0.15  ratio 6   dummies 0}
    r7        {device nfet_01v8_lvt                w 0.42  l 0.5   ratio 7   dummies 1}
    r8        {device sky130_fd_pr__pfet_01v8      w 0.75  l 0.2   ratio 8   dummies 2}
    r9        {device pfet_01v8_lvt                w 0.42  l 0.35  ratio 9   dummies 3}
    r10       {device sky130_fd_pr__pfet_01v8_hvt  w 3     l 0.15  ratio 10  dummies 4}
    r11       {device nfet_01v8                    w 1     l 0.3   ratio 11  dummies 1}
    r12       {device pfet_01v8                    w 0.42  l 0.15  ratio 12  dummies 0}
    r13       {device nfet_01v8_lvt                w 0.6   l 0.15  ratio 13  dummies 2}
    r14       {device pfet_01v8_hvt                w 0.42  l 0.25  ratio 14  dummies 1}
    r15       {device pfet_01v8_lvt                w 1     l 0.4   ratio 15  dummies 0}
    r16       {device nfet_01v8                    w 0.42  l 0.15  ratio 16  dummies 4}
    defaults  {}
}

foreach {label parameters} $sets {
    set cell mirror_$label
    puts "SET $label [list $parameters]"
    if {![attempt $label [list mildlatch::mirror $cell $parameters]]} {
        continue
    }
    puts "PLACES $label [list [dict get $mildlatch::unit_places $cell]]"
    puts "PORTS $label [list [mildlatch::ports_of $cell]]"
    foreach port [mildlatch::ports_of $cell] {
        puts "SITES $label $port [list [mildlatch::port_sites $cell $port]]"
    }

    # Saved copy for its labels
    load $cell
    cellname filepath $cell $saved
    save
    load probe_top
}

quit -noprompt
