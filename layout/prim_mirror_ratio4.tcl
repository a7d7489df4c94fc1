# ---------------------------------------------------------------------
# prim_mirror_ratio4.tcl    Ratio-4 test instance of mirror
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] prim_mirror.tcl]
