whastrip leakage testbench
* ============================================================================
* leakage.sp            Baseline shift and gain loss at 1 uA
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

vstep   ev      0       pwl(0 0 1u 0 1.001u {-4f*vpc})

.control
save v(xdut.post_out) v(xdut.pre_out) vinj#branch

* ----------------------------------------------------------------------------
* Without leakage
* ----------------------------------------------------------------------------
tran 0.5n 1.6u
meas tran charge   integ vinj#branch      from=0.95u to=1.6u
meas tran baseline avg   v(xdut.post_out) from=0.8u  to=1u
meas tran extreme  min   v(xdut.post_out) from=1u    to=1.3u
let gain = (baseline - extreme) / abs(charge)
set base_clean = "$&baseline"
set gain_clean = "$&gain"

* ----------------------------------------------------------------------------
* With 1 uA out of the input
* ----------------------------------------------------------------------------
alterparam ileak = 1u
reset
tran 0.5n 1.6u
meas tran charge    integ vinj#branch      from=0.95u to=1.6u
meas tran baseline  avg   v(xdut.post_out) from=0.8u  to=1u
meas tran extreme   min   v(xdut.post_out) from=1u    to=1.3u
meas tran pre_level avg   v(xdut.pre_out)  from=0.8u  to=1u
let gain  = (baseline - extreme) / abs(charge)
let charge_fc = abs(charge) * 1e15
let baseline_shift_mv = abs(baseline - $base_clean) * 1e3

* A gain rise counts as a loss of the same size.
let gain_loss_pct = 100 * abs(1 - gain / $gain_clean)
echo "charge_fc = $&charge_fc"
echo "pre_out_leak_v = $&pre_level"
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "gain_loss_pct = $&gain_loss_pct"
.endc
.end
