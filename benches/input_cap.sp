puf_sa input capacitance of BL, BLB, RST and SAE
* ---------------------------------------------------------------------
* input_cap.sp    Small-signal capacitance of the puf_sa inputs
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------

.param vdd           = 1.8
.param cload         = 10f

* The leakage side sits at the hard-cell common mode and the side of the
* broken oxide at the level that the other benches use for a large input.
.param bitline_low   = 0.04
.param bitline_high  = 0.25

* ---------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------

Vdd      vdd        0 {vdd}
Vlow     bias_low   0 {bitline_low}
Vhigh    bias_high  0 {bitline_high}
Vzero    bias_zero  0 0
Vone     bias_one   0 {vdd}

* ---------------------------------------------------------------------
* Pin sources
* ---------------------------------------------------------------------

* Each instance holds one bias state and carries the AC source on one pin
* only. A second source on the same instance would return current through
* the coupling between the two pins and spoil both readings.
Vbl_integrate_low     bl_integrate_low     0 dc {bitline_low}   ac 1
Vbl_integrate_high    bl_integrate_high    0 dc {bitline_high}  ac 1
Vbl_evaluate_low      bl_evaluate_low      0 dc {bitline_low}   ac 1
Vbl_evaluate_high     bl_evaluate_high     0 dc {bitline_high}  ac 1
Vblb_integrate_low    blb_integrate_low    0 dc {bitline_low}   ac 1
Vblb_integrate_high   blb_integrate_high   0 dc {bitline_high}  ac 1
Vblb_evaluate_low     blb_evaluate_low     0 dc {bitline_low}   ac 1
Vblb_evaluate_high    blb_evaluate_high    0 dc {bitline_high}  ac 1
Vrst_rest             rst_rest             0 dc {vdd}           ac 1
Vrst_evaluate         rst_evaluate         0 dc 0               ac 1
Vsae_rest             sae_rest             0 dc 0               ac 1
Vsae_evaluate         sae_evaluate         0 dc {vdd}           ac 1

* ---------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------

* A bitline is measured only where it floats. In the rest state the
* bitline reset holds it at ground, so it is a closed switch there. The
* figure of each pin is the largest of its states.

* Integrate: RST and SAE low, the other bitline at the opposite level
Xbl_integrate_low    bl_integrate_low    bias_high           bias_zero      bias_zero
+                    q_bl_integrate_low    vdd 0 puf_sa
Xbl_integrate_high   bl_integrate_high   bias_low            bias_zero      bias_zero
+                    q_bl_integrate_high   vdd 0 puf_sa
Xblb_integrate_low   bias_high           blb_integrate_low   bias_zero      bias_zero
+                    q_blb_integrate_low   vdd 0 puf_sa
Xblb_integrate_high  bias_low            blb_integrate_high  bias_zero      bias_zero
+                    q_blb_integrate_high  vdd 0 puf_sa

* Evaluate: RST low and SAE high, the latch settled on the lower bitline
* by the nodesets below
Xbl_evaluate_low     bl_evaluate_low     bias_high           bias_zero      bias_one
+                    q_bl_evaluate_low     vdd 0 puf_sa
Xbl_evaluate_high    bl_evaluate_high    bias_low            bias_zero      bias_one
+                    q_bl_evaluate_high    vdd 0 puf_sa
Xblb_evaluate_low    bias_high           blb_evaluate_low    bias_zero      bias_one
+                    q_blb_evaluate_low    vdd 0 puf_sa
Xblb_evaluate_high   bias_low            blb_evaluate_high   bias_zero      bias_one
+                    q_blb_evaluate_high   vdd 0 puf_sa
Xrst_evaluate        bias_low            bias_high           rst_evaluate   bias_one
+                    q_rst_evaluate        vdd 0 puf_sa
Xsae_evaluate        bias_low            bias_high           bias_zero      sae_evaluate
+                    q_sae_evaluate        vdd 0 puf_sa

* Rest: RST high and SAE low, the bitlines at ground as the reset holds them
Xrst_rest            bias_zero           bias_zero           rst_rest       bias_zero
+                    q_rst_rest            vdd 0 puf_sa
Xsae_rest            bias_zero           bias_zero           bias_one       sae_rest
+                    q_sae_rest            vdd 0 puf_sa

* The solver would otherwise settle every latch the same way whatever
* its bitlines, so each evaluate state is started on its own decision. The
* side of the lower bitline rises, and Q is 1 when BLB is the lower.
.nodeset v(xbl_evaluate_low.la)={vdd}   v(xbl_evaluate_low.lb)=0
.nodeset v(xbl_evaluate_high.la)=0      v(xbl_evaluate_high.lb)={vdd}
.nodeset v(xblb_evaluate_low.la)=0      v(xblb_evaluate_low.lb)={vdd}
.nodeset v(xblb_evaluate_high.la)={vdd} v(xblb_evaluate_high.lb)=0
.nodeset v(xrst_evaluate.la)={vdd}      v(xrst_evaluate.lb)=0
.nodeset v(xsae_evaluate.la)={vdd}      v(xsae_evaluate.lb)=0

