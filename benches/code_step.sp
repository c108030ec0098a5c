whastrip code step testbench
* ============================================================================
* code_step.sp          Baseline settling and hits over trim code steps
* ============================================================================
.include benches/channel.inc

vstep   ev      0       0

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

.include benches/calibrate.inc

* ----------------------------------------------------------------------------
* Baseline at each code
* ----------------------------------------------------------------------------
.control
save v(xdut.post_out) v(hit) v(vdd)
op
set supply = "$&v(vdd)"

* An operating point that made no new plot would reread the last baseline,
* so every figure is void then.
set last = "$curplot"
set baselines = 1
foreach level 0 16 15 14
  let code = $level
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alter vt4 dc = b4 * $supply
  alter vt3 dc = b3 * $supply
  alter vt2 dc = b2 * $supply
  alter vt1 dc = b1 * $supply
  alter vt0 dc = b0 * $supply
  op
  strcmp differs $curplot $last
  set last = "$curplot"
  if $differs eq 0
    set baselines = 0
  end
  set base_$level = "$&v(xdut.post_out)"
end

* The unit is taken from the MSB, so half an LSB is 1/32 of code 16.
let lsb        = ($base_0 - $base_16) / 16
compose bases values $base_0 $base_16 $base_15 $base_14
let step_vth   = vecmin(bases) - 1f * $cal_gain
let half_lsb   = lsb / 2
set half_lsb   = "$&half_lsb"
set step_vth   = "$&step_vth"
let lsb_mv     = lsb * 1e3
echo "lsb_mv = $&lsb_mv"

alterparam vthv = $step_vth
reset
.endc

* ----------------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------------
* From code 0: the MSB at 1 us (to 10000), a step down at 13 us (to 01111),
* 01110 at 18 us and the LSB alone at 23 us (to 01111). Every edge lasts 1 ns,
* and every step lists both of its corners.
.control
alter @vt4[pwl] = [ 0 0 1u 0 1.001u $supply 13u $supply 13.001u 0 ]
alter @vt3[pwl] = [ 0 0 13u 0 13.001u $supply ]
alter @vt2[pwl] = [ 0 0 13u 0 13.001u $supply ]
alter @vt1[pwl] = [ 0 0 13u 0 13.001u $supply ]
alter @vt0[pwl] = [ 0 0 13u 0 13.001u $supply 18u $supply 18.001u 0 23u 0 23.001u $supply ]
tran 2n 28u

* ----------------------------------------------------------------------------
* Settling and excursion of each step
* ----------------------------------------------------------------------------
* Each window runs from a step to the next. Its target is the operating point
* at the new code. The excursion counts any swing outside the span from the
* old to the new operating point, so a kick against the step counts too.
compose start  values 1u   13u  18u  23u
compose stop   values 13u  18u  23u  28u
compose source values $base_0  $base_16 $base_15 $base_14
compose target values $base_16 $base_15 $base_14 $base_15
let out  = v(xdut.post_out)
let n    = length(out)

* A hit already high at the start counts too, so an inverted hit fails.
let h     = v(hit) gt ($supply / 2)
let rise  = (h[1,n-1] - h[0,n-2]) gt 0.5
let edge  = time[1,n-1]
let hits  = floor(mean(rise) * length(rise) + 0.5) + h[0]
let worst_fc = 0
let k = 0
while k < 4
  let inside = (time gt start[k]) * (time le stop[k])
  let error  = out - target[k]
  let beyond = (abs(error) gt $half_lsb) * inside
  let last_out = vecmax(beyond * time)
  let upper  = (source[k] + target[k] + abs(source[k] - target[k])) / 2
  let lower  = (source[k] + target[k] - abs(source[k] - target[k])) / 2
  let above  = vecmax((out - upper) * inside)
  let below  = vecmax((lower - out) * inside)
  let past   = (above + below + abs(above - below)) / 2
  let past_fc = past / $cal_gain * 1e15
  let settle_us = (last_out - start[k]) * 1e6
  let in_edge = (edge gt start[k]) * (edge le stop[k])
  let step_hits = floor(mean(rise * in_edge) * length(rise) + 0.5)

  * A window that never leaves half an LSB, or leaves it up to its end, has
  * no settling time, so the figure is void.
  let decided = (last_out gt start[k]) * (last_out lt stop[k] - 0.5u)
  if decided
    echo "step $&k: settle $&settle_us us, excursion $&past_fc fC, hits $&step_hits"
  else
    echo "step $&k: settling not decided, excursion $&past_fc fC, hits $&step_hits"
  end
  if k eq 0
    let msb_decided = decided
    let msb_settle  = settle_us
  end
  if past_fc gt worst_fc
    let worst_fc = past_fc
  end
  let k = k + 1
end

if $baselines eq 0
  echo "code step figures void, a baseline operating point is missing"
else
  if msb_decided
    echo "code_step_settle_us = $&msb_settle"
  end
  echo "code_step_excursion_fc = $&worst_fc"
  echo "code_step_hits = $&hits"
end
.endc
.end
