#!/bin/sh
# ---------------------------------------------------------------------
# fake_garbled.sh    Simulator whose largest edge is no number
# ---------------------------------------------------------------------

echo "Circuit: puf_sa_bank SAE edge from two buf_16 drivers, wiring capacitors scaled"
echo "sae_pin_edge_ns = 8.500000e-01"
echo "sae_edge_ns = 8.51e-0l"
