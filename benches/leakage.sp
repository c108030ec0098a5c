whastrip leakage testbench
* ============================================================================
* leakage.sp            Baseline shift and gain loss at 1 uA
* ============================================================================
.include benches/channel.inc

vstep   drv     0       pwl(0 0 200n 0 201n {-4f*vpc})

.control
save v(xdut.post_out) v(xdut.pre_out) vinj#branch

* ----------------------------------------------------------------------------
* Without leakage
* ----------------------------------------------------------------------------
tran 0.1n 500n
meas tran charge   integ vinj#branch from=150n to=300n
meas tran baseline avg   v(xdut.post_out) from=150n to=200n
meas tran extreme  min   v(xdut.post_out) from=200n to=400n
let gain_clean = (baseline - extreme) / abs(charge)
set base_clean = "$&baseline"
set gain_clean = "$&gain_clean"

* ----------------------------------------------------------------------------
* With 1 uA
* ----------------------------------------------------------------------------
alterparam ileak = 1u
reset
tran 0.1n 500n
meas tran charge   integ vinj#branch from=150n to=300n
meas tran baseline avg   v(xdut.post_out) from=150n to=200n
meas tran extreme  min   v(xdut.post_out) from=200n to=400n
meas tran pre_level avg  v(xdut.pre_out) from=150n to=200n
let gain_leak = (baseline - extreme) / abs(charge)
let baseline_shift_mv = abs(baseline - $base_clean) * 1e3
* A gain rise counts as a loss of the same size.
let gain_loss_pct = 100 * abs(1 - gain_leak / $gain_clean)
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "gain_loss_pct = $&gain_loss_pct"
echo "pre_out_leak_v = $&pre_level"
.endc
.end
