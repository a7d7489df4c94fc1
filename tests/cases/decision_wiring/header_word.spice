* ---------------------------------------------------------------------
* header_word.spice    Header with a cap corner of another name
* ---------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_nominal.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_nominal__lin.spice
.temp -40
.param vdd=1.6
