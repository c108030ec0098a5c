===========================
whastrip design review
===========================

1 Review of the plan
====================

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. Each finding below gives the failing
case, its severity, the fix that went into the plan and the testbench or row
that covers it. The rows named are rows of ``signoff/whastrip.toml``, except
the logic, flow and search rows, which are rows of ``signoff/array.toml``.

The following table lists the findings on the plan.

====  ==================================  ========  ====================================  ======================================
Item  Failing case                        Severity  Fix                                   Covered by
====  ==================================  ========  ====================================  ======================================
R1    Rf2 (Cc + Cf2) below 300 ns made    blocker   Rf2 Cf2 of 0.2 to 0.5 us, clamps      overload bench (overload_recovery),
      Rf2 Cf2 a 23 ns differentiator.               across Rf2 and Cf2 in both            function bench with 4 fC of the
      Gain fell to 10 to 26 mV/fC with              directions                            other sign (function_typical,
      30 to 40% undershoot, and a charge                                                  function_corners), pulse bench
      of the other sign above 2.5 fC                                                      printing gain and undershoot
      gave a false hit.
R2    A fixed-current gm/C postamp time   blocker   Postamp time constant from a MOS      pulse bench at every corner
      constant moves with Rf Cf, so a               load capacitance and a bias current   (peaking_time), hand calculation in
      20 ns nominal spans 14 to 27 ns.              that rises with temperature,          the design notes, section 1
                                                    nominal centred by hand calculation
R3    Bias-line and reference noise       major     Every bias net of a mirror ratio      noise bench with the real bias block
      (1:25 preamp load mirror, vref)               above 4, and vref, filtered below     (noise), model bench
      missing from the noise budget,                30 kHz inside its block               (model_noise_agreement)
      790 to 1450 e unfiltered.
R4    Time walk budgeted at tt only.      major     Comparator adds at most 3.5 ns from   walk bench at every corner
      At ss_hot the shaper alone walks              a 10 mV to a 350 mV overdrive, and    (time_walk), comparator bench
      11 to 13 ns.                                  its hysteresis acts on the release    (delay_walk_ns)
R5    Power-up acts as an overload and    major     Ramps of 1 and 100 us, 50 us blind    startup bench at every corner
      a bench that tests hit right after            time, then hit low, no hit for        (startup), power-up condition in
      the ramp counts a false hit.                  0.5 fC and one hit for 4 fC           datasheet section 3
R6    A per-sample threshold cancelled    major     One vth per corner from the channel   trim bench (trimmed_spread,
      the offsets that trim must absorb.            with mismatch off at mid-code         untrimmed_spread)
====  ==================================  ========  ====================================  ======================================

The smaller corrections (preamp gain floor of 66 dB, 0.4 pF limit on the
pre_out load and the ibias term in the power table) are carried in the plan.
The power bench (power) includes the ibias term.

2 Second review of the plan
===========================

One case of a second reading of the plan held for it. In the channel, the
overload bench finds post_out above its baseline from 1.5 to 2.5 us after
4 pC at every corner, so the project's row overload_ringing reads 0 mV.

====  ==================================  ========  ====================================  ======================================
Item  Failing case                        Severity  Fix                                   Covered by
====  ==================================  ========  ====================================  ======================================
P1    Rf2 near 10 MOhm in one narrow      major     Rf2 is a T network. Each arm is ten   overload bench (overload_ringing,
      resistor carries about 0.25 pF                series segments, each with its own    a row of the project, and
      spread along it. The baseline then            substrate capacitance, so the         overload_recovery)
      rings after an overload, which a              spread capacitance is simulated.
      lumped schematic hides.
====  ==================================  ========  ====================================  ======================================

3 Review of the first landing
=============================

The first landing was read and its testbenches were run at every corner. The
following table lists the findings and their state.

