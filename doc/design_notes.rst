===========================
whastrip design notes
===========================

1 Peaking time over corners
===========================

The pulse at post_out is set by four time constants. The preamp rises with
taur (about 5 ns into a 0.3 pF load) and decays with Rf Cf (tau1, 20 ns
nominal). The postamp integrates with its closed-loop time constant tau2 and
differentiates with Rf2 Cf2 (about 300 ns), which barely moves the peak.

The corner factors used below follow the architecture (section 4). Rf Cf
moves from 0.72 (ff_cold) to 1.35 (ss_hot) of nominal. A postamp time
constant made as gm/C at a fixed current moves by about +19% at ss_hot and
-17% at ff_cold, and the preamp rise by about +20% and -15%.

The peaking time is the extreme of the convolved response, evaluated with
``model/shaping.py`` before the pulse bench was run (model, not a
simulation). The following table gives the result for three choices of tau2.

========  =======  ========  =========  ===============  ================
tau2, ns  tt, ns   ss_hot    ff_cold    ss_hot, tau2     ff_cold, tau2
                   (gm/C)    (gm/C)     held             held
========  =======  ========  =========  ===============  ================
10        19.4     23.8      15.6       22.4             16.6
12        20.7     25.5      16.6       23.9             17.8
14        21.9     27.0      17.6       25.3             18.8
========  =======  ========  =========  ===============  ================

A tau2 near 10 ns centres the span on 20 ns. With a fixed-current gm/C the
span (15.6 to 23.8 ns) sits inside the 15 to 25 ns row with under 1 ns of
margin at each end, so the postamp time constant must be held over the
corners (architecture section 4) before the corners can be closed. Held, the
span shrinks to 16.6 to 22.4 ns. The sensitivity of the peaking time to
Rf Cf at tt is d ln tp / d ln tau1 = 0.31, below the 0.45 target.

For tau1 = 20 ns and tau2 = 10 ns without the rise, the classic result
tp = tau1 tau2 / (tau1 - tau2) ln(tau1 / tau2) = 13.9 ns, and the rise adds
about 5.5 ns.

The channel came out slower than this model. With the folded-cascode postamp
of section 4 at tau2 = 12.8 ns (tt), the pulse bench gave 23.95 ns at tt and
27.75 ns at ss_hot on the schematic. A 1.5 times larger tail current and a
smaller load capacitor took tau2 to 5.9 ns (ff_cold) to 7.6 ns (ss_hot)
(postamp_loop bench), and the pulse bench then gave 17.95 ns at ff_cold and
24.35 ns at ss_hot, and 18.2 to 24.7 ns after the clamp change of the
design failures (section 2.9). The preamp rise, which the model puts at 5 ns, is the
term that the model underestimates most. The span ratio of 1.36 stays well
inside 25/15, but the remaining margin at ss_hot is only 0.3 ns.

With the core drawn, the wiring slowed the pulse to 25.4 ns at ss_hot, and
the postamp was recentred (design failures, section 4.8), to 18.2 ns at
ff_cold, 21.2 ns at tt and 24.4 ns at ss_hot. The column's wiring still has
to come, so the span was moved down by raising the postamp bias from 5 to
6 uA (design failures, section 5.2). The pulse bench now gives 17.2 ns at
ff_cold, 20.1 ns at tt, 20.8 ns at ss_cold and 23.2 ns at ss_hot on the
extracted core and trim DAC (signoff run), at least 1.8 ns from both
limits.

2 Postamp gain
==============

The preamp step is Q/Cf, 10 mV per fC. The shaped peak of the two-pole
response for tau1 = 20 ns and tau2 = 10 ns is about 0.45 of the step with
the rise included, so 40 to 50 mV per fC at post_out needs a closed-loop
gain Cc/Cf2 near 10, for example 0.3 pF and 30 fF.

3 Feedback resistor of the postamp
==================================

