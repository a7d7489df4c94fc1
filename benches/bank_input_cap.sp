puf_sa_bank input capacitance of RST and SAE
* ---------------------------------------------------------------------
* bank_input_cap.sp    Small-signal capacitance of the bank's RST and SAE
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------

.param vdd           = 1.8
.param cload         = 10f
.param bitline_low   = 0.04
.param bitline_high  = 0.25

* The operating point of the four extracted banks needs gmin stepping at
* ff. The default solver was still stepping there after 18 minutes, and
* with KLU ngspice ends the whole deck at ff in under 3 minutes.
.options klu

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

* Each bank holds one bias state and carries the AC source on one pin
* only, so that the coupling between RST and SAE counts at its full value.
Vrst_rest       rst_rest       0 dc {vdd}  ac 1
Vrst_evaluate   rst_evaluate   0 dc 0      ac 1
Vsae_rest       sae_rest       0 dc 0      ac 1
Vsae_evaluate   sae_evaluate   0 dc {vdd}  ac 1

* ---------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------

* Port order: BL[0] to BL[15], BLB[0] to BLB[15], RST, SAE, Q[0] to
* Q[15], VDD, VSS

* Rest: RST high and SAE low, the bitlines at ground as the reset holds them
Xrst_rest
+   bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero
+   bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero
+   bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero
+   bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero
+   rst_rest bias_zero
+   q_rst_rest_0       q_rst_rest_1       q_rst_rest_2       q_rst_rest_3
+   q_rst_rest_4       q_rst_rest_5       q_rst_rest_6       q_rst_rest_7
+   q_rst_rest_8       q_rst_rest_9       q_rst_rest_10      q_rst_rest_11
+   q_rst_rest_12      q_rst_rest_13      q_rst_rest_14      q_rst_rest_15
+   vdd 0 puf_sa_bank

Xsae_rest
+   bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero
+   bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero
+   bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero
+   bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero bias_zero
+   bias_one sae_rest
+   q_sae_rest_0       q_sae_rest_1       q_sae_rest_2       q_sae_rest_3
+   q_sae_rest_4       q_sae_rest_5       q_sae_rest_6       q_sae_rest_7
+   q_sae_rest_8       q_sae_rest_9       q_sae_rest_10      q_sae_rest_11
+   q_sae_rest_12      q_sae_rest_13      q_sae_rest_14      q_sae_rest_15
+   vdd 0 puf_sa_bank

* Evaluate: RST low and SAE high, BL below BLB in every column
Xrst_evaluate
+   bias_low bias_low bias_low bias_low bias_low bias_low bias_low bias_low
+   bias_low bias_low bias_low bias_low bias_low bias_low bias_low bias_low
+   bias_high bias_high bias_high bias_high bias_high bias_high bias_high bias_high
+   bias_high bias_high bias_high bias_high bias_high bias_high bias_high bias_high
+   rst_evaluate bias_one
+   q_rst_evaluate_0   q_rst_evaluate_1   q_rst_evaluate_2   q_rst_evaluate_3
+   q_rst_evaluate_4   q_rst_evaluate_5   q_rst_evaluate_6   q_rst_evaluate_7
+   q_rst_evaluate_8   q_rst_evaluate_9   q_rst_evaluate_10  q_rst_evaluate_11
+   q_rst_evaluate_12  q_rst_evaluate_13  q_rst_evaluate_14  q_rst_evaluate_15
+   vdd 0 puf_sa_bank

