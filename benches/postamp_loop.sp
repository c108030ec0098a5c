postamp loop stability, shaping and overload recovery
* ============================================================================
* postamp_loop.sp       Postamp loop gain, shaping and overload testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vdda     vdda     0        {vdd}

* ----------------------------------------------------------------------------
* Bias stand-ins
* ----------------------------------------------------------------------------
* I_post follows the bias block law, a PTAT voltage over a res_high_po. The
* sensed kit resistor carries the corner and the tempco, and 100.458 kOhm is
* its value at tt and 27 C, where the current is 5 uA.
vsense   rsense   0        dc 0.1
vrsense  rsense   rsensed  dc 0
xrsense  rsensed  0        0   sky130_fd_pr__res_high_po_0p35 l=100
bpost    vdd      nb_post  i = 5u * (temper + 273.15) / 300.15 * i(vrsense) * 100.458k / 0.1
xmnpost  nb_post  nb_post  0        0     sky130_fd_pr__nfet_01v8  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

icomp    vdd      nb_comp  dc 5u
xmncomp  nb_comp  nb_comp  0        0     sky130_fd_pr__nfet_01v8  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

vrefsrc  vrefs    0        dc 0.95
rref     vrefs    vref     10k

* ----------------------------------------------------------------------------
* Preamp stand-in and trim current
* ----------------------------------------------------------------------------
vpre     pre_dc   0        dc 0.6 ac 0
vstep    pre_step pre_dc   dc 0 pulse(0 0 100n 1n 1n 1u 10u)
vshape   pre_src  pre_step dc 0 exp(0 0 100n 0.5n 101n 20n)
rpre     pre_src  pre_out  100
idac     0        tap      dc 0

* ----------------------------------------------------------------------------
* Block, loop break and load
* ----------------------------------------------------------------------------
xp       pre_out tap post_out fb vref nb_post vdda 0 postamp

* Middlebrook double injection at fb, the 0 V source carries the voltage run
vinj     fb       post_out dc 0 ac 0
iinj     0        fb       dc 0 ac 0

vvth     vref     vth      dc 0.05
xc       post_out vth hit nb_comp vdd 0 comparator
chit     hit      0        5f

* wire estimates of the top level
cwpost   post_out 0        15f
cwtap    tap      0        5f

.control
save post_out fb vref tap pre_out nb_post xp.sum xp.vreff xp.nbf vinj#branch vdda#branch

* ----------------------------------------------------------------------------
* Operating point and trim
* ----------------------------------------------------------------------------
op
let idd_ua = -1e6 * i(vdda)
set post_out_v = $&v(post_out)
echo "post_out_v = $post_out_v"
echo "idd_ua = $&idd_ua"
echo "sum_v = $&v(xp.sum)"
echo "vreff_v = $&v(xp.vreff)"
echo "tap_v = $&v(tap)"
echo "nb_post_v = $&v(nb_post)"

alter idac dc = 10n
op
let dac_mv_per_na = 1e3 * (v(post_out) - $post_out_v) / 10
echo "dac_mv_per_na = $&dac_mv_per_na"

* 50 nA is the top of the trim range
alter idac dc = 50n
op
let trim_shift_mv = 1e3 * (v(post_out) - $post_out_v)
echo "trim_shift_mv = $&trim_shift_mv"
alter idac dc = 0

* ----------------------------------------------------------------------------
* Closed-loop response from pre_out
* ----------------------------------------------------------------------------
alter vpre acmag = 1
ac dec 100 10k 1g
let response = abs(v(post_out))
let gain = vecmax(response)
let half_power = gain / sqrt(2)
set half_power = $&half_power
meas ac f_peak when response = $&gain
meas ac f_high when response = $half_power fall = last
let tau_ns = 1e9 / (2 * pi * f_high)
echo "gain = $&gain"
echo "tau_ns = $&tau_ns"
alter vpre acmag = 0

* ----------------------------------------------------------------------------
* Supply rejection
* ----------------------------------------------------------------------------
alter vdda acmag = 1
ac dec 20 1k 100meg
let rejection = -db(v(post_out))
let psrr_min_db = vecmin(rejection)
echo "psrr_min_db = $&psrr_min_db"
alter vdda acmag = 0

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
alter vinj acmag = 1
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
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
alter iinj acmag = 0

* ----------------------------------------------------------------------------
* Preamp-like pulses
* ----------------------------------------------------------------------------
* 10 mV per fC with the 20 ns preamp decay, negative charge gives a positive
* postamp pulse
alter @vshape[exp] = [ 0 10m 100n 0.5n 101n 20n ]
tran 0.2n 400n
meas tran pulse_min min v(post_out) from = 100n to = 400n
meas tran t_peak min_at v(post_out) from = 100n to = 400n
let peak_1fc_mv = 1e3 * ($post_out_v - pulse_min)
let peaking_ns = (t_peak - 100n) * 1e9
echo "peak_1fc_mv = $&peak_1fc_mv"
echo "peaking_ns = $&peaking_ns"

alter @vshape[exp] = [ 0 100m 100n 0.5n 101n 20n ]
tran 0.2n 400n
meas tran pulse_min min v(post_out) from = 100n to = 400n
let peak_10fc_mv = 1e3 * ($post_out_v - pulse_min)
echo "peak_10fc_mv = $&peak_10fc_mv"

alter @vshape[exp] = [ 0 -40m 100n 0.5n 101n 20n ]
tran 0.2n 400n
meas tran pulse_max max v(post_out) from = 100n to = 400n
let peak_neg4fc_mv = 1e3 * (pulse_max - $post_out_v)
echo "peak_neg4fc_mv = $&peak_neg4fc_mv"
alter @vshape[exp] = [ 0 0 100n 0.5n 101n 20n ]

* ----------------------------------------------------------------------------
* Overload recovery
* ----------------------------------------------------------------------------
* pre_out sits at the upper rail for 0.7 us and then falls back by 1 V
alter @vstep[pulse] = [ 0 1 100n 1n 1n 0.7u 20u ]
tran 1n 4u
let deviation = v(post_out) - $post_out_v
meas tran dip min deviation from = 0.802u to = 4u
meas tran overload_min min v(post_out) from = 100n to = 0.8u
meas tran overload_max max v(post_out) from = 0.8u to = 4u
let distance = abs(deviation)
let dip_mv = -1e3 * dip
echo "dip_mv = $&dip_mv"

* A run that is still outside 2 mV at the end prints no settling time.
meas tran final_distance find distance at = 3.99u
if final_distance < 2m
  meas tran t_settle when distance = 2m cross = last from = 0.802u to = 4u
  let settle_us = (t_settle - 0.802u) * 1e6
  echo "settle_us = $&settle_us"
else
  echo "settle_us not reached within 3.2 us"
end
echo "overload_min_v = $&overload_min"
echo "overload_max_v = $&overload_max"
.endc

.end
