* ---------------------------------------------------------------------
* res_typical__cap_typical__lin.spice    Empty wiring corner for the stand-in runs
* ---------------------------------------------------------------------

