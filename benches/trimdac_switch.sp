trimdac switching
* ============================================================================
* trimdac_switch.sp     Trim DAC charge per switch edge and off leakage
* ============================================================================
* tap is held by a source at 0.95 V, as in the code scan. Each bit turns on
* and off alone, with an edge of 1 ns, two microseconds apart. The charge of
* an edge is the tap current integrated from 0.2 us before it to 1.8 us
* after it, less the steady currents before and after, so it is the charge
* that the switch pair and any settling of the units put into tap beyond a
* clean step. The leakage is the tap current at code 0, where every unit is
* steered into dump, in units of the LSB current (code 1 less code 0). The
* swings are the largest less the smallest level of dump and of every drain
* line over the whole run.

vdd     vdd     0       {vdd}
itr     ptr     0       1u
xmptr   ptr     ptr     vdd     vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtap    tap     0       0.95
vt4     trim4   0       0
vt3     trim3   0       0
vt2     trim2   0       0
vt1     trim1   0       0
vt0     trim0   0       0
xdac    tap trim4 trim3 trim2 trim1 trim0 ptr vdd 0 trimdac

* Under the trapezoidal rule the current of the source that holds tap rang
* from step to step after the first edge at ff_cold, by about 10 nA, and
* gave 1.1 to 1.5 fC at every edge, so this deck integrates with Gear.
.options method=gear

.control
save vtap#branch vdd v(xdac.dump) v(xdac.d0) v(xdac.d1) v(xdac.d2) v(xdac.d3) v(xdac.d4)
op
set supply = "$&v(vdd)"
* A vector of one plot is lost at the next analysis, so the code 0 current
* is kept as a string.
let leak_a = abs(vtap#branch)
set leak = "$&leak_a"
alter vt0 dc = $supply
op
let lsb_a = abs(vtap#branch) - $leak
let leak_pa = $leak * 1e12
let leak_lsb = $leak / lsb_a
echo "leak_pa = $&leak_pa"
echo "off_leak_lsb = $&leak_lsb"
alter vt0 dc = 0

* bit k on at 1 + 4k us, off at 3 + 4k us
alter @vt0[pwl] = [ 0 0 1u 0 1.001u $supply 3u $supply 3.001u 0 ]
alter @vt1[pwl] = [ 0 0 5u 0 5.001u $supply 7u $supply 7.001u 0 ]
alter @vt2[pwl] = [ 0 0 9u 0 9.001u $supply 11u $supply 11.001u 0 ]
alter @vt3[pwl] = [ 0 0 13u 0 13.001u $supply 15u $supply 15.001u 0 ]
alter @vt4[pwl] = [ 0 0 17u 0 17.001u $supply 19u $supply 19.001u 0 ]
tran 0.5n 21u

let worst_fc = 0
let k = 0
while k < 10
  let te = 1u + 2u * k
  let t0 = te - 0.2u
  let t1 = te + 1.8u
  let tb = te - 0.01u
  meas tran q integ vtap#branch from=$&t0 to=$&t1
  meas tran ib find vtap#branch at=$&tb
  meas tran ia find vtap#branch at=$&t1
  let q_fc = (q - ib * (te - t0) - ia * (t1 - te)) * 1e15
  echo "edge $&k at $&te s: $&q_fc fC into tap"
  if abs(q_fc) gt worst_fc
    let worst_fc = abs(q_fc)
  end
  let k = k + 1
end
echo "switch_charge_fc = $&worst_fc"

let dump_swing_mv = (vecmax(v(xdac.dump)) - vecmin(v(xdac.dump))) * 1e3
let drain_swing_mv = 0
foreach line d0 d1 d2 d3 d4
  let swing = (vecmax(v(xdac.$line)) - vecmin(v(xdac.$line))) * 1e3
  echo "$line swing $&swing mV"
  if swing gt drain_swing_mv
    let drain_swing_mv = swing
  end
end
echo "dump_swing_mv = $&dump_swing_mv"
echo "drain_swing_mv = $&drain_swing_mv"
.endc
.end
