#!/bin/sh
# ---------------------------------------------------------------------
# fake_offset.sh    Simulator that prints the bisections and one offset
# ---------------------------------------------------------------------

echo "Circuit: puf_sa input-referred offset by bisection, wiring capacitors scaled"
echo "bisection common 0.04 held 1 threshold 24.375 mV"
echo "bisection common 0.04 held 0 threshold 23.125 mV"
echo "bisection common 0.2 held 1 threshold -3.125 mV"
echo "bisection common 0.2 held 0 threshold -1.875 mV"
echo "offset_mv = 2.437500000e+01"
