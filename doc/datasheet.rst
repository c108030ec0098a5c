==================
whastrip datasheet
==================

1 Description
=============

whastrip is one binary readout channel of a silicon-strip tracker chip, a
SKY130 hard macro. The charge of an n-on-p strip enters a charge preamp with
continuous 200 kOhm and 100 fF feedback, so no reset switch is needed and the
sensor leakage only shifts the preamp output. An AC-coupled postamp shapes
the pulse, and a comparator with release hysteresis turns every pulse past
the threshold into a rail-to-rail hit bit. A 5-bit current DAC moves the
postamp baseline, so that production trim aligns every channel to one
threshold. A bias block copies the reference current into every block and
makes the postamp reference.

::

    in -> preamp -> Cc -> postamp (T feedback, trim DAC at tap) -> comparator -> hit
                                       ^ vref, bias currents from the bias block

The preamp, postamp, comparator and trim DAC are drawn and extracted. The
bias block is still a schematic, and the top level is not drawn yet.

2 Pins
======

The macro has the following pins.

===========  =========  =======================================  =============================================
Pin          Direction  Level                                    Description
===========  =========  =======================================  =============================================
in           input      about 0.65 V DC, falls with signal       strip input, sensor and test charge
vth          input      baseline minus 1 fC times the gain       comparator threshold, shared by the chip
ibias        input      10 uA into the pin                       reference current
trim4..0     input      0 or vdd, static                         trim code, trim4 is the MSB
hit          output     rail to rail                             high while the postamp output is below vth
vdd, vss     supply     1.62 to 1.98 V                           single analog supply
===========  =========  =======================================  =============================================

3 Operating conditions
======================

The figures of section 4 hold under the following conditions.

=====================  ======================================================
Condition              Value
=====================  ======================================================
Supply                 1.62 to 1.98 V, 1.8 V typical
Temperature            -30 to 85 C, 27 C typical
Reference current      10 uA into ibias
Sensor                 5 pF to ground, leakage 0 to 1 uA out of the input
Hit load               one sky130_fd_sc_hd__inv_1
Threshold              1 fC below the baseline (vth = baseline - 1 fC x gain)
Sign-off corners       tt (1.8 V, 27 C), ss with high R and C at 1.62 V and
                       -30 C (ss_cold) and 85 C (ss_hot), ff with low R and C
                       at 1.98 V and -30 C (ff_cold)
Power-up               hit is valid from 50 us after the supply and the
                       reference current reach their values, and can pulse
                       without charge before that
=====================  ======================================================

4 Performance
=============

The following table gives the worst value of every row of the specification
at each corner, first with the preamp, postamp, comparator and trim DAC
extracted and then with every block as its schematic (extracted /
schematic). The extracted figures are from ``signoff run signoff/whastrip.toml`` and the
schematic ones from ``make schematic`` (``signoff run benches/schematic.toml``,
recorded in ``doc/runs/schematic_values.csv``). Rows given at the typical
corner alone are blank elsewhere. The trim rows are the spread over 30
fixed-seed mismatch samples. The schematic run had no model bench, so its
model figures are blank.

.. include:: datasheet_results.rst

The supply rejection is a stretch row, which the design does not meet. The
start-up row judges hit from 50 us after the end of supply ramps of 1 and
100 us, in which the supply and the reference current rise together from
zero. The recovery after 4 pC is the shortest delay of a 4 fC pulse from
which every longer delay gives its hit, found by bisection to 50 ns, with
the strip and the overload's injection capacitor holding 5 pF together. With
1 uA of leakage, a row of the project, it reads 1.10 us at tt, 1.95 us at
ss_cold, 1.90 us at ss_hot and 0.75 us at ff_cold (same signoff run, limit
2.5 us).

