* ============================================================================
* trimdac.spice         5-bit binary-weighted threshold trim DAC
* ============================================================================

.subckt trimdac tap trim4 trim3 trim2 trim1 trim0 pb_trim vdd vss

* ----------------------------------------------------------------------------
* Bias filter
* ----------------------------------------------------------------------------
* 1.5 MOhm against two pfet gates of about 3.3 pF puts the corner near 16 kHz
xrflt   pb_trim pbf     vss     sky130_fd_pr__res_high_po_0p35 l=1400
xcflt1  vdd     pbf     vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58
xcflt2  vdd     pbf     vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Local reference
* ----------------------------------------------------------------------------
* A unit of 4.8 nA cannot be copied from 1 uA in one step without pfets far
* longer than the model bins allow, so the reference is divided in two steps.
* Each step repeats one device, because the narrow units do not follow the
* W/L ratio of a wider diode.

* 1 uA copy, same W and L as the reference diode
xmcopy  nref    pbf     vdd     vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58

* 8:1 nfet divider, 125 nA into the local diode
xsd0     nref    nref    vss     trimsink
xsd1     nref    nref    vss     trimsink
xsd2     nref    nref    vss     trimsink
xsd3     nref    nref    vss     trimsink
xsd4     nref    nref    vss     trimsink
xsd5     nref    nref    vss     trimsink
xsd6     nref    nref    vss     trimsink
xsd7     nref    nref    vss     trimsink
xsout   pref    nref    vss     trimsink

* local diode, 26 units, so one unit carries 4.8 nA (1/208 of the copy)
xpd0     pref    pref    vdd     trimunit
xpd1     pref    pref    vdd     trimunit
xpd2     pref    pref    vdd     trimunit
xpd3     pref    pref    vdd     trimunit
xpd4     pref    pref    vdd     trimunit
xpd5     pref    pref    vdd     trimunit
xpd6     pref    pref    vdd     trimunit
xpd7     pref    pref    vdd     trimunit
xpd8     pref    pref    vdd     trimunit
xpd9     pref    pref    vdd     trimunit
xpd10    pref    pref    vdd     trimunit
xpd11    pref    pref    vdd     trimunit
xpd12    pref    pref    vdd     trimunit
xpd13    pref    pref    vdd     trimunit
xpd14    pref    pref    vdd     trimunit
xpd15    pref    pref    vdd     trimunit
xpd16    pref    pref    vdd     trimunit
xpd17    pref    pref    vdd     trimunit
xpd18    pref    pref    vdd     trimunit
xpd19    pref    pref    vdd     trimunit
xpd20    pref    pref    vdd     trimunit
xpd21    pref    pref    vdd     trimunit
xpd22    pref    pref    vdd     trimunit
xpd23    pref    pref    vdd     trimunit
xpd24    pref    pref    vdd     trimunit
xpd25    pref    pref    vdd     trimunit

* unit gate filter, 2 MOhm and 3.3 pF, against the local diode's noise
xrpu    pref    pgate   vss     sky130_fd_pr__res_high_po_0p35 l=2100
xcpu    vdd     pgate   vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=20 ad=5.8   as=5.8   pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Dump follower
* ----------------------------------------------------------------------------
* Off units steer into dump, which a unity-gain OTA holds near the level of
* tap. Dump must never be vref or vreff, because their filters would carry
* each code step into the threshold. A bit's on switch carries only its
* units' few nA, so it holds the drain line within a few mV of tap or dump,
* and the line moves by the difference of the two when the bit changes over.

