* ---------------------------------------------------------------------
* small_bank.spice    Gates and capacitors on SAE pieces for the cases
* ---------------------------------------------------------------------

* Gates on SAE: the pieces t0, t1 and t3 and the port itself. X4 has SAE
* on its drain only, X5 its gate on SAEB, which is no piece of SAE, and
* X6 is no transistor.
.subckt puf_sa_bank BL BLB RST SAE Q VDD VSS
X0 VDD SAE__label0xt0 x0_saeb VDD sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X1 x0_saeb SAE__label0xt0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.18
X2 VDD SAE x1_saeb VDD sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X3 x1_saeb SAE__label0xt1 VSS VSS sky130_fd_pr__nfet_01v8
+ ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.18
X4 SAE__label0xt2 x0_saeb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 VDD SAEB x0_tail VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.25
X6 SAE__label0xn0 RST sky130_fd_pr__res_generic_po w=0.33 l=1
M7 Q SAE__label0xt3 VSS VSS standin_nmos w=1u l=0.15u
Rw0 SAE SAE__label0xn0 4.06733
Rw1 SAE__label0xn0 SAE__label0xt0 421.597
Rw2 SAE__label0xn0 SAE__label0xt1 400.007
Rw3 SAE__label0xn0 SAE__label0xt3 21252.2
Cw0 SAE VSS 4f
Cw1 SAE__label0xn0 RST 2.5e-15
Cw2 SAE__label0xt0 x0_saeb 1.5e-15
Cw3 Q VSS 2f
.ends puf_sa_bank
