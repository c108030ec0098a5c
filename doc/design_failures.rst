===========================
whastrip design failures
===========================

Each failure met on the way is kept here with its cause and fix. Figures are
from the schematic unless a section says otherwise.

1 Channel benches
=================

1.1 Calibration pulse ramped between events
-------------------------------------------

The first staircases listed a new level only at the next edge, so the source
ramped over the whole interval. The 4 fC calibration pulse lost 17 to 25% of
its charge, and the 1.25 fC walk pulse became a 0.7 us ramp that never gave a
hit. Every step now lists both of its corners, and every bench event starts
after the calibration window.

1.2 Injected charge followed the MIM corner
-------------------------------------------

A fixed step gave 3.27 fC at ff_cold and 4.41 fC at ss for a nominal 4 fC,
and 3.29 pC for the 4 pC overload. ``benches/calibrate.inc`` now runs a 4 fC
step first, scales the step from the integral of the injection current and
sets the 1 fC threshold from the same pulse. The overload bench scales its
own capacitor with a 40 fC step in the same way. Every bench prints its
charge, and the pulse bench printed 4.000 fC at tt.

1.3 Noise analysis after a transient
------------------------------------

The .noise that followed the gain transient did not converge at any corner.
The noise bench now runs .noise first with the threshold far below the
baseline, and takes the gain from the calibration pulse afterwards. A
``save`` of one node before the .noise also left the analysis without data,
so the bench saves nothing before it.

1.4 Values lost at the next analysis
------------------------------------

The start-up bench and the first rewrite of the overload bench kept their
loop state in ``let`` vectors, which vanish at the next ``tran``. Both now
carry their state in ``set`` variables and loop with ``foreach``.

1.5 Overload bench measured pile-up
-----------------------------------

A 4 fC train every 100 ns moved the AC-coupled baseline by about 0.15 V, so
no pulse reached the threshold even after recovery, and the bench then
printed the end of the train. The bench now places one 4 fC pulse per run at
delays of 0.5 to 2.5 us, and prints no recovery when no delay passes.

1.6 Hit counts not whole numbers
--------------------------------

A hit count formed as the mean of an edge vector times its length printed
5.55e-16 in one mismatch sample of the comparator bench, which would fail a
row with a limit of zero. Every count is now rounded to a whole number.

1.7 Trim decks without the standard cell
----------------------------------------

The trim bench's own decks did not include sky130_fd_sc_hd__inv_1, so every
sample failed. The bench now copies the cell's subcircuit from the PDK into
its run folder.

1.8 Trim comparator scan took minutes
-------------------------------------

With signoff's start-up file (``ngbehavior=hsa``), a 300-point DC sweep of
vth took 2.6 minutes a sample, against 2 s without that setting. The trip
point now comes from a slow transient ramp of vth (20 mV/us, about 0.1 mV of
lag), and the 32 code baselines from seven DC runs (code 0, each bit and
code 31) by superposition of the bit currents. Code 31 is also measured and
the superposition error is printed. A sample now takes about 20 s.

1.9 Test pulse inside the trip scan
-----------------------------------

The first ramped trip scan kept the 4 fC test step of the gain run, so the
comparator tripped on the pulse at 0.2 us and every sample read an offset
near 29 mV. The scan now sets the step to zero.

1.10 Shaping model stalled by subnormal numbers
-----------------------------------------------

The shaping model's test ran for minutes instead of seconds. Its
convolutions multiplied the far tails of two exponentials, whose products
are subnormal numbers, and numpy's convolution slows by a factor of about a
thousand on them. The model now zeroes every kernel value below 1e-100, and
the test runs in about 4 s.

1.11 DC sweeps of the comparator
--------------------------------

The sign-off start-up file sets ngbehavior=hsa, under which each point of a
DC sweep is solved afresh with gmin stepping. A DC sweep of the comparator
trip point took about 2 minutes instead of 3 s, and each point could land
on either side of the hysteresis, so at ff_cold the trip point was wrong by
up to 4 mV and one run failed. The model bench finds the trip point with a
slow transient ramp instead, as the trim bench does.

