* ---------------------------------------------------------------------
* header_twin.spice    Header whose __lin twin is another corner
* ---------------------------------------------------------------------

.include /kit/sky130A/libs.tech/combined/corners/ss.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.temp -40
.param vdd=1.6
