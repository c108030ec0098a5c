whastrip walk sweep testbench
* ============================================================================
* walk_sweep.sp         Hit delay against charge, threshold at 1 fC
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

* ----------------------------------------------------------------------------
* Charge sequence
* ----------------------------------------------------------------------------
* One event each microsecond from 1.5 us: 1.25, 1.5, 2, 3, 5 and 10 fC. The
* step is a staircase, so each level is the sum of the charges so far.
.param l1 = {-vpc*1.25f}
.param l2 = {-vpc*2.75f}
.param l3 = {-vpc*4.75f}
.param l4 = {-vpc*7.75f}
.param l5 = {-vpc*12.75f}
.param l6 = {-vpc*22.75f}
vstep   ev      0       pwl(0 0    1.5u 0    1.501u {l1}
+                       2.5u {l1}  2.501u {l2}
+                       3.5u {l2}  3.501u {l3}
+                       4.5u {l3}  4.501u {l4}
+                       5.5u {l4}  5.501u {l5}
+                       6.5u {l5}  6.501u {l6})

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.control
save v(hit) v(vdd) vinj#branch
tran 0.2n 7.5u
meas tran supply avg v(vdd) from=1u to=1.5u
let half = supply / 2
set half = "$&half"

* ----------------------------------------------------------------------------
* Charge and hit delay of each event
* ----------------------------------------------------------------------------
* Each reference is the 50% point of its 1 ns step edge. A missing hit
* voids the run, because the measure fails.
let k = 0
while k < 6
  let start = 1.5u + k * 1u
  let stop  = start + 1u
  let edge  = start + 0.5n
  meas tran q_event integ vinj#branch from=$&start to=$&stop
  meas tran t_hit when v(hit)=$half rise=1 from=$&start to=$&stop
  let charge_fc = -q_event * 1e15
  let delay_ns  = (t_hit - edge) * 1e9
  echo "charge_fc_$&k = $&charge_fc"
  echo "delay_ns_$&k = $&delay_ns"
  let k = k + 1
end
.endc
.end
