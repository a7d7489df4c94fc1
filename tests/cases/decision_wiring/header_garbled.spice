* ---------------------------------------------------------------------
* header_garbled.spice    Header cut off inside the rescap name
* ---------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__ca
.temp -40
.param vdd=1.6
