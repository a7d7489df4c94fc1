* ac_known.spice with Cw1 doubled to 4 fF, so DA carries 9 fF
.subckt puf_sa BL BLB RST SAE Q VDD VSS
X0 da BL tail VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.6
X1 db BLB tail VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.6
Cw0 da BL 1f
Cw1 VSS da 4e-15
Cw2 SAE da
+ 0.0035p
Cw3 da db 0.5f
Cw4 db VSS 4f
Cw5 BL BLB 2f
Cw6 tail VDD 3f
.ends puf_sa
