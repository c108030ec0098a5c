* ============================================================================
* trimdac.spice         5-bit binary-weighted threshold trim DAC
* ============================================================================

.subckt trimdac tap trim4 trim3 trim2 trim1 trim0 pb_trim vdd vss

* ----------------------------------------------------------------------------
* Bias filter
* ----------------------------------------------------------------------------
* 1.5 MOhm and two pfet gates of about 3.3 pF each put the corner near 16 kHz
xrflt   pb_trim pbf     vss     sky130_fd_pr__res_high_po_0p35 l=1400
xcflt1  vdd     pbf     vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcflt2  vdd     pbf     vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Weighted sources
* ----------------------------------------------------------------------------
* Each unit is its own instance, so every unit draws its own mismatch.
* Bit k has 2^k units on one drain line and one nfet switch into tap. The
* switch gate sits at the rail, so it stays on with tap near 1 V.

* bit 0
xu0_0   d0 pbf vdd vss trimunit
xsw0    tap trim0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1
xu1_0   d1 pbf vdd vss trimunit
xu1_1   d1 pbf vdd vss trimunit
xsw1    tap trim1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2
xu2_0   d2 pbf vdd vss trimunit
xu2_1   d2 pbf vdd vss trimunit
xu2_2   d2 pbf vdd vss trimunit
xu2_3   d2 pbf vdd vss trimunit
xsw2    tap trim2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3
xu3_0   d3 pbf vdd vss trimunit
xu3_1   d3 pbf vdd vss trimunit
xu3_2   d3 pbf vdd vss trimunit
xu3_3   d3 pbf vdd vss trimunit
xu3_4   d3 pbf vdd vss trimunit
xu3_5   d3 pbf vdd vss trimunit
xu3_6   d3 pbf vdd vss trimunit
xu3_7   d3 pbf vdd vss trimunit
xsw3    tap trim3 d3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bit 4
xu4_0   d4 pbf vdd vss trimunit
xu4_1   d4 pbf vdd vss trimunit
xu4_2   d4 pbf vdd vss trimunit
xu4_3   d4 pbf vdd vss trimunit
xu4_4   d4 pbf vdd vss trimunit
xu4_5   d4 pbf vdd vss trimunit
xu4_6   d4 pbf vdd vss trimunit
xu4_7   d4 pbf vdd vss trimunit
xu4_8   d4 pbf vdd vss trimunit
xu4_9   d4 pbf vdd vss trimunit
xu4_10  d4 pbf vdd vss trimunit
xu4_11  d4 pbf vdd vss trimunit
xu4_12  d4 pbf vdd vss trimunit
xu4_13  d4 pbf vdd vss trimunit
xu4_14  d4 pbf vdd vss trimunit
xu4_15  d4 pbf vdd vss trimunit
xsw4    tap trim4 d4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends trimdac

* ----------------------------------------------------------------------------
* Unit current source
* ----------------------------------------------------------------------------
* Two long pfets in series give a W/L of about 1/100 for a unit of a few nA.
.subckt trimunit d pbf vdd vss
xmu1    mid     pbf     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu2    d       pbf     mid     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trimunit
