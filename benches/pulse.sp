whastrip pulse testbench
* ============================================================================
* pulse.sp              Peaking time, gain and undershoot at 4 fC
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

vstep   ev      0       pwl(0 0 1u 0 1.001u {-4f*vpc})

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.control
save v(xdut.post_out) vinj#branch
tran 0.2n 3u

meas tran charge   integ  vinj#branch      from=0.95u to=2u
meas tran baseline avg    v(xdut.post_out) from=0.8u  to=1u
meas tran extreme  min    v(xdut.post_out) from=1u    to=1.3u
meas tran t_peak   min_at v(xdut.post_out) from=1u    to=1.3u
meas tran rebound  max    v(xdut.post_out) from=1.1u  to=3u

* The step edge lasts 1 ns, so its 50% point is at 1.0005 us.
let peaking_ns     = (t_peak - 1.0005u) * 1e9
let charge_fc      = abs(charge) * 1e15
let height_mv      = (baseline - extreme) * 1e3
let gain_mv_per_fc = height_mv / charge_fc
let undershoot_pct = 100 * (rebound - baseline) / (baseline - extreme)
echo "charge_fc = $&charge_fc"
echo "peaking_ns = $&peaking_ns"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "undershoot_pct = $&undershoot_pct"
echo "baseline_v = $&baseline"
.endc
.end