The drawn blocks have the following sizes and extracted wiring
(``signoff run`` of each block's configuration).

==========  ==========  ================  =============================================
Block       Area, um2   Wiring, fF        Own row, worst corner
==========  ==========  ================  =============================================
preamp      9240        618               phase margin 77.3 deg (ff_cold, 5 pF)
postamp     17303       432               phase margin 75.1 deg (ss_cold)
comparator  3723        111               0 wrong hit decisions at every corner
trimdac     9835        803               0 codes below the one before, every corner
==========  ==========  ================  =============================================

4.1 Trim range
--------------

The trim DAC lowers the baseline by one LSB per code, and the production
procedure picks the code whose threshold lies nearest 1 fC. The following
table gives, for 30 fixed-seed mismatch samples at each corner, the LSB in
charge, the spread of the threshold at mid-code, the codes picked, and how
far the thresholds at code 0 and at code 31 lie from the mean untrimmed
threshold, in units of its sigma (trim bench, ``make sweeps``,
``trim_corners.log``, extracted core and trim DAC). The range must reach
4 sigma on each side.

.. include:: datasheet_trim.rst

4.2 Limits of operation
-----------------------

Outside the conditions of section 3, the channel was run at tt, ss_hot and
ff_cold with charges of the other sign up to 400 fC, with leakage up to
5 uA and with trains of 2 and 4 fC up to 10 MHz (``make limits``,
``doc/runs/limits_*.log``, extracted core and trim DAC). A charge of the
other sign past the listed one gives one false hit 40 to 160 ns later,
after the postamp's up clamp lets go. Leakage beyond about 2 uA drives the
preamp output to the rail at tt and ss_hot, and the channel then stops
without a stuck hit. A train shifts the AC-coupled baseline by its mean
charge, so 2 fC pulses fall short of the threshold at high rates at
ss_hot.

.. include:: datasheet_limits.rst

4.3 Trim code steps
-------------------

The trim DAC can change its code while the channel runs, as the on-chip
search does. Each bit steers its units' current between tap and a dump
node through a pair of pfets driven from the bit and its inverse, so no
drain line is ever open, and a follower of tap holds the dump node at
tap's level (1.1 uA from vdd). Each switch edge puts at most 0.14 to
0.24 fC into tap, the drain lines move by at most 23 to 41 mV and dump by
7 to 9 mV over the four corners, and the tap current at code 0 is at most
0.0010 of an LSB current (trimdac_switch bench, ``signoff run
signoff/trimdac.toml``, extracted trim DAC).

The code step bench starts from the operating point at code 0 and steps
the MSB (00000 to 10000), then down to 01111, and the LSB alone (01111 to
01110 and back), with vth 1 fC below the lowest baseline of the sequence.
The following table gives the time after the MSB step until post_out stays
within half an LSB of its operating point at the new code (at most 2 us),
the largest swing past the span of any step in input charge, and the hits
of the whole sequence (at most 0), from ``signoff run
signoff/whastrip.toml`` (extracted core and trim DAC).

===========  ==============  ======================  ======
Corner       MSB step        Largest swing past a    Hits
             settles in      step's span
===========  ==============  ======================  ======
tt           0.81 us         0.019 fC                0
ss_cold      0.98 us         0.014 fC                0
ss_hot       1.09 us         0.006 fC                0
ff_cold      0.61 us         0.027 fC                0
===========  ==============  ======================  ======

The largest swing comes at the step down from 10000 to 01111, where four
bits turn on as the MSB turns off; the MSB step itself overshoots by at most
0.006 fC.

5 Typical curves
================

The curves below come from ``make sweeps`` on the extracted core and trim
DAC, recorded in ``doc/runs/``, and from the noise row of ``signoff run
signoff/whastrip.toml``. ``doc/plots.py`` draws them, and each names its
run in its lower left corner.

5.1 Pulse at 4 fC
-----------------

.. image:: img/pulse_4fc.png

The postamp output after 4 fC into 5 pF at each corner, from its baseline
(make sweeps, ``pulse_shape.log``). The pulse is negative-going.

5.2 Noise against sensor capacitance
------------------------------------

.. image:: img/enc_cdet.png

The ENC at tt for 2 to 10 pF at the input (make sweeps, ``enc_cdet.log``).
It grows by about 100 e per pF. The limit of 1000 e applies at 5 pF, so the
sweep's own check fails from 8 pF on, as its log records.

5.3 Time walk against charge
----------------------------

.. image:: img/walk_charge.png

The delay of the hit edge after the charge, less the delay at 10 fC, with
the threshold at 1 fC, at tt and ss_hot (make sweeps, ``walk_sweep.log``).

5.4 S-curves before and after trim
----------------------------------

.. image:: img/scurves_trim.png

The hit probability against charge of each of 30 mismatch samples at tt,
at mid-code and at its trim code. Each threshold is from the trim bench
(make sweeps, ``trim_corners.log``), and each curve is an erf whose width
is the ENC of the noise row at tt.

5.5 Threshold distribution before and after trim
------------------------------------------------

.. image:: img/threshold_trim.png

The thresholds of the same 30 samples at mid-code and trimmed (make sweeps,
``trim_corners.log``).

6 Model and trim
================

The channel model (``model/channel.py``) takes its gain, time constants,
noise densities, offsets and trim steps from block runs at each corner, made
by the model bench (``benches/model.py``), and integrates its own noise
densities through its own transfer function. Its input capacitance comes
from the current balance at the preamp input in an AC run, and its series
noise density from preamp noise runs at 2 and 10 pF of strip, so that it
holds away from 5 pF. The following table compares its predictions with the
transistor runs (the model and trim benches of ``signoff run
signoff/whastrip.toml``, every corner, extracted core and trim DAC; the
model's offsets come from 8 fixed-seed samples, the trim bench's from 30).

===========  ==========  ===============  ============  ===================  ===================
Corner       Model ENC   Transistor ENC   Difference    Trimmed spread,      Untrimmed spread,
                                                        model / trim bench   model / trim bench
===========  ==========  ===============  ============  ===================  ===================
tt           856 e       854 e            0.2%          0.031 / 0.033 fC     0.226 / 0.180 fC
ss_cold      736 e       742 e            0.8%          0.031 / 0.032 fC     0.234 / 0.191 fC
ss_hot       941 e       921 e            2.3%          0.038 / 0.045 fC     0.267 / 0.207 fC
ff_cold      772 e       776 e            0.4%          0.025 / 0.027 fC     0.198 / 0.161 fC
===========  ==========  ===============  ============  ===================  ===================

The same run holds the model to the transistor noise bench at 2 and 10 pF
of strip, with only the strip capacitance changed in the model. The
following table gives both errors and the peaking times of the model and
of the noise bench's calibration pulse (comparator idle, so about 2 ns
shorter than the pulse bench's figure).

===========  ===============  ===============  ========================
Corner       Error at 2 pF    Error at 10 pF   Peaking, model / transistor
===========  ===============  ===============  ========================
tt           0.3%             0.9%             17.5 / 18.2 ns
ss_cold      1.6%             0.5%             17.8 / 19.0 ns
ss_hot       1.7%             2.9%             20.1 / 21.1 ns
ff_cold      1.0%             0.2%             15.1 / 15.6 ns
===========  ===============  ===============  ========================

The predicted S-curve width is the ENC in charge, 0.118 fC (ss_cold) to
0.151 fC (ss_hot). The model's untrimmed spread is above the trim bench's,
because its 8 samples and the trim bench's 30 draw different mismatch. Its
trimmed spread is set by the LSB and follows the trim bench within 0.007 fC
(ss_hot), where the LSB is largest.
About half of the remaining peaking difference is a large-signal effect,
since the 4 fC transient peaks 0.35 to 0.7 ns later than the small-signal
response of the same circuit.

In production, each channel's threshold is scanned with a fixed test charge
at the trim codes, and ``python3 -m production.trimcodes`` fits an erf
S-curve to each scan (CSV of channel, code, vth in mV, hits and events). It
prints the fitted mean and width of every channel and code and picks the
code whose threshold lies nearest 1 fC. It refuses a scan that is garbled,
empty, has no 50% crossing, falls as vth rises, or counts more hits than
events, and names the channel. The trim bench picks its codes with the same
function, from thresholds found by DC runs.

7 Layout
========

The four drawn blocks are shown below, from ``make images``.

.. image:: img/layout_preamp.png

.. image:: img/layout_postamp.png

.. image:: img/layout_comparator.png

.. image:: img/layout_trimdac.png

8 On-chip trim search
=====================

The 32-channel array of the later work trims every channel on chip. Its
logic (``rtl/``, top ``trim_search``) runs a successive approximation on all
channels at once. For each bit from the MSB down it sets the bit in every
channel, waits the settle time, clears every hit latch, fires N calibration
strobes of 1 fC into every channel and clears the bit where more than N/2
strobes gave a hit. The DAC lowers the threshold as the code rises, so the
search ends on the largest code whose threshold lies at or above the strobe
charge. Each hit is caught by an edge counter of its own, so a hit shorter
than a clock period counts once (design notes, section 11.1).

8.1 Logic pins
--------------

The logic has the following pins, all on the logic's own supply.

===========  =========  ===========================================================
Pin          Direction  Description
===========  =========  ===========================================================
clk          input      logic clock, 40 MHz, the only clock of the synchronous logic
rst_n        input      asynchronous reset, low active, released through a synchroniser
sclk         input      serial clock, synchronised to clk, high and low for at least 4 clk periods
sdi          input      serial data, taken at the synchronised rising edge of sclk
sload        input      a rising edge writes the frame (when its write bit is 1) and captures the registers
sdo          output     serial read-back, the top bit of the shift register
start        input      a rising edge starts a search, ignored while one runs
done         output     high once a search has ended, low after reset and during a search
hit[31:0]    input      each channel's hit, asynchronous
strobe       output     calibration strobe to every channel's injection cell
trim[159:0]  output     channel c's code on trim[5c+4:5c], bit 4 the MSB
===========  =========  ===========================================================

8.2 Serial register
-------------------

The serial register is a 204-bit shift register. Its top bit leaves on sdo,
and a frame's first bit enters first, so the frame is sent in the order of
the following table. A frame read back has the same layout with the write
bit at 0. A write is ignored while a search runs. After reset the shift
register holds the reset values. ``production/serial.py`` builds a frame
from the codes that the off-chip procedure picks (``production.trimcodes``)
and parses a read-back.

========  ====  ===========  ==========================================================
Field     Bits  Reset value  Meaning
========  ====  ===========  ==========================================================
write     1     0            1 writes the settings and codes at the rise of sload
n_log2    3     6            N = 2 ** n_log2 strobes a bit, 1 to 128
settle    16    120          clock cycles from a code step to the latch clear, 0 acts as 1
spacing   16    40           clock cycles from one strobe rise to the next
window    8     8            clock cycles from a strobe rise to the read, the strobe's high time, 0 acts as 1
codes     160   0            channel 31 bit 4 first, channel 0 bit 0 last
========  ====  ===========  ==========================================================

The strobe period is the larger of the spacing and the window plus one
cycle. The reset values are the production settings, 64 strobes at 1 us
with 3 us of settle and a 200 ns window at 40 MHz. A production search then
takes 5 x (settle + N x spacing) = 335 us. A hit counts with its own strobe
when it arrives at least three clock periods before the read.

A production trim with the on-chip search runs as follows.

1. Assert and release rst_n. Write a frame with the settings, if they
   differ from the reset values.
2. Set vcal_lo and vcal_hi for the target charge, and raise start.
3. Wait for done.
4. Pulse sload with a frame whose write bit is 0, then shift out the 204
   bits of the read-back on sdo while shifting in the next frame.

Codes picked off-chip are written with a frame whose write bit is 1, and
read back the same way.

8.3 Results
-----------

The following table gives the search's trimmed spread on the channel model
at every corner, for the 30 fixed-seed mismatch samples of the trim bench,
beside the off-chip procedure's. Each sample's thresholds come from the
trim bench's DC runs, its noise from the noise bench run on the same sample,
and the pulse shape and code-step time constant from the model fitted to
the same sample. The search runs with the production settings and
Gaussian noise drawn afresh for every strobe (trimsearch bench of
``signoff run signoff/array.toml``, here from ``signoff sim`` of that bench
at each corner, extracted core and trim DAC, bias block as its schematic). The off-chip figures are the trim bench's
(``signoff run signoff/whastrip.toml``).

===========  ==============  =================  ==============  ==================
Corner       Channel noise   Search, spread     Search codes    Off-chip, spread
===========  ==============  =================  ==============  ==================
tt           0.137 fC        0.034 fC           12 to 19        0.033 fC
ss_cold      0.119 fC        0.041 fC           12 to 18        0.032 fC
ss_hot       0.148 fC        0.042 fC           12 to 18        0.044 fC
ff_cold      0.124 fC        0.035 fC           12 to 19        0.027 fC
===========  ==============  =================  ==============  ==================

The limit is 0.06 fC at every corner. The search leaves each threshold half
an LSB above the strobe charge on average, an offset common to every
channel, and its spread adds the majority's scatter (1.25 sigma_Q / sqrt(N),
about 0.02 fC) to the quantisation of one LSB. The model's code step follows
the T network alone, 0.17 to 0.30 us, and the steered trim DAC's MSB step
settles in 0.61 to 1.09 us on the extracted core (section 4.3), so the 3 us
settle holds. A search at transistor level waits for the array bench.

The logic was taken through the kit's stock OpenROAD flow for sky130hd at
40 MHz, with slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
views, and timed in OpenSTA with one corner loaded at a time and a 5%
derate (flow bench, ``signoff run signoff/array.toml``). The flow took
318 and 349 s of wall time on 3 cores in two such runs. The following table gives the result.

=========================  ===================
Figure                     Value
=========================  ===================
Cells, fill and tap aside  3807
Cell area                  51134 um2
Flip-flops                 965
Route violations           0
Setup slack, slow / fast   2.99 / 4.22 ns
Hold slack, slow / fast    0.29 / 0.11 ns
=========================  ===================

The worst setup and hold paths are the synchronised reset's bounded paths
into the hit counters. Ordinary clk paths keep at least 5.7 ns of setup
slack. The logic's own self-checking bench (logic bench, 10086 checks) and
reset test (16060 checks over 2000 cycles) found no failure and no unknown
output.
