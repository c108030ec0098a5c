whastrip pulse shape testbench
* ============================================================================
* pulse_shape.sp        Postamp output samples after 4 fC
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

vstep   ev      0       pwl(0 0 1u 0 1.001u {-4f*vpc})

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.control
save v(xdut.post_out) vinj#branch
tran 0.1n 1.5u 0 0.5n

meas tran charge   integ v(vinj#branch)   from=0.95u to=1.5u
meas tran baseline avg   v(xdut.post_out) from=0.8u  to=1u
let charge_fc = abs(charge) * 1e15
echo "charge_fc = $&charge_fc"

* ----------------------------------------------------------------------------
* Samples every 0.5 ns from the 50% point of the step
* ----------------------------------------------------------------------------
let k = 0
while k < 401
  let at = 1.0005u + k * 0.5n
  meas tran level find v(xdut.post_out) at=$&at
  let shape_mv = (level - baseline) * 1e3
  let at_ns = k * 0.5
  echo "sample $&at_ns ns $&shape_mv mV"
  let k = k + 1
end
.endc
.end
