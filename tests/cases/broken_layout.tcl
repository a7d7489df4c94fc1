# ---------------------------------------------------------------------
# broken_layout.tcl    Cell script whose primitive call is refused
# ---------------------------------------------------------------------

load broken_layout
mildlatch::diffpair broken_layout_pair {fingers 3}
mildlatch::write_cell broken_layout [file join build gds]