Rf2 Cf2 of 0.2 to 0.5 us with Cf2 near 30 fF needs 7 to 17 MOhm. A single
res_high_po of 0.35 um width has about 1 kOhm per um of length and about
0.1 fF/um2 of capacitance to the substrate, so 10 MOhm would carry about
0.35 pF spread along it, ten times Cf2. Its delay (R C / pi^2, about 0.35 us)
is as long as Rf2 Cf2 itself, and the restoring loop then rings after an
overload. The postamp therefore uses a T network: R1 from the summing node to
a tap, R2 from the tap to the output, R3 from the tap to the filtered
reference. The effective resistance is R1 + R2 + R1 R2 / R3 and each arm
stays short. The DC gain for the op-amp offset is 1 + R2/R3, so R2/R3 is
kept at or below 2. The trim DAC current enters the tap, where it moves the
baseline by I x R2.

4 Postamp time constant
=======================

The postamp is a single-stage folded-cascode OTA. Its dominant pole is the
gate capacitance of an lvt nfet at the output, so tau2 = C / (beta gm), with
beta = Cf2 / (Cc + Cf2 + Cin), a ratio of MIM capacitors that holds over the
corners. The oxide capacitance barely moves with the corners, unlike a MIM
capacitor (about 11%). The input pair works near weak inversion, where
gm = I / (n kT/q), and its current I_post rises with temperature, because
the bias block makes it from a dVgs across a res_high_po. A fixed current
would let gm fall by 16% at 85 C and rise by 20% at -30 C. I_post rises by
24% from -30 to 85 C (bias_dc bench, tt, schematic), about half of a true PTAT, because
the reference diode carries the fixed ibias. The resistor corner enters as
1/R, and the wiring and junction capacitance of the output is not oxide, so
tau2 still moves by about 12% each way (section 1), above the 8% of the rule.

5 Reference and bias
====================

vref is the Vgs of a large nfet (W 4 L 14) near its zero-temperature-
coefficient density, plus a PTAT term of about 0.22 V, set as a ratio of
identical resistors times the dVgs of two weak-inversion nfet banks with an
area ratio of 3. Neither term follows the absolute resistor corner or vdd.
Only the PTAT term passes a mirror, so mirror mismatch reaches vref scaled
by 0.22 V. The postamp's current I_post is three copies of the 2 uA PTAT
diode current. The following table gives the bias_dc bench figures on the
schematic (signoff sim benches/blocks.toml bias_dc, every corner).

=========  ==========  ==========  ================
Corner     vref, V     I_post, uA  vref PSRR 1 kHz
=========  ==========  ==========  ================
tt         0.950       5.95        48.6 dB
ss_cold    0.940       4.81        46.7 dB
ss_hot     0.987       5.98        39.9 dB
ff_cold    0.918       5.94        51.4 dB
=========  ==========  ==========  ================

Over 16 fixed-seed mismatch samples at tt, vref varied by 1.05 mV rms. The
pb_pre diode (pfet W 4 L 2 at 10 uA) needs 1.46 V of gate drive at ss_cold
and 1.62 V, so its sink gives 9.17 uA there and the preamp load runs about
8% low at that corner.

6 Trim DAC
==========

One LSB at post_out is I_unit x R2, with R2 = 1 MOhm. The 1 uA reference is
copied once at the same W and L as the bias block's diode, divided 8:1 by a
bank of identical nfets, and fed into a local pfet diode of 26 units. A unit
is therefore 1/208 of the reference (4.8 nA), whatever the narrow-width
behaviour of the pfets. Each bit steers its units' current between tap and
a dump node through a pair of pfets (section 6.2). The switches are pfets
because tap sits near vref, where an nfet switch with its gate at 1.62 V
would be cut off.

6.1 Trim range
--------------

The range must reach 4 sigma of the untrimmed spread on each side of the
mean at the corner where the LSB is smallest in charge, with the mean code
within 2 codes of mid-code. The first drawn core had a unit of 1.6 nA. The
trim bench (4 corners, 3 samples, extracted core) gave the LSB in charge
below, and the 30-sample run of the last release gave the spread.

