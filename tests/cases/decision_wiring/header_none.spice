* ---------------------------------------------------------------------
* header_none.spice    Header with no wiring corner
* ---------------------------------------------------------------------

.param corner_factor=1
.include /kit/sky130A/libs.tech/combined/corners/tt.spice
.include /kit/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp.model.spice
.temp 27
.param vdd=1.8
