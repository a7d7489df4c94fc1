#!/bin/sh
# ---------------------------------------------------------------------
# fake_unset.sh    Simulator whose first read leaves the held bit unset
# ---------------------------------------------------------------------

echo "Circuit: puf_sa input-referred offset by bisection, wiring capacitors scaled"
echo "bisection common 0.04 held 1 threshold -319.375 mV"
echo "held bit not set in 9 comparisons and no offset printed"
