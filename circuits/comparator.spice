* ============================================================================
* comparator.spice      Hit discriminator with release hysteresis
* ============================================================================

.subckt comparator post_out vth hit nb_comp vdd vss

* ----------------------------------------------------------------------------
* Bias filter
* ----------------------------------------------------------------------------
* 1.3 MOhm and about 6.7 pF of gate put the corner near 20 kHz
xrflt   nb_comp nbf     vss     sky130_fd_pr__res_high_po_0p35 l=1400
xcflt1  vss     nbf     vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcflt2  vss     nbf     vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* tail W 6 L 2 copies the 5 uA diode 1:1.5
xmtail  tail    nbf      vss  vss sky130_fd_pr__nfet_01v8     w=6  l=2   ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt pair in weak inversion for gm, W 16 L 1 for matching
xmin1   dsig    post_out tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
xmin2   dref    vth      tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58

* lvt diode loads
* Regular pfet diodes need about 1.2 V and push the pair into triode at 1.62 V.
* W 3 L 1 drops under 0.9 V at ss_cold and keeps the pair drains 0.19 V above the tail.
xmld1   dsig    dsig     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3  l=1   ad=0.87 as=0.87 pd=6.58  ps=6.58
xmld2   dref    dref     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3  l=1   ad=0.87 as=0.87 pd=6.58  ps=6.58

* release hysteresis
* Sinks a fraction of a uA from the reference load while hit is high, so only
* the release point moves. L 4 sets about 3 mV at the input.
xmhys   dref    hit      hsrc vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhsrc  hsrc    nbf      vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* pfets copy the loads 1:2, nfet mirror folds the difference onto one node
* L 1 on the mirrors for matching, W kept small for the load pole
xmp3    mir     dsig     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=1   ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4    gain    dref     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=1   ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn3    mir     mir      vss  vss sky130_fd_pr__nfet_01v8     w=3  l=1   ad=0.87 as=0.87 pd=6.58  ps=6.58
xmn4    gain    mir      vss  vss sky130_fd_pr__nfet_01v8     w=3  l=1   ad=0.87 as=0.87 pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* first inverter kept minimum to keep the gain node light
xmi1n   gainb   gain     vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p   gainb   gain     vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* second inverter drives the hit load and the hysteresis switch
xmi2n   hit     gainb    vss  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2p   hit     gainb    vdd  vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends comparator
