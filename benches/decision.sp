puf_sa decision time at a 10 mV input
* ---------------------------------------------------------------------
* decision.sp    SAE to Q of puf_sa at +-10 mV
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------

.param vdd       = 1.8
.param cbitline  = 17f
.param cload     = 10f
.param edge      = 0.1n
.param sae_ramp  = 0.1n
.param common    = 0.04
.param half_step = 5m
.param large     = 0.25

* SAE rises linearly over sae_ramp, so its 10-90% time at the pin is
* 0.8 sae_ramp. The falls of SAE keep the short edge.

* Three reads: a large 0, then +10 mV, then -10 mV, so each timed read
* starts from the opposite held bit. The evaluate windows are 10 ns, twice
* the read cycle's, so that a decision slower than the cycle is still
* timed rather than read as a wrong bit.
.param t_rst_a   = 0.5n
.param t_sw_a    = 0.6n
.param t_open_a  = 2.0n
.param t_sae_a   = 3.0n
.param t_end_a   = 13.0n
.param t_rst_b   = 18.0n
.param t_sw_b    = 18.1n
.param t_open_b  = 19.5n
.param t_sae_b   = 20.5n
.param t_end_b   = 30.5n
.param t_rst_c   = 35.5n
.param t_sw_c    = 35.6n
.param t_open_c  = 37.0n
.param t_sae_c   = 38.0n
.param t_end_c   = 48.0n

* ---------------------------------------------------------------------
* Supply and control
* ---------------------------------------------------------------------

Vdd   vdd 0 {vdd}

Vrst  rst 0 pwl(0 {vdd} {t_rst_a} {vdd} {t_rst_a + edge} 0
+               {t_end_a} 0 {t_end_a + edge} {vdd} {t_rst_b} {vdd} {t_rst_b + edge} 0
+               {t_end_b} 0 {t_end_b + edge} {vdd} {t_rst_c} {vdd} {t_rst_c + edge} 0)
Vsae  sae 0 pwl(0 0 {t_sae_a} 0 {t_sae_a + sae_ramp} {vdd} {t_end_a} {vdd} {t_end_a + edge} 0
+               {t_sae_b} 0 {t_sae_b + sae_ramp} {vdd} {t_end_b} {vdd} {t_end_b + edge} 0
+               {t_sae_c} 0 {t_sae_c + sae_ramp} {vdd} {t_end_c} {vdd} {t_end_c + edge} 0)

Vswitch switch_on 0 pwl(0 0 {t_sw_a} 0 {t_sw_a + edge} 1 {t_open_a} 1 {t_open_a + edge} 0
+                       {t_sw_b} 0 {t_sw_b + edge} 1 {t_open_b} 1 {t_open_b + edge} 0
+                       {t_sw_c} 0 {t_sw_c + edge} 1 {t_open_c} 1 {t_open_c + edge} 0)

* ---------------------------------------------------------------------
* Bitline sources and switches
* ---------------------------------------------------------------------

* Each level changes while its switch is open.
Vbl  source_bl  0 pwl(0 0
+                     {t_end_a} 0 {t_end_a + edge} {common + half_step}
+                     {t_end_b} {common + half_step} {t_end_b + edge} {common - half_step})
Vblb source_blb 0 pwl(0 {large}
+                     {t_end_a} {large} {t_end_a + edge} {common - half_step}
+                     {t_end_b} {common - half_step} {t_end_b + edge} {common + half_step})

Sbl  bl  source_bl  switch_on 0 bench_switch
Sblb blb source_blb switch_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0 ron=100 roff=1e15

Cbl  bl  0 {cbitline}
Cblb blb 0 {cbitline}
Cq   q   0 {cload}

* ---------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------

Xdut bl blb rst sae q vdd 0 puf_sa

* ---------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------

.control
set noaskquit
tran 10p 48n 0 50p

let half = v(vdd)[0] / 2
meas tran q_after_zero find v(q) at=12.9n
meas tran q_after_plus find v(q) at=30.4n
meas tran q_after_minus find v(q) at=47.9n

* Bits read
let right = (q_after_zero lt half) and (q_after_plus gt half) and (q_after_minus lt half)
if right
  meas tran delay_rise trig v(sae) val=$&half rise=2 targ v(q) val=$&half rise=1 td=20n
  meas tran delay_fall trig v(sae) val=$&half rise=3 targ v(q) val=$&half fall=1 td=37.5n
  let decision_ns = max(delay_rise, delay_fall) * 1e9
  print decision_ns
else
  echo wrong bit read and no decision time printed
end
.endc

.end