====  ==================================  ========  ====================================  ======================================
Item  Failing case                        Severity  Fix                                   Covered by
====  ==================================  ========  ====================================  ======================================
L1    Trim unit of 30 nA pulled the       blocker   Unit of 1.6 nA from a reference       trimdac_dc bench (design bench),
      baseline to 0.43 V at tt.                     divided in two repeated-unit steps    trim bench (lsb_mv)
L2    pfet W 0.42 L 20 has Pclm below     major     No device longer than L 8 at narrow   each block's deck rerun once with the
      zero at ss.                                   width                                 model check on, design failures 2.2
L3    PWL staircases ramped between       blocker   Both corners of every step listed     function, walk, startup and overload
      events.                                                                             benches
L4    Injected charge not calibrated.     major     Each bench scales its step from the   calibrate.inc in every charge bench,
                                                    integral of the injection current     each prints its charge
                                                    and prints the charge
L5    Overload bench measured pile-up     blocker   One 4 fC pulse per run at delays of   overload bench (overload_recovery,
      and printed a recovery when                   0.5 to 2.5 us, no figure when no      overload_hits)
      nothing was detected.                         delay passes
L6    .noise after the transient did      major     .noise first, vth far below the       noise bench (noise)
      not converge.                                 baseline
L7    Met rows stood in pending.          major     A row leaves the pending list once    signoff/pending
                                                    it passes at every corner
L8    startup lost its let vectors, and   major     Values carried in set variables, the  startup bench (startup), trim bench
      trim's decks lacked the standard              trim decks include the kit's inv_1
      cell.
L9    Peaking time 16.7 to 31.8 ns.       blocker   Rule of R2                            pulse bench (peaking_time)
L10   Supply rejection 21 dB at 1 kHz     major     vref from a reference that does not   psrr bench (supply_rejection,
      and -3 dB at 100 MHz.                         follow vdd, single-stage postamp      stretch), bias_dc bench
                                                    with its load capacitor to vss        (vref_psrr_db)
L11   vref varied by 38 mV rms between    blocker   vref = Vgs + a resistor ratio times   bias_dc bench over 16 samples,
      mismatch samples.                             a PTAT dVgs of large devices          trim bench (untrimmed_spread)
L12   nfet trim switches cut off at the   blocker   pfet switches driven by an inverter   trimdac_dc bench at every corner,
      ss corners.                                   per bit                               trim bench (lsb_mv)
L13   Comparator input pair in triode     blocker   lvt pfet loads, input window checked  comparator bench (input window
      at the ss corners.                            at 0.80 to 1.11 V                     figures), function_corners
L14   The T network's tap pulled the      blocker   lvt clamps in both directions         overload bench (overload_recovery,
      baseline down after an overload.              (down W 2 L 0.5, up W 1 L 2), so Cc   overload_ringing), postamp_loop
                                                    recharges through them                bench (dip_mv)
====  ==================================  ========  ====================================  ======================================

4 Review of the drawn core
==========================

The channel with its preamp, postamp and comparator extracted was run at
every corner with decks of the reviewers' own. The following table lists
the findings, the fix and the run that covers each.

====  ==================================  ========  ====================================  ======================================
Item  Failing case                        Severity  Fix                                   Covered by
====  ==================================  ========  ====================================  ======================================
D1    The trim range covered 2.3 sigma    blocker   Trim unit three times larger (LSB     trim bench over 30 samples
      a side, and the 30-sample run                 0.08 fC at ff_cold). Each sample      (trimmed_spread, untrimmed_spread,
      picked codes 0 and 31.                        prints its thresholds at code 0 and   code, code0_fc, code31_fc),
                                                    code 31, and the datasheet gives the  ``make sweeps`` (trim_corners.log,
                                                    coverage in sigma at every corner     coverage table), ``make code-ends``