Xsae_evaluate
+   bias_low bias_low bias_low bias_low bias_low bias_low bias_low bias_low
+   bias_low bias_low bias_low bias_low bias_low bias_low bias_low bias_low
+   bias_high bias_high bias_high bias_high bias_high bias_high bias_high bias_high
+   bias_high bias_high bias_high bias_high bias_high bias_high bias_high bias_high
+   bias_zero sae_evaluate
+   q_sae_evaluate_0   q_sae_evaluate_1   q_sae_evaluate_2   q_sae_evaluate_3
+   q_sae_evaluate_4   q_sae_evaluate_5   q_sae_evaluate_6   q_sae_evaluate_7
+   q_sae_evaluate_8   q_sae_evaluate_9   q_sae_evaluate_10  q_sae_evaluate_11
+   q_sae_evaluate_12  q_sae_evaluate_13  q_sae_evaluate_14  q_sae_evaluate_15
+   vdd 0 puf_sa_bank

* Without nodesets the operating point at ss leaves no Q of an evaluate
* bank at 0, so each column of an evaluate state is started on the
* decision of BL below BLB, LA high and LB low. LA and LB of column K are
* the pieces xK_la and xK_lb of the extracted bank. ngspice only warns
* about a nodeset on a missing name, so the check of Q below still
* decides whether a state counts.
.nodeset v(xrst_evaluate.x0_la)={vdd}     v(xrst_evaluate.x0_lb)=0
.nodeset v(xrst_evaluate.x1_la)={vdd}     v(xrst_evaluate.x1_lb)=0
.nodeset v(xrst_evaluate.x2_la)={vdd}     v(xrst_evaluate.x2_lb)=0
.nodeset v(xrst_evaluate.x3_la)={vdd}     v(xrst_evaluate.x3_lb)=0
.nodeset v(xrst_evaluate.x4_la)={vdd}     v(xrst_evaluate.x4_lb)=0
.nodeset v(xrst_evaluate.x5_la)={vdd}     v(xrst_evaluate.x5_lb)=0
.nodeset v(xrst_evaluate.x6_la)={vdd}     v(xrst_evaluate.x6_lb)=0
.nodeset v(xrst_evaluate.x7_la)={vdd}     v(xrst_evaluate.x7_lb)=0
.nodeset v(xrst_evaluate.x8_la)={vdd}     v(xrst_evaluate.x8_lb)=0
.nodeset v(xrst_evaluate.x9_la)={vdd}     v(xrst_evaluate.x9_lb)=0
.nodeset v(xrst_evaluate.x10_la)={vdd}    v(xrst_evaluate.x10_lb)=0
.nodeset v(xrst_evaluate.x11_la)={vdd}    v(xrst_evaluate.x11_lb)=0
.nodeset v(xrst_evaluate.x12_la)={vdd}    v(xrst_evaluate.x12_lb)=0
.nodeset v(xrst_evaluate.x13_la)={vdd}    v(xrst_evaluate.x13_lb)=0
.nodeset v(xrst_evaluate.x14_la)={vdd}    v(xrst_evaluate.x14_lb)=0
.nodeset v(xrst_evaluate.x15_la)={vdd}    v(xrst_evaluate.x15_lb)=0

.nodeset v(xsae_evaluate.x0_la)={vdd}     v(xsae_evaluate.x0_lb)=0
.nodeset v(xsae_evaluate.x1_la)={vdd}     v(xsae_evaluate.x1_lb)=0
.nodeset v(xsae_evaluate.x2_la)={vdd}     v(xsae_evaluate.x2_lb)=0
.nodeset v(xsae_evaluate.x3_la)={vdd}     v(xsae_evaluate.x3_lb)=0
.nodeset v(xsae_evaluate.x4_la)={vdd}     v(xsae_evaluate.x4_lb)=0
.nodeset v(xsae_evaluate.x5_la)={vdd}     v(xsae_evaluate.x5_lb)=0
.nodeset v(xsae_evaluate.x6_la)={vdd}     v(xsae_evaluate.x6_lb)=0
.nodeset v(xsae_evaluate.x7_la)={vdd}     v(xsae_evaluate.x7_lb)=0
.nodeset v(xsae_evaluate.x8_la)={vdd}     v(xsae_evaluate.x8_lb)=0
.nodeset v(xsae_evaluate.x9_la)={vdd}     v(xsae_evaluate.x9_lb)=0
.nodeset v(xsae_evaluate.x10_la)={vdd}    v(xsae_evaluate.x10_lb)=0
.nodeset v(xsae_evaluate.x11_la)={vdd}    v(xsae_evaluate.x11_lb)=0
.nodeset v(xsae_evaluate.x12_la)={vdd}    v(xsae_evaluate.x12_lb)=0
.nodeset v(xsae_evaluate.x13_la)={vdd}    v(xsae_evaluate.x13_lb)=0
.nodeset v(xsae_evaluate.x14_la)={vdd}    v(xsae_evaluate.x14_lb)=0
.nodeset v(xsae_evaluate.x15_la)={vdd}    v(xsae_evaluate.x15_lb)=0

