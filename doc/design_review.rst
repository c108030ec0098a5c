===========================
whastrip design review
===========================

1 Review of the plan
====================

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. Each finding below gives the failing
case, its severity, the fix that went into the plan and the testbench or row
that covers it. All rows named are rows of ``signoff/whastrip.toml``.

The following table lists the findings on the plan.

====  ==================================  ========  ====================================  ======================================
Item  Failing case                        Severity  Fix                                   Covered by
====  ==================================  ========  ====================================  ======================================
R1    Rf2 (Cc + Cf2) below 300 ns made    blocker   Rf2 Cf2 of 0.2 to 0.5 us, clamps      overload bench (overload_recovery),
      Rf2 Cf2 a 23 ns differentiator.               across Rf2 and Cf2 in both            function bench with 4 fC of the
      Gain fell to 10 to 26 mV/fC with              directions                            other sign (function_typical,
      30 to 40% undershoot, and a charge                                                  function_corners), pulse bench
      of the other sign above 2.5 fC gave                                                 printing gain and undershoot
      a false hit.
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
      a bench that tests hit right after            time, then hit low, no hit for        (startup)
      the ramp counts a false hit.                  0.5 fC and one hit for 4 fC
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
