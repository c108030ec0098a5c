whastrip other-sign charge testbench
* ============================================================================
* limit_othersign.sp    Other-sign charges up to 400 fC
* ============================================================================
.include benches/channel.inc

* ----------------------------------------------------------------------------
* Large charge of the other sign
* ----------------------------------------------------------------------------
* 12 x 12 um of MIM (about 0.3 pF) takes 400 fC with a step near 1.4 V. Its
* capacitance is measured first and taken off cdet, so the input still holds
* 5 pF in total.
.param vpcb  = 3.3e12
.param qbig  = 0
.param vcap  = 0
rbig    drvbig  drvbigr 50
vbig    drvbigr injbig  0
xcbig   injbig  in      sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vother  drvbig  0       pwl(0 0 1u 0 1.001u {qbig*vpcb+vcap})

* the small injection stays idle after the calibration
vstep   ev      0       0

* ----------------------------------------------------------------------------
* Charge meter
* ----------------------------------------------------------------------------
* The trapezoid sum of the saved injection current misses up to 4% of a large
* charge, because the current rings after each edge. The meter integrates the
* same current with the simulator's own steps, so 1 V on qmeter is 1 pC.
fmeter  0       qmeter  vbig    1
cmeter  qmeter  0       1p
rmeter  qmeter  0       1e12

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

* ----------------------------------------------------------------------------
* Injection capacitance
* ----------------------------------------------------------------------------
* A 50 mV step of the signal sign keeps the input linear, so the meter gives
* the capacitor alone.
.control
save v(qmeter)
alterparam vcap = -0.05
reset
tran 1n 1.6u
meas tran q_start find v(qmeter) at=0.95u
meas tran q_end   find v(qmeter) at=1.6u
let cbig     = abs(q_end - q_start) * 1p / 0.05
let vpcb_new = 1 / cbig
let cdet_new = 5p - cbig
let cbig_ff  = cbig * 1e15
echo "cbig_ff = $&cbig_ff"
set vpcb = "$&vpcb_new"
set cdet = "$&cdet_new"
alterparam vpcb = $vpcb
alterparam cdet = $cdet
alterparam vcap = 0
.endc

.include benches/calibrate.inc

.control
save v(hit) v(vdd) v(xdut.post_out) v(qmeter)

* ----------------------------------------------------------------------------
* One run per charge
* ----------------------------------------------------------------------------
* Hits count from 0.9 us to the end of the run, which must find hit low. The
* charge is read at the end, after the input has returned to its level.
set nohit = 0
set unbroken = 1
foreach charge 4 10 20 40 100 200 400
  alterparam qbig = {$charge}f
  reset
  tran 1n 4u
  meas tran supply   avg   v(vdd)           from=0.5u to=0.9u
  meas tran baseline avg   v(xdut.post_out) from=0.8u to=1u
  meas tran lowest   min   v(xdut.post_out) from=1u   to=4u
  meas tran highest  max   v(xdut.post_out) from=1u   to=4u
  meas tran q_start  find  v(qmeter)        at=0.9u
  meas tran q_end    find  v(qmeter)        at=3.99u
  meas tran hit_end  find  v(hit)           at=3.98u
  let h     = v(hit) gt (supply / 2)
  let n     = length(h)
  let rise  = (h[1,n-1] - h[0,n-2]) gt 0.5
  let edge  = time[1,n-1]
  let after = edge ge 0.9u
  let hits  = floor(mean(rise * after) * length(rise) + 0.5)
  let high_at_end = hit_end gt (supply / 2)
  let charge_fc   = -(q_end - q_start) * 1e3
  let swing_mv    = (baseline - lowest) * 1e3
  echo "charge_fc_{$charge}fc = $&charge_fc"
  echo "hits_{$charge}fc = $&hits"
  echo "high_at_end_{$charge}fc = $&high_at_end"
  echo "swing_mv_{$charge}fc = $&swing_mv"
  echo "post_out_max_v_{$charge}fc = $&highest"
  if (hits eq 0) * (high_at_end eq 0)
    if $unbroken = 1
      set nohit = "$&charge_fc"
    end
  else
    set unbroken = 0
  end
end

* A hit at the smallest charge leaves the figure unprinted.
if $nohit < 0
  echo "othersign_nohit_fc = $nohit"
end
.endc
.end
