whastrip overload testbench
* ============================================================================
* overload.sp           Recovery after a 4 pC charge
* ============================================================================
.include benches/channel.inc

* ----------------------------------------------------------------------------
* Overload charge
* ----------------------------------------------------------------------------
* 4 pC goes through its own 27 x 27 um MIM, so the step stays near 2.7 V. big
* scales it down for the linear capacitor run.
.param vpcl  = 6.6e11
.param big   = 1
.param delay = 3u
rbig    drvbig  drvbigr 50
vbig    drvbigr injbig  0
xcbig   injbig  in      sky130_fd_pr__cap_mim_m3_1 w=27 l=27
vover   drvbig  0       pwl(0 0 1u 0 1.001u {-4p*vpcl*big})

* one 4 fC test pulse at the chosen delay after the overload
vstep   ev      0       pwl(0 0 {1u+delay} 0 {1.001u+delay} {-4f*vpc})

* The KLU solver gives the same figures and is faster on extracted netlists.
.options klu

* ----------------------------------------------------------------------------
* Overload capacitor and sensor
* ----------------------------------------------------------------------------
* 40 fC keeps the input linear, so the integral gives the capacitor alone.
* The capacitor moves with the MIM corner, and the strip and the capacitor
* must hold 5 pF together, so cdet is cut by the measured value here, before
* calibrate.inc sets the 4 fC scale and the threshold.
.control
save v(drvbig) vbig#branch
alterparam big = 0.01
reset
tran 0.5n 1.5u
meas tran q_test integ vbig#branch from=0.95u to=1.5u
meas tran v_test find  v(drvbig)   at=1.5u
let cbig     = abs(q_test / v_test)
let cdet_new = 5p - cbig
let cbig_pf  = cbig * 1e12
let cdet_pf  = cdet_new * 1e12
echo "overload_cap_pf = $&cbig_pf"
echo "cdet_pf = $&cdet_pf"
let vpcl_new = 1 / cbig
set vpcl     = "$&vpcl_new"
set cdet_new = "$&cdet_new"
alterparam vpcl = $vpcl
alterparam cdet = $cdet_new
alterparam big  = 1
.endc

.include benches/calibrate.inc

.control
save v(hit) v(vdd) v(xdut.post_out) vbig#branch vinj#branch

* ----------------------------------------------------------------------------
* Delay search
* ----------------------------------------------------------------------------
* Delays lie on a 50 ns grid, index 5 (0.25 us) to 60 (3 us). A delay passes
* when hit is low 5 ns before the test pulse and the pulse gives exactly one
* hit edge. 3 us must pass and 0.25 us must fail, or no figure is printed.
* Bisection narrows the last failing and the first passing delay to one step,
* then every gap of more than 0.25 us between passing delays above it gets a
* run. A failure there moves the bracket up and the bisection goes on, so the
* figure is the shortest delay from which every longer one passes.
foreach ileak_now 0 1e-6
  alterparam ileak = $ileak_now
  let ileak_ua = $ileak_now * 1e6
  set ileak_ua = "$&ileak_ua"
  set last_plot = $curplot
  setplot const
  let outcome = vector(61) * 0 - 1
  setplot $last_plot
  set searching = 1
  set recovery  = 0
  set runs      = 0
  set turns     = 0
  while $searching = 1

* Next delay
    let next = -1
    let turns = $turns + 1
    set turns = "$&turns"
    if $turns > 24
      echo "ileak $ileak_ua uA: no closure in $runs runs, no recovery figure"
      set searching = 0
    else
      if outcome[60] < 0
        let next = 60
      else
        if outcome[60] = 0
          echo "ileak $ileak_ua uA: 3 us fails, no recovery figure"
          set searching = 0
        else
          if outcome[5] < 0
            let next = 5
          else
            if outcome[5] = 1
              echo "ileak $ileak_ua uA: 0.25 us passes, the bracket misses the recovery"
              set searching = 0
            end
          end
        end
      end
    end
    if $searching = 1
      if next < 0
        let lo = 5
        let k  = 5
        while k < 61
          if outcome[k] = 0
            let lo = k
          end
          let k = k + 1
        end
        let hi = 60
        let k  = 60
        while k > lo
          if outcome[k] = 1
            let hi = k
          end
          let k = k - 1
        end
        if hi - lo > 1
          let next = floor((lo + hi) / 2)
        else
          let last = hi
          let k    = hi + 1
          while k < 61
            if outcome[k] = 1
              if (k - last gt 5) * (next lt 0)
                let next = last + 5
              end
              let last = k
            end
            let k = k + 1
          end
          if next < 0
            let recovery = hi * 0.05
            set recovery = "$&recovery"
            let floor_us = lo * 0.05
            echo "ileak $ileak_ua uA: $runs runs, $&floor_us us fails, $recovery us and every longer delay pass"
            set searching = 0
          end
        end
      end
    end

* One run
    if $searching = 1
      set next = "$&next"
      let delay_now = $next * 50n
      set delay_now = "$&delay_now"
      alterparam delay = $delay_now
      reset
      let t_pulse = 1u + $delay_now
      let before  = t_pulse - 5n
      let t_end   = t_pulse + 0.3u
      set t_pulse = "$&t_pulse"
      set before  = "$&before"
      set t_end   = "$&t_end"
      tran 1n $t_end
      let runs = $runs + 1
      set runs = "$&runs"
      meas tran supply     avg   v(vdd)      from=0.5u    to=0.9u
      meas tran hit_before find  v(hit)      at=$before
      meas tran q_pulse    integ vinj#branch from=$before to=$t_end
      let h          = v(hit) gt (supply / 2)
      let n          = length(h)
      let rise       = (h[1,n-1] - h[0,n-2]) gt 0.5
      let edge       = time[1,n-1]
      let window     = edge ge $t_pulse
      let pulse_hits = floor(mean(rise * window) * length(rise) + 0.5)
      let pulse_fc   = -q_pulse * 1e15
      let passed     = (pulse_hits eq 1) * (hit_before lt supply / 2)
      let const.outcome[$next] = passed
      let delay_us   = $delay_now * 1e6

* The injection integral after a short delay also holds the input's own
* recovery from the overload, so it reads above the calibrated 4 fC step.
      echo "ileak $ileak_ua uA, delay $&delay_us us: injection integral $&pulse_fc fC, hit before $&hit_before V, pulse hits $&pulse_hits, passed $&passed"


* Overload figures from the longest run without leakage
      if ($next eq 60) * ($ileak_now eq 0)
        meas tran q_over integ vbig#branch from=0.95u to=$before
        let overload_pc   = -q_over * 1e12
        let over          = (edge ge 1u) * (edge lt $before)
        let overload_hits = floor(mean(rise * over) * length(rise) + 0.5)
        echo "overload_pc = $&overload_pc"
        echo "overload_hits = $&overload_hits"
        meas tran base_before avg v(xdut.post_out) from=0.5u to=0.9u
        meas tran late_low    min v(xdut.post_out) from=2.5u to=3.5u
        let below   = base_before - late_low
        let ring_mv = 1e3 * (below + abs(below)) / 2
        echo "ring_mv = $&ring_mv"
      end
    end
  end

* No figure unless the search closed on a passing delay.
  if $recovery > 0
    if $ileak_now = 0
      echo "recovery_us = $recovery"
    else
      echo "recovery_leak_us = $recovery"
    end
  end
end
.endc
.end
