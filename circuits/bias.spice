* ============================================================================
* bias.spice            Mirror bias distribution and postamp reference
* ============================================================================

.subckt bias ibias nb_pre pb_pre nb_post nb_comp pb_trim vref vdd vss

* reference diode
* 10 uA from the pin, W/L 2 keeps it near moderate inversion
xmref   ibias   ibias   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp load reference
* 1:1 sink into the pfet diode that the preamp load copies 1:25
xmnpp   npp     ibias   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnppc  pb_pre  nbc     npp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmppre  pb_pre  pb_pre  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink cascode bias
* 2.5 uA into a narrow diode gives about 0.3 V of headroom to the sinks
xmncb   nbc     nbc     vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpcb   nbc     pmir    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet distribution
* 5 uA diode that feeds the nfet diodes and the reference resistor
xmnmir  pmir    ibias   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpmir  pmir    pmir    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet bias nets
* each a diode of W 2 L 2 at 5 uA, so a consumer of L 2 carries 2.5 uA per um of W
xmpnpre nb_pre  pmir    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnnpre nb_pre  nb_pre  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnpos nb_post pmir    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnnpos nb_post nb_post vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpncmp nb_comp pmir    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnncmp nb_comp nb_comp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim DAC reference
* 1 uA pfet diode, W 2 L 4, sunk by a W/L 0.2 copy of the reference
xmntr   ptr     ibias   vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmntrc  pb_trim nbc     ptr vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmptr   pb_trim pb_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* postamp reference
* 5 uA into 190 kOhm of res_high_po, w 1.41 for matching
xmpref  vref    pmir    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref   vref    vss     vss sky130_fd_pr__res_high_po_1p41 l=910

.ends bias
