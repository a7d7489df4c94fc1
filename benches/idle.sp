puf_sa supply current at rest after a read
* ---------------------------------------------------------------------
* idle.sp    Rest current of puf_sa after a held 1 and 0
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------

.param vdd       = 1.8
.param cbitline  = 17f
.param cload     = 10f
.param edge      = 0.1n
.param large     = 0.25

* One read, then rest with RST high and SAE low. The window opens 1 us
* after the read ends, because the tail node is still settling before.
.param t_rst     = 0.5n
.param t_sw      = 0.6n
.param t_open    = 2.0n
.param t_sae     = 3.0n
.param t_end     = 8.0n

* ---------------------------------------------------------------------
* Supplies and control
* ---------------------------------------------------------------------

* Each sense amplifier has its own supply source, so that its current
* is measured alone.
Vdd_one  vdd_one  0 {vdd}
Vdd_zero vdd_zero 0 {vdd}

Vrst  rst 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + edge} 0 {t_end} 0 {t_end + edge} {vdd})
Vsae  sae 0 pwl(0 0 {t_sae} 0 {t_sae + edge} {vdd} {t_end} {vdd} {t_end + edge} 0)
Vswitch switch_on 0 pwl(0 0 {t_sw} 0 {t_sw + edge} 1 {t_open} 1 {t_open + edge} 0)

* ---------------------------------------------------------------------
* Bitlines
* ---------------------------------------------------------------------

Vhigh source_high 0 {large}
Vlow  source_low  0 0

Sbl_one   bl_one   source_high switch_on 0 bench_switch
Sblb_one  blb_one  source_low  switch_on 0 bench_switch
Sbl_zero  bl_zero  source_low  switch_on 0 bench_switch
Sblb_zero blb_zero source_high switch_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0 ron=100 roff=1e15

Cbl_one   bl_one   0 {cbitline}
Cblb_one  blb_one  0 {cbitline}
Cbl_zero  bl_zero  0 {cbitline}
Cblb_zero blb_zero 0 {cbitline}
Cq_one    q_one    0 {cload}
Cq_zero   q_zero   0 {cload}

* ---------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------

Xone  bl_one  blb_one  rst sae q_one  vdd_one  0 puf_sa
Xzero bl_zero blb_zero rst sae q_zero vdd_zero 0 puf_sa

* ---------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------

.control
set noaskquit
tran 1n 1.108u 0 1n

meas tran q_held_one  find v(q_one)  at=1.1u
meas tran q_held_zero find v(q_zero) at=1.1u
meas tran rest_one  avg i(vdd_one)  from=1.008u to=1.108u
meas tran rest_zero avg i(vdd_zero) from=1.008u to=1.108u

* The sources deliver current out of their positive node.
let half = v(vdd_one)[0] / 2
if (q_held_one gt half) and (q_held_zero lt half)
  let idle_na = max(-rest_one, -rest_zero) * 1e9
  print idle_na
else
  echo wrong bit held and no rest current printed
end
.endc

.end
