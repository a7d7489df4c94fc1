#!/bin/sh
# ---------------------------------------------------------------------
# fake_offset_twice.sh    Simulator that prints the offset twice
# ---------------------------------------------------------------------

echo "Circuit: puf_sa input-referred offset by bisection, wiring capacitors scaled"
echo "offset_mv = 2.437500000e+01"
echo "offset_mv = -1.875000000e+00"