=========  ==========  ===========  ==========  ===============  ==========
Corner     LSB, mV     Gain, mV/fC  LSB, fC     Untrimmed sigma  Half range
=========  ==========  ===========  ==========  ===============  ==========
tt         1.54        45.9         0.034       0.228 fC         2.3 sigma
ss_cold    1.50        44.5         0.034       0.228 fC         2.3 sigma
ss_hot     1.66        39.9         0.042       0.274 fC         2.4 sigma
ff_cold    1.37        51.1         0.027       0.196 fC         2.1 sigma
=========  ==========  ===========  ==========  ===============  ==========

The half range is 15.5 LSB. Two routes were weighed.

A smaller spread. About 3 mV rms of the 10.3 mV rms spread at post_out
(tt) is the comparator's trip offset, and the rest is mostly the postamp
offset times 1 + (R2 + Rflt) / R3 = 5, so the postamp offset is near
2 mV rms. Rflt = 0.25 MOhm with 24 pF keeps the 26 kHz corner and makes the
factor 3.5, which gives sqrt((3.5 x 2)^2 + 3^2) = 7.6 mV rms, a spread of
0.17 fC at tt and 0.14 fC at ff_cold. That is 3.0 sigma a side at ff_cold,
short of the rule on its own, and costs 18 pF of MOS capacitance in the
drawn postamp.

A larger LSB. With the mean code allowed 2 codes from mid-code, the rule
needs 13.5 LSB >= 4 sigma, so an LSB of at least 0.058 fC at ff_cold. The
LSB in charge spans a ratio of 1.55 over the corners (R2 follows the
resistor corner, and the gain falls at ss_hot), so the quantisation at
ss_hot, LSB / sqrt(12), must stay well inside the 0.06 fC row. A unit of
three times the old one gives 0.082 fC at ff_cold, 6.5 sigma of range at the
old spread, and 0.127 fC at ss_hot, where the quantisation is 0.037 fC rms.
Code 31 then moves the baseline by about 150 mV, so the function bench was
rerun at code 0 and code 31 at every corner (``make code-ends``), with 0
errors for 0 to 10 fC and for 4 fC of the other sign (doc/runs).

The larger LSB was chosen because it meets the rule with room at every
corner and leaves the layout of the postamp as it was. The postamp's vref
filter was then cut to 0.25 MOhm with 24 pF for the overload recovery
(design failures, section 5.3), which also brought the offset gain to 3.5,
so both routes are now in the design. The 30-sample trim run with the
steered DAC of section 6.2 (extracted core and trim DAC, ``make sweeps``,
doc/runs/trim_corners.log) gives an untrimmed sigma of 0.161 to 0.207 fC,
codes 12 to 19 with a mean of 15.5 to 15.8, a range of 7.9 to 10.2 sigma
on each side, and a trimmed sigma of 0.027 to 0.044 fC. Its samples differ
from those of the first DAC (8.6 to 10.8 sigma, 0.148 to 0.194 fC), since
the added devices take their own draws from the fixed seeds. A unit a third
smaller would cut the quantisation at ss_hot to about 0.025 fC but leave
about 5.3 sigma below the mean at ff_cold, close to the 5 sigma that a
smaller unit must keep, so the unit was not changed.

6.2 Steering for a running channel
----------------------------------

The on-chip search steps the code while the channel runs and counts hits
a settle time later, so a code step must neither make a hit nor take long
to settle. The first DAC switched each bit's drain line into tap or left
it open. An open line rose to vdd, and the bit that turned on then dumped
the line's charge into tap (design failures, section 2.10).

Now each bit's drain line is always joined to tap or to a dump node, by a
pair of W 0.42 L 0.5 pfets. The tap switch is driven from the bit's first
inverter and the dump switch from a second, so the line reaches tap one
gate delay before it leaves dump and is never open. With a few nA through
an on switch, the line sits a few mV above whichever node holds it, so it
moves by the difference of tap and dump.

