* ---------------------------------------------------------------------
* res_high__cap_high.spice    Empty wiring corner for the stand-in runs
* ---------------------------------------------------------------------

