whastrip comparator testbench
* ============================================================================
* comparator.sp         Hit decisions for shaped pulses near threshold
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param base  = 0.95
.param vthv  = {base - 0.045}
.param past  = {-0.055}
.param short = {-0.035}
.param large = {-0.395}
.param other = {0.2}

* CR-RC pulse of height a, starting at t0 and peaking tp later
.func shaped(t0, tp, a) {a * max(time - t0, 0) / tp * exp(1 - max(time - t0, 0) / tp)}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The comparator has its own supply source, so idd holds nothing else.
vdd     vdd     0       {vdd}
vddx    vddx    0       {vdd}
inb     vddx    nb_comp 5u
xmnb    nb_comp nb_comp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Input pulses
* ----------------------------------------------------------------------------
* One pulse each microsecond from 1 us: past and short at 20 ns peaking, past
* and short at 25 ns, 350 mV past at 25 ns, 200 mV of the other sign and past
* at 15 ns. A slow ramp to 15 mV past vth and back follows from 8 us.
bpulse  src     0       v = base
+                           + shaped(1u, 20n, past)  + shaped(2u, 20n, short)
+                           + shaped(3u, 25n, past)  + shaped(4u, 25n, short)
+                           + shaped(5u, 25n, large) + shaped(6u, 20n, other)
+                           + shaped(7u, 15n, past)
vramp   ramp    src     pwl(0 0 8u 0 14u -0.06 15u -0.06 21u 0)

* 5 kOhm stands for the postamp output above its loop bandwidth (about 1/gm
* of the 30 uA output device, doubled for margin) and 15 fF for the wire.
rsrc    ramp    post_out 5k
cwire   post_out 0      15f

* ----------------------------------------------------------------------------
* Threshold
* ----------------------------------------------------------------------------
vvth    vthsrc  0       {vthv}
rvth    vthsrc  vth     1k
cvth    vth     0       10p

* ----------------------------------------------------------------------------
* Comparator and hit load
* ----------------------------------------------------------------------------
xc      post_out vth hit nb_comp vdd 0 comparator
cwhit   hit     0       5f
xload   hit 0 0 vddx vddx hitb sky130_fd_sc_hd__inv_1

.control
save v(post_out) v(vth) v(hit) vdd#branch
+    v(xc.dsig) v(xc.dref) v(xc.tail)

* ----------------------------------------------------------------------------
* Input window
* ----------------------------------------------------------------------------
* Drains of the pair against its tail at the lowest, nominal and highest
* baseline. The pair stays saturated in weak inversion above about 0.1 V.
foreach mv 800 950 1110
  let bv = $mv / 1000
  set bv = "$&bv"
  alterparam base = $bv
  reset
  op
  let ds_mv = (v(xc.dsig) - v(xc.tail)) * 1e3
  let dr_mv = (v(xc.dref) - v(xc.tail)) * 1e3
  let tl_mv = v(xc.tail) * 1e3
  echo "pair_vds_sig_mv_$mv = $&ds_mv"
  echo "pair_vds_ref_mv_$mv = $&dr_mv"
  echo "tail_mv_$mv = $&tl_mv"
end
alterparam base = 0.95
reset

* ----------------------------------------------------------------------------
* Pulse sequence
* ----------------------------------------------------------------------------
tran 0.1n 21.5u 0 0.1n
let half = v(vdd)[0] / 2
set half = "$&half"

meas tran idd avg vdd#branch from=0.2u to=0.8u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* ----------------------------------------------------------------------------
* Hit count per window
* ----------------------------------------------------------------------------
let high  = v(hit) gt $half
let n     = length(high)
let rises = (high[1,n-1] - high[0,n-2]) gt 0.5
let later = time[1,n-1]
compose first values 0.2u 0.8u 1.8u 2.8u 3.8u 4.8u 5.8u 6.8u 7.8u
compose last  values 0.8u 1.8u 2.8u 3.8u 4.8u 5.8u 6.8u 7.8u 21.5u
compose expect values 0 1 0 1 0 1 0 1 1
let errors = 0
let hits = expect * 0
let k = 0
while k < 9
  let inside  = (later ge first[k]) and (later lt last[k])
  let count = floor(mean(rises * inside) * length(rises) + 0.5)
  let hits[$&k] = count
  echo "window $&k hits $&count"
  let errors = errors + abs(count - expect[k])
  let k = k + 1
end
echo "errors = $&errors"

* ----------------------------------------------------------------------------
* Delays from the crossing of vth
* ----------------------------------------------------------------------------
* Measured only where the window holds exactly one hit, so a missing edge
* voids the figure.
let over = v(post_out) - v(vth)
if hits[3] eq 1
  meas tran cross_small when over=0 fall=1 from=2.9u to=3.8u
  meas tran hit_small   when v(hit)=$half rise=1 from=2.9u to=3.8u
  let delay_small = (hit_small - cross_small) * 1e9
  echo "delay_small_ns = $&delay_small"
end
if hits[5] eq 1
  meas tran cross_large when over=0 fall=1 from=4.9u to=5.8u
  meas tran hit_large   when v(hit)=$half rise=1 from=4.9u to=5.8u
  let delay_large = (hit_large - cross_large) * 1e9
  echo "delay_large_ns = $&delay_large"
end
if (hits[3] eq 1) and (hits[5] eq 1)
  let delay_walk = delay_small - delay_large
  echo "delay_walk_ns = $&delay_walk"
end

* ----------------------------------------------------------------------------
* Trip and release points
* ----------------------------------------------------------------------------
if hits[8] eq 1
  meas tran t_trip    when v(hit)=$half rise=1 from=8u to=14.5u
  meas tran t_release when v(hit)=$half fall=1 from=14.5u to=21.5u
  set t_trip = "$&t_trip"
  set t_release = "$&t_release"
  meas tran over_trip    find over at=$t_trip
  meas tran over_release find over at=$t_release
  let trip_mv       = over_trip * 1e3
  let release_mv    = over_release * 1e3
  let hysteresis_mv = release_mv - trip_mv
  echo "trip_mv = $&trip_mv"
  echo "release_mv = $&release_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc
.end
