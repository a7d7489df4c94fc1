* ---------------------------------------------------------------------
* header_garbled.spice    Header cut off inside the rescap name
* ---------------------------------------------------------------------

.include /kit/sky130A/libs.tech/combined/corners/ss.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__ca
.temp -40
.param vdd=1.6
