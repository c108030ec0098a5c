whastrip bias testbench
* ============================================================================
* bias_dc.sp            Bias outputs, vref rejection and start-up
* ============================================================================

.param ramp  = 0
.param tramp = 100u

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------
* The block has its own supply source so that its current is read apart from
* the loads and from ibias. ramp = 1 starts all from zero and reaches them
* after tramp.
vblk    vblk    0       pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
vdd     vdd     0       pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
iib     vdd     ibias   pwl(0 {10u*(1-ramp)} {tramp} 10u)

xb      ibias nb_pre pb_pre nb_post nb_comp pb_trim vref vblk 0 bias

* ----------------------------------------------------------------------------
* Consumer loads
* ----------------------------------------------------------------------------
* Each output sees the filter of its consumer, the gates behind it and 20 fF
* of wire, as in the channel.

* preamp cascode reference
cwnpre  nb_pre  0       20f
xlnpre  nb_pre  fnpre   0       sky130_fd_pr__res_high_po_0p35 l=1000
xcnpre  0       fnpre   0   0   sky130_fd_pr__nfet_01v8 w=10  l=10 ad=2.9   as=2.9   pd=20.58 ps=20.58
xgnpre  vdd     fnpre   0   0   sky130_fd_pr__nfet_01v8 w=1   l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58

* preamp load, 28 units of W 8 L 4 drawn as seven of W 32
cwppre  pb_pre  0       20f
xlppre  pb_pre  fppre   0       sky130_fd_pr__res_high_po_0p35 l=1500
xcppre1 vdd     fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xcppre2 vdd     fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xgppre1 0       fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=4  ad=9.28  as=9.28  pd=64.58 ps=64.58
xgppre2 0       fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=4  ad=9.28  as=9.28  pd=64.58 ps=64.58
xgppre3 0       fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=4  ad=9.28  as=9.28  pd=64.58 ps=64.58
xgppre4 0       fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=4  ad=9.28  as=9.28  pd=64.58 ps=64.58
xgppre5 0       fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=4  ad=9.28  as=9.28  pd=64.58 ps=64.58
xgppre6 0       fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=4  ad=9.28  as=9.28  pd=64.58 ps=64.58
xgppre7 0       fppre   vdd vdd sky130_fd_pr__pfet_01v8 w=32  l=4  ad=9.28  as=9.28  pd=64.58 ps=64.58

* postamp tail and output sink
cwnpost nb_post 0       20f
xlnpost nb_post fnpost  0       sky130_fd_pr__res_high_po_0p35 l=2000
xcnpost 0       fnpost  0   0   sky130_fd_pr__nfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xgnpst1 vdd     fnpost  0   0   sky130_fd_pr__nfet_01v8 w=8   l=2  ad=2.32  as=2.32  pd=16.58 ps=16.58
xgnpst2 vdd     fnpost  0   0   sky130_fd_pr__nfet_01v8 w=12  l=2  ad=3.48  as=3.48  pd=24.58 ps=24.58

* comparator tail
cwncmp  nb_comp 0       20f
xlncmp  nb_comp fncmp   0       sky130_fd_pr__res_high_po_0p35 l=1400
xcncmp1 0       fncmp   0   0   sky130_fd_pr__nfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xcncmp2 0       fncmp   0   0   sky130_fd_pr__nfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xgncmp  vdd     fncmp   0   0   sky130_fd_pr__nfet_01v8 w=8   l=2  ad=2.32  as=2.32  pd=16.58 ps=16.58

* trim DAC units, 62 gates of W 0.42 L 20 drawn as one of W 26
cwptr   pb_trim 0       20f
xlptr   pb_trim fptr    0       sky130_fd_pr__res_high_po_0p35 l=1400
xcptr1  vdd     fptr    vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xcptr2  vdd     fptr    vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xgptr   0       fptr    vdd vdd sky130_fd_pr__pfet_01v8 w=26  l=20 ad=7.54  as=7.54  pd=52.58 ps=52.58

* postamp reference filter
cwvref  vref    0       20f
xlvref  vref    fvref   0       sky130_fd_pr__res_high_po_0p35 l=1000
xcvref1 0       fvref   0   0   sky130_fd_pr__nfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xcvref2 0       fvref   0   0   sky130_fd_pr__nfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Current probes
* ----------------------------------------------------------------------------
* A replica of each diode has its drain held at the diode voltage by an ideal
* follower, so it carries the diode current without loading the output.
ernpre  dnpre   0       nb_pre  0 1
vrnpre  dnpre   qnpre   0
xrnpre  qnpre   nb_pre  0   0   sky130_fd_pr__nfet_01v8 w=2   l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

