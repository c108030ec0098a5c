whastrip function testbench
* ============================================================================
* function.sp           Hit decisions over a charge sequence
* ============================================================================
.include benches/channel.inc

* ----------------------------------------------------------------------------
* Charge sequence
* ----------------------------------------------------------------------------
* One event each microsecond from 1.5 us: 0.5, 0.75, 2, 4 and 10 fC, then
* 4 fC of the other sign. The window from 0.5 us holds no charge.
.param q1 = 0.5f
.param q2 = 0.75f
.param q3 = 2f
.param q4 = 4f
.param q5 = 10f
.param q6 = -4f
.param s1 = {-vpc*q1}
.param s2 = {-vpc*(q1+q2)}
.param s3 = {-vpc*(q1+q2+q3)}
.param s4 = {-vpc*(q1+q2+q3+q4)}
.param s5 = {-vpc*(q1+q2+q3+q4+q5)}
.param s6 = {-vpc*(q1+q2+q3+q4+q5+q6)}
.param cal = 0
vstep   drv     0       pwl(0 0 0.3u 0 0.301u {-cal*4f*vpc}
+                       1.5u {s1*(1-cal)} 1.501u {s1*(1-cal)}
+                       2.5u {s1*(1-cal)} 2.501u {s2*(1-cal)}
+                       3.5u {s2*(1-cal)} 3.501u {s3*(1-cal)}
+                       4.5u {s3*(1-cal)} 4.501u {s4*(1-cal)}
+                       5.5u {s4*(1-cal)} 5.501u {s5*(1-cal)}
+                       6.5u {s5*(1-cal)} 6.501u {s6*(1-cal)})

.control
save v(xdut.post_out) v(hit) vinj#branch

* ----------------------------------------------------------------------------
* Threshold from a 4 fC pulse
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
echo "vth_v = $&vthnew"
alterparam vpc  = $&vpcnew
alterparam vthv = $&vthnew
alterparam cal  = 0
reset

* ----------------------------------------------------------------------------
* Sequence and hit count
* ----------------------------------------------------------------------------
tran 0.2n 7.5u
meas tran q_first integ vinj#branch from=1.4u to=1.7u
let charge_first_fc = -q_first * 1e15
echo "charge_first_fc = $&charge_first_fc"
linearize v(hit)
let h    = v(hit) gt 0.9
let n    = length(h)
let rise = (h[1,n-1] - h[0,n-2]) gt 0.5
let dt   = time[1] - time[0]
compose expect values 0 0 0 1 1 1 0
let errors = 0
let k = 0
while k < 7
  let i0   = floor((0.5u + k * 1u) / dt)
  let i1   = floor((1.5u + k * 1u) / dt) - 1
  let seg  = rise[$&i0,$&i1]
  let hits = mean(seg) * length(seg)
  echo "window $&k hits $&hits"
  let errors = errors + abs(hits - expect[k])
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
