preamp loop phase margin
* ============================================================================
* preamp_loop.sp        Preamp feedback loop gain and phase margin
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
iib     vdd     ibias   10u
xb      ibias   nb_pre  pb_pre  nb_post nb_comp pb_trim vref vdd 0 bias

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
