puf_sa_bank SAE edge from two buf_16 drivers
* ---------------------------------------------------------------------
* sae_edge.sp    SAE rise of the bank from standard-cell drivers
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------

.param vdd          = 1.8
.param cload        = 10f
.param bitline      = 0.05
.param bitline_bar  = 0.04
.param t_edge       = 0.2n
.param edge         = 0.1n

* The transient runs to 5 ns, so that the 90% crossing of an edge of up
* to 4 ns still falls inside it. One buf_16 gives about 1.6 ns at ss and
* -40 C, and an edge that fails the 1.0 ns limit must still be measured.

* ---------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vrst   rst    0 0
Vbl    bl     0 {bitline}
Vblb   blb    0 {bitline_bar}
Vedge  edge   0 pwl(0 0 {t_edge} 0 {t_edge + edge} {vdd})

* ---------------------------------------------------------------------
* SAE driver
* ---------------------------------------------------------------------

* Pin order of the kit's buffers: A, VGND, VNB, VPB, VPWR, X
Xbuffer    edge   0 0 vdd vdd drive  sky130_fd_sc_hd__buf_2
Xdriver_a  drive  0 0 vdd vdd sae    sky130_fd_sc_hd__buf_16
Xdriver_b  drive  0 0 vdd vdd sae    sky130_fd_sc_hd__buf_16

* ---------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------

* Port order: BL[0] to BL[15], BLB[0] to BLB[15], RST, SAE, Q[0] to
* Q[15], VDD, VSS
Xbank
+   bl  bl  bl  bl  bl  bl  bl  bl  bl  bl  bl  bl  bl  bl  bl  bl
+   blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb
+   rst sae
+   q0  q1  q2  q3  q4  q5  q6  q7  q8  q9  q10 q11 q12 q13 q14 q15
+   vdd 0 puf_sa_bank

* Loads
Cq0    q0    0 {cload}
Cq1    q1    0 {cload}
Cq2    q2    0 {cload}
Cq3    q3    0 {cload}
Cq4    q4    0 {cload}
Cq5    q5    0 {cload}
Cq6    q6    0 {cload}
Cq7    q7    0 {cload}
Cq8    q8    0 {cload}
Cq9    q9    0 {cload}
Cq10   q10   0 {cload}
Cq11   q11   0 {cload}
Cq12   q12   0 {cload}
Cq13   q13   0 {cload}
Cq14   q14   0 {cload}
Cq15   q15   0 {cload}

* ---------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------

.control
set noaskquit
tran 20p 5n

* Edge at the pin
let low_level  = 0.1 * v(vdd)[0]
let high_level = 0.9 * v(vdd)[0]
meas tran pin_low  when v(sae)=$&low_level  rise=1
meas tran pin_high when v(sae)=$&high_level rise=1
let sae_edge        = pin_high - pin_low
let sae_pin_edge_ns = sae_edge * 1e9
print sae_pin_edge_ns

* The sae_edge bench adds the measures of the gate nodes on SAE here. It
* keeps the largest edge in sae_edge and prints it as sae_edge_ns.
.endc

.end
