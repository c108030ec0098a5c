whastrip overload testbench
* ============================================================================
* overload.sp           Recovery after a 4 pC charge
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

* ----------------------------------------------------------------------------
* Overload charge
* ----------------------------------------------------------------------------
* 4 pC goes through its own 1.5 pF MIM, so the step stays near 2.7 V. big
* scales it down for the linear calibration run.
.param vpcl  = 6.6e11
.param big   = 1
.param delay = 2.5u
rbig    drvbig  drvbigr 50
vbig    drvbigr injbig  0
xcbig   injbig  in      sky130_fd_pr__cap_mim_m3_1 w=27 l=27
vover   drvbig  0       pwl(0 0 1u 0 1.001u {-4p*vpcl*big})

* one 4 fC test pulse at the chosen delay after the overload
vstep   ev      0       pwl(0 0 {1u+delay} 0 {1.001u+delay} {-4f*vpc})

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.control
save v(hit) v(vdd) v(xdut.post_out) vbig#branch vinj#branch

* ----------------------------------------------------------------------------
* Overload charge scale
* ----------------------------------------------------------------------------
* 40 fC keeps the input linear, so the integral gives the capacitor alone.
alterparam big = 0.01
reset
tran 0.5n 1.6u
meas tran q_test integ vbig#branch from=0.95u to=1.6u
let vpcl_new = 6.6e11 * 0.04p / abs(q_test)
set vpcl = "$&vpcl_new"
alterparam vpcl = $vpcl
alterparam big  = 1

* ----------------------------------------------------------------------------
* One run per delay
* ----------------------------------------------------------------------------
* A delay passes when hit is low just before the test pulse and the pulse
* gives exactly one hit edge. The recovery is the shortest delay from which
* every longer one passes. The longest run also counts the hits of the
* overload itself, which must be exactly one, and the deepest swing of
* post_out below its baseline between 1.5 us after the overload and the
* pulse, zero when it stays above. The injection integral after a short
* delay also holds the input's own recovery from the overload, so it reads
* above the calibrated 4 fC step.
set recovery = 0
set unbroken = 1
set first = 1
foreach delay_now 2.5e-6 2e-6 1.5e-6 1e-6 0.5e-6
  alterparam delay = $delay_now
  reset
  let t_end = 1.4u + $delay_now
  set t_end = "$&t_end"
  tran 1n $t_end
  let t_pulse = 1u + $delay_now
  let before  = t_pulse - 5n
  set before  = "$&before"
  meas tran supply     avg   v(vdd)      from=0.5u    to=0.9u
  meas tran hit_before find  v(hit)      at=$before
  meas tran q_pulse    integ vinj#branch from=$before to=$t_end
  let h     = v(hit) gt (supply / 2)
  let n     = length(h)
  let rise  = (h[1,n-1] - h[0,n-2]) gt 0.5
  let edge  = time[1,n-1]
  let window     = (edge ge t_pulse) * (edge lt t_pulse + 0.3u)
  let pulse_hits = floor(mean(rise * window) * length(rise) + 0.5)
  let pulse_fc   = -q_pulse * 1e15
  let passed     = (pulse_hits eq 1) * (hit_before lt supply / 2)
  let delay_us   = $delay_now * 1e6
  echo "delay $&delay_us us: injection integral $&pulse_fc fC, hit before $&hit_before V, pulse hits $&pulse_hits"
  if $first = 1
    meas tran q_over integ vbig#branch from=0.95u to=$before
    let overload_pc   = -q_over * 1e12
    let over          = (edge ge 1u) * (edge lt t_pulse - 5n)
    let overload_hits = floor(mean(rise * over) * length(rise) + 0.5)
    echo "overload_pc = $&overload_pc"
    echo "overload_hits = $&overload_hits"
    meas tran base_before avg v(xdut.post_out) from=0.5u to=0.9u
    meas tran late_low    min v(xdut.post_out) from=2.5u to=$before
    let below   = base_before - late_low
    let ring_mv = 1e3 * (below + abs(below)) / 2
    echo "ring_mv = $&ring_mv"
    set first = 0
  end
  if passed
    if $unbroken = 1
      set recovery = "$&delay_us"
    end
  else
    set unbroken = 0
  end
end

* No passing delay leaves the figure unprinted, so the row fails.
if $recovery > 0
  echo "recovery_us = $recovery"
end
.endc
.end
