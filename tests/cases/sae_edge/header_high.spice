* ---------------------------------------------------------------------
* header_high.spice    Header of the ss corner, cap high
* ---------------------------------------------------------------------

.param corner_factor=1
.include /kit/sky130A/libs.tech/combined/corners/ss.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40
.param vdd=1.6