* Loads
Cq_rst_rest_0         q_rst_rest_0       0 {cload}
Cq_rst_rest_1         q_rst_rest_1       0 {cload}
Cq_rst_rest_2         q_rst_rest_2       0 {cload}
Cq_rst_rest_3         q_rst_rest_3       0 {cload}
Cq_rst_rest_4         q_rst_rest_4       0 {cload}
Cq_rst_rest_5         q_rst_rest_5       0 {cload}
Cq_rst_rest_6         q_rst_rest_6       0 {cload}
Cq_rst_rest_7         q_rst_rest_7       0 {cload}
Cq_rst_rest_8         q_rst_rest_8       0 {cload}
Cq_rst_rest_9         q_rst_rest_9       0 {cload}
Cq_rst_rest_10        q_rst_rest_10      0 {cload}
Cq_rst_rest_11        q_rst_rest_11      0 {cload}
Cq_rst_rest_12        q_rst_rest_12      0 {cload}
Cq_rst_rest_13        q_rst_rest_13      0 {cload}
Cq_rst_rest_14        q_rst_rest_14      0 {cload}
Cq_rst_rest_15        q_rst_rest_15      0 {cload}

Cq_sae_rest_0         q_sae_rest_0       0 {cload}
Cq_sae_rest_1         q_sae_rest_1       0 {cload}
Cq_sae_rest_2         q_sae_rest_2       0 {cload}
Cq_sae_rest_3         q_sae_rest_3       0 {cload}
Cq_sae_rest_4         q_sae_rest_4       0 {cload}
Cq_sae_rest_5         q_sae_rest_5       0 {cload}
Cq_sae_rest_6         q_sae_rest_6       0 {cload}
Cq_sae_rest_7         q_sae_rest_7       0 {cload}
Cq_sae_rest_8         q_sae_rest_8       0 {cload}
Cq_sae_rest_9         q_sae_rest_9       0 {cload}
Cq_sae_rest_10        q_sae_rest_10      0 {cload}
Cq_sae_rest_11        q_sae_rest_11      0 {cload}
Cq_sae_rest_12        q_sae_rest_12      0 {cload}
Cq_sae_rest_13        q_sae_rest_13      0 {cload}
Cq_sae_rest_14        q_sae_rest_14      0 {cload}
Cq_sae_rest_15        q_sae_rest_15      0 {cload}

Cq_rst_evaluate_0     q_rst_evaluate_0   0 {cload}
Cq_rst_evaluate_1     q_rst_evaluate_1   0 {cload}
Cq_rst_evaluate_2     q_rst_evaluate_2   0 {cload}
Cq_rst_evaluate_3     q_rst_evaluate_3   0 {cload}
Cq_rst_evaluate_4     q_rst_evaluate_4   0 {cload}
Cq_rst_evaluate_5     q_rst_evaluate_5   0 {cload}
Cq_rst_evaluate_6     q_rst_evaluate_6   0 {cload}
Cq_rst_evaluate_7     q_rst_evaluate_7   0 {cload}
Cq_rst_evaluate_8     q_rst_evaluate_8   0 {cload}
Cq_rst_evaluate_9     q_rst_evaluate_9   0 {cload}
Cq_rst_evaluate_10    q_rst_evaluate_10  0 {cload}
Cq_rst_evaluate_11    q_rst_evaluate_11  0 {cload}
Cq_rst_evaluate_12    q_rst_evaluate_12  0 {cload}
Cq_rst_evaluate_13    q_rst_evaluate_13  0 {cload}
Cq_rst_evaluate_14    q_rst_evaluate_14  0 {cload}
Cq_rst_evaluate_15    q_rst_evaluate_15  0 {cload}

