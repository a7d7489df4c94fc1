# ---------------------------------------------------------------------
# prim_tile_2x4.tcl    Two-by-four test instance of tile
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] prim_tile_1x2.tcl]
