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
behaviour of the pfets. Each bit switches its units into tap through a pfet,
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
so both routes are now in the design. The 30-sample trim run (extracted
core and trim DAC, ``make sweeps``, doc/runs/trim_corners.log) gives an
untrimmed sigma of 0.148 to 0.194 fC, codes 12 to 19 with a mean of 15.5
to 15.8, a range of 8.6 to 10.8 sigma on each side, and a trimmed sigma of
0.024 to 0.036 fC. With that much range, a later revision can bring the
unit back down by a third or more, which would cut the quantisation at
ss_hot to about 0.025 fC.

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

The noise bench gave 838 e at tt and 904 e at ss_hot on the schematic
(signoff run), against the plan's 640 e and 770 e. The row's limit of 1000 e
is met at every corner with 96 e of margin at ss_hot. The model bench
(model bench, tt, extracted core) puts the postamp's own noise, referred to
the input, at about 236 e in quadrature, against 150 e in the plan, and its
total agrees with the noise bench within 3.4% at every corner. Note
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
postamp     431               sum 21.9, post_out 3.5, fb 8.1, tap 7.9, vreff 66 more
comparator  111.2             post_out 5.2, vth 4.0, dsig 10.2, dref 9.4, gain 4.5
trimdac     760.4             tap 3.3, pgate 150 (123 to vdd), pref 98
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
fingers with tied dummies, and the sources and sinks are ABBA rows as well.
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
and the rest share a centroid. Bit 0 is a single unit on the middle row.
The nine divider units (eight in the diode, one output) form one row with
tied dummies, beside the 1 uA copy. The bit inverters and switches sit
under the array, one slice a bit, with the trim pins and tap on the bottom
edge. The two filter resistors (14 and 20 segments) and the three W 20 L 20
capacitors fill the top. The block is 57.8 by 168 um (9771 um2), and the
trimdac_dc bench on its extracted netlist gives steps of 4.66 to 4.85 nA,
the smallest at the MSB step, with no code below the one before it
(signoff run signoff/trimdac.toml).
