* ---------------------------------------------------------------------
* standin_header_high.spice    High-side header of the stand-in runs
* ---------------------------------------------------------------------

.include @CASES@/rescap/res_high__cap_high.spice
.include @CASES@/rescap/res_high__cap_high__lin.spice
.temp 27
.param vdd=1.8
