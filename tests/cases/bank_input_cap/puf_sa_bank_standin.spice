* ---------------------------------------------------------------------
* puf_sa_bank_standin.spice    Capacitive stand-in of puf_sa_bank
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Column
* ---------------------------------------------------------------------

* A control pin shows one capacitance below half the supply and one above
* it, and has a leak resistor to VSS. Every column takes the values of
* this header, and the column numbered flipped_column reads the opposite
* bit, so that one wrong column among sixteen can be planted.
.subckt puf_sa BL BLB RST SAE Q VDD VSS
+ c_rst_low = 5f     c_rst_high     = 5f
+ c_sae_low = 5f     c_sae_high     = 5f
+ r_rst     = 1e15   r_sae          = 1e15
+ q_set     = 1      q_clear        = 1
+ column    = 0      flipped_column = -1

* Each pin copies its voltage onto a 1 fF reference capacitor and draws
* that capacitor's current times the capacitance of its state, in fF. A
* switched capacitor would not do, since ngspice leaves the switch open
* in the small-signal analysis whatever its operating point.
Erst_copy   rst_copy  VSS RST VSS 1
Esae_copy   sae_copy  VSS SAE VSS 1

Vrst_sense  rst_copy  rst_unit  0
Vsae_sense  sae_copy  sae_unit  0

Crst_unit   rst_unit  VSS 1f
Csae_unit   sae_unit  VSS 1f

Brst  RST  VSS I = i(Vrst_sense) * 1e15
+                  * (v(RST, VSS) > 0.5 * v(VDD, VSS) ? {c_rst_high} : {c_rst_low})
Bsae  SAE  VSS I = i(Vsae_sense) * 1e15
+                  * (v(SAE, VSS) > 0.5 * v(VDD, VSS) ? {c_sae_high} : {c_sae_low})

* Leaks
Rrst  RST  VSS {r_rst}
Rsae  SAE  VSS {r_sae}

* Q reads 1 when SAE is high and BL is the higher bitline, and q_set = 0
* or q_clear = 0 holds it at 0 or at the supply whatever the decision.
* ngspice pastes a braced expression into a B-source without parentheses,
* so the term of the flipped column carries its own.
Bdecision  decision  VSS V = (v(SAE, VSS) > 0.5 * v(VDD, VSS)) * (v(BL, VSS) > v(BLB, VSS))
Bq         Q         VSS V = abs(v(decision, VSS) - ({1 - min(abs(column - flipped_column), 1)})) > 0.5
+                            ? {q_set} * v(VDD, VSS) : (1 - {q_clear}) * v(VDD, VSS)
.ends puf_sa

* ---------------------------------------------------------------------
* Bank
* ---------------------------------------------------------------------

* The straps add 20 fF to each control pin, so that the default bank
* shows 16 x 5 fF + 20 fF = 100 fF on RST and on SAE.
.subckt puf_sa_bank BL[0] BL[1] BL[2] BL[3] BL[4] BL[5] BL[6] BL[7]
+ BL[8] BL[9] BL[10] BL[11] BL[12] BL[13] BL[14] BL[15]
+ BLB[0] BLB[1] BLB[2] BLB[3] BLB[4] BLB[5] BLB[6] BLB[7]
+ BLB[8] BLB[9] BLB[10] BLB[11] BLB[12] BLB[13] BLB[14] BLB[15]
+ RST SAE
+ Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7]
+ Q[8] Q[9] Q[10] Q[11] Q[12] Q[13] Q[14] Q[15]
+ VDD VSS

Xcolumn0   BL[0]  BLB[0]  RST SAE Q[0]  VDD VSS puf_sa column=0
Xcolumn1   BL[1]  BLB[1]  RST SAE Q[1]  VDD VSS puf_sa column=1
Xcolumn2   BL[2]  BLB[2]  RST SAE Q[2]  VDD VSS puf_sa column=2
Xcolumn3   BL[3]  BLB[3]  RST SAE Q[3]  VDD VSS puf_sa column=3
Xcolumn4   BL[4]  BLB[4]  RST SAE Q[4]  VDD VSS puf_sa column=4
Xcolumn5   BL[5]  BLB[5]  RST SAE Q[5]  VDD VSS puf_sa column=5
Xcolumn6   BL[6]  BLB[6]  RST SAE Q[6]  VDD VSS puf_sa column=6
Xcolumn7   BL[7]  BLB[7]  RST SAE Q[7]  VDD VSS puf_sa column=7
Xcolumn8   BL[8]  BLB[8]  RST SAE Q[8]  VDD VSS puf_sa column=8
Xcolumn9   BL[9]  BLB[9]  RST SAE Q[9]  VDD VSS puf_sa column=9
Xcolumn10  BL[10] BLB[10] RST SAE Q[10] VDD VSS puf_sa column=10
Xcolumn11  BL[11] BLB[11] RST SAE Q[11] VDD VSS puf_sa column=11
Xcolumn12  BL[12] BLB[12] RST SAE Q[12] VDD VSS puf_sa column=12
Xcolumn13  BL[13] BLB[13] RST SAE Q[13] VDD VSS puf_sa column=13
Xcolumn14  BL[14] BLB[14] RST SAE Q[14] VDD VSS puf_sa column=14
Xcolumn15  BL[15] BLB[15] RST SAE Q[15] VDD VSS puf_sa column=15

Cstrap_rst  RST  VSS 20f
Cstrap_sae  SAE  VSS 20f

* The latch nodes carry only the bench's nodesets, under the names that
* the extracted bank gives them.
Rla0   x0_la   VSS 1meg
Rlb0   x0_lb   VSS 1meg
Rla1   x1_la   VSS 1meg
Rlb1   x1_lb   VSS 1meg
Rla2   x2_la   VSS 1meg
Rlb2   x2_lb   VSS 1meg
Rla3   x3_la   VSS 1meg
Rlb3   x3_lb   VSS 1meg
Rla4   x4_la   VSS 1meg
Rlb4   x4_lb   VSS 1meg
Rla5   x5_la   VSS 1meg
Rlb5   x5_lb   VSS 1meg
Rla6   x6_la   VSS 1meg
Rlb6   x6_lb   VSS 1meg
Rla7   x7_la   VSS 1meg
Rlb7   x7_lb   VSS 1meg
Rla8   x8_la   VSS 1meg
Rlb8   x8_lb   VSS 1meg
Rla9   x9_la   VSS 1meg
Rlb9   x9_lb   VSS 1meg
Rla10  x10_la  VSS 1meg
Rlb10  x10_lb  VSS 1meg
Rla11  x11_la  VSS 1meg
Rlb11  x11_lb  VSS 1meg
Rla12  x12_la  VSS 1meg
Rlb12  x12_lb  VSS 1meg
Rla13  x13_la  VSS 1meg
Rlb13  x13_lb  VSS 1meg
Rla14  x14_la  VSS 1meg
Rlb14  x14_lb  VSS 1meg
Rla15  x15_la  VSS 1meg
Rlb15  x15_lb  VSS 1meg
.ends puf_sa_bank
