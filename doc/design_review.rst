Design review
=============

The plan of record was reviewed before design work by reviewers who had no part in it, working
concrete cases (Lewvane specification, section 8). Each finding, its severity, the fix taken into
the plan (Lewvane architecture) and the test or run that covers it. A later reading of the plan
added cases S1-S3. "Not built yet" names the part of the work that will cover it; such a case
also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The retimed word spanned two DCO periods (phases 0-7 on ck12, 8-15 on ck4, then ck0): UP<0>
       and UP<4> compared samples 7.5-8.5 UI apart and half the data came a word late.
     - critical
     - Phases 0-7 go ck12 then ck4, 8-15 ck4, all sixteen on ck0: one word holds one period in
       phase order (header of ``spice/lw_retime.sp``).
     - ``tdet`` bench: transitions walked through all 16 phases, rising and falling (8 words
       carrying 3-6 transitions each, so that all 32 direction-position pairs occur and every
       output toggles, inside 2 CPU minutes); rows ``tdet_order`` (0 wrong bits) and
       ``tdet_checked``. The lane feeds the loop the real retimer output.
   * - R2
     - The lane compared bits inside the acquisition gear (Kp 16 for 128 updates), whose limit
       cycle (0.67 UIpp) closes a 0.5 UI eye.
     - critical
     - Gear in registers: Kp 8 for 16 updates, then Kp 2. The lane releases from training's
       integrator, acquires 32 updates (512 bits), then compares 1016 bits; bench minutes 60.
     - ``lane`` bench prints ``start_update`` and ``phase_pkpk_ui`` from the vote history
       (clean-clone run at 2.5 ps steps: comparison from update 32; 0.134 UIpp at tt, 0.185 UIpp
       at ss over the compared bits, transistors with the RTL loop); the gear change is in
       ``tests/test_rtl.py``. Logic-bench case: not built yet.
   * - R3
     - The timing budget did not close (42.4 ps > 39 ps) and the dither at Kp 4 was 0.168 UIpp.
     - major
     - Kp 2 in tracking (0.084 UIpp); eye width design target 0.6 UI at ss; DCO phase target
       +-2.5 ps.
     - ``eye_width_slow`` (lane at ss). The model's timing budget and ``dco_phase_spacing``:
       not built yet.
   * - R4
     - The voltage budget halved the row's 20 mV (differential): the half-eye must hold
       20 + 3 x 6 mV at the window edge, where the height is about 55 % of the peak.
     - major
     - Offset sigma target 4 mV; peak eye target 130 mVppd at ss; the budget written at the
       window edge.
     - ``eye_height_slow`` (lane at ss). ``sampler_offset_sigma`` and the model's voltage budget:
       not built yet.
   * - R5
     - ck0 clocked retimer, detector and logic through the same converter as a sampler: about
       19 fF more load, 10 ps or more of skew at ss.
     - major
     - Every ``lw_ck2cmos`` drives its sampler and one identical kit inverter; retimer, detector
       and logic clocks come after those inverters (ck0 through a second stage).
     - ``spice/lw_rx.sp`` carries it. ``dco_phase_spacing`` at the sampler clock pins with these
       loads: not built yet.
   * - R6
     - The band plan contradicted itself (16 bands of 5 % span 2.08:1; 8.9 % steps at ss; one-sided
       band from the binary search; an integrator that could wrap).
     - major
     - 5-bit band, step <= 4.5 %; the nearer of two neighbouring bands; re-band outside
       64..191; integrator and output clamped 0..255.
     - First-cut training applies the nearer-band rule (``tests/test_firstcut.py``); the clamp is in
       ``tests/test_rtl.py``. ``dco_fine_spare`` and logic-bench band cases: not built yet.
   * - R7
     - The CTLE's least boost was budgeted at 6.0 dB, the row's limit, and reaches 6.5-7.3 dB at
       ss and 0 C.
     - major
     - Code 0 (switches on, no Cs) <= 1.3 dB a stage at tt; code 31 >= 6 dB a stage.
     - ``ctle_boost_low``, ``ctle_boost_high`` at ss, 0 and 85 C: the ``ctle`` bench is not in
       the sign-off configuration yet.
   * - R8
     - A PWL driver starting on a bit stores that level on the 100 nF coupling (tau 10 us):
       about 126 mV of wrong polarity at the samplers for the whole run.
     - major
     - Both driver legs start at the common mode (0 V differential) before the pattern.
     - ``tests/test_channel.py`` checks the driver's start; the ``lane`` bench prints
       ``mean_diff_mv`` at the sampler inputs over the compared bits (expected within +-5 mV;
       clean-clone run: 1.74 mV at tt, 2.10 mV at ss, transistors).
   * - R9
     - The lane is about 31 min a corner; a CTLE fault on a lane row reruns it at every corner;
       the planned CTLE fault (MSB switch on the LSB bit) leaves codes 0 and 31 unchanged.
     - major
     - Faults on short benches only (fine DAC MSB on bit 6; CTLE cap MSB gate tied off; UP/DN
       swapped in the loop filter; flow without hold margin). A 64-bit lane is timed first.
     - The four fault entries: not built yet. The CPU time of the lane and of CI: the project
       overview (Lewvane), section "CPU time".
   * - S1
     - The voltage budget leaves out the offset of the DC-coupled CTLE and buffer (about 8.4 mV
       sigma at the samplers with 16-fin stage pairs): 48 mV needed at the window edge, 35.8 mV
       there, and no row sees it.
     - major
     - Front-end offset goes into the voltage budget, measured by a seeded mismatch run of
       ``lw_ctle`` + ``lw_buf``, with an offset-cancelling current at the buffer set in training.
     - Not built yet: the front-end mismatch run and the trim (listed in ``signoff/pending``).
   * - S2
     - DCO phase spacing measured without mismatch: a 4-fin converter pair gives about 2.4 ps
       sigma a phase, and about 40 % of chips have a phase beyond 5 ps.
     - major
     - The dco bench measures phases with fixed-seed threshold offsets on the ring and all
       sixteen converters, and reports the worst seed.
     - Not built yet: the ``dco`` bench (listed in ``signoff/pending``).
   * - S3
     - Nothing sets hold timing from ``lw_tdet`` into the routed logic: fast detector outputs and
       a slow clock tree tear words; a generic input delay hides the race.
     - major
     - The flow constrains d, up and dn with ``lw_tdet``'s simulated least and greatest delays
       from the logic's ck0 pin at each corner, with the clock tree propagated.
     - Not built yet: the flow (listed in ``signoff/pending``); the detector's clock-to-output
       delays at ss and ff are recorded in ``spice/lw_tdet.sp``.

Changes after the review
------------------------
- ``lw_retime`` and ``lw_tdet`` were planned on kit flip-flops and gates. In the lane those 65
  extracted kit flip-flops cost about 105 of 120 CPU seconds a simulated ns (1 ps steps, KLU),
  which put the 130 ns lane at over four hours. They are now hand-written TSPC flops and
  pass-gate XNORs (634 transistors, no parasitic network), with the same ports, word order and
  rule; the ``tdet`` bench covers them at tt, ss and ff. Not yet reviewed by a second reader:
  droop of the dynamic nodes at ss 85 C beyond the bench's 30/70 % check, and the short dip of a
  high TSPC output after ck0.
