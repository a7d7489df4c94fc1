* two_layer, extracted by Magic
.subckt two_layer VDD VSS
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 out in VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 in out 1.2e-16
Cw1 in spare 2.5e-17
Cw2 out VSS 3.1e-17
Cg0 in VSS 2.2e-16
.ends two_layer
