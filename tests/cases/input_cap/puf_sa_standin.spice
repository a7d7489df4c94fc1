* ---------------------------------------------------------------------
* puf_sa_standin.spice    Capacitive stand-in of puf_sa for input_cap
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Sense amplifier pins
* ---------------------------------------------------------------------

* A bitline shows one capacitance for each phase (SAE low or high) and
* each level (below or above 0.15 V, between the two levels of the
* bench). A control pin shows one capacitance below half the supply and
* one above it. Every pin has a leak resistor to VSS.
.subckt puf_sa BL BLB RST SAE Q VDD VSS
+ c_bl_integrate_low  = 20f   c_bl_integrate_high  = 20f
+ c_bl_evaluate_low   = 20f   c_bl_evaluate_high   = 20f
+ c_blb_integrate_low = 20f   c_blb_integrate_high = 20f
+ c_blb_evaluate_low  = 20f   c_blb_evaluate_high  = 20f
+ c_rst_low           = 5f    c_rst_high           = 5f
+ c_sae_low           = 5f    c_sae_high           = 5f
+ r_bl  = 1e15   r_blb = 1e15   r_rst = 1e15   r_sae = 1e15
+ q_set = 1      q_clear = 1

* Each pin copies its voltage onto a 1 fF reference capacitor and draws
* that capacitor's current times the capacitance of its state, in fF. A
* switched capacitor would not do, since ngspice leaves the switch open
* in the small-signal analysis whatever its operating point.
Ebl_copy   bl_copy   VSS BL  VSS 1
Eblb_copy  blb_copy  VSS BLB VSS 1
Erst_copy  rst_copy  VSS RST VSS 1
Esae_copy  sae_copy  VSS SAE VSS 1

Vbl_sense   bl_copy   bl_unit   0
Vblb_sense  blb_copy  blb_unit  0
Vrst_sense  rst_copy  rst_unit  0
Vsae_sense  sae_copy  sae_unit  0

Cbl_unit   bl_unit   VSS 1f
Cblb_unit  blb_unit  VSS 1f
Crst_unit  rst_unit  VSS 1f
Csae_unit  sae_unit  VSS 1f

Bbl   BL   VSS I = i(Vbl_sense) * 1e15 * (v(SAE, VSS) > 0.5 * v(VDD, VSS)
+                  ? (v(BL, VSS) > 0.15 ? {c_bl_evaluate_high} : {c_bl_evaluate_low})
+                  : (v(BL, VSS) > 0.15 ? {c_bl_integrate_high} : {c_bl_integrate_low}))
Bblb  BLB  VSS I = i(Vblb_sense) * 1e15 * (v(SAE, VSS) > 0.5 * v(VDD, VSS)
+                  ? (v(BLB, VSS) > 0.15 ? {c_blb_evaluate_high} : {c_blb_evaluate_low})
+                  : (v(BLB, VSS) > 0.15 ? {c_blb_integrate_high} : {c_blb_integrate_low}))
Brst  RST  VSS I = i(Vrst_sense) * 1e15
+                  * (v(RST, VSS) > 0.5 * v(VDD, VSS) ? {c_rst_high} : {c_rst_low})
Bsae  SAE  VSS I = i(Vsae_sense) * 1e15
+                  * (v(SAE, VSS) > 0.5 * v(VDD, VSS) ? {c_sae_high} : {c_sae_low})

* Leaks
Rbl   BL   VSS {r_bl}
Rblb  BLB  VSS {r_blb}
Rrst  RST  VSS {r_rst}
Rsae  SAE  VSS {r_sae}

* ---------------------------------------------------------------------
* Latch and output
* ---------------------------------------------------------------------

* The latch nodes carry only the bench's nodesets. Q reads 1 when SAE is
* high and BL is the higher bitline, and q_set = 0 or q_clear = 0 holds
* it at 0 or at the supply whatever the decision.
Rla   la   VSS 1meg
Rlb   lb   VSS 1meg
Bq    Q    VSS V = (v(SAE, VSS) > 0.5 * v(VDD, VSS)) * (v(BL, VSS) > v(BLB, VSS)) > 0.5
+                 ? {q_set} * v(VDD, VSS) : (1 - {q_clear}) * v(VDD, VSS)
.ends puf_sa
