# ---------------------------------------------------------------------
# lef_openroad.tcl    Read the committed LEF views into OpenROAD
# ---------------------------------------------------------------------

# Run from the project root: openroad -no_init -exit doc/hand/lef_openroad.tcl

set technology $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

read_lef $technology
read_lef lef/puf_sa.lef
read_lef lef/puf_sa_bank.lef

# ---------------------------------------------------------------------
# Masters
# ---------------------------------------------------------------------

foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        set width  [expr {[$master getWidth] / 1000.0}]
        set height [expr {[$master getHeight] / 1000.0}]
        puts [format "%-12s %-6s %8.3f x %6.3f um  pins %3d  obstructions %6d" \
            [$master getName] [$master getType] $width $height \
            [llength [$master getMTerms]] [llength [$master getObstructions]]]
    }
}
