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
     - ``lane`` bench prints ``start_update`` and ``phase_pkpk_ui``, now measured from the ck0
       edges (design review L3); the gear change is in ``tests/test_rtl.py``; the ``logic``
       bench's gear case checks the tracking swing at Kp 2 (0.154 UIpp against its limit of
       0.185, RTL on the model's typical export).
   * - R3
     - The timing budget did not close (42.4 ps > 39 ps) and the dither at Kp 4 was 0.168 UIpp.
     - major
     - Kp 2 in tracking (0.084 UIpp); eye width design target 0.6 UI at ss; DCO phase target
       +-2.5 ps.
     - ``eye_width_slow`` (lane at ss); ``dco_phase_spacing`` (``dco`` bench, pending: worst
       seed 6.34 ps at tt); the model's timing budget (``model/lewvane/budget.py`` and its tests;
       the ``model`` bench that prints it is not built yet).
   * - R4
     - The voltage budget halved the row's 20 mV (differential): the half-eye must hold
       20 + 3 x 6 mV at the window edge, where the height is about 55 % of the peak.
     - major
     - Offset sigma target 4 mV; peak eye target 130 mVppd at ss; the budget written at the
       window edge.
     - ``eye_height_slow`` (lane at ss); ``sampler_offset_sigma`` (``sampler_mc`` bench, 64
       seeds: 3.06 mV at ss); the model's voltage budget (``model/lewvane/budget.py``, tests; no
       bench prints it yet).
   * - R5
     - ck0 clocked retimer, detector and logic through the same converter as a sampler: about
       19 fF more load, 10 ps or more of skew at ss.
     - major
     - Every ``lw_ck2cmos`` drives its sampler and one identical kit inverter; retimer, detector
       and logic clocks come after those inverters (ck0 through a second stage).
     - ``spice/lw_rx.sp`` carries it; the ``dco`` bench measures the sixteen phases at the
       sampler clock pins with these loads (``dco_phase_spacing``).
   * - R6
     - The band plan contradicted itself (16 bands of 5 % span 2.08:1; 8.9 % steps at ss; one-sided
       band from the binary search; an integrator that could wrap).
     - major
     - 5-bit band, step <= 4.5 %; the nearer of two neighbouring bands; re-band outside
       64..191; integrator and output clamped 0..255 (0..511 with the 9-bit fine DAC, B1).
     - The model's export takes the nearer band for its fine fit (``tests/test_logic_exports.py``),
       as fcal does; the clamp is in
       ``tests/test_rtl.py``; ``dco_fine_spare`` (``dco`` bench, fcal's rule, every corner); the
       ``logic`` bench's cases with the target one LSB past a band boundary and at the range
       ends.
   * - R7
     - The CTLE's least boost was budgeted at 6.0 dB, the row's limit, and reaches 6.5-7.3 dB at
       ss and 0 C.
     - major
     - Code 0 (switches on, no Cs) <= 1.3 dB a stage at tt; code 31 >= 6 dB a stage.
     - ``ctle_boost_low``, ``ctle_boost_high`` at ss, 0 and 85 C (``ctle`` bench: -1.99 to
       29.1 dB at ss 0 C, -1.86 to 27.7 dB at ss 85 C).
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
     - Faults built: the CTLE's degeneration resistor at its least-boost value
       (``ctle_boost_high``; the cap bank's MSB gate tied off left 19.9 dB, above the row, so
       another real slip took its place), UP and DN swapped into the loop filter
       (``logic_bench``), the fine DAC's bit stacks from bit 3 up on bit 0's switch
       (``temp_spare_pct`` on the dco bench, ``training_lock`` on the model bench; the MSB on
       bit 6's switch would have left most of the 9-bit range), and the flow's hold margin
       written with the wrong sign (``flow_cts_hold_slack`` on the flow to clock-tree synthesis,
       where the margin acts, so the fault stage does not route the logic again). The CPU time of
       the lane and of CI: the project overview (Lewvane), section "CPU time".
   * - S1
     - The voltage budget leaves out the offset of the DC-coupled CTLE and buffer (about 8.4 mV
       sigma at the samplers with 16-fin stage pairs): 48 mV needed at the window edge, 35.8 mV
       there, and no row sees it.
     - major
     - Front-end offset goes into the voltage budget, measured by a seeded mismatch run of
       ``lw_ctle`` + ``lw_buf``, with an offset-cancelling current at the buffer set in training.
     - ``frontend_offset`` bench (32 seeds of lw_ctle, lw_buf and lw_offset_dac): 9.1 mV sigma at
       the sampler bus at code 26 and 16.5 mV at code 0 (ss) untrimmed. The trim
       (``lw_offset_dac``, ``lw_in_short``, ``lw_trim``, taken by the firmware before the CTLE
       search and again at the searched code) leaves 0.83-1.13 mV sigma at codes 0, 12 and 26 at
       tt, ss and ff (clean-clone CI run on commit 0a5ed48, schematic); row
       ``frontend_trimmed_offset`` (at most 2 mV), and the fault ``offset_trim_sign`` reads
       99-113 mV there. The model's voltage budget takes the trimmed offset at the trained code
       (0.91-1.15 mV, 8 seeds), which leaves 216-316 mV of margin.
   * - S2
     - DCO phase spacing measured without mismatch: a 4-fin converter pair gives about 2.4 ps
       sigma a phase, and about 40 % of chips have a phase beyond 5 ps.
     - major
     - The dco bench measures phases with fixed-seed threshold offsets on the ring and all
       sixteen converters, and reports the worst seed.
     - ``dco`` bench, seeds 1..8 on ring, DAC and all sixteen converters: worst 4.21 ps at tt,
       3.93 ps at ss and 5.25 ps at ff (CI run of 2026-12-21 on commit cce04dc; ff pending).
       Timed on the settled ring, sixteen periods averaged from 3 ns (``signoff sim`` of the
       ``dco`` bench on commit df544cc at ff and 534428e at tt and ss, schematic), the worst is
       4.50 ps at tt, 3.57 ps at ss and 5.43 ps at ff, seed 8 at all three, so ff stayed pending.
       At ff the ring cells alone give 5.22 ps of seed 8's error and the converters alone 0.59 ps.
       With the ring cell scaled by two (commit b57caab) the ``dco`` bench reads 3.26, 2.86 and
       3.93 ps at tt, ss and ff (seed 8), and the row is met at every corner (clean-clone CI run
       and release run on commit fc1fa8c, schematic; the release ended SIGNOFF PASS). With the
       seeded runs started from the nominal run's settled state it reads 3.26, 2.85 and 3.93 ps
       (clean-clone CI run on commit e07247a).
   * - S3
     - Nothing sets hold timing from ``lw_tdet`` into the routed logic: fast detector outputs and
       a slow clock tree tear words; a generic input delay hides the race.
     - major
     - The flow constrains d, up and dn with ``lw_tdet``'s simulated least and greatest delays
       from the logic's ck0 pin at each corner, with the clock tree propagated.
     - ``flow`` bench (``flow/config.mk``, ``flow/lw_digital.sdc``): d, up and dn carry the
       ``tdet`` bench's clock-to-output against the ck0 port (clean-clone CI run on commit
       f04c389: 25.74-47.37 ps at ss, 11.70-23.05 ps at ff), the envelope in the flow's repair
       (hold margin 15 ps) and each corner's own figures in the bench's timing of the routed,
       extracted logic at SS and FF with propagated clocks and a 5 % derate. Clean-clone CI run
       on commit 390a9b2: hold slack 18.08 ps at FF and 37.70 ps at SS, with a ck0 tree of
       56.5-72.4 ps at FF against an 11.70 ps arrival; setup 23.50 ps at SS; 0 routing
       violations. The fault ``flow_hold`` (the hold margin written as -15 ps) leaves -10.75 ps
       at FF and -3.70 ps at SS and fails ``flow_hold_slack`` in the same run's fault stage.
       Since commit 8d88763 the fault is judged by ``flow_cts_hold_slack`` on the same flow
       stopped after clock-tree synthesis, where hold is repaired: -14.89 ps at FF with the fault
       planted against 15.38 ps clean (clean-clone CI run on commit e07247a, placement-estimated).

Changes after the review
------------------------
- ``lw_retime`` and ``lw_tdet`` were planned on kit flip-flops and gates. In the lane those 65
  extracted kit flip-flops cost about 105 of 120 CPU seconds a simulated ns (1 ps steps, KLU),
  which put the 130 ns lane at over four hours. They are now hand-written TSPC flops and
  pass-gate XNORs (634 transistors, no parasitic network), with the same ports, word order and
  rule; the ``tdet`` bench covers them at tt, ss and ff. Not yet reviewed by a second reader:
  droop of the dynamic nodes at ss 85 C beyond the bench's 30/70 % check, and the short dip of a
  high TSPC output after ck0.

Review of the first lane (L1-L12)
---------------------------------
Held after the first lane landed, on its netlists, RTL, benches and measurement code, with short
block runs and copies of the lane decks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The DCO followed its supply at 3.6 MHz/mV (tt): the fixed header's gate sat at vss, and a
       1 mV step slipped the loop.
     - major
     - Every cell's current comes from a two-high header that copies the fine DAC's diode.
     - ``dco`` bench, ``pushing_pct_per_mv`` (a row of the project's own, 0.05 at most): with
       four-high headers (the second phase-spacing attempt) 0.0143 at tt, 0.0453 at ss and
       0.0103 at ff, CI run of 2026-12-21 on commit cce04dc; earlier attempts in "Supply pushing
       of the clock ring: attempts".
   * - L2
     - The detector's TSPC flops had about 4 ps of hold margin at ff, seven flops shared one
       foot under PRBS7's runs, and r8..r15 were dynamic.
     - major
     - A foot per flop, static r8..r15 (inverted at the input and the output), an inverter
       after each detector XOR.
     - ``tdet`` bench with runs of seven and eight equal samples and two mismatch seeds at ff:
       hold margin 17.6 ps at ff (row ``tdet_hold_margin``, 10 ps), setup margin 92.2 ps at ss
       (``tdet_setup_margin``, 60 ps); the old blocks give -294 ps on the same bench.
   * - L3
     - The loop's phase was rebuilt from the votes with a nominal LSB, and the latency was not
       measured (3.5-4.1 ns by estimate, over 3.75 ns).
     - major
     - The phase is measured from the ck0 edges against the bench's data rate with the linear
       drift taken out; the latency from a word's first sample to the fine code it moves is
       measured in the lane.
     - ``lane`` prints ``phase_pkpk_ui``, ``phase_drift_ui``, ``latency_ns`` and
       ``latency_max_ns`` (README, Results); ``tests/test_measure.py``. The ``model`` bench's
       timing budget takes the harness's measured tracking swing and latency (5 ck0 cycles).
       With the vote read from the word pair as it arrives (``lw_demux``, ``lw_vote``,
       ``lw_loopfilter``) the lane's latency is 3.20, 3.22 and 3.19 ns at tt, ss and ff against
       the 3.75 ns (CI run of 2026-12-21 on commit cce04dc); it was 4.45-4.49 ns with the vote
       and pair registers.
   * - L4
     - The model's CTLE AC run loaded the buffer with sixteen precharging samplers, about half
       the lane's load.
     - major
     - The ``ctle`` bench and the model's AC run carry eight precharging and eight evaluating
       samplers, the evaluating ones started from a decision.
     - ``ctle`` bench (it fails when a sampler loses its decision); ``tests/test_frontend_load.py``;
       ``model_eye_height``, ``model_eye_width`` at every corner from the lane.
   * - L5
     - No device carried junction areas; the ff lane collapsed at 14.6 ns; the lane cost 2.9 CPU s
       a bit.
     - major
     - Junction areas on every device by one rule (lane interfaces page). The largest step is 1.4
       times the samplers' fastest regeneration time constant at the corner (a trapezoidal step
       of twice it is singular, and the step control does not see the devices' charges), at
       most 4 ps; a behavioural driver without breakpoints.
     - ``prbs_errors``, ``prbs_bits`` at every corner; ``lane.cpu_s_per_bit`` per corner in the
       README; "The lane at the fast corner: attempts".
   * - L6
     - The inner eye has no reference to 0 V: an offset eye keeps its height.
     - minor
     - The lane also prints the eye about 0 V where the data samplers take their input: their
       clock edges plus the sampler's aperture delay, measured on one sampler by bisection on
       the time of a 20 mV step (7.7 ps tt, 10.1 ps ss, 5.9 ps ff, schematic).
     - ``lane`` prints ``sampler_aperture_ps`` and ``eye_at_data_phase_mv``. Read again from the
       lane runs at the CI run's codes (before the fine DAC's steering): 621 mV at tt and
       7 mV at ss, where the loop's phase wandered 0.54 UIpp (Design failures, Clock path).
   * - L7
     - The bench read d while the detector still drove it.
     - minor
     - d, up and dn are read 10 ps before the next ck0 edge, where the logic captures them; the
       ``tdet`` bench reads at the ck0 edge.
     - ``lane`` and ``tdet`` benches.
   * - L8
     - The OSDI file was named by this machine's absolute path.
     - minor
     - From ``$PDK_ROOT``, failing when the kit is not there.
     - CI on a clean clone.
   * - L9
     - Phase spacing from converter offset was estimated, one device at a time.
     - note
     - Fixed-seed mismatch on ring, DAC and all sixteen converters in the ``dco`` bench.
     - ``dco`` bench, worst of seeds 1..8: 4.21 ps at tt, 3.93 ps at ss and 5.25 ps at ff on the
       second clock path (CI run of 2026-12-21 on commit cce04dc; ff pending); three attempts in
       "Phase spacing of the sampling clocks: attempts".
   * - L10
     - The model is linear, but the front end limits near +-385 mV: at code 20 the model read 35 %
       over the transistors.
     - major
     - A DC transfer sweep of the front end at the corner, fitted per resistor code to a limiter
       applied after the linear pulse response; the model's eyes are read on the limited model.
     - ``model/lewvane/frontend_dc.py`` and ``tests/test_frontend_dc.py``; the lane's
       ``model_eye_*`` rows compare the limited model with the transistors at the trained code.
       The ``model`` bench runs the transistor front end (``model/lewvane/frontend_check.py``,
       ``tests/test_frontend_check.py``) at the trained code and at the tallest-eyed code of
       the most DC gain, row model_frontend_check (within 20 %). The model's pattern eye read
       2.1, 1.5 and 3.3 % from the transistors' at the trained code 12 and 1.3, 1.3 and 2.2 % at
       code 7 at tt, ss and ff (the check run on the training of the CI run of 2026-12-21,
       schematic against model).
   * - L11
     - The peak-distortion eye cut the pulse at 8 UI before and 56 UI after its peak.
     - minor
     - The whole 512 UI window.
     - ``tests/test_linkmodel.py``: a pulse with a long known tail, worst eye within 0.3 %.
   * - L12
     - Ties in width went to the code with the most DC gain; the lane's delay window was fixed.
     - minor
     - Training is the logic's own CTLE search on the model, which keeps the centre of the widest
       error-free run of codes; the lane's delay window follows the channel's own delay.
     - The ``logic`` bench's search checks; ``benches/lane.py`` (``CHANNEL_DELAY`` from the
       channel fit).