erppre  dppre   0       pb_pre  0 1
vrppre  qppre   dppre   0
xrppre  qppre   pb_pre  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58

ernpost dnpost  0       nb_post 0 1
vrnpost dnpost  qnpost  0
xrnpost qnpost  nb_post 0   0   sky130_fd_pr__nfet_01v8 w=2   l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

erncmp  dncmp   0       nb_comp 0 1
vrncmp  dncmp   qncmp   0
xrncmp  qncmp   nb_comp 0   0   sky130_fd_pr__nfet_01v8 w=2   l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

erptr   dptr    0       pb_trim 0 1
vrptr   qptr    dptr    0
xrptr   qptr    pb_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58

.control
save vref nb_pre pb_pre nb_post nb_comp pb_trim ibias vdd
+    vblk#branch vrnpre#branch vrppre#branch vrnpost#branch vrncmp#branch vrptr#branch

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let idd_ua       = -1e6 * vblk#branch
let i_nb_pre_ua  = 1e6 * vrnpre#branch
let i_pb_pre_ua  = 1e6 * vrppre#branch
let i_nb_post_ua = 1e6 * vrnpost#branch
let i_nb_comp_ua = 1e6 * vrncmp#branch
let i_pb_trim_ua = 1e6 * vrptr#branch
echo "vref_v = $&v(vref)"
echo "ibias_v = $&v(ibias)"
echo "idd_ua = $&idd_ua"
echo "i_nb_pre_ua = $&i_nb_pre_ua"
echo "i_pb_pre_ua = $&i_pb_pre_ua"
echo "i_nb_post_ua = $&i_nb_post_ua"
echo "i_nb_comp_ua = $&i_nb_comp_ua"
echo "i_pb_trim_ua = $&i_pb_trim_ua"
set op_vref    = "$&v(vref)"
set op_nb_pre  = "$&v(nb_pre)"
set op_pb_pre  = "$&v(pb_pre)"
set op_nb_post = "$&v(nb_post)"
set op_nb_comp = "$&v(nb_comp)"
set op_pb_trim = "$&v(pb_trim)"

* ----------------------------------------------------------------------------
* Supply rejection at vref
* ----------------------------------------------------------------------------
alter vblk ac = 1
alter vdd ac = 1
ac dec 10 100 1meg
meas ac vref_gain_db find vdb(vref) at=1k
let vref_psrr_db = -vref_gain_db
echo "vref_psrr_db = $&vref_psrr_db"
alter vblk ac = 0
alter vdd ac = 0

* ----------------------------------------------------------------------------
* Start-up from zero
* ----------------------------------------------------------------------------
* Every output is read 50 us after the ramp ends, and its error is taken
* against the operating point. The worst error is printed, and the latest
* time at which an output leaves its 1% band, counted from the end of the
* ramp (0 when all outputs settle during the ramp).
set op_levels = ( $op_vref $op_nb_pre $op_pb_pre $op_nb_post $op_nb_comp $op_pb_trim )
alterparam ramp = 1
foreach length 100u 1u
  alterparam tramp = $length
  reset
  let t = $length + 50u
  set t_read = "$&t"
  let t = $length + 60u
  set t_stop = "$&t"
  tran 20n $t_stop
  let settle = 0
  let worst = 0
  let k = 0
  foreach net vref nb_pre pb_pre nb_post nb_comp pb_trim
    let k = k + 1
    set op_level = $op_levels[$&k]
    unlet startup_level startup_inside
    meas tran startup_level find v($net) at=$t_read
    let band = abs(v($net) / $op_level - 1) - 0.01
    meas tran startup_inside when band=0 cross=last
    let error = 100 * abs(startup_level / $op_level - 1)
    let after = 1e6 * (startup_inside - $length)
    echo "ramp $length: $net $&startup_level V, error $&error %, inside 1% from $&after us after the ramp"
    let worst = max(worst, error)
    let settle = max(settle, after)
  end
  if $length = 100u
    echo "startup_100us_error_pct = $&worst"
    echo "startup_100us_settle_us = $&settle"
  else
    echo "startup_1us_error_pct = $&worst"
    echo "startup_1us_settle_us = $&settle"
  end
end
.endc
.end
