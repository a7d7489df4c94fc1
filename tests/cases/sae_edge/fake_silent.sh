#!/bin/sh
# ---------------------------------------------------------------------
# fake_silent.sh    Simulator that prints the pin's edge alone
# ---------------------------------------------------------------------

echo "Circuit: puf_sa_bank SAE edge from two buf_16 drivers, wiring capacitors scaled"
echo "sae_pin_edge_ns = 8.500000e-01"
