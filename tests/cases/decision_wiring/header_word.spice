* ---------------------------------------------------------------------
* header_word.spice    Header with a cap corner of another name
* ---------------------------------------------------------------------

.include /kit/sky130A/libs.tech/combined/corners/ss.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_nominal.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_nominal__lin.spice
.temp -40
.param vdd=1.6
