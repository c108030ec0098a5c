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
