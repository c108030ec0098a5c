whastrip pulse testbench
* ============================================================================
* pulse.sp              Peaking time, gain and undershoot at 4 fC
* ============================================================================
.include benches/channel.inc

vstep   drv     0       pwl(0 0 200n 0 201n {-4f*vpc})

.control
save v(xdut.post_out) vinj#branch
tran 0.1n 1.2u

meas tran charge   integ vinj#branch from=150n to=300n
meas tran baseline avg   v(xdut.post_out) from=150n to=200n
meas tran extreme  min   v(xdut.post_out) from=200n to=400n
meas tran t_peak   min_at v(xdut.post_out) from=200n to=400n
meas tran rebound  max   v(xdut.post_out) from=250n to=1.2u

let peaking_ns     = (t_peak - 200.5n) * 1e9
let height_mv      = (baseline - extreme) * 1e3
let gain_mv_per_fc = height_mv / (abs(charge) * 1e15)
let undershoot_pct = 100 * (rebound - baseline) / (baseline - extreme)
let charge_fc      = abs(charge) * 1e15
echo "peaking_ns = $&peaking_ns"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "undershoot_pct = $&undershoot_pct"
echo "baseline_v = $&baseline"
echo "charge_fc = $&charge_fc"
.endc
.end
