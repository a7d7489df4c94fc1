* ---------------------------------------------------------------------
* res_typical__cap_typical.spice    Empty wiring corner for the stand-in runs
* ---------------------------------------------------------------------

