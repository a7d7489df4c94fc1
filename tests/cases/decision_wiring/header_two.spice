* ---------------------------------------------------------------------
* header_two.spice    Header with two different wiring corners
* ---------------------------------------------------------------------

.include /kit/sky130A/libs.tech/combined/corners/ss.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.temp -40
.param vdd=1.6