1.12 Function bench blind to an inverted hit
--------------------------------------------

With the comparator's inputs swapped at the top level, the function bench
still gave 0 errors (function, tt, extracted core). It counted rising edges
of hit in each window, and an inverted hit, high at rest, rises once at the
end of every pulse past the threshold. The bench now also requires hit low
20 ns before each window ends, and gives 7 errors with the inputs swapped
and 0 without.

1.13 Tap current ringing under the trapezoidal rule
---------------------------------------------------

The trimdac_switch deck holds tap with a voltage source and integrates its
current around each switch edge. At ff_cold the source's current rang from
step to step by about 10 nA after the first edge and never died out, and
every edge, the LSB's too, came out at -1.1 to -1.5 fC of one sign (signoff
run, extracted trim DAC). The tap current was read once as a waveform, which
showed the ringing. The deck now integrates with Gear's method, and the
edges give 0.03 to 0.20 fC of alternating sign there.

1.14 Two code-end logs in one run folder
----------------------------------------

``make -j3`` ran the function bench at code 0 and at code 31 side by side,
and both logs asked signoff sim for the same folder, build/simlog/function/
CORNER. signoff refused the second run at tt ("another run is using"), and
the code 31 log recorded that refusal with its exit status in place of the
tt figures. Each log now keeps its runs under its own name
(build/simlog/LOGNAME/CORNER), and the code 31 log was run again.

2 Blocks
========

2.1 Trim DAC scale
------------------

The first unit (two pfets W 0.42 L 20 in series) gave about 30 nA into
R2 = 1 MOhm, which pulled the baseline to 0.43 V at tt. A second attempt
copied the 1 uA reference 1:16 and then 32:1 by W/L, and gave 16.8 nA a unit,
ten times too much, because the narrow W 0.5 pfets do not follow the W/L of
the wider devices. The DAC now divides in two steps, each made of repeated
identical devices (a 20:1 nfet divider and a 32-unit local diode), and gives
1.56 to 1.65 nA a unit over the four corners (trimdac_dc bench).

2.2 Trim unit outside its model bin
-----------------------------------

pfet_01v8 at W 0.42 L 20 has Pclm below zero at the ss corner, which the
start-up file hides. No device of the DAC is now longer than L 8 at narrow
width. Each block's bench deck (trimdac_dc, bias_dc, comparator,
postamp_loop and preamp_loop) was rerun once at ss_cold, ss_hot and ff_cold
with the model check on, and printed no fatal message. The kit's own
warnings (Eta0, Pdibl1 and A2 out of range) remain.

2.3 nfet trim switches cut off
------------------------------

The switches were nfets with the gate at vdd and the source near vref. At
1.62 V the whole code moved the baseline by under 5 mV. The switches are now
pfets, driven by one inverter per bit.

2.4 Comparator input pair in triode
-----------------------------------

Regular pfet diode loads needed about 1.2 V at 10 uA, so at 1.62 V the
pair's drains sat near 0.33 V with the gates near 1.1 V. The loads are now
lvt pfets, and the comparator bench prints the pair's drain and tail margins
for inputs from 0.80 to 1.11 V.

2.5 Channel vref spread
-----------------------

vref was 5 uA through small mirrors into a resistor and varied by 38 mV rms
over 16 samples. It is now the Vgs of a large nfet plus a resistor ratio
times a PTAT dVgs of large weak-inversion devices, and varied by 1.05 mV rms
over 16 samples at tt (bias_dc bench).

2.6 Postamp time constant followed the corners
----------------------------------------------