Review of the changed plan (A1-A5)
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - A supply-independent header takes at least 0.1 V: at ss the ring sees at most 0.565 V and
       may not reach 1.6 GHz with 5 % spare.
     - critical
     - The fine DAC sets the headers' current; the ring core (32-fin inverters) and its fixed
       loads are sized to run near 0.47 V.
     - ``dco`` bench prints ``header_vds_v`` and ``f_band31_fine255_mhz`` at every corner and
       ``fine_spare_pct`` (row ``dco_fine_spare``).
   * - A2
     - Nothing bounds the frequency error between the model's DCO and the lane's; 6.2 LSB slips
       the loop.
     - major
     - An acquisition Ki register in ``lw_loopfilter``; the training deck's DCO carries the
       lane's loads. The plan's 1/2 LSB for 16 updates wound the integrator up in the lane while
       the ring still drifted from its start, and missed the 4 LSB pull-in cases in 17 of 80
       seeded harness runs; the reset values are now a gear of 32 updates at 1/4 LSB (none of 80
       missed), and the lane runs them (Design failures, Loop logic and co-simulation).
       The lane starts in phase with the data at the tracking gains from training's code (T4).
       The lane's mean fine code against the model ring's 1.6 GHz code, about which training's
       loop moves its fine pins, CI run of 2026-12-21 on commit 3273698: 141.67 against 142.45
       at tt, 133.45 against 130.85 at ss, 103.30 against 104.11 at ff, so met at tt and ff and
       missed at ss (``signoff/pending``, lane_fine_settled; "The lane's settled fine code:
       attempts").
     - ``tests/test_rtl.py``; the ``logic`` bench's case with the model's DCO 4 LSB off; the
       ``lane`` prints ``fine_settled`` against ``fine_model`` (``fine_error_lsb``) beside
       ``fine_trained``, its start.
   * - A3
     - With a 140 LSB band step, re-banding outside 64..191 cycles between two bands until the
       time-out.
     - major
     - Re-band only outside 13..242 and never back to the band just left (``lw_fcal``).
     - ``logic`` bench, the case with a band step of 140 LSB and the target 66 LSB above mid.
   * - A4
     - CI's CPU was about 22,000 s against the 17,000 that 8 cores carry in 45 minutes.
     - major
     - Each bench states its CPU; faults aim at short benches.
     - README, CPU time (CI's wall time and each bench's CPU). The clean-clone CI run of
       2026-12-21 on commit 3273698 took 59 minutes and 14,338 CPU s (T6, B5); the dco bench
       stops before its phase runs where 1.6 GHz lies outside the fine codes, so the fine-DAC
       fault reruns it for a few minutes a corner.
   * - A5
     - The fine-DAC fault (MSB switch driven by bit 6) leaves the end codes in place; the model
       bench cannot rerun every block run.
     - major
     - A fine-DAC slip that shrinks the range; the model's DCO table is a band table from seven
       band runs and a fit of five fine codes stepped in one run (design review T6).
     - Faults ``fine_dac_bits`` and ``fine_dac_bits_training``, first every bit stack above the
       LSB at one fin (on ``dco_fine_spare``: at tt the dco bench's fine spare read -55.7 % with
       the patch), on the 9-bit DAC the stacks from bit 3 up on bit 0's switch (on
       ``temp_spare_pct`` and ``training_lock``, design review B1). Model bench runs with the patch on
       commit fd2a321 read ``lock_us`` 1000 at tt, ss and ff (the fine line falls at tt and ss
       and barely rises at ff; schematic block runs, ``signoff sim`` in a patched copy).