Cq_bl_integrate_low     q_bl_integrate_low     0 {cload}
Cq_bl_integrate_high    q_bl_integrate_high    0 {cload}
Cq_bl_evaluate_low      q_bl_evaluate_low      0 {cload}
Cq_bl_evaluate_high     q_bl_evaluate_high     0 {cload}
Cq_blb_integrate_low    q_blb_integrate_low    0 {cload}
Cq_blb_integrate_high   q_blb_integrate_high   0 {cload}
Cq_blb_evaluate_low     q_blb_evaluate_low     0 {cload}
Cq_blb_evaluate_high    q_blb_evaluate_high    0 {cload}
Cq_rst_rest             q_rst_rest             0 {cload}
Cq_rst_evaluate         q_rst_evaluate         0 {cload}
Cq_sae_rest             q_sae_rest             0 {cload}
Cq_sae_evaluate         q_sae_evaluate         0 {cload}

* ---------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------

.control
set noaskquit
set num_threads=1
ac lin 1 10meg 10meg

* Admittance of each pin, the current out of its source at 1 V
let omega = 2 * pi * real(frequency)
foreach state bl_integrate_low bl_integrate_high bl_evaluate_low bl_evaluate_high
+             blb_integrate_low blb_integrate_high blb_evaluate_low blb_evaluate_high
+             rst_rest rst_evaluate sae_rest sae_evaluate
  let admittance   = -i(v$state)
  let capacitance  = imag(admittance) / omega * 1e15
  let angle        = ph(admittance) * 180 / pi
  let c_$state     = capacitance
  let phase_$state = angle
  echo "$state: $&capacitance fF at $&angle deg"
end

* Largest capacitance and least phase of each pin
compose c_bl       values $&c_bl_integrate_low $&c_bl_integrate_high
+                         $&c_bl_evaluate_low $&c_bl_evaluate_high
compose c_blb      values $&c_blb_integrate_low $&c_blb_integrate_high
+                         $&c_blb_evaluate_low $&c_blb_evaluate_high
compose c_rst      values $&c_rst_rest $&c_rst_evaluate
compose c_sae      values $&c_sae_rest $&c_sae_evaluate
compose phase_bl   values $&phase_bl_integrate_low $&phase_bl_integrate_high
+                         $&phase_bl_evaluate_low $&phase_bl_evaluate_high
compose phase_blb  values $&phase_blb_integrate_low $&phase_blb_integrate_high
+                         $&phase_blb_evaluate_low $&phase_blb_evaluate_high
compose phase_rst  values $&phase_rst_rest $&phase_rst_evaluate
compose phase_sae  values $&phase_sae_rest $&phase_sae_evaluate

* A pin more than 5 degrees off a capacitor in any state has a
* conductance that its capacitance would hide, so it prints no figure.
let floor         = 85
let capacitive_bl  = vecmin(phase_bl) ge floor
let capacitive_blb = vecmin(phase_blb) ge floor
let capacitive_rst = vecmin(phase_rst) ge floor
let capacitive_sae = vecmin(phase_sae) ge floor

* The evaluate states count only where Q shows the decision that the
* nodesets asked for, since a latch on its metastable branch gives the
* input pair another bias.
op
let half     = v(vdd) / 2
let bits_bl  = (v(q_bl_evaluate_low) lt half) and (v(q_bl_evaluate_high) gt half)
let bits_blb = (v(q_blb_evaluate_low) gt half) and (v(q_blb_evaluate_high) lt half)
let bits_rst = v(q_rst_evaluate) lt half
let bits_sae = v(q_sae_evaluate) lt half
setplot ac1

if capacitive_bl and op1.bits_bl
  let cin_bl_ff = vecmax(c_bl)
  print cin_bl_ff
else
  echo BL is not capacitive or its latch settled wrong so no cin_bl_ff printed
end

if capacitive_blb and op1.bits_blb
  let cin_blb_ff = vecmax(c_blb)
  print cin_blb_ff
else
  echo BLB is not capacitive or its latch settled wrong so no cin_blb_ff printed
end

if capacitive_rst and op1.bits_rst
  let cin_rst_ff = vecmax(c_rst)
  print cin_rst_ff
else
  echo RST is not capacitive or its latch settled wrong so no cin_rst_ff printed
end

if capacitive_sae and op1.bits_sae
  let cin_sae_ff = vecmax(c_sae)
  print cin_sae_ff
else
  echo SAE is not capacitive or its latch settled wrong so no cin_sae_ff printed
end
.endc

.end