Cq_sae_evaluate_0     q_sae_evaluate_0   0 {cload}
Cq_sae_evaluate_1     q_sae_evaluate_1   0 {cload}
Cq_sae_evaluate_2     q_sae_evaluate_2   0 {cload}
Cq_sae_evaluate_3     q_sae_evaluate_3   0 {cload}
Cq_sae_evaluate_4     q_sae_evaluate_4   0 {cload}
Cq_sae_evaluate_5     q_sae_evaluate_5   0 {cload}
Cq_sae_evaluate_6     q_sae_evaluate_6   0 {cload}
Cq_sae_evaluate_7     q_sae_evaluate_7   0 {cload}
Cq_sae_evaluate_8     q_sae_evaluate_8   0 {cload}
Cq_sae_evaluate_9     q_sae_evaluate_9   0 {cload}
Cq_sae_evaluate_10    q_sae_evaluate_10  0 {cload}
Cq_sae_evaluate_11    q_sae_evaluate_11  0 {cload}
Cq_sae_evaluate_12    q_sae_evaluate_12  0 {cload}
Cq_sae_evaluate_13    q_sae_evaluate_13  0 {cload}
Cq_sae_evaluate_14    q_sae_evaluate_14  0 {cload}
Cq_sae_evaluate_15    q_sae_evaluate_15  0 {cload}

* ---------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------

.control
set noaskquit
set num_threads=1
ac lin 1 10meg 10meg

* Admittance of each pin, the current out of its source at 1 V
let omega = 2 * pi * real(frequency)
foreach state rst_rest rst_evaluate sae_rest sae_evaluate
  let admittance   = -i(v$state)
  let capacitance  = imag(admittance) / omega * 1e15
  let angle        = ph(admittance) * 180 / pi
  let c_$state     = capacitance
  let phase_$state = angle
  echo "$state: $&capacitance fF at $&angle deg"
end

* Largest capacitance and least phase of each pin
compose c_rst      values $&c_rst_rest $&c_rst_evaluate
compose c_sae      values $&c_sae_rest $&c_sae_evaluate
compose phase_rst  values $&phase_rst_rest $&phase_rst_evaluate
compose phase_sae  values $&phase_sae_rest $&phase_sae_evaluate

* A pin more than 5 degrees off a capacitor in any state has a
* conductance that its capacitance would hide, so it prints no figure.
let floor          = 85
let capacitive_rst = vecmin(phase_rst) ge floor
let capacitive_sae = vecmin(phase_sae) ge floor

* The evaluate states count only where all sixteen Q show the decision of
* BL below BLB, since a latch on its metastable branch gives the devices
* on RST and SAE another bias.
op
let half      = v(vdd) / 2
let right_rst = 0
let right_sae = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let right_rst = right_rst + (v(q_rst_evaluate_$column) lt half)
  let right_sae = right_sae + (v(q_sae_evaluate_$column) lt half)
end
let bits_rst = right_rst eq 16
let bits_sae = right_sae eq 16
echo "columns read right: RST $&right_rst, SAE $&right_sae"
setplot ac1

if capacitive_rst and op1.bits_rst
  let cin_rst_ff = vecmax(c_rst)
  print cin_rst_ff
else
  echo RST is not capacitive or a column settled wrong so no cin_rst_ff printed
end

if capacitive_sae and op1.bits_sae
  let cin_sae_ff = vecmax(c_sae)
  print cin_sae_ff
else
  echo SAE is not capacitive or a column settled wrong so no cin_sae_ff printed
end
.endc

.end
