* ---------------------------------------------------------------------
* standin_bank.spice    Bank stand-in with one RC on SAE
* ---------------------------------------------------------------------

* SAE reaches its two gate pieces through 500 ohm and 2 pF, so that an
* ideal edge at the pin gives them 2.2 R C = 2.2 ns from 10% to 90%. The
* four gates add about 6 fF, 0.3% of the capacitor. The gate on RST is
* no gate node of SAE, and each Q has a leak to VSS for the operating
* point.
.subckt puf_sa_bank BL[0] BL[1] BL[2] BL[3] BL[4] BL[5] BL[6] BL[7]
+ BL[8] BL[9] BL[10] BL[11] BL[12] BL[13] BL[14] BL[15]
+ BLB[0] BLB[1] BLB[2] BLB[3] BLB[4] BLB[5] BLB[6] BLB[7]
+ BLB[8] BLB[9] BLB[10] BLB[11] BLB[12] BLB[13] BLB[14] BLB[15]
+ RST SAE
+ Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7]
+ Q[8] Q[9] Q[10] Q[11] Q[12] Q[13] Q[14] Q[15]
+ VDD VSS

* SAE strap
Rw0 SAE SAE__label0xn0 500
Rw1 SAE__label0xn0 SAE__label0xt0 1
Rw2 SAE__label0xn0 SAE__label0xt1 1
Cw0 SAE__label0xn0 VSS 2p

* SAE inverters
X0 saeb0 SAE__label0xt0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
X1 saeb0 SAE__label0xt0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
X2 saeb1 SAE__label0xt1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
X3 saeb1 SAE__label0xt1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18

* Reset switch
X4 BL[0] RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* Leaks
Rq0   Q[0]   VSS 1meg
Rq1   Q[1]   VSS 1meg
Rq2   Q[2]   VSS 1meg
Rq3   Q[3]   VSS 1meg
Rq4   Q[4]   VSS 1meg
Rq5   Q[5]   VSS 1meg
Rq6   Q[6]   VSS 1meg
Rq7   Q[7]   VSS 1meg
Rq8   Q[8]   VSS 1meg
Rq9   Q[9]   VSS 1meg
Rq10  Q[10]  VSS 1meg
Rq11  Q[11]  VSS 1meg
Rq12  Q[12]  VSS 1meg
Rq13  Q[13]  VSS 1meg
Rq14  Q[14]  VSS 1meg
Rq15  Q[15]  VSS 1meg
.ends puf_sa_bank
