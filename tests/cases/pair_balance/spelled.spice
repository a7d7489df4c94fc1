* puf_sa by hand, balanced.spice written with other spellings
*
* Upper and lower case nets, + continuation lines, comments between a
* card and its continuation, and values with exponents and suffixes.

.SUBCKT puf_sa BL BLB RST SAE Q
+ VDD VSS
X0 DA bl tail vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=0.6
X1 db BLB tail VDD sky130_fd_pr__pfet_01v8 AD=580m PD=4580m AS=0.58 PS=4.58 W=2 L=600m
X2 La Lb Da VDD sky130_fd_pr__pfet_01v8_lvt ad = 0.29 pd = 2.58 as = 0.29 ps = 2.58 w = 1 l = 0.5
X3 lb la db VDD sky130_fd_pr__pfet_01v8_lvt
* a comment inside the card
+ ad=2.9e-1 pd=0.00258k
+ as=0.00000029meg ps=2.58 w=1 l=0.5
X4 la lb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 lb la VSS VSS sky130_fd_pr__nfet_01v8 ad=.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 BL RST VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 VSS RST BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 tail saeb VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Cw0 BL BLB 2e-15
Cw1 bl vdd 2.3F
Cw2 BLB VDD 0.0023p
Cw3 BL VSS 1.3e-3p
Cw4 BLB VSS 1.3E-15
Cw5 BL DA 0.44f
cw6 BLB db 440e-18
Cw7 Bl Db 0.05f
Cw8 BLB da 5e-2f
Cw9 da db
+ 0.35f
Cw10 da tail 3.7f
Cw11 db TAIL 3.7f
Cw12 la lb 0.0000034n
Cw13 la SAE 1.2f
Cw14 lb sae 0.0000000012u
Cw15 la VSS 4.1f
Cw16 lb VSS 4.1f
Cw17 la da 0.85f
Cw18 lb db 0.00000000000000085
.ENDS PUF_SA