Dump is held at tap's level by a unity-gain five-transistor amplifier: an
nfet pair W 4 L 1 in weak inversion with tap on one gate and dump on the
other, a pfet mirror W 1 L 2, and a tail of nine divider units on nref
(1.1 uA). It is not vref or vreff, whose filters would carry every step of
32 channels into the threshold for microseconds. The off units push up to
31 x 4.8 = 149 nA into dump at code 0 and nothing at code 31, which the
pair takes as a split of its tail. Dump therefore moves with the code by
2 n Ut atanh(149 / 1125), about 10 mV for n = 1.4. The first tail of
250 nA gave 50 mV, and the LSB's drain line then swung by 88 mV (schematic,
trimdac_switch deck at tt), hence the larger tail. The 0.3 pF gate of a
W 6 L 6 nfet on dump puts the follower's unity gain near gm / (2 pi C) =
(0.56 uA / 36 mV) / (2 pi 0.3 pF), about 8 MHz, well below the mirror
pole at fm, whose load is only the two W 1 L 2 gates. Dump swings by
under 10 mV in the runs below, with no ringing.

The follower costs 1.1 uA from vdd, about 2 uW per channel against the
0.76 mW of the channel, and the block grew by 1.1 um of height to 9835 um2
(64 um2 more) for the second inverters, the switch pairs, the dump rail,
the follower and its capacitor (section 10.4).

The trimdac_switch bench (``signoff run signoff/trimdac.toml``, extracted
trim DAC alone, tap held at 0.95 V) turns each bit on and off alone and
integrates the tap current over 2 us around each edge, less the steady
currents. The following table gives the largest charge of the ten edges,
the swings of dump and of the drain lines over the run, and the tap
current at code 0 in LSB currents.

=========  ==============  ==========  ============  =====================
Corner     Charge, edge    Dump swing  Drain swing   Leakage at code 0
=========  ==============  ==========  ============  =====================
tt         0.24 fC         8.0 mV      39 mV         4.3 pA, 0.0009 LSB
ss_cold    0.14 fC         7.1 mV      23 mV         3.4 pA, 0.0007 LSB
ss_hot     0.22 fC         9.0 mV      41 mV         4.7 pA, 0.0010 LSB
ff_cold    0.20 fC         7.3 mV      32 mV         5.2 pA, 0.0010 LSB
=========  ==============  ==========  ============  =====================

The charge goes into tap, not into the preamp input, so it is not comparable
with the test charge. At post_out it is a far smaller figure: the code step
bench (section 6.3) puts the largest swing of post_out past the span of a
step at 0.027 fC or less in input charge. The leakage row of the trim DAC's
configuration holds the code 0 current to a hundredth of an LSB at every
corner, 85 C included.

6.3 Code step
-------------

The code_step bench starts the channel from its operating point at code 0
and steps the code to 10000 at 1 us, down to 01111 at 13 us, to 01110 at
18 us and back to 01111 at 23 us, each edge 1 ns long, with vth 1 fC below
the lowest baseline of the four codes. For each step it finds the last time
at which post_out lies more than half an LSB from its operating point at
the new code, and the largest swing past the span from the old level to
the new one. The MSB step of 16 LSB passes through the postamp's T network,
and needs ln(32) = 3.5 of its time constants to come within half an LSB
(0.22 us at tt in the model, 0.8 us). The following table gives the
figures of ``signoff run signoff/whastrip.toml`` (extracted core and trim
DAC) are in the datasheet, section 4.3: the MSB step settles in 0.61 us
(ff_cold) to 1.09 us (ss_hot), no step swings past its span by more than
0.027 fC, and the sequence gives no hit at any corner.

