#!/bin/sh
# ---------------------------------------------------------------------
# fake_interval.sh    Simulator whose gate measure is out of interval
# ---------------------------------------------------------------------

echo "Circuit: puf_sa_bank SAE edge from two buf_16 drivers, wiring capacitors scaled"
echo "sae_pin_edge_ns = 8.500000e-01"
echo "Error: measure  gate_high_2  when(WHEN) : out of interval"
echo " meas tran gate_high_2 when v(xbank.sae__label0xt1)=1.440000e+00 rise=1 failed!"
echo "sae_edge_ns = 8.510000e-01"