With a MIM Miller capacitor and a fixed current, the peaking time spanned
16.7 ns at ff_cold to 31.8 ns at ss_hot. The postamp is now a single-stage
folded-cascode OTA whose dominant pole is an nfet gate capacitance at its
output, biased by a current that rises with temperature. Its closed-loop
time constant then spanned 11.1 to 14.0 ns, too long, and the channel peaked
at 27.75 ns at ss_hot. A larger tail current and a smaller load capacitor
brought the postamp to 5.9 to 7.6 ns (postamp_loop bench) and the channel
to 17.95 ns at ff_cold and 24.35 ns at ss_hot (pulse bench).

2.7 Regular pfets in the postamp at ss_cold
-------------------------------------------

The regular pfet diodes of the first folded-cascode cut needed about 1.3 V of
gate drive at ss_cold, and the OTA stopped working at 1.62 V. All its pfets
are now lvt devices.

2.8 Postamp dip after a fast overload step
------------------------------------------

In the postamp_loop bench, the preamp stand-in returns from the rail with a
1 ns, 1 V fall. The postamp then swings 200 to 270 mV below its baseline and
needs 1.3 to over 3 us to settle within 2 mV. The fall couples through Cf2
before the OTA responds, and the clamps leave Cf2 charged. In the channel,
the preamp returns from an overload far more slowly, and the overload bench
found post_out above its baseline from 1.5 us after 4 pC on, with recovery
within 1.0 to 1.5 us at every corner. The block bench figure stays as
printed, because a faster preamp would meet it.

2.9 Up clamp inside the signal range at ff, 1.62 V, 85 C
---------------------------------------------------------

At the crossing corner ff_hot_low (fast transistors, 1.62 V, 85 C, nominal
R and C), the function bench counted a hit for 4 fC of the other sign. The
lvt pfet (W 4 L 0.5) that clamps the postamp output upward conducted within
the +190 mV pulse, charged Cf2, and the output then fell 67 mV below its
baseline, past the 1 fC threshold.

A regular-Vt pfet of the same size removed the false hit, but then the
clamp let go so late after a 4 pC overload that no delay up to 2.5 us gave
a hit at ss_cold and ss_hot (signoff run). The clamp is now an lvt pfet of
W 1 L 2, a sixteenth of the first W/L. At ff_hot_low the 4 fC pulse of the
other sign then undershoots by 24 mV, and the function bench gives 0
errors. The recovery after 4 pC is 2.0 us at ss_cold and ss_hot and 1.5 us
at tt (signoff run), against 1.5 us and 1.0 us with the first clamp. The
smaller clamp also loads the feedback less, and the peaking time at ss_hot
rose from 24.4 to 24.7 ns.

2.10 Trim DAC made for a static code
------------------------------------

Each bit of the first trim DAC joined its drain line to tap through one
pfet, and an off bit left its line open. The line then rose to vdd, and a
bit that turned on emptied that charge into tap: the LSB alone pulled
post_out down by 0.75 to 1.2 fC, and the MSB step came within half an LSB
only after about 9 us, since the line's swing kicked the units' filtered
gate (review of the production trim range, findings T1 and T2). A DAC that
is set once before a run never showed it; the on-chip search, which steps
the code while the channel runs, gave hits with no charge. Each bit now
steers its current between tap and a dump node held at tap's level by a
follower (design notes, section 6.2), and the code step bench gives 0 hits
and an MSB step of at most 1.09 us at every corner (signoff run,
extracted core and trim DAC).

2.11 Dump node moved with the code
----------------------------------

The first dump follower had a tail of two divider units (250 nA). The off
units push up to 149 nA into dump at code 0 and nothing at code 31, and the
pair took that current as a split of its tail, so dump sat about 50 mV
above tap at code 0 and the LSB's drain line swung by 88 mV (trimdac_switch
deck, schematic, tt). A tail of nine units (1.1 uA) brings the shift to
about 10 mV, and the extracted trim DAC's lines now swing by 23 to 41 mV
and dump by 7 to 9 mV over the four corners (signoff run of the trim DAC's
configuration).