D2    The recovery after 4 pC had no      major     Recovery bisected to 50 ns, with and  overload bench (overload_recovery,
      margin at the slow corners, and               without 1 uA of leakage, the vref     overload_recovery_leakage, a row of
      2.5 us with 1 uA at ss_cold.                  filter of the postamp cut to          the project), design failures 5.3
                                                    0.25 MOhm with 24 pF
D3    -20 fC gave a false hit 43 to       major     The swing comes from charge that the  ``make limits`` (limits_othersign.log),
      127 ns later at every corner.                 up clamp passes around Cf2 and that   function bench keeps its -4 fC case,
                                                    returns through Cf2. One attempt is   design failures 5.4 and 5.5
                                                    recorded, not kept. The largest
                                                    charge without a hit (4 fC at tt and
                                                    ff_cold, 10 fC at ss_hot) is stated
                                                    in the datasheet.
D4    30 mV of supply ripple at 10 MHz    major     The array gives its logic its own     psrr bench (supply_rejection,
      swings post_out by 76 mV.                     supply (not built yet). The path was  stretch), ``make sweeps``
                                                    traced node by node and a second      (psrr_nodes.log), design failures 3
                                                    attempt is recorded. The row stays
                                                    pending.
D5    At 5 uA of leakage the channel      minor     None. The datasheet states the        ``make limits`` (limits_leakage.log)
      stops at ss_hot.                              leakage range (2 uA at every corner
                                                    run, 5 uA stops tt and ss_hot).
D6    2 fC every 100 ns at ss_hot gives   minor     None. The datasheet states the rates  ``make limits`` (limits_rate.log)
      12 hits of 40.                                at which 2 and 4 fC are detected
                                                    (2 fC at 10 MHz, ss_hot: 13 of 120).
D7    The datasheet's pulse curve was     minor     The pulse shape run prints every      ``make sweeps`` (pulse_shape.log)
      drawn from 8 ns samples.                      0.5 ns
D8    Peaking time 0.6 ns inside the      major     Postamp bias from 5 to 6 uA, so the   pulse bench at every corner
      limit at ss_hot.                              span sits 1.5 ns inside both limits   (peaking_time), design failures 5.2
D9    The model matches the transistors   major     Cin from the current balance at the   model bench (model_noise_agreement,
      at 5 pF only, with a noise slope              preamp input, series density fitted   noise_error_2pf_pct and
      of 138 e/pF against 103 e/pF.                 at 2 and 10 pF together, a zero-pole  noise_error_10pf_pct printed),
                                                    pair in the preamp gain               design notes 12, design failures 6.1
====  ==================================  ========  ====================================  ======================================

5 Review of the array plan
==========================

The plan of the 32-channel array and its trim search was reviewed before
any of it was built. A2 is built, and A1 is built up to the logic and the
search model. The following table lists the
findings and their state.

====  ==================================  ========  ====================================  ======================================
Item  Failing case                        Severity  Fix                                   Covered by
====  ==================================  ========  ====================================  ======================================
A1    The search decides before a code    major     A settle register, every hit latch    logic bench (logic_bench: settle-end
      step settles, and a check at 1.5              cleared at the end of the settle      clear, reads through the serial
      and 0.6 fC passes 9 LSB either                time, every code read back through    register), trimsearch bench with the
      way.                                          sdo, each channel checked at 1 fC     T network's settling
                                                    plus and minus 2 LSB                  (search_trimmed_spread), design
                                                                                          notes 11. The transistor-level
                                                                                          check is not built yet (array
                                                                                          rows, pending).
A2    The trim-range example failed its   major     The 4 sigma rule at the corner of     trim bench (code0_fc, code31_fc),
      own rule, and the offset gain is              the smallest LSB, the factor 5 in     design notes 6.1, ``make code-ends``
      5, not 3.                                     the budget, code 0 and 31 rechecked
A3    A shared vref settles in 100 to     major     vref through a follower in the bias   Not built yet (bias_startup,
      180 us.                                       block, loaded by 32 filters after a   pending)
                                                    supply ramp