The first DAC, drawn, took 8.0 to 8.8 us for the MSB step and gave 1 to 2
hits over the same sequence at tt, ss_hot and ff_cold (code_step bench in
``signoff sim`` while the new DAC was built; those runs are not kept in
doc/runs), because its open drain lines swung most of the way to vdd and
kicked the units' filtered gate. Steering alone brings the
step within the T network's own time, so neither a cascode nor a lower
pgate impedance was added, and the noise row did not change (section 8).
The unit was left at 4.8 nA (section 6.1).

7 Comparator
============

The input pair is an lvt nfet pair in weak inversion on a 15 uA tail, loaded
by lvt pfet diodes, so the pair's drains sit above the inputs at 1.62 V. The
comparator bench found the pair saturated for inputs of 0.80 to 1.11 V at
ss_cold, ss_hot and ff_cold on the schematic, with 189 mV of drain margin at worst (ss_cold,
1.11 V). The hysteresis current is switched in by hit, so only the release
moves (3.4 mV at tt). The bench gave 2.0 to 2.4 ns between 10 mV and 350 mV
of overdrive over the corners, against the 3.5 ns budget at ss_hot. The
comparator's offset is 4.1 mV rms over 16 samples at tt, above its 3 mV
share, because the kit's lvt pfets match poorly.

8 Noise against the budget
==========================

The noise bench gives 868 e at tt and 933 e at ss_hot on the schematic
(make schematic) and 854 e and 921 e on the extracted core (signoff run),
against the plan's 640 e and 770 e. The row's limit of 1000 e is met at
every corner with 79 e of margin at ss_hot on the extracted core. The model bench
(model bench, tt, extracted core) puts the postamp's own noise, referred to
the input, at about 236 e in quadrature, against 150 e in the plan, and its
total agrees with the noise bench within 2.3% at every corner (model bench,
``signoff sim``, every corner, with the fit of section 12). Note
that the faster postamp (section 1) widens the noise bandwidth, and that the
preamp load mirror runs about 8% low at ss_cold (section 5).

9 Corner crossings
==================

The sign-off corners pair slow transistors with high R and C and fast ones
with low R and C. ``make crossings`` runs the block benches and the pulse and
function benches at four more corners: ff at 1.62 V and 85 C, ss at -30 C
and at 85 C with low R and C, and ff at -30 C with high R and C. Its log is
in ``doc/runs/crossings.log``. A first run found a false hit in the
function bench at ff, 1.62 V, 85 C, which led to the clamp change described
in the design failures (section 2.9). The log now holds the run on the
drawn preamp, postamp, comparator and trim DAC, with the postamp bias at
6 uA and the 24 pF vref filter, and the bias block as its schematic. All 20
judged rows held at the four crossings, and the peaking time spanned 17.4
to 21.6 ns.

10 Layout
=========

The preamp, postamp, comparator and trim DAC are drawn by
``layout/preamp.py``, ``layout/postamp.py``, ``layout/comparator.py`` and
``layout/trimdac.py`` with the shapes of
``layout/parts.py``: transistor rows with a gate bar on one side, tap rings,
straight res_high_po_0p35 segments joined in met1, and MIM capacitors with a
2 um met4 pad on the top plate. Each block passes KLayout's and Magic's DRC,
Magic's extraction and netgen's LVS in its own configuration (signoff run of
signoff/preamp.toml, postamp.toml, comparator.toml and trimdac.toml), and
the channel configuration simulates the four extracted netlists, with the
bias block still as its schematic.

The schematic carries no wire load inside a block. The top level keeps its
estimates between blocks (0.2 pF on in, 15 fF on pre_out and on post_out,
20 fF on each bias line) until the top is drawn. The following table gives
the wiring capacitance that Magic extracted, summed over every coupling of
each net (pex, signoff run of each block configuration).

==========  ================  ===================================================
Block       wiring_fF         Nets that matter, fF
==========  ================  ===================================================
preamp      617.6             in 38.5, pre_out 53.7, fb 3.5 (1.9 of it to in)
postamp     431.9             sum 21.9, post_out 3.5, fb 8.1, tap 7.9, vreff 66 more
comparator  111.2             post_out 5.2, vth 4.0, dsig 10.2, dref 9.4, gain 4.5
trimdac     803.5             tap 6.5, pgate 151 (124 to vdd), pref 98, dump 12.8
==========  ================  ===================================================

