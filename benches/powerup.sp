puf_sa power-up to the first valid bit
* ---------------------------------------------------------------------
* powerup.sp    Supply ramp to the first valid bit of puf_sa
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------

.param vdd       = 1.8
.param cbitline  = 16f
.param cload     = 10f
.param edge      = 0.1n

* Hard cell of the model array: the weakest broken oxide against the
* leakiest unbroken one.
.param i0_weak   = 1n
.param i0_leaky  = 7.5n

* The supply ramps in 10 ns and the read starts at its 90% point.
.param t_ramp    = 10n
.param t_start   = 9n
.param t_reset   = 5n
.param t_integ   = 20n
.param t_eval    = 5n

.param t_rst_off = {t_start + t_reset}
.param t_sae     = {t_rst_off + t_integ}
.param t_end     = {t_sae + t_eval}

* ---------------------------------------------------------------------
* Supply and control
* ---------------------------------------------------------------------

* The controller's outputs come up with the supply, so RST follows the
* ramp and is high until the reset phase of the first read ends.
Vdd   vdd 0 pwl(0 0 {t_ramp} {vdd})
Vrst  rst 0 pwl(0 0 {t_ramp} {vdd} {t_rst_off} {vdd} {t_rst_off + edge} 0
+               {t_end} 0 {t_end + edge} {vdd})
Vsae  sae 0 pwl(0 0 {t_sae} 0 {t_sae + edge} {vdd} {t_end} {vdd} {t_end + edge} 0)
Vrow  row 0 pwl(0 0 {t_start} 0 {t_start + edge} {vdd} {t_end} {vdd} {t_end + edge} 0)

* ---------------------------------------------------------------------
* Columns
* ---------------------------------------------------------------------

.include ../model/sbd_cell.spice

Xcell_one  row bl_one  blb_one  sbd_cell bit=1 i0_broken={i0_weak} i0_intact={i0_leaky}
Xcell_zero row bl_zero blb_zero sbd_cell bit=0 i0_broken={i0_weak} i0_intact={i0_leaky}

Cbl_one   bl_one   0 {cbitline}
Cblb_one  blb_one  0 {cbitline}
Cbl_zero  bl_zero  0 {cbitline}
Cblb_zero blb_zero 0 {cbitline}
Cq_one    q_one    0 {cload}
Cq_zero   q_zero   0 {cload}

* ---------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------

Xone  bl_one  blb_one  rst sae q_one  vdd 0 puf_sa
Xzero bl_zero blb_zero rst sae q_zero vdd 0 puf_sa

* ---------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------

* The hold latch powers up in either state, so the time is taken on the
* latch output that the first evaluation drives high, and printed only
* when Q holds the expected bit at the end of that read.
.control
set noaskquit
tran 10p 40n 0 50p

let last = length(v(vdd)) - 1
let half = v(vdd)[last] / 2
meas tran q_first_one  find v(q_one)  at=39n
meas tran q_first_zero find v(q_zero) at=39n
meas tran latch_one  max v(xone.lb)  from=34n to=39n
meas tran latch_zero max v(xzero.la) from=34n to=39n

* Q alone may show the right bit from power-up, so the latch output that
* is timed must also have crossed within the window.
let right_bits  = (q_first_one gt half) and (q_first_zero lt half)
let right_latch = (latch_one gt half) and (latch_zero gt half)
if right_bits and right_latch
  meas tran valid_one  when v(xone.lb)=$&half  rise=1 td=34n
  meas tran valid_zero when v(xzero.la)=$&half rise=1 td=34n
  let powerup_ns = max(valid_one, valid_zero) * 1e9
  print powerup_ns
else
  echo wrong first bit or no decision and no power-up time printed
end
.endc

.end
