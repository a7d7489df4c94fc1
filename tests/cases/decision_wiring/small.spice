* ---------------------------------------------------------------------
* small.spice    Three wiring capacitors for the scaling cases
* ---------------------------------------------------------------------

.subckt small A B C VSS
X0 A   B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 VSS C B   VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
+ mult=1
Cw0 A B 1.09613e-15
Cw1  B   C   2.1f
cw2 C VSS 4p
.ends small