10.1 Preamp
-----------

The input device is 30 interdigitated fingers of W 10 L 0.5 with a tied
dummy at each end, inside its own substrate ring, with the gate bar along
the bottom strapped in met1. The Rf row stands next to the ring: a dummy
segment, Rf1 and Rf2 as two 50 um segments each, and a dummy, so in and fb
leave from the bottom on opposite sides. Each extra segment end adds about
590 Ohm, so Rf is 0.5% above the schematic. Cf sits right of the Rf row,
with fb on its top plate. The cascode and the bias devices form a column
above the ring, and the 28 load units are two rows of 14 fingers in one
n-well on vdd at the top, with the pbf capacitors. The 54 fF on pre_out is
mostly the coupling of the load's drain columns to its 4 um gates (23 fF to
pbf), which no schematic estimate held. It slows the preamp rise by about
0.7 ns (13 ns per pF, architecture section 3).

10.2 Postamp
------------

A resistor field runs across the top: the nb_post and vref filters, then
R3, R1 and R2 side by side with a dummy segment at each end of the T
network, every arm node at the bottom edge. R1's segments are drawn as four
of 49 um and R2's as two of 50 um, which adds 0.8% and 0.5%. Cc and Cf2 sit
under R1's sum end, and the input pair lies under Cc, its sum bar facing
the plates, so sum runs about 5 um. The pair is four ABBA groups of W 5
fingers with an end dummy on each side, whose gate goes to vss in met1
beside the row (the first layout tied it to d1); the dummies stand in the
schematic as two W 5 L 1 devices on d1. The sources and sinks are ABBA rows
as well.
The up clamp has its own n-well and tap on fb. The cascodes and the load
capacitor sit next to R2's fb end, so post_out and fb end 0.6 um apart.

The six MOS capacitors that took the vref filter to 24 pF sit in the lower
left corner in two rows of three around a substrate tap row, which Magic's
latch-up rule needs within 15 um of their diffusion, and the vref filter
resistor is now six segments (250 um). The block is 136 by 127 um
(17303 um2).

The load capacitor is only W 1 L 1 of gate (about 8 fF), so the 3.5 fF on
post_out, the 8.1 fF on fb and the comparator's input count against it.
Together with the tail and source change of the design failures (section
4.8), tau2 is held where the schematic had it.

10.3 Comparator
---------------

The input pair is one row in common centroid, two post_out fingers, four vth
fingers and two post_out fingers of W 4 L 1, with the tail on the outer and
alternate columns and tied dummies on tail. The n mirror sits as two
mirrored halves under the pfet row (p3, p4, both loads, p4, p3, in W 1.5
fingers with tied dummies), so mir and gain drop straight down and gain
carries 4.5 fF. The 1.4 MOhm bias filter is 40 segments of 35 um on the left. A substrate ring
surrounds the block, with tap strips between the rows. The extracted
comparator is slower than the schematic: 6.7 ns against 4.7 ns at 10 mV of
overdrive and a walk of 3.5 ns against 2.3 ns (comparator bench, tt), about
0.4 ns for each fF on gain.

10.4 Trim DAC
-------------

The 31 output units and the 26 diode units share one array of 15 rows of
six W 0.5 L 8 fingers, with a tied dummy at each end of every row and an
n-well tap strip under each row. Pairs of units share a drain column. The
MSB's eight pairs lie on a diagonal, point-symmetric about the centre, and
the pairs of bits 1 to 3 and the diode are point-symmetric too, so the MSB
and the rest share a centroid. Bit 0 is a single unit on the middle row,
beside two spare fingers on vdd; its drain column ends the diffusion, and
the row's end dummy stands after a diffusion break with every terminal on
vdd, so no dummy gate loads d0 (the first layout tied that dummy to d0,
about 35 fF on the line). The nine divider units (eight in the diode, one
output) form one row with tied dummies, beside the 1 uA copy.

