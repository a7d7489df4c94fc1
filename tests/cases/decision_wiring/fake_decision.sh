#!/bin/sh
# ---------------------------------------------------------------------
# fake_decision.sh    Simulator that prints one decision time
# ---------------------------------------------------------------------

echo "Circuit: puf_sa decision time with the wiring capacitors scaled"
echo "delay_fall          =  1.234567e-09 targ=  3.943542e-08 trig=  3.805000e-08"
echo "decision_ns = 1.234567e+00"
