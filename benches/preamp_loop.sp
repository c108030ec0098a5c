preamp loop phase margin
* ============================================================================
* preamp_loop.sp        Preamp feedback loop gain and phase margin
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias stand-ins
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}

* The bias block's own reference legs: 10 uA into the load's pfet diode and
* 5 uA into the cascode's nfet diode. Stand-ins keep the bench on the
* preamp alone, so the drawn block is judged by itself.
ipre    pb_pre  0       10u
xmppre  pb_pre  pb_pre  vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inpre   vdd     nb_pre  5u
xmnpre  nb_pre  nb_pre  0       0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Preamp and its surroundings
* ----------------------------------------------------------------------------
vpre    vdd     vdd_pre 0
xpre    in      pre_out fb      nb_pre  pb_pre  vdd_pre 0 preamp

* sensor and pad
cdet    in      0       {cdet}
cpad    in      0       0.2p

* postamp coupling capacitor into its virtual ground
xcc     pre_out post_in sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vpost   post_in 0       0.95

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* Both probes sit at fb, so the operating point is the closed loop. One run
* drives the series source, the other the shunt current (Middlebrook).
vprobe  fb      pre_out dc 0 ac 1
iprobe  0       fb      dc 0 ac 0

.control
save v(in) v(pre_out) v(fb) i(vpre) i(vprobe)
op
let in_v      = v(in)
let pre_out_v = v(pre_out)
let idd_ua    = 1e6*i(vpre)
echo "in_v = $&in_v"
echo "pre_out_v = $&pre_out_v"
echo "idd_ua = $&idd_ua"

* voltage and current injection
ac dec 40 10 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g

* combined loop gain in the current-injection plot
let tv   = -ac1.v(pre_out)/ac1.v(fb)
let ti   = i(vprobe)/(1 - i(vprobe))
let tl   = (tv*ti - 1)/(tv + ti + 2)
let tdb  = db(tl)
let tph  = 180*cph(tl)/pi
meas ac ugf_hz  when tdb=0 fall=1
meas ac tph_ugf find tph at=ugf_hz
let gain_db          = tdb[0]
let ugf_mhz          = ugf_hz/1e6
let phase_margin_deg = 180 + tph_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