A4    The column could not tile, and      major     Column without the bias block, bias   Not built yet (channel_function,
      the rails dropped 49 mV.                      as currents, rails on met5 fed at     pending)
                                                    both ends
A5    The array rows take about half of   major     Both rows from the same runs, short   Not built yet (array rows, pending)
      the CI time.                                  settle and strobe times, a timed
                                                    ss_hot run first
====  ==================================  ========  ====================================  ======================================

6 Review of the drawn layout
============================

The layout scripts, their GDS and the extracted netlists were read ahead of
the channel column. None of these findings is fixed yet. They belong to the
column and are listed so that the table names every finding. Of the lesser
points, the postamp pair's end dummies now have their gates on vss (postamp
configuration, LVS against the schematic's two dummy devices on d1); Cc and
Cf2 are still squares of different size.

====  ==================================  ========  ====================================  ======================================
Item  Failing case                        Severity  Fix                                   Covered by
====  ==================================  ========  ====================================  ======================================
E1    The comparator's output stage       blocker   Own supply pair (vddd, vssd) for the  Not built yet (channel_function,
      shares the analog supplies, and               output inverters and the hysteresis   pending)
      the preamp input shares its                   switch, a quiet return for the input
      return.                                       device, a bench with rail resistance
E2    The preamp loop closes outside      major     Close it inside the preamp with a     Not built yet (preamp configuration)
      the block, near in.                           grounded shield
E3    The input device's gate             major     Two rows of W 5 fingers, strap fed    Not built yet (noise budget by hand)
      resistance is about 25 Ohm.                   at its middle
E4    The post_out wire is part of the    major     Fixed block alignment and layer,      Not built yet (pulse bench on the
      postamp's shaping capacitance.                load capacitor resized                extracted column)
E5    The preamp's 240 uA reaches its     minor     Via arrays at the ring, met5 supply   Not built yet (preamp configuration)
      loads through single via cuts.                over the load row
====  ==================================  ========  ====================================  ======================================

7 Review of the production trim range
=====================================

The landed trim DAC, its layout and the postamp and bias changes were read
ahead of the column and the array, with decks of the reviewers' own on the
extracted core. T1, T2 and T5 are fixed: the trim DAC steers each bit
between tap and a held dump node, and the logic clears every hit latch at
the end of the settle time. T3 and T4 belong to the bias block, which is
not drawn yet. The following table lists them.

====  ==================================  ========  ====================================  ======================================
Item  Failing case                        Severity  Fix                                   Covered by
====  ==================================  ========  ====================================  ======================================
T1    A bit switched on dumps its         blocker   Steer each bit between tap and a      code_step_hits, 0 at every corner
      floating drain line into tap and              held dump node, every dummy gate on   (code_step, extracted core and trim
      gives a false hit with no charge.             its rail, latches cleared at the end  DAC); trimdac_switch charge and
                                                    of the settle time                    swings; the trim DAC run's extracted
                                                                                          netlist, read once: d0 meets only
                                                                                          the LSB unit and its two switches;
                                                                                          logic bench (settle-end clear)
T2    The MSB step settles in about       blocker   Steering; no cascode or lower pgate   code_step_settle, at most 2 us at
      9 us.                                         impedance was needed                  every corner (code_step, extracted
                                                                                          core and trim DAC)
T3    The PTAT gate cannot drive 32       major     Buffered gate or own diodes for the   Not built yet (bias_startup, pending)
      columns' mirrors in time.                     column copies
T4    The vref follower's load is 2.5     major     Source-follower output or at least    Not built yet (bias_startup, pending)
      times the plan's figure.                      120 uA of slew
T5    make setup fails on a system        minor     A virtual environment inside the      .ci/run on a fresh clone with an
      Python that refuses pip.                      checkout, first on PATH for every     empty HOME and /usr/bin first on
                                                    make target                           PATH
====  ==================================  ========  ====================================  ======================================
