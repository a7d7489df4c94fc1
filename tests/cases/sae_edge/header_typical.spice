* ---------------------------------------------------------------------
* header_typical.spice    Header of the tt corner, cap typical
* ---------------------------------------------------------------------

.param corner_factor=1
.include /kit/sky130A/libs.tech/combined/corners/tt.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
