puf_sa resolution in I0 of a broken oxide against the leakiest unbroken one
* ---------------------------------------------------------------------
* resolution.sp    Least broken-oxide I0 that puf_sa reads right
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------

.param vdd          = 1.8
.param cbitline     = 16f
.param cload        = 10f
.param edge         = 0.1n
.param large        = 0.25

* The control block sets these three with alterparam at every step.
.param broken_on_bl = 1
.param held_bit     = 0
.param i0_test_na   = 2
.param i0_leaky     = 7.5n

* Read 1 sets the hold latch through the bench switches with the row low.
* Read 2 is one read cycle of the array on the cell.
.param t_rst1       = 0.5n
.param t_set_on     = 0.6n
.param t_set_off    = 2.0n
.param t_sae1       = 3.0n
.param t_read       = 8.0n
.param t_reset      = 5n
.param t_integ      = 20n
.param t_eval       = 5n

.param t_rst_off    = {t_read + t_reset}
.param t_sae2       = {t_rst_off + t_integ}
.param t_end        = {t_sae2 + t_eval}

* ---------------------------------------------------------------------
* Supply and control
* ---------------------------------------------------------------------

Vdd   vdd 0 {vdd}

Vrst  rst 0 pwl(0 {vdd} {t_rst1} {vdd} {t_rst1 + edge} 0
+               {t_read} 0 {t_read + edge} {vdd} {t_rst_off} {vdd} {t_rst_off + edge} 0)
Vsae  sae 0 pwl(0 0 {t_sae1} 0 {t_sae1 + edge} {vdd} {t_read} {vdd} {t_read + edge} 0
+               {t_sae2} 0 {t_sae2 + edge} {vdd})
Vrow  row 0 pwl(0 0 {t_read} 0 {t_read + edge} {vdd})

Vset  set_on 0 pwl(0 0 {t_set_on} 0 {t_set_on + edge} 1 {t_set_off} 1 {t_set_off + edge} 0)

* ---------------------------------------------------------------------
* Bitlines
* ---------------------------------------------------------------------

Vsetbl   set_bl  0 {large * held_bit}
Vsetblb  set_blb 0 {large * (1 - held_bit)}

Sset_bl  bl  set_bl  set_on 0 bench_switch
Sset_blb blb set_blb set_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0 ron=100 roff=1e15

.include ../model/sbd_cell.spice

Xcell row bl blb sbd_cell bit={broken_on_bl} i0_broken={i0_test_na * 1e-9}
+ i0_intact={i0_leaky}

* Sixteen cells of 1 fF on each bitline, as in the model array. The 15
* unselected cells are left out. With their row at 0 V and median oxides
* they draw about 0.3 nA from a bitline at 50 mV, against the tens of nA
* of the selected cell.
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

* Each step changes the cell and the held bit with alterparam and reset,
* which parse the netlist again but keep the mismatch sample of the run.
* The top of the bracket is twice the weakest broken oxide of the model
* array, so that a sample which misses the 1 nA cells still gives a
* figure.
*
* The hold latch is set once to the wrong bit and once to the right bit,
* because the held bit shifts the decision and the right bit is the harder
* case on this design. A read counts as right only when Q lies beyond 80%
* of the supply on the side of its bit and the latch node of that bit has
* passed half the supply, so a latch that has not decided never counts,
* even when the hold latch already holds the right bit.
.control
set noaskquit
set num_threads=1
setplot const
let top         = 2
let steps       = 12
let unset       = 0
let missed      = 0
let worst_wrong = 0
let worst_right = 0

foreach same 0 1
  foreach polarity 1 0
    let held = $same * $polarity + (1 - $same) * (1 - $polarity)
    alterparam broken_on_bl = $polarity
    alterparam held_bit = $&held
    let low   = 0
    let high  = top
    let count = -1

    * Step -1 reads the top of the bracket, the others bisect below it
    while count lt steps
      if count lt 0
        let trial = top
      else
        let trial = (low + high) / 2
      end
      alterparam i0_test_na = $&trial
      reset
      tran 10p 38n 0 50p
      meas tran q_set find v(q) at=7.9n
      let last   = length(v(q)) - 1
      let q_read = v(q)[last] / v(vdd)[last]
      let q_held = q_set / v(vdd)[last]
      if $polarity = 1
        let latch = v(xdut.lb)[last] / v(vdd)[last]
      else
        let latch = v(xdut.la)[last] / v(vdd)[last]
      end
      set q_end     = "$&q_read"
      set q_start   = "$&q_held"
      set latch_end = "$&latch"
      setplot const
      destroy all

      * Held bit not set by read 1
      if (held = 1 and $q_start lt 0.5) or (held = 0 and $q_start gt 0.5)
        let unset = unset + 1
      end

      * Bit read
      let right = 0
      if $latch_end gt 0.5
        if ($polarity = 1 and $q_end gt 0.8) or ($polarity = 0 and $q_end lt 0.2)
          let right = 1
        end
      end
      if right
        let high = trial
      else
        if count lt 0
          let missed = missed + 1
          break
        end
        let low = trial
      end
      let count = count + 1
    end

    echo bisection held bit $&held broken oxide on bl $polarity least right i0 $&high nA
    if $same = 1
      let worst_right = max(worst_right, high)
    else
      let worst_wrong = max(worst_wrong, high)
    end
  end
end

* A sample that misreads the top of the bracket has no resolution inside
* it, and one whose read 1 left the other bit measured another case.
if unset = 0 and missed = 0
  let wrong_held_na = worst_wrong
  let right_held_na = worst_right
  let resolution_na = max(worst_wrong, worst_right)
  print wrong_held_na
  print right_held_na
  print resolution_na
else
  echo held bit not set in $&unset reads and top misread in $&missed cases, no resolution printed
end
.endc

.end
