* ============================================================================
* postamp.spice         AC-coupled shaping amplifier with T feedback
* ============================================================================

.subckt postamp pre_out tap post_out fb vref nb_post vdd vss

* ----------------------------------------------------------------------------
* Bias and reference filters
* ----------------------------------------------------------------------------
* nb_post corner near 23 kHz, the sinks copy it up to 1:6
xrnb     nb_post  nbf      vss sky130_fd_pr__res_high_po_0p35 l=2000
xcnb     vss      nbf      vss      vss   sky130_fd_pr__nfet_01v8    w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vref corner near 23 kHz, 1 MOhm keeps the offset drop of the R3 current small
xrref    vref     vreff    vss sky130_fd_pr__res_high_po_0p35 l=1000
xcref1   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8    w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref2   vss      vreff    vss      vss   sky130_fd_pr__nfet_01v8    w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* tail 20 uA, W 8 L 2 copies the 5 uA diode 1:4
xmtail   tail     nbf      vss      vss   sky130_fd_pr__nfet_01v8    w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt pair near weak inversion for gm and noise, and for tail headroom at low vref
xmin1    d1       sum      tail     vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmin2    x        vreff    tail     vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt loads, regular pfets need 1.2 V of gate drive
xmld1    d1       d1       vdd      vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld2    x        d1       vdd      vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* 30 uA, three times the load density so the stage has no systematic offset
xmout    post_out x        vdd      vdd   sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsink   post_out nbf      vss      vss   sky130_fd_pr__nfet_01v8    w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Miller capacitor sets the closed-loop time constant with the noise gain
xcm      x        post_out sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ----------------------------------------------------------------------------
* Coupling and feedback
* ----------------------------------------------------------------------------
* 295 fF and 27 fF give a charge gain near 11
xcc      pre_out  sum      sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcf      fb       sum      sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* R1 4 MOhm, R2 and R3 1 MOhm, Reff 9 MOhm with Cf2 gives about 0.24 us
* Each arm is split into ten segments so that its poly capacitance is distributed
xr1_0   sum      n1_1     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_1   n1_1     n1_2     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_2   n1_2     n1_3     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_3   n1_3     n1_4     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_4   n1_4     n1_5     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_5   n1_5     n1_6     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_6   n1_6     n1_7     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_7   n1_7     n1_8     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_8   n1_8     n1_9     vss sky130_fd_pr__res_high_po_0p35 l=400
xr1_9   n1_9     tap      vss sky130_fd_pr__res_high_po_0p35 l=400

xr2_0   tap      n2_1     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_1   n2_1     n2_2     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_2   n2_2     n2_3     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_3   n2_3     n2_4     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_4   n2_4     n2_5     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_5   n2_5     n2_6     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_6   n2_6     n2_7     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_7   n2_7     n2_8     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_8   n2_8     n2_9     vss sky130_fd_pr__res_high_po_0p35 l=100
xr2_9   n2_9     fb       vss sky130_fd_pr__res_high_po_0p35 l=100

xr3_0   tap      n3_1     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_1   n3_1     n3_2     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_2   n3_2     n3_3     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_3   n3_3     n3_4     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_4   n3_4     n3_5     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_5   n3_5     n3_6     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_6   n3_6     n3_7     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_7   n3_7     n3_8     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_8   n3_8     n3_9     vss sky130_fd_pr__res_high_po_0p35 l=100
xr3_9   n3_9     vreff    vss sky130_fd_pr__res_high_po_0p35 l=100

* ----------------------------------------------------------------------------
* Overload clamps
* ----------------------------------------------------------------------------
* output low, conducts beyond about 0.6 V
xmcdn    sum      sum      fb       vss   sky130_fd_pr__nfet_01v8    w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output high, conducts beyond about 0.4 V, well tied to fb
xmcup    sum      sum      fb       fb    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends postamp
