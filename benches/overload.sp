whastrip overload testbench
* ============================================================================
* overload.sp           Recovery after a 4 pC charge
* ============================================================================
.include benches/channel.inc

* ----------------------------------------------------------------------------
* Overload charge
* ----------------------------------------------------------------------------
* 4 pC goes through its own 1.5 pF MIM, so the step stays near 2.7 V.
.param cal  = 0
.param vpcl = 6.6e11
rbig    drvbig  drvbigr 50
vbig    drvbigr injbig  0
xcbig   injbig  in      sky130_fd_pr__cap_mim_m3_1 w=27 l=27
vover   drvbig  0       pwl(0 0 1u 0 1.001u {-(1-cal)*4p*vpcl})

* ----------------------------------------------------------------------------
* 4 fC train
* ----------------------------------------------------------------------------
* A staircase every 100 ns from 1.1 us stands for a pulse train, since each
* step is one charge. 35 pulses reach 4.5 us.
vstep   drv     0       pwl(0 0 0.3u 0 0.301u {-cal*4f*vpc}
+ 1.1u  {-(1-cal)*0*4f*vpc}  1.101u {-(1-cal)*1*4f*vpc}   1.2u  {-(1-cal)*1*4f*vpc}  1.201u {-(1-cal)*2*4f*vpc}
+ 1.3u  {-(1-cal)*2*4f*vpc}  1.301u {-(1-cal)*3*4f*vpc}   1.4u  {-(1-cal)*3*4f*vpc}  1.401u {-(1-cal)*4*4f*vpc}
+ 1.5u  {-(1-cal)*4*4f*vpc}  1.501u {-(1-cal)*5*4f*vpc}   1.6u  {-(1-cal)*5*4f*vpc}  1.601u {-(1-cal)*6*4f*vpc}
+ 1.7u  {-(1-cal)*6*4f*vpc}  1.701u {-(1-cal)*7*4f*vpc}   1.8u  {-(1-cal)*7*4f*vpc}  1.801u {-(1-cal)*8*4f*vpc}
+ 1.9u  {-(1-cal)*8*4f*vpc}  1.901u {-(1-cal)*9*4f*vpc}   2.0u  {-(1-cal)*9*4f*vpc}  2.001u {-(1-cal)*10*4f*vpc}
+ 2.1u  {-(1-cal)*10*4f*vpc} 2.101u {-(1-cal)*11*4f*vpc}  2.2u  {-(1-cal)*11*4f*vpc} 2.201u {-(1-cal)*12*4f*vpc}
+ 2.3u  {-(1-cal)*12*4f*vpc} 2.301u {-(1-cal)*13*4f*vpc}  2.4u  {-(1-cal)*13*4f*vpc} 2.401u {-(1-cal)*14*4f*vpc}
+ 2.5u  {-(1-cal)*14*4f*vpc} 2.501u {-(1-cal)*15*4f*vpc}  2.6u  {-(1-cal)*15*4f*vpc} 2.601u {-(1-cal)*16*4f*vpc}
+ 2.7u  {-(1-cal)*16*4f*vpc} 2.701u {-(1-cal)*17*4f*vpc}  2.8u  {-(1-cal)*17*4f*vpc} 2.801u {-(1-cal)*18*4f*vpc}
+ 2.9u  {-(1-cal)*18*4f*vpc} 2.901u {-(1-cal)*19*4f*vpc}  3.0u  {-(1-cal)*19*4f*vpc} 3.001u {-(1-cal)*20*4f*vpc}
+ 3.1u  {-(1-cal)*20*4f*vpc} 3.101u {-(1-cal)*21*4f*vpc}  3.2u  {-(1-cal)*21*4f*vpc} 3.201u {-(1-cal)*22*4f*vpc}
+ 3.3u  {-(1-cal)*22*4f*vpc} 3.301u {-(1-cal)*23*4f*vpc}  3.4u  {-(1-cal)*23*4f*vpc} 3.401u {-(1-cal)*24*4f*vpc}
+ 3.5u  {-(1-cal)*24*4f*vpc} 3.501u {-(1-cal)*25*4f*vpc}  3.6u  {-(1-cal)*25*4f*vpc} 3.601u {-(1-cal)*26*4f*vpc}
+ 3.7u  {-(1-cal)*26*4f*vpc} 3.701u {-(1-cal)*27*4f*vpc}  3.8u  {-(1-cal)*27*4f*vpc} 3.801u {-(1-cal)*28*4f*vpc}
+ 3.9u  {-(1-cal)*28*4f*vpc} 3.901u {-(1-cal)*29*4f*vpc}  4.0u  {-(1-cal)*29*4f*vpc} 4.001u {-(1-cal)*30*4f*vpc}
+ 4.1u  {-(1-cal)*30*4f*vpc} 4.101u {-(1-cal)*31*4f*vpc}  4.2u  {-(1-cal)*31*4f*vpc} 4.201u {-(1-cal)*32*4f*vpc}
+ 4.3u  {-(1-cal)*32*4f*vpc} 4.301u {-(1-cal)*33*4f*vpc}  4.4u  {-(1-cal)*33*4f*vpc} 4.401u {-(1-cal)*34*4f*vpc}
+ 4.5u  {-(1-cal)*34*4f*vpc} 4.501u {-(1-cal)*35*4f*vpc})

.control
save v(xdut.post_out) v(hit) vinj#branch vbig#branch

* ----------------------------------------------------------------------------
* Threshold from a 4 fC pulse
* ----------------------------------------------------------------------------
alterparam cal = 1
reset
tran 0.1n 0.6u
meas tran charge   integ vinj#branch from=0.25u to=0.5u
meas tran baseline avg   v(xdut.post_out) from=0.2u to=0.3u
meas tran extreme  min   v(xdut.post_out) from=0.3u to=0.5u
let scale  = 4f / abs(charge)
let vpcnew = 1.8e13 * scale
let vthnew = baseline - (baseline - extreme) * scale / 4
alterparam vpc  = $&vpcnew
alterparam vthv = $&vthnew
alterparam cal  = 0
reset

* ----------------------------------------------------------------------------
* Overload and train
* ----------------------------------------------------------------------------
tran 0.2n 4.65u
meas tran q_over integ vbig#branch from=0.9u to=1.09u
let overload_pc = -q_over * 1e12
echo "overload_pc = $&overload_pc"
linearize v(hit)
let h    = v(hit) gt 0.9
let n    = length(h)
let rise = (h[1,n-1] - h[0,n-2]) gt 0.5
let dt   = time[1] - time[0]

* A pulse counts when its 100 ns window holds exactly one hit edge. The
* recovery is the time from the overload to the first of an unbroken run of
* detected pulses that lasts to the end of the train.
let first_good = 35
let k = 34
let broken = 0
while k >= 0
  let i0   = floor((1.1005u + k * 100n) / dt)
  let i1   = floor((1.2005u + k * 100n) / dt) - 1
  let seg  = rise[$&i0,$&i1]
  let hits = mean(seg) * length(seg)
  if hits = 1
    if broken = 0
      let first_good = k
    end
  else
    let broken = 1
  end
  let k = k - 1
end
let recovery_us = (1.1005u + first_good * 100n - 1.0005u) * 1e6
echo "first_detected = $&first_good"
echo "recovery_us = $&recovery_us"
.endc
.end