3 Supply rejection
==================

The supply rejection at post_out is a stretch row. The channel reaches 59 dB
at 1 kHz but about 0 dB between 10 and 30 MHz (psrr bench, every corner).
Two attempts are recorded.

Attempt 1 put an lvt pfet cascode with a gate that follows vdd under the
preamp load, on the view that supply ripple reached pre_out through the
load's output resistance. In a scratch copy of the channel it changed the
worst figure from -1.1 to 2.8 dB at tt and to 3.0 dB at ss_cold, so the
change was not kept. An ac run of every node then showed pre_out at -57 dB
at 100 kHz while post_out was at -23 dB, and post_out rising by 20 dB per
decade from about 10 kHz. That is the postamp's noise gain (1 + Zf / Zc,
from 1 to Cc / Cf2), so the supply enters as an error at the postamp input
or at its output node (the pfet cascode's gate and well follow vdd), not
through pre_out. The next attempt is in the postamp.

The path was then traced node by node (``make sweeps``, doc/runs/psrr_nodes.log,
extracted core, postamp bias of 6 uA). At 1 kHz post_out is -36 to -44 dB, set
by vref through the offset gain of the T network. From 100 kHz to 3 MHz
post_out rises from -22 to -3 dB while pre_out stays below -23 dB. Above
10 MHz pre_out reaches -17 to -20 dB at every corner, and the postamp's
gain of Cc / Cf2 carries it to 0 to +2.3 dB at post_out. In a scratch copy
on the schematics, each block was then fed from its own supply source with
the others quiet (tt). Above 1 MHz, where every bias filter has settled,
the preamp's own supply gives -2 dB at 10 MHz and +0.8 dB at 30 MHz at
post_out, the postamp's own supply -11 dB from 1 to 3 MHz and -12 dB at
10 MHz, and the bias block -14 dB at 1 MHz. Zeroing the drain junctions
of the preamp load (ad and pd of the 28 units) moved pre_out by only 2 dB
at 10 MHz, so most of the preamp term is the load's gate-drain overlap and
output conductance against the preamp's closed-loop output impedance,
which rises with frequency because the feedback factor Cf / (Cf + Cdet + Cin)
is only about 0.016.

Attempt 2 put a pfet cascode (lvt, W 20 L 0.5, gate on the preamp's pbc
diode, which follows vdd) between the load units and pre_out, so that the
load's drain follows vdd and its overlap carries no current. In the same
scratch copy (schematics, tt) pre_out fell from -20 to -23 dB at 10 MHz
and post_out from 0.0 to -2.2 dB at 10 MHz and from +2.1 to -3.3 dB at
30 MHz, a gain of about 4 dB, like attempt 1. The postamp's own term of
-11 dB stays, so the row would remain unmet by more than 20 dB. The change
was not kept, because it costs the preamp about 0.3 V of output headroom
at 1.62 V and the preamp layout. The best figure stays that of the drawn
core.

4 Layout
========

4.1 Implant spacing at dummies and resistor rows
------------------------------------------------

KLayout's DRC found psdm.1 (0.365 and 0.315 um against 0.38 um) where a
substrate tap sat next to the implant of a res_high_po row, in the preamp
and in the comparator, and nsdm.1 between the comparator's hysteresis switch
and its current source, two diffusions 0.27 um apart. The taps and the
resistor rows were moved apart, and one nsdm rectangle now bridges the two
diffusions.

4.2 Latch-up tap distance
-------------------------

Magic's DRC found LU.2 (n diffusion more than 15 um from a substrate tap)
at the W 20 L 20 MOS capacitors, the preamp's small nfet row, the postamp's
input pair and the comparator's n mirror and tail. Each block now has tap
strips between its rows, joined to the guard ring.

4.3 npc gaps at tied dummies
----------------------------

In the postamp, the gate contact of a tied end dummy sat 0.29 um from the
gate bar of the same row, and the two npc shapes left a gap under the
0.27 um npc spacing (npc.2). One npc strip now covers each bar row.

4.4 MIM bottom plates and met3 near the capm
--------------------------------------------

The postamp's Cc and Cf2 bottom plates, first drawn 0.62 um apart, broke
capm.2b, and a via landing next to the Cf2 capm left a met3 notch (capm.11,
m3.3). The plates are now 1.2 um apart with a met3 bridge, and the landing
is one rectangle that touches the plate.

4.5 Split nets after rework
---------------------------

LVS split the comparator's mir net, whose m1 column stopped short of its
strap, and a trial of the preamp left Cf's top plate off fb, where a met4
wire ended short of the via stack. Both were drawing slips found by
netgen and fixed in the scripts.

4.6 Mirror currents moved by finger widths
------------------------------------------

The first extraction of the postamp drew 51.6 uA against 62.9 uA on the
schematic (postamp_loop, tt). The bias references and the tail had been
split into W 1 and W 3 fingers, which the kit models in other width bins
than the schematic's single devices, so the mirrors copied at other ratios.
Mirror references and the tail are now drawn as single fingers at the
schematic widths, and the current returned to 63.4 uA. The comparator's
pair and mirrors are drawn in fingers and draw 46.0 uA against 48.6 uA on
the schematic (comparator bench, tt); its figures stay within their rows.

4.7 Comparator gain node
------------------------

The first comparator floorplan gave a 10 mV overdrive delay of 8.2 ns on
the extracted netlist against 4.7 ns on the schematic (comparator bench,
tt). An 18 um rail carried gain between the mir and dsig rails and put
7.7 fF on it, and the delay grows by about 0.4 ns per fF there. The n
mirror now sits under the pfet row so mir and gain drop straight down, and
gain carries 4.5 fF. The delay is 6.7 ns (extracted, tt).

4.8 Peaking time over the limit with the drawn core
---------------------------------------------------

With the preamp and postamp drawn and extracted, the pulse bench gave
25.28 ns at ss_hot (pulse, extracted preamp and postamp), against 24.7 ns on
the schematic and the 25 ns limit, and 25.39 ns with the comparator drawn
too. Three effects added up. The wiring on pre_out (54 fF, most of it
between the load's drain columns and its wide gates) slows the preamp rise.
The postamp's output node, whose integrating capacitor is only about 17 fF
of gate, gained about 12 fF of wiring on post_out and fb. Magic counted
met4 over a MIM bottom plate as coupling, although the top plate shields
it, which put 13.6 fF across Cc and 4.4 fF across the preamp's Cf.

The MIMs now have a 2 um met4 pad over their centre instead of met4 over
the whole plate, which cut those couplings to 0.9 fF and 1.9 fF. The
postamp's load capacitor went from W 1.4 L 1.4 to W 1 L 1, and its tail
and sources grew by a sixth (W 12 to 14 and W 30 to 35), which raises gm
and shortens tau2 without moving the bias point of the folded branch. The
pulse bench then gave 24.37 ns at ss_hot, 21.19 ns at tt and 18.24 ns at
ff_cold (extracted core), and the channel power rose to 0.731 mW (power,
tt). A smaller load capacitor alone (W 0.7 L 0.7) only reached 24.79 ns,
because the output node is mostly wiring and junction capacitance by then.

In the same signoff run the recovery after 4 pC moved from 2.0 us
(schematic, first postamp) to the 2.5 us grid point at ss_cold and ss_hot,
which still meets the row. The share of the layout and of the postamp
change in that step has not been separated.

5 Production margins
====================

5.1 Trim range of 2.3 sigma
---------------------------

The 30-sample trim run on the first drawn core picked code 0 at ss_cold and
code 31 at ff_cold. The unit of 1.6 nA had been sized for an untrimmed
spread of 0.12 fC rms, and the drawn core measured 0.19 to 0.27 fC rms,
mostly the postamp offset through the offset gain of 5 and the comparator's
trip offset. The range of about 0.83 fC at ff_cold covered 2.1 sigma a side.
The unit is now three times larger (8:1 divider into a 26-unit diode), so
the LSB is 0.08 fC at ff_cold. The hand numbers are in the design notes
(section 6.1). With 4 samples at each corner the trimmed spread read
0.067 fC at ss_hot, above the row, because four draws of a quantisation of
0.127 fC happened to land near its edges. The 30-sample run then gave
0.028 to 0.040 fC with codes 11 to 21 at every corner (signoff sim, trim,
extracted preamp, postamp and comparator, schematic trim DAC). After the
vref filter change of section 5.3, which lowered the spread, the run on the
drawn trim DAC gave 0.024 to 0.036 fC with codes 12 to 19 (signoff run).

5.2 Peaking time with 0.6 ns of margin
--------------------------------------

The extracted core peaked at 24.4 ns at ss_hot and 18.2 ns at ff_cold, 0.6
and 3.2 ns inside the row, and the column's wiring still has to come. The
span of 6.2 ns fits the 7 ns that a 1.5 ns margin at both ends leaves, so
the span was moved down rather than narrowed. The postamp's bias went from
5 to 6 uA (six copies of the PTAT diode instead of five), which scales
every current of the folded cascode by 1.2 and shortens tau2 without moving
its bias points. The drawn postamp is unchanged. The pulse bench then gave
17.2 ns at ff_cold, 20.0 ns at tt, 20.8 ns at ss_cold and 23.2 ns at
ss_hot (signoff sim, extracted core, schematic trim DAC).

5.3 Overload recovery near its limit
------------------------------------

Bisected to 50 ns, with the input at 5 pF in total, the recovery after
4 pC was 2.15 us at ss_cold and 2.10 us at ss_hot, and 2.35 us and 2.25 us
with 1 uA of leakage (overload bench, extracted core, postamp bias of 6 uA).
The tt and ff_cold figures were 1.2 us and 0.75 us. The waveform at ss_cold
shows why. When the preamp leaves the rail about 0.8 us after the charge,
pre_out falls by 0.92 V and Cc pulls about 0.29 pC out of the summing node.
The output rises to the up clamp, whose small W/L (chosen in section 2.9)
returns that charge slowly, and the tap follows the output to 1.11 V. The
tap's current through R3 charges the 6 pF of the vref filter, so vreff
rises by 50 mV and relaxes with the filter's 6 us. The test pulse is
missed while post_out sits more than about 135 mV above its baseline.

Attempt 1 cut the vref filter to 0.25 MOhm with 24 pF (same corner), so the
same charge moves vreff four times less. On the schematics at ss_cold the
recovery went from 1.95 to 1.70 us, and from 2.10 to 1.85 us with 1 uA of
leakage (overload bench, scratch copy). Doubling the up clamp to W 2 L 2 on
top of that gave 1.65 and 1.80 us, and the function bench at ff, 1.62 V,
85 C still gave 0 errors, but the clamp was left as it is for its small
gain. The filter change also lowers the offset gain of the T network from
5 to 3.5. It was drawn into the postamp, and on the extracted core the
recovery at ss_cold went from 2.15 to 1.80 us, and from 2.35 to 1.95 us
with 1 uA of leakage (overload bench, signoff sim).

5.5 Undershoot above a tenth
----------------------------

With the stiffer vref filter, the rebound after a 4 fC pulse rose from
8.0 to 9.9% of the peak to 10.4 to 12.2% (pulse bench, extracted core),
above the tenth that the plan gives for Rf2 Cf2 (architecture section 6).
The old 6 pF filter let vreff follow the tap during each pulse, which took
part of the rebound away. No row holds the undershoot, and the function
bench gives 0 errors at every corner. The same rebound follows a charge of
the other sign, so 10 fC of the other sign now swings post_out 51 mV below
its baseline at tt (41 mV before) and 65 mV at ff_cold, past the 1 fC
threshold, and the largest such charge without a hit on the grid of
``make limits`` fell from 10 to 4 fC at tt (it stays 10 fC at ss_hot and
4 fC at ff_cold). The rates at which 2 and 4 fC are detected did not move.
A longer Rf2 Cf2 would bring the undershoot back under a tenth but would
give back part of the recovery margin, so it was left as it is, and the
datasheet states the limits as measured.

5.4 False hit after a charge of the other sign
----------------------------------------------

A deck of the project's own injected 20 fC of the other sign at tt
(signoff sim, extracted core, scratch deck). pre_out fell by 114 mV,
post_out rose by 654 mV onto the up clamp, and 130 ns after the charge it
was 183 mV below its baseline, four times the 1 fC threshold, so a hit
followed 72 ns after the charge. The tap rose by 104 mV during the clamp
and sat 48 mV low during the swing.

The attempt tested where the charge is held. A MIM from post_out to tap of
3 to 6 um a side, which makes the T network a flat divider, moved the swing
by 4 mV at most (183 to 179 mV), so the tap is a small part. Without the up
clamp (schematics, tt) the swing fell from 255 to 103 mV, still past the
threshold, and no delay up to 2.5 us then recovered from 4 pC. The charge
that the up clamp passes around Cf2 on the way up must come back through Cf2
on the way down, and the rest is the ordinary undershoot of the AC coupling,
about a tenth of the lobe that the output clips. The charge is held by Cc
through the asymmetry of the clamp, not by the tap or the vref filter.

Neither change was kept. Removing the swing up to -400 fC needs the
other-sign swing of pre_out limited before Cc, by a clamp that follows the
pre_out baseline (which moves by up to 235 mV with leakage) within about
50 mV. A plain diode clamp is too soft for that, because its current grows
by a decade per 90 mV. The largest charge of the other sign without a hit
is stated in the datasheet (``make limits``).

6 Trim search
=============

6.1 Model fitted to one strip capacitance
-----------------------------------------

The model bench took the preamp's open-loop gain as a single pole and
fitted its input capacitance from the transimpedance at 5 pF, where Cin
trades against the gain-bandwidth product. It put Cin at 4.71 pF at tt
against about 6.25 pF, and its series density rose by 1.31 to keep the ENC
at 5 pF right (857 against 855 e). At 2 and 10 pF of strip it missed the
transistors by -18% and +12.5%, which the search model would have carried
into every channel's S-curve width. The fit now takes Cin from the current
balance at the input node and the series density from runs at 2 and 10 pF
together (design notes, section 12). The errors are now at most 2.9% at 2,
5 and 10 pF at every corner (signoff sim, model, extracted core).

6.2 Logic twice its planned size
--------------------------------

The plan counted one edge-set latch, 5 code and 8 count registers a channel
and expected near 1500 cells. The first logic came to 965 flip-flops and
3807 placed cells (flow bench), because each channel's Gray counter,
synchroniser and reference take 8 flip-flops where the plan had one, and
the serial register shadows all 160 code bits. The hit counts were
preloaded so that one bit gives the majority, and the count and the lower
shift-register bits were left without reset. The logic still closes at
40 MHz with about 3 ns of setup slack, so the rest of the overrun was
accepted and is stated in the design notes (section 11.4).

6.3 Hit clock trees lost their parasitics
-----------------------------------------

The flow's clock-tree builder names the buffers and nets of each hit clock
after the port, with bare brackets (clkbuf_0_hit[31]). The SPEF reader could
not find those names and gave about 650 warnings, and the nets of the 32 hit
trees were timed without parasitics, in the flow's own final report too. A hook after the
clock tree (``flow/names.tcl``) turns the brackets into underscores, except
on port nets, and the timing script fails on any loaded net without
parasitics.
