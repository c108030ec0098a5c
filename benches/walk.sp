whastrip walk testbench
* ============================================================================
* walk.sp               Hit time walk from 1.25 to 10 fC
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

vstep   ev      0       pwl(0 0 1.5u 0 1.501u {-1.25f*vpc} 3u {-1.25f*vpc} 3.001u {-11.25f*vpc})

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.control
save v(hit) v(vdd) vinj#branch
tran 0.2n 3.6u
meas tran supply  avg   v(vdd)      from=1u    to=1.5u
meas tran q_small integ vinj#branch from=1.4u  to=2.9u
meas tran q_large integ vinj#branch from=2.9u  to=3.6u
let half = supply / 2
meas tran t_small when v(hit)=$&half rise=1 from=1.5u to=2.5u
meas tran t_large when v(hit)=$&half rise=1 from=3u   to=3.5u

* Each reference is the 50% point of its 1 ns step edge.
let small_fc       = -q_small * 1e15
let large_fc       = -q_large * 1e15
let delay_small_ns = (t_small - 1.5005u) * 1e9
let delay_large_ns = (t_large - 3.0005u) * 1e9
let timewalk_ns    = delay_small_ns - delay_large_ns
echo "small_fc = $&small_fc"
echo "large_fc = $&large_fc"
echo "delay_small_ns = $&delay_small_ns"
echo "delay_large_ns = $&delay_large_ns"
echo "timewalk_ns = $&timewalk_ns"
.endc
.end