Under the array, one slice a bit, each bit's two inverters share one
diffusion (trim to en, en to on), and its switch pair is one diffusion of
two fingers, tap, drain line and dump, with the drain line as the shared
middle column under the bit's riser. The pfets' en bar and the switch
pair's en bar lie at one height and are joined in li. The tap rail runs in
met2 below the switch pairs and the dump rail above them. Right of the
slices, the follower's input pair is drawn as ABBA fingers (tap outside,
dump inside) over a shared tail column, its pfet mirror sits above it in
the units' well, and the nine tail units stand in three rows of three
fingers whose columns line up under one met1 strap each; nref comes down to
them in met3 from the divider. Left of the slices, the dump capacitor is
two W 3 L 6 fingers. The trim pins and tap are on the bottom edge. The two
filter resistors (14 and 20 segments) and the three W 20 L 20 capacitors
fill the top. The block is 57.8 by 169.1 um (9835 um2), and the trimdac_dc
bench on its extracted netlist gives steps of 4.66 to 4.96 nA over the four
corners, with no code below the one before it (signoff run
signoff/trimdac.toml).

11 On-chip trim search
======================

The search logic (``rtl/``) runs a successive approximation on all 32
channels at once. For each bit from the MSB down it sets the bit, waits the
settle time, moves every hit latch's reference to its present count (the
clear of the architecture, section 11), fires N calibration strobes and
clears the bit in every channel that saw more than N/2 hits. The cleared
bit and the next trial bit reach the DAC on the same clock edge, so each
bit costs one code step.

11.1 Hit latch
--------------

Each channel's hit clocks its own two-bit Gray counter, which steps on
every rising edge and is reset only by the synchronised reset. A pulse of
any width, even far shorter than a clock period, therefore advances it
exactly once. Only one bit changes per step, so the two-flop synchroniser
into clk delivers either the old or the new count and never a mixture. The
clk side keeps a reference, the count it last took. A read adds the
difference between the synchronised count and the reference (0 to 3 edges)
to the channel's hit count and makes the synchronised value the new
reference. The clear at the end of the settle time moves the reference in
the same way without counting.

A read or clear never touches the counter. An edge that arrives during a
read is either already in the synchronised value, where it is counted and
absorbed into the reference, or not yet, where it still shows as a
difference at the next read. It can be neither lost nor counted twice. An
edge needs two to three clock periods to pass the synchroniser, so a hit
counts with its own strobe when it arrives at least three periods before
the read (200 ns after the strobe at the production settings, against 20 to
60 ns for a 1 fC hit). The counter aliases only after four edges between
two reads. An edge in the last 75 ns before the clear at the end of the
settle time is counted with the first strobe, so the settle time must
exceed the code step's own disturbance by that much.

The hit count of each channel is preloaded with 127 - N/2, so its bit 7 is
set once more than N/2 strobes have hit, and the decision needs no compare.

11.2 Search error
-----------------

A majority of N strobes decides where the hit probability crosses one half.
The count has a standard deviation of sqrt(N)/2 there, and the probability
rises by 1/(sigma_Q sqrt(2 pi)) per fC, so the decision point scatters by

    sigma_Q sqrt(pi/2) / sqrt(N) = 1.25 sigma_Q / sqrt(N).

At the ENC of the noise row (855 e at tt and 921 e at ss_hot, so sigma_Q
of 0.137 and 0.148 fC) and N = 64, that is 0.021 and 0.023 fC. The search
keeps the largest code whose threshold lies at or above the strobe charge,
so the residual spreads evenly over one LSB. It lies half an LSB above the
target on average, and this offset is common to every channel, and its
spread is LSB / sqrt(12), 0.038 fC at ss_hot with its LSB of 0.131 fC. In
quadrature the search should give about 0.044 fC at ss_hot against the
0.06 fC row. One strobe a bit, as in the array bench, scatters each
decision by 0.18 fC, more than one LSB, so the array bench's pass depends on
its lack of transient noise and not on the majority.

