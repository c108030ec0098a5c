postamp loop stability and overload recovery
* ============================================================================
* postamp_loop.sp       Postamp loop gain, gain and overload testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vdda     vdda     0        {vdd}
iib      vdd      ibias    10u
xb       ibias nb_pre pb_pre nb_post nb_comp pb_trim vref vdd 0 bias

* ----------------------------------------------------------------------------
* Preamp stand-in and trim current
* ----------------------------------------------------------------------------
vpre     pre_dc   0        dc 0.6
vstep    pre_step pre_dc   dc 0 pulse(0 0 100n 1n 1n 1u 10u)
vshape   pre_src  pre_step dc 0 exp(0 0 100n 0.5n 101n 20n)
rpre     pre_src  pre_out  100
idac     0        tap      dc 0

* ----------------------------------------------------------------------------
* Block, loop break and load
* ----------------------------------------------------------------------------
xp       pre_out tap post_out fb vref nb_post vdda 0 postamp

* Middlebrook double injection at fb, the 0 V source carries the voltage run
vinj     fb       post_out dc 0 ac 1
iinj     0        fb       dc 0 ac 0

vvth     vref     vth      dc 0.05
xc       post_out vth hit nb_comp vdd 0 comparator
chit     hit      0        5f

.control
save post_out fb vref tap pre_out xp.sum xp.x xp.tail xp.vreff xp.nbf vinj#branch vdda#branch

* ----------------------------------------------------------------------------
* Operating point and trim step
* ----------------------------------------------------------------------------
op
let idd_ua = -1e6 * i(vdda)
set post_out_v = $&v(post_out)
echo "post_out_v = $post_out_v"
echo "idd_ua = $&idd_ua"
echo "sum_v = $&v(xp.sum)"
echo "vref_v = $&v(vref)"
echo "vreff_v = $&v(xp.vreff)"
echo "x_v = $&v(xp.x)"
echo "tail_v = $&v(xp.tail)"
echo "nbf_v = $&v(xp.nbf)"
alter idac dc = 10n
op
let dac_mv_per_na = 1e3 * (v(post_out) - $post_out_v) / 10
echo "dac_mv_per_na = $&dac_mv_per_na"
alter idac dc = 0

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
ac dec 40 1k 10g
let tv = -v(post_out) / v(fb)
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let ti = i(vinj) / (1 - i(vinj))
let tv = {$voltage_run}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db = 0 fall = 1
meas ac phase_at_ugf find loop_deg at = ugf
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let tau_ns = 1e9 / (2 * pi * ugf)
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "tau_ns = $&tau_ns"
set tau_ns = $&tau_ns

* ----------------------------------------------------------------------------
* Small step gain
* ----------------------------------------------------------------------------
alter @vstep[pulse] = [ 0 10m 100n 1n 1n 5u 10u ]
tran 0.5n 600n
meas tran step_min min v(post_out) from = 100n to = 600n
let gain = ($post_out_v - step_min) / 10m
echo "gain = $&gain"
alter @vstep[pulse] = [ 0 0 100n 1n 1n 1u 10u ]

* ----------------------------------------------------------------------------
* Preamp-like pulses
* ----------------------------------------------------------------------------
* 10 mV per fC with the 20 ns preamp decay
alter @vshape[exp] = [ 0 10m 100n 0.5n 101n 20n ]
tran 0.2n 400n
meas tran pulse_min min v(post_out) from = 100n to = 400n
let near_peak = pulse_min + 10u
set near_peak = $&near_peak
meas tran t_peak when v(post_out) = $near_peak fall = 1
let peak_1fc_mv = 1e3 * (pulse_min - $post_out_v)
let peaking_ns = (t_peak - 100n) * 1e9
echo "peak_1fc_mv = $&peak_1fc_mv"
echo "peaking_ns = $&peaking_ns"
alter @vshape[exp] = [ 0 100m 100n 0.5n 101n 20n ]
tran 0.2n 400n
meas tran pulse_min min v(post_out) from = 100n to = 400n
let peak_10fc_mv = 1e3 * (pulse_min - $post_out_v)
echo "peak_10fc_mv = $&peak_10fc_mv"
alter @vshape[exp] = [ 0 0 100n 0.5n 101n 20n ]

* ----------------------------------------------------------------------------
* Overload recovery
* ----------------------------------------------------------------------------
alter @vstep[pulse] = [ 0 1 100n 1n 1n 1u 20u ]
tran 1n 5u
let deviation = v(post_out) - $post_out_v
meas tran dev_start find deviation at = 1.11u
let opposite = -deviation * dev_start / abs(dev_start)
meas tran ring_v max opposite from = 1.102u to = 5u
let ring_mv = 1e3 * ring_v
let distance = abs(deviation)
meas tran t_settle when distance = 2m cross = last
let settle_us = (t_settle - 1.102u) * 1e6
meas tran post_min min v(post_out) from = 100n to = 1.1u
meas tran post_max max v(post_out) from = 1.1u to = 5u
echo "ring_mv = $&ring_mv"
echo "settle_us = $&settle_us"
echo "overload_min_v = $&post_min"
echo "overload_max_v = $&post_max"
.endc

.end
