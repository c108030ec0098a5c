* ============================================================================
* preamp.spice          Cascoded NMOS charge preamp with Rf Cf feedback
* ============================================================================

.subckt preamp in pre_out fb nb_pre pb_pre vdd vss

* ----------------------------------------------------------------------------
* Bias filters
* ----------------------------------------------------------------------------
* load gate, 1.5 MOhm against about 7 pF puts the corner near 15 kHz
xrpb    pb_pre  pbf     vss     sky130_fd_pr__res_high_po_0p35 l=1500
xcpb1   vdd     pbf     vdd vdd sky130_fd_pr__pfet_01v8     w=20  l=20  ad=5.8  as=5.8  pd=40.58  ps=40.58
xcpb2   vdd     pbf     vdd vdd sky130_fd_pr__pfet_01v8     w=20  l=20  ad=5.8  as=5.8  pd=40.58  ps=40.58

* cascode reference
xrnb    nb_pre  nbf     vss     sky130_fd_pr__res_high_po_0p35 l=1000
xcnb    vss     nbf     vss vss sky130_fd_pr__nfet_01v8     w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* 2.5 uA copied from nbf and turned round
xmbn    pbc     nbf     vss     vss sky130_fd_pr__nfet_01v8     w=1   l=2   ad=0.29 as=0.29 pd=2.58   ps=2.58
xmbp    pbc     pbc     vdd     vdd sky130_fd_pr__pfet_01v8     w=1   l=2   ad=0.29 as=0.29 pd=2.58   ps=2.58
xmbq    nbc     pbc     vdd     vdd sky130_fd_pr__pfet_01v8     w=1   l=2   ad=0.29 as=0.29 pd=2.58   ps=2.58

* cascode replica at the same current density, on a triode foot that holds csrc near 0.25 V
xmcr    nbc     nbc     crep    vss sky130_fd_pr__nfet_01v8     w=1   l=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
xmct    crep    nbc     vss     vss sky130_fd_pr__nfet_01v8     w=0.5 l=4   ad=0.145 as=0.145 pd=1.58 ps=1.58

* The stack is a weak source, so nbc is held by its own capacitor. Without it
* the cascode gate follows csrc and adds about 0.15 pF to pre_out.
xcnc    vss     nbc     vss vss sky130_fd_pr__nfet_01v8     w=20  l=20  ad=5.8  as=5.8  pd=40.58  ps=40.58

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* input at 0.8 uA/um, moderate inversion, Cgg about 0.7 pF for the 5 pF strip
xmin    csrc    in      vss     vss sky130_fd_pr__nfet_01v8     w=300 l=0.5 ad=87   as=87   pd=600.58 ps=600.58

* cascode
xmcas   pre_out nbc     csrc    vss sky130_fd_pr__nfet_01v8     w=100 l=0.5 ad=29   as=29   pd=200.58 ps=200.58

* Load of 28 units of W 8 L 4 for about 240 uA. L 4 doubles the output resistance
* over a plain copy of the W 4 L 2 reference, which gives about 6 dB more gain.
xmld1   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld2   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld3   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld4   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld5   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld6   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld7   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld8   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld9   pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld10  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld11  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld12  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld13  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld14  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld15  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld16  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld17  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld18  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld19  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld20  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld21  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld22  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld23  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld24  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld25  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld26  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld27  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
xmld28  pre_out pbf     vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------
* Rf 200 kOhm in two legs, Cf 100 fF, Rf Cf 20 ns
xrf1    in      rfmid   vss     sky130_fd_pr__res_high_po_0p35 l=100
xrf2    rfmid   fb      vss     sky130_fd_pr__res_high_po_0p35 l=100
xcf     fb      in      sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

.ends preamp
