* ---------------------------------------------------------------------
* header_low.spice    Header of the ff corner, cap low
* ---------------------------------------------------------------------

.param corner_factor=1
.include /kit/sky130A/libs.tech/combined/corners/ff.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.temp -40
.param vdd=1.95
