* ============================================================================
* calibrate.inc         Charge scale and 1 fC threshold from 4 fC
* ============================================================================

.control
save v(xdut.post_out) vinj#branch
alterparam calon = 1
reset
tran 0.5n 0.8u
meas tran cal_charge   integ vinj#branch      from=0.25u to=0.8u
meas tran cal_baseline avg   v(xdut.post_out) from=0.2u  to=0.3u
meas tran cal_extreme  min   v(xdut.post_out) from=0.3u  to=0.6u

* The threshold sits one quarter of the scaled 4 fC height below the baseline.
let cal_scale  = 4f / abs(cal_charge)
let cal_vpc    = 1.8e13 * cal_scale
let cal_vth    = cal_baseline - (cal_baseline - cal_extreme) * cal_scale / 4
let cal_gain   = (cal_baseline - cal_extreme) / abs(cal_charge)
let cal_charge_fc = abs(cal_charge) * 1e15
echo "cal_charge_fc = $&cal_charge_fc"
set cal_vpc      = "$&cal_vpc"
set cal_vth      = "$&cal_vth"
set cal_gain     = "$&cal_gain"
alterparam vpc   = $cal_vpc
alterparam vthv  = $cal_vth
alterparam calon = 0
reset
.endc
