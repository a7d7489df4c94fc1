#!/bin/sh
# ---------------------------------------------------------------------
# fake_zero.sh    Simulator whose largest edge is zero
# ---------------------------------------------------------------------

echo "Circuit: puf_sa_bank SAE edge from two buf_16 drivers, wiring capacitors scaled"
echo "sae_pin_edge_ns = 8.500000e-01"
echo "sae_edge_ns = 0.000000e+00"
