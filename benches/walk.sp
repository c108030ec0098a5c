whastrip walk testbench
* ============================================================================
* walk.sp               Hit time walk from 1.25 to 10 fC
* ============================================================================
.include benches/channel.inc

.param cal = 0
vstep   drv     0       pwl(0 0 0.3u 0 0.301u {-cal*4f*vpc}
+                       1u {-(1-cal)*1.25f*vpc} 1.001u {-(1-cal)*1.25f*vpc}
+                       2u {-(1-cal)*1.25f*vpc} 2.001u {-(1-cal)*11.25f*vpc})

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
alterparam vpc  = $&vpcnew
alterparam vthv = $&vthnew
alterparam cal  = 0
reset

* ----------------------------------------------------------------------------
* Hit times
* ----------------------------------------------------------------------------
* The step edges are 1 ns long, so each reference is the midpoint of its edge.
tran 0.05n 2.4u
meas tran q_small integ vinj#branch from=0.9u to=1.5u
meas tran q_large integ vinj#branch from=1.9u to=2.4u
meas tran t_small when v(hit)=0.9 rise=1 from=0.9u to=1.5u
meas tran t_large when v(hit)=0.9 rise=1 from=1.9u to=2.4u
let small_fc    = -q_small * 1e15
let large_fc    = -q_large * 1e15
let delay_small = (t_small - 1.0005u) * 1e9
let delay_large = (t_large - 2.0005u) * 1e9
let timewalk_ns = delay_small - delay_large
echo "small_fc = $&small_fc"
echo "large_fc = $&large_fc"
echo "delay_small_ns = $&delay_small"
echo "delay_large_ns = $&delay_large"
echo "timewalk_ns = $&timewalk_ns"
.endc
.end
