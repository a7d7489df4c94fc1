* puf_sa by hand, LA-HQ 0.3 fF against LB-HQB 0.2937 fF, 2.1% apart
.subckt puf_sa BL BLB RST SAE Q VDD VSS
X0 da BL tail VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.6
X1 db BLB tail VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.6
X2 la lb da VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 lb la db VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 la lb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 lb la VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 BL RST VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 VSS RST BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 tail saeb VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Cw0 BL BLB 2f
Cw1 BL VDD 2.3f
Cw2 BLB VDD 2.3f
Cw3 BL VSS 1.3f
Cw4 BLB VSS 1.3f
Cw5 BL da 0.44f
Cw6 BLB db 0.44f
Cw7 BL db 0.05f
Cw8 BLB da 0.05f
Cw9 da db 0.35f
Cw10 da tail 3.7f
Cw11 db tail 3.7f
Cw12 la lb 3.4f
Cw13 la SAE 1.2f
Cw14 lb SAE 1.2f
Cw15 la VSS 4.1f
Cw16 lb VSS 4.1f
Cw17 la da 0.85f
Cw18 lb db 0.85f
Cw19 la hq 0.3f
Cw20 lb hqb 0.2937f
.ends puf_sa
