* ============================================================================
* bias.spice            Mirror bias distribution and postamp reference
* ============================================================================

.subckt bias ibias nb_pre pb_pre nb_post nb_comp pb_trim vref vdd vss

* ----------------------------------------------------------------------------
* Reference and PTAT core
* ----------------------------------------------------------------------------
* Every current follows ibias through mirrors, and no node has a zero-current
* state, so the block needs no start-up circuit.

* reference diode
* 10 uA in W/L 50 is close to weak inversion, as the dVgs needs, and lets
* the pb_pre sink work with the 0.17 V left to it at ss_cold
xmi1    ibias   ibias   vss     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmi2    ibias   ibias   vss     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmi3    ibias   ibias   vss     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmi4    ibias   ibias   vss     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58

* dVgs device
* 12 units at 2 uA run 15 times below the reference density, so about 90 mV
* falls across R1 and the current is close to PTAT
xmb1    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb2    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb3    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb4    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb5    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb6    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb7    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb8    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb9    casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb10   casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb11   casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmb12   casc    ibias   deg     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58

* The cascode holds the dVgs drain still, which is worth about 8 dB of vref
* rejection. Its gate borrows nb_pre, which comes from ibias alone.
xmbc    ptat    nb_pre  casc    vss sky130_fd_pr__nfet_01v8_lvt w=40   l=1   ad=11.6   as=11.6   pd=80.58  ps=80.58

* R1, two units of the resistor used in Rv so that only their ratio counts
xr1_1   deg     deg1    vss     sky130_fd_pr__res_high_po_1p41 l=97.4
xr1_2   deg1    vss     vss     sky130_fd_pr__res_high_po_1p41 l=97.4

* PTAT diode
* lvt keeps the cascode saturated at ss_cold, L 20 is for matching and
* rejection
xmpp1   ptat    ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58
xmpp2   ptat    ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58

* ----------------------------------------------------------------------------
* Postamp reference
* ----------------------------------------------------------------------------
* vref = Vgs(MC) + 2 Rv/R1 dVgs. A ratio of like resistors and a ratio of
* ibias-derived currents set the PTAT term, so vref follows neither the
* absolute resistor corner nor vdd. MC carries most of the level near its
* zero-tempco density, and the mirror error of the 2 uA copy reaches vref
* only through the PTAT term of about 0.22 V.

* vref source, a 1:1 copy of the PTAT diode
xmpv1   vref    ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58
xmpv2   vref    ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58

* Rv, four units
xrv_1   vref    rv1     vss     sky130_fd_pr__res_high_po_1p41 l=97.4
xrv_2   rv1     rv2     vss     sky130_fd_pr__res_high_po_1p41 l=97.4
xrv_3   rv2     rv3     vss     sky130_fd_pr__res_high_po_1p41 l=97.4
xrv_4   rv3     vbase   vss     sky130_fd_pr__res_high_po_1p41 l=97.4

* level diode
* W 4 L 14 at 2 uA sits near the nfet zero-tempco density, area for matching
xmc     vbase   vbase   vss     vss sky130_fd_pr__nfet_01v8     w=4    l=14  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Postamp bias
* ----------------------------------------------------------------------------
* 3 times the PTAT diode into the nb_post diode, 6 uA at 27 C. The current
* follows 1/R1, so it moves with the resistor corner.
xmpn1   nb_post ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58
xmpn2   nb_post ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58
xmpn3   nb_post ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58
xmpn4   nb_post ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58
xmpn5   nb_post ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58
xmpn6   nb_post ptat    vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58
xmnpost nb_post nb_post vss     vss sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Preamp and comparator bias
* ----------------------------------------------------------------------------
* preamp load reference, a 1:1 copy of the reference into the pfet diode
xmspre1 pb_pre  ibias   vss     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmspre2 pb_pre  ibias   vss     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmspre3 pb_pre  ibias   vss     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmspre4 pb_pre  ibias   vss     vss sky130_fd_pr__nfet_01v8     w=25   l=2   ad=7.25   as=7.25   pd=50.58  ps=50.58
xmppre  pb_pre  pb_pre  vdd     vdd sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16   as=1.16   pd=8.58   ps=8.58

* nfet diodes, W 1.84 trims the pfet copies to 5 uA at their lower Vds
xmpnpre nb_pre  pb_pre  vdd     vdd sky130_fd_pr__pfet_01v8     w=1.84 l=2   ad=0.5336 as=0.5336 pd=4.26   ps=4.26
xmnpre  nb_pre  nb_pre  vss     vss sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpcomp nb_comp pb_pre  vdd     vdd sky130_fd_pr__pfet_01v8     w=1.84 l=2   ad=0.5336 as=0.5336 pd=4.26   ps=4.26
xmncomp nb_comp nb_comp vss     vss sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Trim DAC bias
* ----------------------------------------------------------------------------
* 1 uA, a 1:10 copy of the reference
xmstrim pb_trim ibias   vss     vss sky130_fd_pr__nfet_01v8     w=10   l=2   ad=2.9    as=2.9    pd=20.58  ps=20.58
xmptrim pb_trim pb_trim vdd     vdd sky130_fd_pr__pfet_01v8     w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58

.ends bias
