puf_sa input-referred offset by bisection
* ---------------------------------------------------------------------
* offset.sp    Input-referred offset of puf_sa by bisection
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------

.param vdd       = 1.8
.param cbitline  = 17f
.param cload     = 10f
.param edge      = 0.1n

* Read 1 sets the hold latch with a large input, read 2 is the comparison.
* Each bitline switch opens 1 ns before SAE rises.
.param t_rst1    = 0.5n
.param t_set_on  = 0.6n
.param t_set_off = 2.0n
.param t_sae1    = 3.0n
.param t_rst2    = 8.0n
.param t_rst2end = 13.0n
.param t_tst_on  = 13.1n
.param t_tst_off = 14.5n
.param t_sae2    = 15.5n
.param t_end     = 20.5n

* ---------------------------------------------------------------------
* Supply and control
* ---------------------------------------------------------------------

Vdd   vdd 0 {vdd}

Vrst  rst 0 pwl(0 {vdd} {t_rst1} {vdd} {t_rst1 + edge} 0
+               {t_rst2} 0 {t_rst2 + edge} {vdd} {t_rst2end} {vdd} {t_rst2end + edge} 0)
Vsae  sae 0 pwl(0 0 {t_sae1} 0 {t_sae1 + edge} {vdd} {t_rst2} {vdd} {t_rst2 + edge} 0
+               {t_sae2} 0 {t_sae2 + edge} {vdd})

Vset  set_on  0 pwl(0 0 {t_set_on} 0 {t_set_on + edge} 1 {t_set_off} 1 {t_set_off + edge} 0)
Vtest test_on 0 pwl(0 0 {t_tst_on} 0 {t_tst_on + edge} 1 {t_tst_off} 1 {t_tst_off + edge} 0)

* ---------------------------------------------------------------------
* Bitline sources and switches
* ---------------------------------------------------------------------

* The control block sets these four levels with alter at every step.
Vsetbl   set_bl   0 dc 0.25
Vsetblb  set_blb  0 dc 0
Vtestbl  test_bl  0 dc 0.04
Vtestblb test_blb 0 dc 0.04

Sset_bl   bl  set_bl   set_on  0 bench_switch
Sset_blb  blb set_blb  set_on  0 bench_switch
Stest_bl  bl  test_bl  test_on 0 bench_switch
Stest_blb blb test_blb test_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0 ron=100 roff=1e15

Cbl  bl  0 {cbitline}
Cblb blb 0 {cbitline}
Cq   q   0 {cload}

* ---------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------

Xdut bl blb rst sae q vdd 0 puf_sa

* ---------------------------------------------------------------------
* Bisection
* ---------------------------------------------------------------------

.control
set noaskquit
setplot const
let large     = 0.25
let worst     = 0
let unset     = 0

foreach common 0.04 0.2
  foreach held 1 0

    * Held bit
    if $held = 1
      alter vsetbl  dc = large
      alter vsetblb dc = 0
    else
      alter vsetbl  dc = 0
      alter vsetblb dc = large
    end

    let low   = -0.32
    let high  = 0.32
    let count = 0
    while count lt 9
      let middle = (low + high) / 2
      alter vtestbl  dc = $common + middle / 2
      alter vtestblb dc = $common - middle / 2
      tran 10p 20.5n 0 50p
      meas tran q_set find v(q) at=7.9n
      let last   = length(v(q)) - 1
      let q_read = v(q)[last] / v(vdd)[last]
      let q_held = q_set / v(vdd)[last]
      set q_end = "$&q_read"
      set q_start = "$&q_held"
      setplot const
      destroy all

      * Held bit not set by read 1
      if ($held = 1 and $q_start lt 0.5) or ($held = 0 and $q_start gt 0.5)
        let unset = unset + 1
      end

      * A 1 means BL was high enough, so the threshold lies below
      if $q_end gt 0.5
        let high = middle
      else
        let low = middle
      end
      let count = count + 1
    end

    let threshold = (low + high) / 2
    let threshold_mv = threshold * 1000
    echo bisection common $common held $held threshold $&threshold_mv mV
    if abs(threshold) gt abs(worst)
      let worst = threshold
    end
  end
end

* A sample whose first read left the wrong bit in the hold latch measured
* no held-bit offset, so it prints no figure.
if unset = 0
  let offset_mv = worst * 1000
  print offset_mv
else
  echo held bit not set in $&unset comparisons and no offset printed
end
.endc

.end
