whastrip startup testbench
* ============================================================================
* startup.sp            Hit decisions after a supply ramp from zero
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

* ----------------------------------------------------------------------------
* Charges after the blind time
* ----------------------------------------------------------------------------
* The check starts at t0, 50 us after the ramp ends. hit must be low at t0,
* 0.5 fC at t0 + 0.5 us gives no hit and 4 fC at t0 + 1.5 us gives one.
.param t0 = {tramp + 50u}
vstep   ev      0       pwl(0 0 {t0+0.5u} 0 {t0+0.501u} {-0.5f*vpc}
+                       {t0+1.5u} {-0.5f*vpc} {t0+1.501u} {-4.5f*vpc})

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.control
save v(hit) v(vdd) vinj#branch
alterparam ramp = 1

* ----------------------------------------------------------------------------
* Ramps of 1 and 100 us
* ----------------------------------------------------------------------------
set total = 0
foreach length 1e-6 100e-6
  alterparam tramp = $length
  reset
  let t0    = $length + 50u
  let t_end = t0 + 2.5u
  set t0    = "$&t0"
  set t_end = "$&t_end"
  tran 10n $t_end
  let t0      = $t0
  let t_small = t0 + 0.5u
  let t_large = t0 + 1.5u
  meas tran supply     avg   v(vdd)      from=$t0 to=$t_end
  meas tran hit_at_t0  find  v(hit)      at=$t0
  meas tran q_small    integ vinj#branch from=$&t_small to=$&t_large
  meas tran q_large    integ vinj#branch from=$&t_large to=$t_end
  let h     = v(hit) gt (supply / 2)
  let n     = length(h)
  let rise  = (h[1,n-1] - h[0,n-2]) gt 0.5
  let edge  = time[1,n-1]
  let small_hits = floor(mean(rise * (edge ge t_small) * (edge lt t_large)) * length(rise) + 0.5)
  let large_hits = floor(mean(rise * (edge ge t_large)) * length(rise) + 0.5)
  let small_fc   = -q_small * 1e15
  let large_fc   = -q_large * 1e15
  let wrong = (hit_at_t0 gt supply / 2) + small_hits + abs(large_hits - 1)
  let ramp_us = $length * 1e6
  echo "ramp $&ramp_us us: hit at t0 $&hit_at_t0 V, $&small_fc fC gives $&small_hits hits, $&large_fc fC gives $&large_hits"
  let sum = $total + wrong
  set total = "$&sum"
end
echo "errors = $total"
.endc
.end
