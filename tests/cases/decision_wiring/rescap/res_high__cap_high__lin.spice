* ---------------------------------------------------------------------
* res_high__cap_high__lin.spice    Empty wiring corner for the stand-in runs
* ---------------------------------------------------------------------

