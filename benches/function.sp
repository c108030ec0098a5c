whastrip function testbench
* ============================================================================
* function.sp           Hit decisions over a charge sequence
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

* ----------------------------------------------------------------------------
* Charge sequence
* ----------------------------------------------------------------------------
* The window from 1.5 us holds no charge. One event follows each microsecond
* from 2.5 us: 0.5, 0.75, 2, 4 and 10 fC, then 4 fC of the other sign.
.param s1 = {-vpc*0.5f}
.param s2 = {-vpc*1.25f}
.param s3 = {-vpc*3.25f}
.param s4 = {-vpc*7.25f}
.param s5 = {-vpc*17.25f}
.param s6 = {-vpc*13.25f}
vstep   ev      0       pwl(0 0    2.5u 0    2.501u {s1}
+                       3.5u {s1}  3.501u {s2}
+                       4.5u {s2}  4.501u {s3}
+                       5.5u {s3}  5.501u {s4}
+                       6.5u {s4}  6.501u {s5}
+                       7.5u {s5}  7.501u {s6})

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.control
save v(hit) v(vdd) vinj#branch
tran 1n 8.5u
meas tran supply avg v(vdd) from=1u to=2u

* ----------------------------------------------------------------------------
* Hit edges in each window
* ----------------------------------------------------------------------------
* Counting rising edges alone would pass an inverted hit, whose edges come at
* the end of each pulse, so hit must also be low when each window ends.
let h     = v(hit) gt (supply / 2)
let n     = length(h)
let rise  = (h[1,n-1] - h[0,n-2]) gt 0.5
let edge  = time[1,n-1]
compose expect values 0 0 0 1 1 1 0
let errors = 0
let k = 0
while k < 7
  let start = 1.5u + k * 1u
  let stop  = start + 1u
  let inside = (edge ge start) * (edge lt stop)
  let hits   = floor(mean(rise * inside) * length(rise) + 0.5)
  meas tran q_window integ vinj#branch from=$&start to=$&stop
  let charge_fc = -q_window * 1e15
  let rest = stop - 20n
  meas tran hit_rest find v(hit) at=$&rest
  let high_at_rest = hit_rest gt (supply / 2)
  echo "window $&k: charge $&charge_fc fC, hits $&hits, high at rest $&high_at_rest"
  let errors = errors + abs(hits - expect[k]) + high_at_rest
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
