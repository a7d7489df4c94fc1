* ---------------------------------------------------------------------
* puf_sa_standin.spice    Stand-in of puf_sa for the resolution bench
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Sense amplifier
* ---------------------------------------------------------------------

* Offsets are in volts, positive when BL must be higher, and linear in
* the common mode between common_low and common_high. held_shift adds to
* the offset while the hold latch holds a 1. With stuck = 1 the latch
* still decides on LA and LB, but Q keeps start_bit, the power-up bit.
* An input that lies within dead_band of the threshold when SAE rises
* leaves the latch undecided through the evaluate window, so LA, LB and
* the hold latch stay where they were. Q settles at q_high of the supply
* for a 1 and at q_low for a 0, and a deciding latch node rises to
* latch_high of it.
.subckt puf_sa BL BLB RST SAE Q VDD VSS
+ offset_low  = 0      common_low  = 0.04
+ offset_high = 0      common_high = 0.2
+ held_shift  = 0      dead_band   = 0
+ c_input     = 1f
+ q_low       = 0      q_high      = 1
+ latch_high  = 1
+ delay_rise  = 1n     delay_fall  = 1n
+ idle_one    = 1n     idle_zero   = 1n
+ stuck       = 0      start_bit   = 0

* Phase
* Control nodes swing from 0 V to 1 V against VSS. The divisor stays above
* 0.1 V so that armed is defined at the foot of the power-up ramp.
Barmed    armed    VSS V = min(max(v(SAE, VSS) / max(v(VDD, VSS), 0.1), 0), 1)
Bevaluate evaluate VSS V = min(max((v(armed, VSS) - 0.8) / 0.1, 0), 1)
Bwaiting  waiting  VSS V = 1 - v(armed, VSS)
Bidle     idle     VSS V = v(armed, VSS) < 0.01 ? 1 : 0
Bclear    clear    VSS V = v(RST, VSS) > 0.5 * v(VDD, VSS) ? 1 : 0

* Bitline reset
Sreset_bl  BL  VSS clear VSS reset_switch
Sreset_blb BLB VSS clear VSS reset_switch

* Input capacitance
Cinput_bl  BL  VSS {c_input}
Cinput_blb BLB VSS {c_input}

* Comparison
Bthreshold threshold VSS V = offset_low + (offset_high - offset_low)
+ * ((v(BL, VSS) + v(BLB, VSS)) / 2 - common_low) / (common_high - common_low)
+ + (v(held, VSS) > 0.5 ? held_shift : 0)
Bverdict verdict VSS V = v(BL, VSS) - v(BLB, VSS) > v(threshold, VSS) ? 1 : 0
Bmargin  margin  VSS V = abs(v(BL, VSS) - v(BLB, VSS) - v(threshold, VSS))
+ >= dead_band ? 1 : 0

* Sample at SAE 50%
Ssample verdict sample waiting VSS logic_switch
Csample sample  VSS 1p
Bcopy   copy    VSS V = v(sample, VSS) > 0.5 ? 1 : 0

Ssettle margin  settled waiting VSS logic_switch
Csettle settled VSS     1p
Bdecide decided VSS     V = v(settled, VSS) > 0.5 ? 1 : 0

* Timer
* The timer rises 1 V per ns from the foot of the SAE edge at a rate that
* follows the edge, so on a linear edge it reads the time since SAE
* crossed 50%.
Btimer VSS timer I = 1m * v(armed, VSS)
Ctimer timer VSS 1p
Stimer timer VSS idle VSS logic_switch

* Decision
* The outputs move as a 0.1 ns linear ramp centred on the delay, so the
* 50% crossing falls on the delay at any time step up to 50 ps. They move
* only above 90% of SAE, so that a falling SAE closes the hold latch
* before the sample tracks the bitline reset.
Bdelay    delay    VSS V = 1e9 * (v(copy, VSS) > 0.5 ? delay_rise : delay_fall)
Bprogress progress VSS V = v(evaluate, VSS) * v(decided, VSS)
+ * min(max((v(timer, VSS) - v(delay, VSS)) / 0.1 + 0.5, 0), 1)
Bstore    store    VSS V = (1 - stuck) * v(evaluate, VSS) * v(decided, VSS)
+ * min(max((v(timer, VSS) - v(delay, VSS) - 0.05) / 0.01, 0), 1)

* Latch outputs
Bla la VSS V = latch_high * v(VDD, VSS) * v(progress, VSS) * (1 - v(copy, VSS))
Blb lb VSS V = latch_high * v(VDD, VSS) * v(progress, VSS) * v(copy, VSS)

* Hold latch
* The 1 Gohm to the start level sets the bit at power-up and decays with
* a 1 ms time constant, far slower than any bench.
Sstore copy held store VSS logic_switch
Cheld  held VSS 1p
Rstart held start 1g
Vstart start VSS {start_bit}
Bbit   bit  VSS V = v(held, VSS) > 0.5 ? 1 : 0

* Output
Bq Q VSS V = v(VDD, VSS) * (q_low + (q_high - q_low) * (v(bit, VSS)
+ + (v(copy, VSS) - v(bit, VSS)) * v(progress, VSS) * (1 - stuck)))

* Supply
Bsupply VDD VSS I = v(bit, VSS) > 0.5 ? idle_one : idle_zero

.model logic_switch sw vt=0.5 vh=0 ron=10 roff=1e12
.model reset_switch sw vt=0.5 vh=0 ron=1k roff=1e15
.ends puf_sa
