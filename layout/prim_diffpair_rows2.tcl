# ---------------------------------------------------------------------
# prim_diffpair_rows2.tcl    Two-row test instance of diffpair
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] prim_diffpair.tcl]