* tail of nine divider units, 1.1 uA. The off units push up to 149 nA into
* dump at code 0, which the pair takes as a split of its tail, so dump moves
* with the code by 2 n Ut atanh(149 / 1125), about 10 mV; a tail of 250 nA
* gave 50 mV and swung the LSB's drain line by 88 mV.
xst0    tail    nref    vss     trimsink
xst1    tail    nref    vss     trimsink
xst2    tail    nref    vss     trimsink
xst3    tail    nref    vss     trimsink
xst4    tail    nref    vss     trimsink
xst5    tail    nref    vss     trimsink
xst6    tail    nref    vss     trimsink
xst7    tail    nref    vss     trimsink
xst8    tail    nref    vss     trimsink
* W 4 L 1 nfets in weak inversion, about 2.5 mV of offset
xmf1    fm      tap     tail    vss sky130_fd_pr__nfet_01v8 w=4   l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmf2    dump    dump    tail    vss sky130_fd_pr__nfet_01v8 w=4   l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* L 2 keeps the mirror pole well above the follower's bandwidth
xmfl1   fm      fm      vdd     vdd sky130_fd_pr__pfet_01v8 w=1   l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmfl2   dump    fm      vdd     vdd sky130_fd_pr__pfet_01v8 w=1   l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
* about 0.3 pF puts the follower's unity gain near 8 MHz, well below the
* mirror pole at fm
xcdump  vss     dump    vss vss sky130_fd_pr__nfet_01v8 w=6   l=6  ad=1.74  as=1.74  pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Bit switches
* ----------------------------------------------------------------------------
* Each bit's drain line is steered to tap or to dump by a pfet pair. An nfet
* switch would sit near vref and cut off at 1.62 V. The tap switch is driven
* from the first inverter and the dump switch from the second, so a bit that
* turns on reaches tap before it leaves dump.
xinv0   en0     trim0   vdd vss trimbuf
xinv1   en1     trim1   vdd vss trimbuf
xinv2   en2     trim2   vdd vss trimbuf
xinv3   en3     trim3   vdd vss trimbuf
xinv4   en4     trim4   vdd vss trimbuf
xbuf0   on0     en0     vdd vss trimbuf
xbuf1   on1     en1     vdd vss trimbuf
xbuf2   on2     en2     vdd vss trimbuf
xbuf3   on3     en3     vdd vss trimbuf
xbuf4   on4     en4     vdd vss trimbuf

* L 0.5 keeps the off leakage far below one unit at 85 C
xsw0    tap     en0     d0      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1    tap     en1     d1      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2    tap     en2     d2      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw3    tap     en3     d3      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw4    tap     en4     d4      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same size as the tap switch, so both load the drain line alike
xdp0    dump    on0     d0      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp1    dump    on1     d1      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp2    dump    on2     d2      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp3    dump    on3     d3      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp4    dump    on4     d4      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Weighted sources
* ----------------------------------------------------------------------------
* Each unit is its own instance, so every unit draws its own mismatch.

* bit 0
xu0_0   d0 pgate vdd trimunit

* bit 1
xu1_0   d1 pgate vdd trimunit
xu1_1   d1 pgate vdd trimunit

* bit 2
xu2_0   d2 pgate vdd trimunit
xu2_1   d2 pgate vdd trimunit
xu2_2   d2 pgate vdd trimunit
xu2_3   d2 pgate vdd trimunit

* bit 3
xu3_0   d3 pgate vdd trimunit
xu3_1   d3 pgate vdd trimunit
xu3_2   d3 pgate vdd trimunit
xu3_3   d3 pgate vdd trimunit
xu3_4   d3 pgate vdd trimunit
xu3_5   d3 pgate vdd trimunit
xu3_6   d3 pgate vdd trimunit
xu3_7   d3 pgate vdd trimunit

* bit 4
xu4_0   d4 pgate vdd trimunit
xu4_1   d4 pgate vdd trimunit
xu4_2   d4 pgate vdd trimunit
xu4_3   d4 pgate vdd trimunit
xu4_4   d4 pgate vdd trimunit
xu4_5   d4 pgate vdd trimunit
xu4_6   d4 pgate vdd trimunit
xu4_7   d4 pgate vdd trimunit
xu4_8   d4 pgate vdd trimunit
xu4_9   d4 pgate vdd trimunit
xu4_10  d4 pgate vdd trimunit
xu4_11  d4 pgate vdd trimunit
xu4_12  d4 pgate vdd trimunit
xu4_13  d4 pgate vdd trimunit
xu4_14  d4 pgate vdd trimunit
xu4_15  d4 pgate vdd trimunit

.ends trimdac

* ----------------------------------------------------------------------------
* Unit current source
* ----------------------------------------------------------------------------
* weak inversion, W 0.5 L 8 for about 4 um2 of gate against mismatch
.subckt trimunit d pgate vdd
xmu     d       pgate   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8  ad=0.145 as=0.145 pd=1.58  ps=1.58
.ends trimunit

* ----------------------------------------------------------------------------
* Divider unit
* ----------------------------------------------------------------------------
* L 4 for matching at 50 nA
.subckt trimsink d g vss
xmn     d       g       vss     vss sky130_fd_pr__nfet_01v8 w=1   l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends trimsink

* ----------------------------------------------------------------------------
* Bit inverter
* ----------------------------------------------------------------------------
.subckt trimbuf out in vdd vss
xmn     out     in      vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp     out     in      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends trimbuf
