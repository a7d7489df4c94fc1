#!/bin/sh
# ---------------------------------------------------------------------
# fake_silent.sh    Simulator that prints no figure
# ---------------------------------------------------------------------

echo "Circuit: puf_sa decision time with the wiring capacitors scaled"
