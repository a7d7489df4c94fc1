#!/bin/sh
# ---------------------------------------------------------------------
# fake_offset_garbled.sh    Simulator whose offset is no number
# ---------------------------------------------------------------------

echo "Circuit: puf_sa input-referred offset by bisection, wiring capacitors scaled"
echo "offset_mv = 2.4375e+0l"
