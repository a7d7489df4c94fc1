#!/bin/sh
# ---------------------------------------------------------------------
# fake_wrong_bit.sh    Simulator whose latch reads a wrong bit
# ---------------------------------------------------------------------

echo "Circuit: puf_sa decision time with the wiring capacitors scaled"
echo "wrong bit read and no decision time printed"
