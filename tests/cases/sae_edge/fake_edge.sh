#!/bin/sh
# ---------------------------------------------------------------------
# fake_edge.sh    Simulator that prints both SAE edges
# ---------------------------------------------------------------------

echo "Circuit: puf_sa_bank SAE edge from two buf_16 drivers, wiring capacitors scaled"
echo "pin_low             =  5.012345e-10"
echo "pin_high            =  1.351234e-09"
echo "sae_pin_edge_ns = 8.500000e-01"
echo "gate_low_0          =  5.023456e-10"
echo "gate_high_0         =  1.353456e-09"
echo "sae_edge_ns = 8.510000e-01"
