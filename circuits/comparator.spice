* ============================================================================
* comparator.spice      Hit discriminator with release hysteresis
* ============================================================================

.subckt comparator post_out vth hit nb_comp vdd vss

* ----------------------------------------------------------------------------
* Bias filter
* ----------------------------------------------------------------------------
* 1.5 MOhm and 6.6 pF put the corner near 16 kHz
xrflt   nb_comp nbf     vss     sky130_fd_pr__res_high_po_0p35 l=1400
xcflt1  vss     nbf     vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcflt2  vss     nbf     vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* lvt pair keeps the tail in saturation for inputs down to about 0.6 V at ss_cold
* tail W 8 L 2 copies 20 uA from the 5 uA diode
xmtail  tail    nbf     vss     vss sky130_fd_pr__nfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide pair in weak inversion for gm, L 0.5 for matching
xmin1   dsig    post_out tail   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmin2   dref    vth     tail    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* diode loads
* W/L 4 holds the drains near 1 V and the stage gain near 3
xmld1   dsig    dsig    vdd     vdd sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmld2   dref    dref    vdd     vdd sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release hysteresis
* about 1 uA added to the reference side while hit is high moves the release up by a few mV
xmhys   dref    hit     hsrc    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhsrc  hsrc    nbf     vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* pfets copy the loads 1:1, nfet mirror folds the difference onto one node
xmp3    mir     dsig    vdd     vdd sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4    gain    dref    vdd     vdd sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3    mir     mir     vss     vss sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4    gain    mir     vss     vss sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* minimum first inverter to keep the gain node light
xmi1n   gainb   gain    vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p   gainb   gain    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* second inverter drives the hit load and the hysteresis switch
xmi2n   hit     gainb   vss     vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2p   hit     gainb   vdd     vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends comparator
