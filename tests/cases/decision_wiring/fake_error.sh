#!/bin/sh
# ---------------------------------------------------------------------
# fake_error.sh    Simulator that reports an error and exits 0
# ---------------------------------------------------------------------

echo "Circuit: puf_sa decision time with the wiring capacitors scaled"
echo "Error: unknown subckt: xdut bl blb rst sae q vdd 0 puf_sa"
echo "decision_ns = 1.385416e+00"
