* ---------------------------------------------------------------------
* standin_header.spice    Typical header of the stand-in runs
* ---------------------------------------------------------------------

.include @CASES@/rescap/res_typical__cap_typical.spice
.include @CASES@/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