Review of the corners lane (T1-T6)
----------------------------------

Held after the lane ran at tt, ss and ff: the netlists, RTL, benches and model read as at a
design review, short block runs at the corners and a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The ring's drift with temperature exceeded what the fine range could absorb after
       training. At ff, band 16, a fixed code ran 7.2 % faster at 85 C than at 0 C, and fine 0 at
       85 C still gave 1654 MHz, so a lane trained cold clamped at fine 0 near 58 C and slipped;
       tt drifts 4.0 %, ss 1.2 %. The 8-bit fine range was 9.4-12.6 % of f, nothing re-bands
       after fcal, and every corner ran at one temperature, so no row saw it.
     - critical
     - A 9-bit fine DAC at the same LSB (B1), so the fine range is about twice as wide and the
       loop's gains keep their UI values. The ``dco`` bench runs the ring at the other end of 0 to
       85 C at the band fcal keeps and prints ``temp_spare_pct`` (B2). No temperature
       coefficient was added to the ring's current: the spare holds without it.
     - ``temp_spare_pct``, a row of the project's own (at least 5 % of the fine range), at every
       corner: 31.0/35.9/13.7 % at tt/ss/ff, from drifts of -1.20 and +2.78 % (tt to 0 and 85 C),
       -1.32 % (ss to 0 C) and +7.20 % (ff to 85 C) at mid fine (clean-clone CI run of 2026-12-22
       on commit 132c56d, schematic). ``logic`` bench
       cases ``temperature_0_to_85_c_after_lock`` and ``temperature_85_to_0_c_after_lock``: the
       harness's ring moves by 4.0 % over 0 to 85 C in 50 us after lock; the fine code followed
       from 269.8 to 179.0 and to 368.3 with 0 checker errors in 142 windows (RTL on the model's
       typical export, the CI run). The crossed corners outside CI: trained at ss and 0 C and heated,
       35.85 %; trained at ff and 85 C and cooled (-7.5 %, +167 codes), 12.00 % (Crossed corners).
   * - T2
     - The PRBS7 checker scored an all-zero input as error-free (the predictor of an all-zero
       history is zero), so the CTLE search passed every code and the link check read 0 errors
       on an idle line or a stuck data path.
     - major
     - A constant word (0x0000 or 0xFFFF) counts all 16 bits as errors, because every 16-bit
       stretch of PRBS7 holds at least three transitions. A window needs at least 2048
       transitions in its 8192 bits (a clean PRBS7 window holds about 4128); below that the
       search fails the code and STATUS bit 13 is set. The checker also takes PRBS7 sent in the
       other bit order (x^7 + x + 1) and reports the order with fewer errors.
     - ``tb_prbs7chk`` (``tests/test_rtl.py``): both orders score 0, all zeros and all ones
       every bit, a stuck bit lane, a 1010 pattern, one flipped bit (3 errors), the least count
       at and one above a clean window. ``logic`` bench cases ``idle_line_zeros_in_search``,
       ``idle_line_ones_in_search`` and ``data_sampler_d3_stuck_at_0``, each ending with the
       search's error flag (RTL on the model's typical export). The same cases on the checker
       as it was let every code pass (all zeros).
   * - T3
     - The model's timing budget took the phase-spacing term from the nominal ring without
       mismatch at the converter outputs (1.22/0.49/0.72 ps at tt/ss/ff, against the dco bench's
       worst seed of 4.21/3.93/5.25 ps at the sampler pins), and counted the data sampler's fixed
       offset from the eye's centre once. Each phase lies within e of its place measured from
       phase 0, so a data sampler can sit 2e from the centre that the edge samplers hold, which
       costs 4e of eye width. The voltage budget's window (+-0.17 UI) rested on the nominal
       dither. The printed tt timing margin of 39.2 ps is 20.4 ps.
     - major
     - Every budget term is measured at the corner by the ``model`` bench or is a stated
       allocation, and is printed with its kind and source. Phase spacing is 4e at the
       ``dco_phase_spacing`` limit (5 ps a phase), because the bench runs no seeded ring. The
       dither is the harness's tracking swing at the harness's latency (5 ck0 cycles, 3
       updates), or the (2L+1) Kp estimate where that is larger. Aperture, random jitter and
       supply ripple are allocations, the ripple converted through the pushing that the bench
       measures. The voltage window is 2e + (dither + supply + aperture)/2. The JTOL limit takes
       the same terms. At the plan's figures the ss timing budget becomes 47.3 ps against the
       46.9 ps of a 0.6 UI eye; it closes at the plan's design target of +-2.5 ps a phase.
     - ``model`` bench (prints each term, ``tbudget_*`` and ``vbudget_*``); design runs at tt,
       ss and ff on the old training (commit ac915d7): timing margin 20.4/17.0/12.6 ps, voltage
       margin 280/285/164 mV, JTOL 3.59/3.28/4.25 UIpp (model); CI run of 2026-12-21 on commit
       3273698 with the new training: 18.5/16.4/12.6 ps, 275/283/164 mV, JTOL 4.06/3.25/4.22
       UIpp (model). ``tests/test_budget.py`` (the
       worst phase in both orders, the allocation without seeds, a missing term fails, the 4e
       term) and ``tests/test_jtol.py``.
   * - T4
     - The transistor lane never ran the chip's acquisition: it overrode the acquisition Kp to 2,
       started in phase after the alignment run and compared from update 8, inside the 32-update
       gear while the acquisition Ki still pulled the integrator in. Its ``phase_pkpk_ui`` (0.202
       at tt, +0.110 UI of drift while the fine code moved 146 to 141.6) was a pull-in figure.
     - major
     - The lane releases the loop from training's locked code at the registers' tracking gains
       (Kp 2 LSB, Ki 1/16 LSB, no gear), in phase after the alignment run, and compares 1016 bits
       from the first of updates 0 to 4 from which the phase measured at the ck0 edges lies
       within +-0.1 UI of its drift line over the compared words. It fails when none does, and
       prints ``start_update``, ``phase_at_start_ui``, ``phase_pkpk_ui``, ``phase_drift_ui``,
       the latency and ``harness_swing_ui``. ``make acquire`` runs the lane from fcal's code,
       half a UI off, at the reset gains at tt and ss.
     - ``tests/test_measure.py`` (``settled_start``: a known step, a late settle, a band in both
       signs, never settled). Acquisition runs (Acquisition on transistors): settled at update 34
       at tt and 28 at ss, 0 errors in 1016 bits each. The tracking start from the old
       training's 146 at tt did not settle (every vote down, a 0.29 UI walk); from the present
       training's 143 it settled at update 0 with 0 errors in 1016 bits and 0.079 UIpp against
       the harness's 0.135 (design run of the lane at tt on this commit's code, schematic). The
       CI run's figures are in the README.
   * - T5
     - Nothing detected or left a latched ring. A symmetric power-up started it, but an
       asymmetric start (an operating point, a faulted DAC at ss) reached the common-mode latch
       and stayed there; fcal then counted zero and ended at band 31 with its error set, and the
       ck0 domain's resets needed ck0.
     - major
     - A kick input on ``lw_dco``: while it is high, 4-fin NMOS devices pull php7 and phn0 low,
       so cell 0 drives php0 high itself and the ring stops with cell 0's outputs apart. The other
       fourteen phases carry the same 4-fin device with its gate off, so the sixteen phases see
       one load (the ring is 1.1 % slower for them at tt). The logic pulses the kick at power-up
       and again when fcal sees no ck0 edge (B4).
     - ``dco_start`` bench at every corner: power-up from 0 V with no ``.ic`` at band 0 fine 0
       and band 31 fine 511, the kick released 30 ns after power-up, and release from the latch
       (``.ic``) after a 2 ns kick, with a delvtrand seed on the ring's devices. ``start_ns``, a
       row of the project's own (at most 20 ns): 0.756/0.927/0.735 ns at tt/ss/ff (the CI run,
       schematic). With the kick held low the latch stays (8 mV differential over 11 ns at tt),
       so it is the kick that leaves it. ``tests/test_dco_start.py``.
   * - T6
     - CI's cost: the clean-clone run of the corners lane took 90.5 minutes and 22,843 CPU s on 8
       cores. The training (39 ring transients and 131 ns of ring, 85 % of its 1,050-1,200 CPU s)
       ran in the lane bench and again in the model bench at every corner, the training fault
       reran the model bench at every corner and was not caught at ss (the bench stopped on a
       ring run that found no period).
     - major
     - The training's DCO table from bands 0, 8, 16, 24 and 31 and the two that bracket 1.6 GHz
       at mid fine, the other bands from a cubic in 1/f, and five fine codes stepped in one run
       at the nearer band after a 3 ns start, each timed two periods after its step, with the
       sixteen phases; the fit band's entry is the fit line at mid fine. A ring that does not
       oscillate, or a fine line that does not rise, is reported as no lock (``lock_us`` 1000).
       The ring runs still start from their operating point (B5).
     - ``tests/test_ring_runs.py`` and ``tests/test_logic_exports.py`` (the cubic against a known
       1/f law, the stepped run's timing on a synthetic waveform, a dead ring and a flat line).
       CI run of 2026-12-21 on commit 3273698: 7 or 8 ring runs and 40-45 ns of ring, the
       training 316-346 CPU s, the model bench 465-467 CPU s, band 18/23/16, CTLE code 12 and
       lock 40.07 us as before; 59 minutes and 14,338 CPU s in all; ``fine_dac_bits_training``
       caught at tt, ss and ff; a second run on commit 20f8e4d took 42 minutes and 10,738 CPU s
       with the same figures (README, CPU time).

Review of the changed plan (B1-B5)
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Widening the 8-bit fine range to the 18.7-21 % of f that temperature needs would double the
       LSB, the dither at Kp 2 would reach 0.22-0.25 UIpp and the timing budget would not close;
       one temperature coefficient cannot cancel both ss's 1.2 % and ff's 7.2 %. The fine-DAC
       fault (MSB at bit 6's size) would leave 75 % of a wide range and move no row.
     - major
     - A 9-bit fine DAC at the same LSB: bit 8 is a stack of sixteen 256-fin devices with its
       steering, the pedestal is 369 fins (400 before) so that fine 256 sits near the old mid
       current, and the dump diode 192 fins. fine[8:0] runs through the loop filter (9.8 fixed
       point, clamp 0..511), fcal (nine fine steps from 256, re-band outside 26..485), the
       registers, the co-simulation vector, the model's export and the lane. The fine-DAC fault
       wires the bit stacks from bit 3 up to bit 0's switch, so the six top bits steer nothing.
     - ``dco`` bench in the CI run (schematic): fine range 24.3/19.7/27.1 % of f and mean LSB
       0.042/0.035/0.046 % of f at tt/ss/ff, so the loop's UI a LSB an update is unchanged; the
       lane settled within 0.85 LSB of the model ring's code at every corner. The fault: the dco
       bench's ``temp_spare_pct`` -127/-111/-199 % at tt/ss/ff in the CI run of commit 16ffab4, after
       the dead-ring check (``fine_dac_bits``) and the
       training reports no lock at every corner (``fine_dac_bits_training``, the fit line 37 to
       9,400 LSB off its band's run); both caught in the CI run's fault stage.
   * - B2
     - ``temp_spare_pct`` judged at the one code placement that each corner's simulation gives
       would pass designs that slip (ff with F 17 %: 14.7 % of F spare at mid + 1.2 %, 0.6 % at
       mid - 1.2 %).
     - major
     - The row places the locked code at the worse of mid +- (B/2 + 0.2 % of f), B the measured
       step between the two bands fcal compares, in codes by the sweep's mean LSB, and adds the
       measured drift in codes to the other end of 0 to 85 C (both ends at tt).
     - ``dco_measure.temp_spare`` and its tests in ``tests/test_dco.py`` (a known drift and step,
       both placements, both directions of drift, a flat span, garbled input); the ``dco`` bench
       prints each part (drift, B, the placement, the spare at each end).
   * - B3
     - The ring is slowest at ss and 0 C, not at 85 C: f(band 31, fine 255) = 1.608 GHz at ss and
       85 C would be 1.589 GHz at 0 C, and the header's V_DS falls to about 0.093 V cold.
     - major
     - The band span covers ss at 0 C to ff at 85 C; the ``dco`` bench prints V_DS and f(band 31,
       fine 511) at ss at both 0 and 85 C. With the 9-bit DAC no resize was needed.
     - ``dco`` bench at ss in the CI run (schematic): f(31, 511) 2071 MHz at 0 C and 2066 MHz at
       85 C, V_DS 0.173 and 0.180 V; band 0 fine 0 at ff and 85 C 1154 MHz (a ``dco_freq`` deck
       run before the kick's dummies). At the crossed corners ss at 0 C and ff at 85 C the dco
       bench meets ``dco_fine_spare``, ``temp_spare_pct`` (35.85 and 12.00 %) and
       ``dco_phase_spacing`` (Crossed corners).
   * - B4
     - A kick held by the power-on reset would keep ck0 dead through the ck0 domains' reset, so
       the ck0/2 divider, vote, loop filter, checker and fcal's ck0 counter would leave reset
       unreset, and a ck0 counter cannot see a dead ring.
     - major
     - A start-up sequence on refclk (``lw_startup``): the kick is high on refclk edges 1 to 4
       after the refclk domain's release; every ck0 flop takes an asynchronously asserted reset,
       released by ``lw_rstsync`` on ck0 three refclk cycles after the kick ends. fcal watches
       bit 5 of a ck0 counter through two refclk flops for 16 refclk cycles; with no edge it runs
       the sequence again (STATUS bit 14) and on a second dead window reports the error (STATUS
       bits 15 and 2).
     - ``reset`` bench (Icarus): ck0 held still while the kick is high, 0 of 36 output bits
       unknown. ``tb_startup`` (``tests/test_rtl.py``): the kick lasts 4 refclk cycles and the
       ck0 domains are released 3.07 cycles after it ends. ``logic`` bench cases
       ``ring_starts_after_second_kick`` (lock in 42.08 us, STATUS 0x4002) and
       ``ring_never_starts`` (the error 0.46 us after the start).
   * - B5
     - The CPU budget did not close: a ring run of a few ns is shorter than a start from power-up,
       the fast lane bench was over 50 minutes even with a training of 300 CPU s, and the new rows,
       the flow and the wire-load bench would bring CI to about 22,400 CPU s.
     - major
     - The training's ring runs are timed as CI runs them, started from their operating point
       with no ``.ic`` and the kick low. The ``dco_start`` bench shows the ring leaving both
       power-up and the latch with the kick at every corner (T5), so no chosen start hides the
       latch. The lane's transient is 95.4 ns (at most
       4 updates of settling, it was 8) and its separate operating-point try is folded into the
       alignment run. The budget that must hold: the fast lane bench under 55 minutes, the fault
       stage under 10, CI under 70 minutes and 20,000 CPU s with the flow and the wire-load
       bench in.
     - CI run of 2026-12-21 on commit 3273698 (README, CPU time): 59 minutes of wall and 14,338
       CPU s (user), the spec stage 3079 s with the fast lane bench its critical path (training
       346 CPU s, alignment run and deck 2551), the fault stage 417 s; on commit 20f8e4d 42
       minutes, 10,738 CPU s, the fault stage 298 s. With the flow and the wire-load bench in,
       the clean-clone run on commit 02816bf took 47 minutes of wall and 13,238 CPU s (user),
       the spec stage 2153 s and the fault stage 627 s, 27 s over its 10 minutes, as the flow's
       fault reruns the whole flow (613 s of wall); the run on commit 390a9b2 took 47 minutes,
       13,953 CPU s and a 582 s fault stage.

Review of the line rates and the ring's matching (M1-M5)
--------------------------------------------------------

The review of the line-rate mode (rates from 1.25 to 12.8 Gb/s with oversampling m = 1, 2, 4 and
8, Lewvane architecture, section 7), the ring cell scaled for matching and the lane's supply pins
by domain. The line-rate mode is built in the logic, the firmware and the model, and runs on
transistors at tt at 10.3125 Gb/s and at 6.4 Gb/s (M2).

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - At m = 4 and 8 a 16-bit demux word keeps 16/m bits, many of PRBS7's short windows are
       constant, and a window holds far fewer transitions than the checker's least count, so
       the CTLE search would pass no code on clean data.
     - critical
     - The kept bits are packed into 16-bit words before the checker, the search and the trim;
       the window and the least count are counted in kept bits.
     - ``lw_rate`` packs 8/m kept bits a word into 16-bit words for ``lw_prbs7chk`` and
       ``lw_trim``. ``tb/rtl/tb_rate.sv`` (``tests/test_rtl.py``) checks the packed words against
       PRBS7 at m = 2, 4 and 8. The ``logic`` bench trains on clean data at 6.25, 3.125 and 1.25
       Gb/s (m = 2, 4, 8) at 0 and +-100 ppm with 0 PRBS7 errors in the lock check, and at each m
       an idle line ends the search with too few transitions and a stuck D<0> fails the training
       with the loop held (row ``logic_cases``, RTL on the model).
   * - M2
     - Two more transistor lanes in CI (10.3125 Gb/s, and 6.4 Gb/s at m = 2 with 1016 bits)
       would bring CI to about 24,400 CPU s, the m = 2 lane its critical path.
     - major
     - The m = 2 lane compares 508 bits; both lanes go in CI only under 70 minutes and 22,000 CPU
       s, otherwise the m = 2 lane is a recorded make target.
     - CI's CPU was already over its budget (``own:ci_cpu``), so neither lane is in CI. ``make
       lane-rates``: 0 errors in 1016 bits at 10.3125 Gb/s (commit b98f024) and in 508 bits at
       6.4 Gb/s at m = 2 (commit 4c23101), both at tt, transistors with the RTL loop; the README's
       lane table and CPU time.
   * - M3
     - A decimated detector ahead of the vote would sit on the loop's tightest path, and
       registering it at every rate would raise the loop latency past 3.75 ns.
     - major
     - At m > 1 UP and DN come from the registered word, one cycle later; nothing new ahead of
       the m = 1 vote; the flow is rerun with the rate logic.
     - At m > 1 ``lw_rate`` registers each word's count and the vote over a pair, which
       ``lw_loopfilter`` takes through a strobe branch of its own, so the path from ``up`` and ``dn`` through ``lw_vote`` is
       unchanged. The ``tb_loopfilter`` bench checks that branch. At 12.8 Gb/s every ``logic``
       bench figure, the loop latency among them, is the same as before the rate logic (RTL on the
       model). The ``flow`` bench runs with the rate logic in the CI run.
   * - M4
     - The phase step of a fine LSB is about 0.0064/m UI at any ring frequency while the slew in
       UI/us falls with f, so one set of gains does not give 3x slew margin and the budget's
       dither at every rate.
     - major
     - Kp, Ki and the gear set per rate for a jitter tolerance of 0.5 UIpp at 2 MHz x R / 12.8
       Gb/s with 3x slew; the timing budget closes in ps at the swing that follows.
     - ``model/lewvane/rates.py`` sets Kp 3 (Ki 24, the gear 32 m) at every rate but 12.8 Gb/s,
       the least Kp with a slew margin above 3 at every corner. The ``model`` bench prints the
       eye, both budgets and the jitter tolerance at 10.3125, 6.25, 3.125 and 1.25 Gb/s at tt, ss
       and ff (rows ``r10g3125_jtol``, ``r10g3125_timing_margin``, ``r10g3125_voltage_margin`` and
       the same for the other rates). ``tests/test_rate_table.py`` holds the firmware's table to
       the model's (datasheet, Line rates).
   * - M5
     - fcal's count windows resolve 606 ppm at 1.289 GHz, 400 ppm needs a fine window past the
       8-bit field, one count register cannot serve both windows, a re-band at a long window
       passes the time-out, and the register map is full.
     - major
     - A fixed-point ratio register that scales both windows, a fine window of at least 204
       refclk cycles at 1.2288 GHz, a time-out that follows the windows, a larger register map.
     - FCAL_RATIO (5.11) is added up once a gate cycle into the target of either window; the
       firmware's fine window holds 2,560 counts (199 to 206 refclk cycles below 1.6 GHz);
       FCAL_TIMEOUT counts slots of the longer window and 16 cycles; RATE and FCAL_RATIO sit at
       addresses 16 and 17 of a 5-bit map. The ``logic`` bench prints fcal's error against the
       rate's ring frequency at each rate (-165 to -45 ppm), and the firmware tests check the
       rate table, a rate out of the ring's reach and a rate change while locked at each corner.

The review found the ring cell scaled by two sound (the ring's share of the worst seed's phase
error to about 3.7 ps, the ratios of kick, keepers and headers kept, the same device count) and
the energy at that scale about 0.7 mW higher. Both are now built. The ``dco`` bench with the
scaled cell reads a worst phase error of 3.26, 2.86 and 3.93 ps at tt, ss and ff (seed 8), under
the 4.0 ps of the design target at every corner, with ``fine_spare_pct``, ``temp_spare_pct``,
the supply pushing, the top of the range and the header's V_DS met (attempt 7 of "Phase spacing
of the sampling clocks: attempts"). The ring with its fine DAC draws 1.07, 1.03 and 1.11 mW at
the 1.6 GHz code against 0.79, 0.77 and 0.82 mW before (the fine DAC's current is unchanged). The
lane's supply pins by domain are built in ``lw_rx``, and the ``lane`` bench prints each domain's
power at every corner (datasheet, Power by domain).
