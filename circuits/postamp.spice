* ============================================================================
* postamp.spice         AC-coupled shaping amplifier with T feedback
* ============================================================================

.subckt postamp pre_out tap post_out fb vref nb_post vdd vss

* ----------------------------------------------------------------------------
* Bias and reference filters
* ----------------------------------------------------------------------------
* nb_post, 2 MOhm and 3 pF, corner near 26 kHz
xrnb     nb_post  nbf      vss   sky130_fd_pr__res_high_po_0p35 l=2000
xcnb     vss      nbf      vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58

* vref, 0.25 MOhm and 24 pF, corner near 26 kHz
xrref    vref     vreff    vss   sky130_fd_pr__res_high_po_0p35 l=250
xcref1   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref2   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref3   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref4   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref5   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref6   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref7   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref8   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* pfet source reference, 1:1 copy of I_post
xmbn1    pb       nbf      vss      vss   sky130_fd_pr__nfet_01v8     w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp1    pb       pb       vdd      vdd   sky130_fd_pr__pfet_01v8_lvt w=5     l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
* pfet cascode gate, half current into a weak diode
xmbn2    pc       nbf      vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp2    pc       pc       vdd      vdd   sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet cascode gate, long diode sets the sink drain near 0.1 V
xmbp3    nc       pb       vdd      vdd   sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn3    nc       nc       vss      vss   sky130_fd_pr__nfet_01v8     w=2     l=6    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Folded-cascode OTA
* ----------------------------------------------------------------------------
* tail near 7 x I_post, sets tau2 with the load capacitor and the output wiring
xmtail   tail     nbf      vss      vss   sky130_fd_pr__nfet_01v8     w=14    l=2    ad=4.06 as=4.06 pd=28.58 ps=28.58
* lvt pair near weak inversion, W L 40 for offset
xmin1    d1       sum      tail     vss   sky130_fd_pr__nfet_01v8_lvt w=40    l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58
xmin2    d2       vreff    tail     vss   sky130_fd_pr__nfet_01v8_lvt w=40    l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58
* end dummies of the pair's row, gates on vss, both sides on d1
xmdum1   d1       vss      d1       vss   sky130_fd_pr__nfet_01v8_lvt w=5     l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdum2   d1       vss      d1       vss   sky130_fd_pr__nfet_01v8_lvt w=5     l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
* sources 7:1 off the reference, twice the pair's half current
xmsrc1   d1       pb       vdd      vdd   sky130_fd_pr__pfet_01v8_lvt w=35    l=2    ad=10.15 as=10.15 pd=70.58 ps=70.58
xmsrc2   d2       pb       vdd      vdd   sky130_fd_pr__pfet_01v8_lvt w=35    l=2    ad=10.15 as=10.15 pd=70.58 ps=70.58
* output on the sum side, so the pulse is inverting
xmpc1    post_out pc       d1       vdd   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc2    mir      pc       d2       vdd   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc1    post_out nc       s1       vss   sky130_fd_pr__nfet_01v8     w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc2    mir      nc       s2       vss   sky130_fd_pr__nfet_01v8     w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide sinks so they stay saturated below 0.15 V
xmsink1  s1       mir      vss      vss   sky130_fd_pr__nfet_01v8     w=15    l=2    ad=4.35 as=4.35 pd=30.58 ps=30.58
xmsink2  s2       mir      vss      vss   sky130_fd_pr__nfet_01v8     w=15    l=2    ad=4.35 as=4.35 pd=30.58 ps=30.58

* ----------------------------------------------------------------------------
* Load capacitor
* ----------------------------------------------------------------------------
* MOS load capacitor, oxide holds over the corners. W 1 L 1 because the drawn
* output and fb wiring and the comparator input add about 15 fF of their own.
xcl      vss      post_out vss      vss   sky130_fd_pr__nfet_01v8_lvt w=1.0   l=1.0  ad=0.29  as=0.29  pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Coupling and feedback
* ----------------------------------------------------------------------------
* charge gain near 9.5
xcc      pre_out  sum      sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcf      fb       sum      sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* R1 2 MOhm, R2 1 MOhm, R3 0.5 MOhm, Reff near 7 MOhm
* Every arm is ten segments so that its poly capacitance is spread out
xr1_0    sum      n1_1     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_1    n1_1     n1_2     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_2    n1_2     n1_3     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_3    n1_3     n1_4     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_4    n1_4     n1_5     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_5    n1_5     n1_6     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_6    n1_6     n1_7     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_7    n1_7     n1_8     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_8    n1_8     n1_9     vss   sky130_fd_pr__res_high_po_0p35 l=196
xr1_9    n1_9     tap      vss   sky130_fd_pr__res_high_po_0p35 l=196

xr2_0    tap      n2_1     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_1    n2_1     n2_2     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_2    n2_2     n2_3     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_3    n2_3     n2_4     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_4    n2_4     n2_5     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_5    n2_5     n2_6     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_6    n2_6     n2_7     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_7    n2_7     n2_8     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_8    n2_8     n2_9     vss   sky130_fd_pr__res_high_po_0p35 l=100
xr2_9    n2_9     fb       vss   sky130_fd_pr__res_high_po_0p35 l=100

xr3_0    tap      n3_1     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_1    n3_1     n3_2     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_2    n3_2     n3_3     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_3    n3_3     n3_4     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_4    n3_4     n3_5     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_5    n3_5     n3_6     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_6    n3_6     n3_7     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_7    n3_7     n3_8     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_8    n3_8     n3_9     vss   sky130_fd_pr__res_high_po_0p35 l=50
xr3_9    n3_9     vreff    vss   sky130_fd_pr__res_high_po_0p35 l=50

* ----------------------------------------------------------------------------
* Overload clamps
* ----------------------------------------------------------------------------
* output low, body effect keeps it off inside the 10 fC range
xmcdn    sum      sum      fb       vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
* output high, own well tied to fb. W/L 0.5 keeps its subthreshold current
* small at +190 mV (4 fC of the other sign) at ff, 1.62 V, 85 C, where a
* W 4 L 0.5 device clamped the pulse and left a false hit.
xmcup    sum      sum      fb       fb    sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends postamp
