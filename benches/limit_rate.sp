whastrip rate testbench
* ============================================================================
* limit_rate.sp         2 and 4 fC trains at 1 to 10 MHz
* ============================================================================
.include benches/channel.inc
.include benches/calibrate.inc

* ----------------------------------------------------------------------------
* Pulse train
* ----------------------------------------------------------------------------
* The control section writes the staircase before each run, one step of the
* same sign per pulse from 1 us on. A step that returned would inject the
* opposite charge on its falling edge.
vstep   ev      0       pwl(0 0 1u 0)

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
save v(hit) v(vdd) v(xdut.post_out) v(qmeter)

* ----------------------------------------------------------------------------
* One run per charge and rate
* ----------------------------------------------------------------------------
* Each train lasts 12 us, so the AC-coupled baseline settles where the mean
* rate puts it. A pulse is detected when its window holds exactly one hit
* edge and hit is low 5 ns before the next pulse. The late counts leave out
* the pulses of the first microsecond.
foreach charge 2 4
  foreach rate 1 4 10
    let pulses_now = 12 * $rate
    let period_now = 1u / $rate
    let step_now   = -{$charge}f * $cal_vpc
    set pulses = "$&pulses_now"
    set period = "$&period_now"

    * staircase, both corners of every step
    set points = "0 0"
    set level  = 0
    let k = 0
    while k < pulses_now
      let t_rise = 1u + k * period_now
      let t_top  = t_rise + 1n
      let next   = (k + 1) * step_now
      set points = "$points $&t_rise $level $&t_top $&next"
      set level  = "$&next"
      let k = k + 1
    end

    reset
    alter @vstep[pwl] = [ $points ]
    let t_end = 1u + $pulses * $period
    set t_end = "$&t_end"
    tran 1n $t_end

    meas tran supply   avg  v(vdd)           from=0.5u to=0.9u
    meas tran baseline avg  v(xdut.post_out) from=0.8u to=1u
    let t_last = $t_end - $period - 2n
    meas tran before_last find v(xdut.post_out) at=$&t_last
    let t_meter = $t_end - 1n
    meas tran q_start  find v(qmeter)        at=0.995u
    meas tran q_end    find v(qmeter)        at=$&t_meter
    let h    = v(hit) gt (supply / 2)
    let n    = length(h)
    let rise = (h[1,n-1] - h[0,n-2]) gt 0.5
    let edge = time[1,n-1]

    * hit decisions per pulse
    let detected      = 0
    let late_detected = 0
    let late_pulses   = 0
    let j = 0
    while j < $pulses
      let start  = 1u + j * $period
      let stop   = start + $period
      let inside = (edge ge start) * (edge lt stop)
      let count  = floor(mean(rise * inside) * length(rise) + 0.5)
      let rest   = stop - 5n
      meas tran hit_rest find v(hit) at=$&rest
      let good   = (count eq 1) * (hit_rest lt supply / 2)
      let late   = start ge 2u
      let detected      = detected + good
      let late_detected = late_detected + good * late
      let late_pulses   = late_pulses + late
      let j = j + 1
    end
    let train     = (edge ge 1u) * (edge lt $t_end)
    let edges     = floor(mean(rise * train) * length(rise) + 0.5)
    let charge_fc = -(q_end - q_start) * 1e3 / $pulses
    let shift_mv  = (before_last - baseline) * 1e3
    echo "charge_fc_{$charge}fc_{$rate}mhz = $&charge_fc"
    echo "pulses_{$charge}fc_{$rate}mhz = $pulses"
    echo "hits_{$charge}fc_{$rate}mhz = $&detected"
    echo "edges_{$charge}fc_{$rate}mhz = $&edges"
    echo "late_pulses_{$charge}fc_{$rate}mhz = $&late_pulses"
    echo "late_hits_{$charge}fc_{$rate}mhz = $&late_detected"
    echo "baseline_shift_mv_{$charge}fc_{$rate}mhz = $&shift_mv"
  end
end
.endc
.end
