whastrip leakage range testbench
* ============================================================================
* limit_leakage.sp      4 fC gain and hits at 0 to 5 uA
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

vstep   ev      0       pwl(0 0 1u 0 1.001u {-4f*vpc})

* ----------------------------------------------------------------------------
* Charge meter
* ----------------------------------------------------------------------------
* The meter integrates the injection current with the simulator's own steps,
* because the trapezoid sum of the saved current rings after each edge. 1 V
* on qmeter is 1 pC.
fmeter  0       qmeter  vinj    1
cmeter  qmeter  0       1p
rmeter  qmeter  0       1e12

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.control
save v(hit) v(vdd) v(xdut.post_out) v(xdut.pre_out) v(qmeter)

* ----------------------------------------------------------------------------
* One run per leakage current
* ----------------------------------------------------------------------------
* The threshold stays at the calibration without leakage. Hits count from
* 0.5 us to the end of the run, which must find hit low, and the charge is
* detected with exactly one. A gain loss is positive.
foreach leak 0 1 2 5
  alterparam ileak = {$leak}u
  reset
  tran 1n 2u
  meas tran supply    avg  v(vdd)           from=0.5u to=0.9u
  meas tran baseline  avg  v(xdut.post_out) from=0.8u to=1u
  meas tran extreme   min  v(xdut.post_out) from=1u   to=1.3u
  meas tran pre_level avg  v(xdut.pre_out)  from=0.8u to=1u
  meas tran q_start   find v(qmeter)        at=0.95u
  meas tran q_end     find v(qmeter)        at=1.99u
  meas tran hit_end   find v(hit)           at=1.98u
  let h     = v(hit) gt (supply / 2)
  let n     = length(h)
  let rise  = (h[1,n-1] - h[0,n-2]) gt 0.5
  let edge  = time[1,n-1]
  let after = edge ge 0.5u
  let hits  = floor(mean(rise * after) * length(rise) + 0.5)
  let high_at_end = hit_end gt (supply / 2)
  let charge_fc   = -(q_end - q_start) * 1e3
  let gain        = (baseline - extreme) * 1e3 / charge_fc
  let detected    = (hits eq 1) * (high_at_end eq 0)
  echo "charge_fc_{$leak}ua = $&charge_fc"
  echo "pre_out_v_{$leak}ua = $&pre_level"
  echo "baseline_v_{$leak}ua = $&baseline"
  echo "gain_mv_per_fc_{$leak}ua = $&gain"
  if $leak = 0
    set gain_clean = "$&gain"
  else
    let gain_loss_pct = 100 * (1 - gain / $gain_clean)
    echo "gain_loss_pct_{$leak}ua = $&gain_loss_pct"
  end
  echo "hits_{$leak}ua = $&hits"
  echo "high_at_end_{$leak}ua = $&high_at_end"
  echo "detected_{$leak}ua = $&detected"
end
.endc
.end