11.3 Strobe and settle times
----------------------------

Each strobe injects the target charge on its rising edge and takes it back
on its falling edge one read window later, so the strobe train carries no
mean charge and the AC-coupled baseline does not follow the strobe rate.
The falling edge's pulse of the other sign (1 fC) lies far below the
smallest charge of the other sign that gave a false hit (datasheet,
section 4.2). With a spacing of 1 us, the undershoot of one strobe is down
to exp(-1 / 0.22) of its size at the next (T network time constant of
0.22 us at tt in the model).

The production settle time is 120 cycles, 3 us at 40 MHz. The code step
reaches post_out through the T network, and the MSB step of 16 LSB needs
ln(32) = 3.5 time constants to come within half an LSB, 0.8 us at tt and up
to 1.75 us where Rf2 Cf2 is 0.5 us. The search model uses the T network's
time constant alone. The first trim DAC settled far more slowly (about
9 us for the MSB, review of the production trim range, finding T2). The
steered DAC's MSB step settles in 0.61 to 1.09 us on the extracted core
(code_step bench, section 6.3), within the T network's own time, so the
3 us setting holds with room and the search model stands for it.

A production search takes 5 x (settle + N x spacing) = 5 x (3 + 64) us =
335 us.

11.4 Logic size
---------------

The plan expected about 32 x (5 + 8 + 1) registers and near 1500 cells. The
logic has 965 flip-flops, and the stock flow places 3807 cells in
51134 um2, fill and tap cells left out (flow bench, ``signoff run
signoff/array.toml``). Each channel holds 21 flip-flops: 5 of code, 8 of
count, 2 of Gray counter, 4 of synchroniser and 2 of reference, where the
plan counted one edge-set latch. The 204-bit serial shift register adds
about 420 cells, because it keeps a shadow of the codes so that a read-back
never disturbs the DACs. The clock tree adds three buffers to each hit
clock. The logic closes at 40 MHz with about 3 ns of setup slack at the
slow corner, so its size costs area along the array edge and not timing.

12 Model away from 5 pF
=======================

At the frequencies that set the series noise, the input current density is
e_n^2 w^2 (Cin + Cf)^2, so one spectrum fixes only the product
e_n (Cin + Cf). The transimpedance holds Cin only in the term
(s Cin + Yf) / A, where it trades against the gain-bandwidth product of A.
The first fit took A as a single pole, which the postamp's load does not
allow, and put Cin at 4.71 pF at tt. Cin + Cf then came to 4.83 pF against
the true 6.35 pF, and the series density rose by 6.35 / 4.83 = 1.31
(3.43 against 2.60 nV/rtHz) to keep the product. The ENC at 5 pF was right,
but every further picofarad of strip carried 1.31 times too much series
noise, so the slope came out at 139 e/pF against the transistors' 105 e/pF
between 2 and 10 pF (-18% at 2 pF and +12.5% at 10 pF).

The model now takes Cin, Rf and Cf from the current balance at the input
node of the 5 pF AC run,

    I / Vin = s Cin + (1/Rf + s Cf) (1 + A),

with A = -Vout / Vin measured in the same run. It is linear in Cin, 1/Rf and
Cf and needs no model of the amplifier. At tt it gives 6.248 pF, 202.9 kOhm
and 101.9 fF, and runs at 2 and 10 pF give exactly the strip step. The
series density is then fitted to the preamp noise at 2 and 10 pF together,
with one white and one 1/f term, which only holds if Cin is right. The
open-loop gain gained a zero-pole pair (25 and 40 MHz at tt), because above
its own bandwidth the postamp's summing node no longer holds Cc at virtual
ground and pre_out sees less load. Without the pair the model's gain is 7 to
8% high.
