whastrip startup testbench
* ============================================================================
* startup.sp            Hit decisions after a supply ramp from zero
* ============================================================================
.include benches/channel.inc

* ----------------------------------------------------------------------------
* Charges after the blind time
* ----------------------------------------------------------------------------
* With ramp = 1 the check starts 50 us after the ramp ends: hit must be low
* at t0, 0.5 fC at t0 + 0.5 us gives no hit and 4 fC at t0 + 1.5 us one.
.param cal = 0
.param t0  = {tramp + 50u}
vstep   drv     0       pwl(0 0 0.3u 0 0.301u {-cal*4f*vpc}
+                       {t0+0.5u} 0 {t0+0.501u} {-(1-cal)*0.5f*vpc}
+                       {t0+1.5u} {-(1-cal)*0.5f*vpc} {t0+1.501u} {-(1-cal)*4.5f*vpc})

.control
save v(xdut.post_out) v(hit) vinj#branch

* ----------------------------------------------------------------------------
* Threshold from a 4 fC pulse at full supply
* ----------------------------------------------------------------------------
alterparam cal = 1
reset
tran 0.1n 0.6u
meas tran charge   integ vinj#branch from=0.25u to=0.5u
meas tran baseline avg   v(xdut.post_out) from=0.2u to=0.3u
meas tran extreme  min   v(xdut.post_out) from=0.3u to=0.5u
let scale  = 4f / abs(charge)
let vpcnew = 1.8e13 * scale
let vthnew = baseline - (baseline - extreme) * scale / 4
alterparam vpc  = $&vpcnew
alterparam vthv = $&vthnew
alterparam cal  = 0
alterparam ramp = 1

* ----------------------------------------------------------------------------
* Ramps of 1 and 100 us
* ----------------------------------------------------------------------------
set errs = 0
foreach length 1u 100u
  alterparam tramp = $length
  reset
  let t0 = $length + 50u
  let t_end = t0 + 2.5u
  tran 1n $&t_end
  meas tran hit_at_t0 find v(hit) at=$&t0
  linearize v(hit)
  let h    = v(hit) gt 0.9
  let n    = length(h)
  let rise = (h[1,n-1] - h[0,n-2]) gt 0.5
  let dt   = time[1] - time[0]
  let i0   = floor((t0 + 0.5u) / dt)
  let i1   = floor((t0 + 1.5u) / dt) - 1
  let i2   = floor((t0 + 2.5u) / dt) - 2
  let seg  = rise[$&i0,$&i1]
  let small_hits = mean(seg) * length(seg)
  let seg  = rise[$&i1,$&i2]
  let large_hits = mean(seg) * length(seg)
  let wrong = (hit_at_t0 gt 0.9) + small_hits + abs(large_hits - 1)
  echo "ramp $length: hit at t0 $&hit_at_t0 V, 0.5 fC hits $&small_hits, 4 fC hits $&large_hits"
  let total = $errs + wrong
  set errs = "$&total"
end
echo "errors = $errs"
.endc
.end
