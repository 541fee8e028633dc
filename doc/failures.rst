Design failures
===============

Each design failure met while building the lane: what failed, its cause, its fix. Figures are
from schematic (transistor) runs in ngspice unless a line says model.

Channel and driver
------------------
- Ladder with scaled L and C but the line's R and G: pulse error about 17 %, gain several dB off.
  Cause: the same loss in a much shorter ladder moves its impedance off 50 ohm, and a
  frequency-dependent capacitance does not fit a short ladder. Fix: skin (series R-L) and
  dielectric (shunt R-C) branches built from one loss function, scaled by L and by C, which
  keeps the lossy ladder at 50 ohm (the Heaviside condition).
- The fit's first guess was garbage and the bounded refinement produced NaNs. Cause: the phase
  of S21 unwrapped on a log grid, where the 3 ns delay jumps more than pi between points. Fix:
  take the nominal delay out before unwrapping; fit only the small residual delay.
- Driver PWL times written to 6 digits rounded edges by up to 0.5 ps near 120 ns (a small
  pattern jitter). Fix: 12 digits, with a test on the edge times.

Front end
---------
- ``ctle_boost_high`` at ss 85 C: 15.66 dB, below 16 (R0 = 530 ohm, 28 fF unit). Cause:
  degeneration factor gm Rs / 2 only about 2.4, and gm falls when hot. Fix: R0 = 900 ohm
  (factor about 5) and a 24 fF unit: 26.4 dB at ss 85 C.
- CTLE 3.51 mA and buffer 1.70 mA with tails sized at 4.8 uA a fin. Cause: stages 2, 3 and the
  buffer see a higher input common mode, so their tails sit at V_DS 0.18-0.23 V and carry more.
  Fix: tails sized by simulation (90 fins a side, buffer 264).
- Stage 1 tail V_DS 0.085 V at ss 0 C. Cause: 0.40 V input common mode under the V_GS of a
  160-fin pair. Fix: 240-fin pair, 0.096 V (still under the 0.10 V budget; closed below).
- ``ctle`` deck: ``ac lin 2`` left the response a scalar, and a ``meas ... when`` for the peak
  never crossed. Fix: ``ac lin 3`` indexed at [2]; an index search over the AC vector.
- With junction areas on every device, stage 1's tail still had 0.096 V at ss 0 C, and stage 2's
  output common mode fell to 0.447 V with ff devices at 85 C (both at 0.665 V, rscale 1.15).
  Cause: stages 2 and 3 see a higher input common mode, so their tails draw more current and
  their loads drop more. Fix: 320-fin pair and 350 ohm loads. The frontend_ac deck at 0.665 V and
  rscale 1.15, with tt, ss and ff models at 0 and 85 C (schematic, transistors), gives output
  common modes of 0.450-0.488 V and tail V_DS of at least 0.107 V. Above 0.665 V or with rscale
  0.85 stage 1's output sits above 0.52 V (0.528 V at tt, 0.534 V at ss 0.665 V rscale 0.85 0 C,
  0.582 V at ff 0 C), because the resistor loads' drop does not follow the supply.
- The ctle bench and the model's AC run loaded the buffer with sixteen samplers whose clocks
  were low, about half the lane's load (design review L4). Fix: eight samplers precharging and
  eight evaluating after a decision, the time average of the lane's clocks. The buffer's
  bandwidth falls from 20.7 to 15.8 GHz at tt (frontend_ac, code 20, transistors, both loads);
  the CTLE's least and greatest boost moved by less than 0.03 dB (ctle bench, ss 85 C).
- An evaluating StrongARM at 0 V differential has a balanced operating point, which an AC run
  would linearise instead of the decided latch. Fix: ``.nodeset`` on the evaluating samplers'
  outputs; the ctle bench counts the samplers that kept their decision and fails both rows if one
  did not, and the model's AC run raises.
- The planned CTLE fault, the cap bank's MSB switch gate tied off in lw_ctle_stage, is not
  caught: the ctle bench's greatest boost falls from 27.7 to 19.9 dB at ss 85 C and to 20.5 dB at
  ss 0 C, still above 16 dB (``signoff sim ... ctle`` on a patched copy, transistors): the
  bank's three lower units alone give that much. The [[fault]] is another real slip, R0 written
  at its least-boost value (300 ohm): 11.8 dB at ss 85 C.
- Front-end offset, not fixed: seeded threshold mismatch in the three CTLE stages and the buffer
  (frontend_offset bench, 32 seeds, transistors) gives an offset sigma at the sampler bus of
  16.5 mV at code 0 and 9.1 mV at code 26 at ss 85 C (22.4 and 11.8 mV at tt), against the
  samplers' own 3.1 mV. Referred to the pads it is 2.1 mV at code 0 and 6.8 mV at code 26
  (ss 85 C): at the high-boost codes the DC loss of the first stages lets the later stages'
  offsets through. Most of it is the split tails' current mismatch: with delvtrand on the tails
  alone the same seeds give 8.7 mV at the bus at code 26 and 12.5 mV at code 0 (the input pairs
  alone 3.2 and 9.0 mV; the switches none), in a one-off run of the bench's deck at ss 85 C. The
  voltage budget's 4 mV at the sampler input does not hold without an offset trim (design
  review S1).

Sampler
-------
- First offset estimate too low: the NMOS latch counts about 0.5 at the input, not 0.2, so the
  first sizing (pair 16, latch 6) gave about 4.6 mV against the 4 mV target. Cause: the latch
  cascodes the pair while its drains fall, and the 20 nm devices' low output resistance carries
  the latch's threshold to the pair; a stronger tail makes it worse. Fix: pair 32, latch 12,
  tail 8 fins: 3.3 mV sigma by hand estimate from measured single-device sensitivities.
- The deck's clock edge was 5 ps (20-80 %) at the pin, faster than the converter gives. Fix:
  30 ps ramps into the kit inverter: 6-8 ps at the pin; resolve moved 0.5 ps.
- The offset search of sampler_mc at ff: eight identical nominal samplers in one deck, each
  with its own bisection, came out between -1.8 and +1.9 mV (tt: -0.3 to +0.2 mV), while one
  deck of 25 nominal samplers at fixed inputs 0.25 mV apart gave a single monotonic threshold
  (near +0.9 mV). Cause: not found; the result depends on the time steps that the other
  samplers' decisions set. Tighter tolerances (reltol 1e-5, chgtol 1e-18), trtol 1 and 0.5 ps
  steps did not change it; 0.2 and 0.1 ps steps brought six of eight within 0.2 mV, with
  outliers at -0.8 and -1.4 mV. At ss 0 and 85 C the same test agrees within the search's
  0.078 mV. Not fixed: the bench judges its row at ss only, and its nominal-copy check stops
  the run at ff.

Clock path
----------
- Ring at 830 MHz at band 16 (target 1.6 GHz). Cause: band capacitors far above the node's own
  1.4 fF with 2-fin devices. Fix: 16-fin inverters, 0.5 fF band unit, fixed node capacitance.
- Band LSB unusable: caps a few times the 0.15 fF wire load on each switch node, which swamps
  the on/off difference. Fix: band unit of 0.5 fF or more, fixed capacitance for the span.
- Fine range only 2.8-5 %. Cause: the cell supply node rode up to vdd (fixed header too
  strong, decoupling too small), so the current did not set the frequency. Fix: 2-fin fixed
  header, 3-fin fine header, 40 fF on the node.
- DAC current 195 uA at full code with 8-high unit stacks. Fix: 16-high stacks.
- The ring's operating point failed under the sign-off tool ("timestep too small"; gmin and
  source stepping failed). Cause: the default sparse solver on the ring's symmetric point. Fix:
  ``.options klu``.
- Fine range 16 % of f and uneven. Cause: a 3/8 mirror of a small pedestal, the 3-fin header far
  in overdrive. Fix: 16-fin diode, 4-fin header, 112-unit pedestal: 10.7 %. The LSB is still
  1.7:1 uneven (0.85 to 0.51 MHz), because the cell supply node rises with current.
- Band plan off centre (band 0 at 2867 MHz) and steps not binary: the fixed 0.15 fF wire load on
  each switch node shrinks the small bits. Fix: capacitors solved for equal effective steps.
- 1.6 GHz out of reach at ff: the ring spreads 2.29:1 from ss to ff at a fixed band. Fix: fixed
  load 9.9 fF and a band span of 2.58:1 (wider than the plan's 2.33:1); 1.6 GHz sits at band 13
  at tt.
- With junction areas the ring ran at 1435 MHz at band 13, fine 128 (tt, the training deck of
  ``model/lewvane/blocks.py``, schematic), and it followed its supply at 0.22 %/mV. Cause: the
  extra drain capacitance, and a fixed header whose gate sat at vss. Fix: every cell's current
  comes from a header that copies the fine DAC's diode, and the ring was re-centred.
- With the headers fed from the DAC, the cells' supply sat at 0.55 V at ss (16-fin inverters),
  0.11 V under vdd, and at the top code the header would leave saturation. Cause: the ring core
  was too weak for its current. Fix: 32-fin inverters and less fixed capacitance, so the same
  current runs the ring near 0.47 V.
- Fine range 25 % of f (1.3 MHz a code) with a 250 uA pedestal: the 255 codes were a third of the
  DAC's current. Fix: 600 uA pedestal, the headers copying 1/13 of the diode each: 10.9 %,
  0.63 to 0.66 MHz a code (``signoff sim signoff/lewvane.toml dco --corner tt``, schematic).
- The ring did not start in seeded mismatch runs: the operating point (after gmin stepping) put
  alternate cells with both outputs low and the others near 0.31 V, and the transient stayed
  there. Cause: each cell inverts its common mode, so eight cells hold a common-mode latch; the
  quarter-size keepers do not break it. A run started in that state stayed there at tt with
  8-fin keepers, left it at tt and ff with 12 fins but not at ss, and left it at ss with 16 fins,
  where the ring ran 43 % slower (906 against 1584 MHz at band 18, fine 128, tt). Stronger NMOS
  keepers alone (16 fins over 8-fin PMOS) broke it at ss and tt but ran the ring at 686 MHz.
  Workaround: the dco bench holds cell 0 apart for the operating point; the latch is still a
  start-up hazard (pending).
- The loop's phase in the ss lane wandered 0.54 UIpp over the compared bits, in runs of ten or
  more updates of one sign, with the integrator about 2 LSB below the code at 1.6 GHz (lane run
  at the CI run's codes, schematic). Cause: every fine-code step that switched a bit stack on
  shortened one ring period by about 10 ps (0.13 UI), in either direction of the step, so the
  loop's real phase step was the glitch and not the code. An off stack fell to ground through
  its current source, and, switched on again, took its charge from vtune (an 11 mV dip, about
  100 ps long). A deck stepping the code between 124 and 128 every 1.25 ns at band 24, ss,
  showed it with ideal, simultaneous 15 ps edges on the code pins. Fix: each bit steers its
  current between vtune and a dump diode (the same two-high stack, 96 fins), so that its stack
  stays near vtune: the same deck then gives period steps of 0.7 ps, the code's own.
- The dco bench stopped at ff in its whole-clock-path phase runs, so neither dco row had an ff
  figure (CI run of 2026-12-20, clean-clone ``.ci/run``, schematic). At 4 ps steps ngspice
  reported "Timestep too small" in the nominal run at 2.24 ns and in seeds 1 and 3 at 1.85 and
  0.66 ns, then "incomplete or empty netlist" as it closed. Cause (inferred, as for the ff lane
  under Lane integration): the sixteen samplers decide in these runs, and at ff a 4 ps
  trapezoidal step is longer than twice a deciding latch's regeneration time constant. Fix: the
  phase runs alone take a 2 ps largest step, and the samplers' SR latches start on alternate
  sides (``.ic``), so that no SR latch starts at its metastable point. With both, every run
  reached its end at ff: worst of seeds 1..8 7.23 ps (seed 5), nominal 0.36 ps, fine spare
  42.2 %, and the bench took 1150 CPU s (``signoff sim signoff/lewvane.toml dco --corner ff``,
  schematic).
- On the second clock path (four-high headers, converters four times wider) the ff lane stopped
  at 10.9 ns with "Timestep too small" (training's codes band 16, fine 105, CTLE 12); the lane on
  the first clock path ran to its end. At the last time point a converter's ckb rose through
  0.55 V and the output of its lw_ckdist INVx2 fell from 0.79 V to 0.31 V in one 3.02 ps step.
  Cause: the ckb output stage had been doubled to 8 fins with the ck side, a fan-out of 1.5 into
  the kit INVx2, and its edge (7.6 ps rising against 11.0 ps) drove the kit cell's output 58 mV
  over vdd through its gate-drain capacitance, and the next step's Newton iteration diverged.
  Short decks of two converters and their dummies, fed the lane's own ring phases with the
  edges moved against the step grid, collapsed in 14 of 248 runs, and in none of 248 without the
  dummies or with main's converter (schematic). Fix: the ckb output stage is 4 fins again (0 of
  248), and the ff lane then ran to its end with 0 errors in 1016 bits (run ff1, training's
  codes). The ck side keeps its 8 fins, because its edges set the sampling phases.

- On the second clock path the lane's settled fine code lay 4.4 LSB below the training's at tt
  (141.6 against 146; 1.6 LSB at ss and ff; CI run of 2026-12-21 on commit cce04dc). Cause,
  found from the training's own decks run to 8 ns: the training timed one ring period 1.5 ns
  after the start, when this ring was still 0.01-0.08 % off its settled frequency (the five fit
  runs at tt read +1.29, -0.84, -0.62, -0.10 and -0.89 MHz off), and the export scaled the band
  table's separate mid-fine run by the fit's shape, so that run's error moved the whole fit band
  by about 3 LSB. Fix: the fit codes are stepped in one run from a 3 ns start, each timed two
  periods after its step (every period within about 0.015 % of settled), and the fit band's
  entry in the table is the fit line at mid fine. The model bench at tt on commit fd2a321 puts
  1.6 GHz at 142.45 with a worst residual of 0.043 LSB, and the training locks at 143.00
  (schematic block runs, RTL on the model). The lane's own check of it is the CI run (README).

- In the CI run of 2026-12-21 on commit cce04dc the fault fine_dac_bits_training was not caught
  at ss. With the faulted fine DAC (every bit stack above the LSB at one fin) the ring at band
  25, fine 112 stayed in its common-mode latch (php0 and phn0 both near 19 mV over a 10 ns rerun
  of the training's deck), that DCO run found no period, and the model bench stopped on the
  failed measurement, which counts as no catch. Cause: the training treated a ring that does not
  oscillate, and a fine line that does not rise, as errors of the bench. Fix: the training
  reports either as no lock (``lock_us`` 1000, the three runs' checks failed) and the model
  bench prints the figures it has. Model bench runs with the patch on commit fd2a321 read
  ``lock_us`` 1000 at tt, ss and ff (schematic block runs). The latch itself is still open
  (``signoff/pending``, dco_cm_latch).
- A fine-DAC fault that switched the top two bits' current to the dump passed the dco bench at
  ss (``dco_fine_spare`` 21.2 %, ``temp_spare_pct`` 14.2 %). Cause: the sweep at multiples of 128
  saw a flat line and one rising last segment, and the spares were counted to the ends of 0..511.
  Fix: the spares are counted within the run of codes over which the fine line rises, and the
  fault became a slip that also breaks the training's fit (the stacks from bit 3 up on bit 0's
  switch). On a flat segment the local slope had also given spares such as -16948 %. Fix: the
  sweep's mean step where a segment does not rise.
- With the 9-bit DAC the model bench stopped on the fine-DAC fault at every corner ("dco_band:
  frequencies not monotonic in band"), which counts as no catch. Cause: the five fit codes,
  eight apart, differ only in the lost bits, so they give one frequency 3 to 8 % above the band's
  own run at mid fine, and that line became the fit band's entry in the band table. Fix: the
  training reports no lock when the fit line at mid fine lies more than 4 LSB from the band's
  own run there (0.26 to 0.60 LSB on the healthy ring at tt, ss and ff).
- With the 9-bit DAC the ring's operating point failed under KLU at a few codes (tt, band 18,
  fine 254 and 255, with a 192-fin dump diode; fine 1 with 96 fins), which stopped the model
  bench's stepped fit run. Cause: not found; the symmetric operating point of the ring is
  fragile. Fix: a ring run whose operating point fails under KLU is run once more with the
  sparse solver, which converges there.
- A kick that pulled php0 up through a 16-fin PMOS from vdd did not hold it: php0 fell to 0.11 V
  with the kick held (tt, band 0, fine 0, power-up). Cause: with the ring stopped the cells draw
  no current, their supply nodes rise to vdd, and php7 drives cell 0's 32-fin pull-down at full
  gate. Fix: the kick pulls php7 and phn0 low, so cell 0 itself drives php0 high.
- Kick devices of 2 fins (half the load) held the ring apart, but the frequency decks' operating
  point then failed (gmin and source stepping) at fine 0 in a 24-code sweep at tt. Cause: not
  found. Fix: 4-fin devices and dummies, which converged at all 24 codes at tt, ss and ff.
- A level file with ``M`` devices stopped ngspice with "incorrect model type". Cause: a level
  is included as written, and only the sign-off tool's netlist of the leaf cells renames ``M``
  devices for the OSDI models. Fix: the kick's devices in ``lw_dco`` are written ``NM``.
- With the fine-DAC fault the dco bench printed a temperature spare of -99051 % at tt. Cause:
  the run at 85 C and fine 0 never oscillated (the differential output stayed within a few uV
  of 0 V for 3.1 ns), and the period measurement took two noise crossings 11 ps apart for a
  period of 89 GHz. Fix: every DCO frequency run also measures its differential swing after the
  start-up and reports a dead ring below 0.2 V pk-pk; the temperature spare then places that end
  from its mid-fine run, which oscillated.

Retimer and detector
--------------------
- The kit-cell tdet deck ran over 15 CPU minutes at tt and did not finish. Cause: about 2,400
  transistors of extracted kit cells, on the default solver, with sixteen sample edges a period
  holding the step small. Fix: hand-written TSPC blocks (see Lane integration) and a walk of 8
  words carrying 3-6 transitions each (all 32 direction-position pairs, 7.4 ns): 71-93 CPU s.
- KLU reported a singular matrix at the devices' internal thermal nodes and the TSPC flops'
  dynamic nodes had no DC path: the operating point failed. Fix: ``rshunt=1e9``.
- The detector's flops had almost no hold margin at ff. With the blocks of commit ab8f019 the
  ``tdet`` bench (``signoff sim signoff/lewvane.toml tdet --corner ff``, nominal, transistors)
  gave 0.9 ps between y settling and the next word reaching x, and when eight d flops
  evaluated on one edge the y of ``fd7`` stopped at 0.20 V (27 % of vdd) while its x fell. The
  walk alone had passed, because none of its words made more than a few flops of a group
  evaluate together.
  Cause: lw_retime's next word reaches a detector flop's x about 16 ps after ck0, while its y
  is still falling through a stage-2 foot shared by eight flops. Fix: a foot per flop (2 fins
  in lw_tdet, 1 fin in lw_retime, whose slower ck0 column also delays the next word) and an
  inverter after each pass-gate XOR (now XOR, then inverter), so every detector input passes
  one gate after lw_retime's output. Same bench after the fix: 18.2 ps nominal, 17.6 ps with
  mismatch seed 1, both at ``fn7``.
- r8..r15 were the ck0 flops' dynamic nodes and drooped while ck0 was low. The first fix, two
  inverters after each, left the d flops fed from r9..r15 with 16.7 ps of hold margin against
  21.6 ps for r1..r7 (``tdet`` bench, ff, nominal). Cause: a TSPC flop's output falls at the
  clock edge itself when y stays precharged, one y evaluation sooner than it rises, and the two
  inverters passed that early edge on. Fix: phases 8-15 are inverted at their input (before the
  ck4 flop) and once at the output, as phases 0-7 are; the device count is the same.
- The first command bench read samples of 2-8 V after the last word. Cause: ngspice's ``pwl()``
  in a B source extrapolates its last segment past the last point. Fix: a last point far beyond
  the run, and samples beyond the rails count as errors.
- The ``tdet`` run with mismatch seed 2 at ff stopped before its first point ("timestep too
  small" at the initial timepoint, node ``xret.a0a``), and the bench exited 1. Cause: the
  operating point failed under KLU (the same seed's operating point converged with
  ``.options sparse``). Fix: the runs start from ``uic``. The words begin with zeros, so every
  flop holds a clean state before the first compared word.
- The hold margin depends on the time step: 8.7 ps at 5 ps steps and 10.6 ps at 2 ps for one
  version of the fix, 14.3 ps at 2 ps and 14.6 ps at 1 ps for the next (``tdet`` bench, ff,
  nominal). Fix: 2 ps steps at most, at about 200 CPU s for the 16-word run.

- In the lane the detector's outputs stood at 0.37-0.39 V, between the logic's input thresholds,
  just before the ck0 edge on which the logic takes them (a 1 at the end of its cycle, tt and ss,
  ``signoff sim`` of the lane). Cause: in every TSPC flop of lw_tdet and lw_retime the output's
  pull-down stack had the data device next to the output; while ck was low, y precharged high
  and connected the output to the stack's discharged inner node, and the unloaded output shared
  its charge with it. The ``tdet`` bench did not show it, because it reads the outputs at the
  edge with the logic's load. Fix: the clock device sits next to the output, so it isolates the
  output while ck is low; the lane's words then read 0.72 V and 0 V (tt), and the ``tdet`` rows
  still hold (hold margin 29.9 ps at tt, 43.3 ps at ss).

Loop logic and co-simulation
----------------------------
- Two d_cosim instances in one ngspice run crashed it (exit -11), even with different
  libraries. Cause: the Verilator shim keeps its state in statics. Fix: one instance a run; the
  co-simulation deck runs its cases as successive releases from reset.
- dac_bridge driving kit buffers stalled the transient (8 fs steps). Cause: XSPICE bridges next
  to BSIM-CMG cells under ngspice's default sparse solver. Fix: ``.options klu method=gear`` and
  200 ohm between each bridge and its buffer.
- A true 800 MHz clock domain could not be reset cleanly (the divider held in reset stops its own
  clock, and the integrator start needs an asynchronous load). Fix: all logic on ck0, the
  divider's output used as an enable.
- The logic bench's first nominal run read band 16 and fine 128 after fcal, where the model's
  DCO wanted band 9 and fine 116 (development export). Cause: fcal and the CTLE search raised
  done on the same refclk edge as their load pulse, one cycle before the registers held the
  result, so a read that followed done saw the old codes. Fix: done rises on the cycle after
  load.
- The loop's latency is over its budget of 3 updates (3.75 ns): the logic bench measures 6 to 7
  ck0 cycles from the start of a sampled DCO period to the fine code (3.75 to 4.4 ns at
  1.6 GHz; ``signoff sim signoff/lewvane.toml logic``, model export at tt), 3 of them in the
  retimer and detector and 3 or 4 in the logic, where the older word of each demux pair waits
  one more cycle. The same bench's tracking swing is 0.154 UIpp against the plan's 0.084.
  Fix: the vote is combinational and reads the word pair as it arrives (the live word and the
  older one held in ``lw_demux``), so the loop filter registers fine on the edge that loads the
  demux's 16-bit words: 4 and 5 cycles, tracking swing 0.133 UIpp (logic bench), and
  3.19-3.22 ns in the lane at tt, ss and ff (CI run of 2026-12-21 on commit cce04dc). The vote's
  path from lw_tdet's outputs is the logic's tightest; a first synthesis estimate at the slow
  corner (no placement) missed 625 ps by about 150 ps, as the loop filter's own path already did
  before the change, which the flow must close.
- The harness's first word pipeline handed lw_digital the word of period n - 2 after ck0 edge n.
  Cause: the pipeline was popped before it was read. Fix: the word of period n after edge
  n + 3, as lw_retime (edge n + 2) and lw_tdet (edge n + 3) deliver it.
- On the model's export of the present ring at tt the harness's training failed at once: fcal
  ended with its error flag (status 0x0006) on band 16, where the nearer band is 19, and the lane
  got no codes (logic harness, model). Cause: the ring is fastest at band 31, because a set band
  bit takes its capacitor out, while fcal, the harness's lane model and the logic bench's export
  case were written for band 0 fastest. Fix: fcal's band search finds the highest band whose
  count stays below the target and keeps the nearer of it and the band above, a fine code below
  13 re-bands one band down and above 242 one band up. The harness builds its band tables rising
  and refuses an export whose bands fall, and the export case was regenerated from the ring's
  runs at tt. fcal then gives band 19, fine 102 at tt, band 24, fine 126 at ss and band 15,
  fine 107 at ff (logic harness, model exports of the ring).
- The case with the lane's ring 4 LSB slower than the model's slips a cycle after release at tt
  and ss (phase swing 0.989 UIpp and 37 of 25600 bits wrong at tt,
  ``signoff sim signoff/lewvane.toml logic``, model). fcal's fine code lies 1.35 LSB below the
  1.6 GHz code at tt (102 against 103.35), so the loop starts 5.35 LSB from the lane's code, more
  than the acquisition gear pulls in before tracking: with Kp 8 holding the phase, the
  integrator closes a frequency error as exp(-n Ki / Kp), to about 2 LSB after 16 updates at
  1/2 LSB, while tracking at Kp 2 holds at most about 3. Over 20 seeds of the two 4 LSB cases
  (logic harness, model exports at tt and ss) the gear of 16 updates at 1/2 LSB failed 17 of
  80 runs, 24 updates 3 of 80, 32 updates 1 of 80, and 32 updates at 1/4 LSB none. Fix: the
  reset values are a gear of 32 updates at Ki 1/4 LSB (GAIN_I 0x4010, GEAR 0x0020), and the
  lane runs the loop with them; the logic bench passes all 11 cases on the exports of tt, ss
  and ff.

Logic layout
------------
Figures in this section are from the logic's RTL through the kit's stock OpenROAD flow (``flow``
bench: routed, extracted, kit Liberty, 5 % derate), not from ngspice.

- With the platform's full-adder map, the loop filter's update missed setup by 522 ps at SS.
  Cause: the integrator's 17-bit add and the gear's compare became ripple chains of about 30
  kit adder cells. Fix: no adder map, so abc maps the adders for delay (-104 ps left).
- The vote into the loop filter and the PRBS checker's count stage missed setup at SS by 104 and
  52 ps. Cause: in one ck0 cycle after the detector's 47 ps clock-to-output, the loop counted
  sixteen UP and sixteen DN bits, compared them and selected the next integrator, with the gear
  compare and the gain select on the same path; the checker counted a word's error bits and
  added them to a saturating total in one cycle. Fix: ``lw_demux`` counts the older word's UP
  minus DN as it takes it, the checker registers its word counts before it adds them, and the
  loop filter registers the gear and its gains a step ahead of the update that uses them. Every
  update's vote, gain and code stay on the same ck0 edge (the ``logic`` bench's log is
  unchanged); setup +23.5 ps at SS ("Setup slack of the routed logic: attempts").
- Hold repair puts two or three buffers (about 60 ps at SS) on each of d, up and dn. Cause: the
  detector's outputs reach the port 11.7 ps after the ck0 edge at FF while the logic's own
  clock tree is 57-73 ps long there. Those buffers lengthen the setup paths from the same ports,
  which is why the vote's path had to be cut rather than left for the repair.

Lane integration
----------------
- The lane deck stopped at "unknown subckt INVx2_ASAP7_75t_L". Cause: a command bench's netlist
  holds only the kit cells that its listed blocks use, and the clock inverters sat in the level
  lw_rx. Fix: a leaf block, ``lw_ckdist``, holds the sixteen kit inverters and ck0's second
  stage; the bench's fine-code drivers use a kit cell that it brings in.
- A first bring-up lane ran over 12 CPU minutes for 12 ns. Cause: ngspice's default sparse
  solver. Fix: ``.options klu`` in the lane deck.
- With KLU the lane still cost about 120 CPU s a simulated ns (over four hours for the lane).
  Cause: the 65 kit flip-flops of the retimer and detector, 24 transistors each in extracted
  netlists of about 100 nodes: 40 of them alone cost 50 s/ns (26 s/ns without the parasitic
  network); the BSIM-CMG model through OSDI costs about 10 us a device a Newton iteration.
  Fix: hand-written TSPC flops and pass-gate XNORs (634 transistors, no parasitic network).
- The operating point of the lane without the retimer failed ("timestep too small ... node
  iref"). Cause: the OSDI devices' internal thermal nodes have no DC path. Fix: ``rshunt=1e9``.
- The lane with the loop closed crawled at 10 fs steps from t = 0. Cause: each dac_bridge (an
  ideal source with 10 ps edges) behind 200 ohm straight onto a kit buffer's extracted input
  network. Fix: 5 fF at the buffer's input (a 1 ps RC); also ``set xtrtol=7``, since any XSPICE
  element otherwise cuts trtol from 7 to 1 for the whole circuit.
- The first closed lane at tt slipped a bit every 96 bits: its DCO ran at 1584.5 MHz at the
  fine code where first-cut training had found 1600.3 MHz (-1 %, 27 fine LSB), far beyond the
  loop's pull-in (Kp 2 LSB, Ki 1/16 LSB an update). Cause: the training's DCO deck lacked the
  0.15 fF wire loads that lw_rx puts on the phase and clock nets (a node of about 15 fF). Fix:
  the deck carries them; it now gives 1584.2 MHz at that code, as does the same deck with 16 real
  samplers and lw_ckdist. The lane has not been rerun since (CPU time).
- The d_cosim library was not found after its build. Cause: vlnggen names its output after a
  ``.v`` source; with ``.sv`` sources it writes ``.so``. Fix: the bench renames ``.so``.
- Steps above 2 ps made the time step collapse to 1e-23 s ("cause unrecorded"): 4 and 6 ps in the
  first 150 ps of the lane, 3 ps at 5.8 ns (a lane before the r0/r1 fix below). The lane ran at a
  2 ps maximum step with itl4 = 40. Later, with that fix, 3 ps ran an 8 ns timing deck at tt,
  then collapsed 11.1 ns into the whole tt lane and 26 ps into the ff lane; 4, 5 and 6 ps
  collapse within 33-112 ps ("trouble with node iref" or "cause unrecorded", with or without
  the XSPICE bridges, with or without 100 fF added on iref); trapezoidal steps of 3 ps collapsed
  at 4.4 ns at ff. Without the sixteen samplers (or with one) the ff deck ran at 3 ps; a 1 mV
  offset on their inputs did not help. The lane runs at 2.5 ps (14 ns at tt and ff without a
  cut, 19 % fewer time points than 2 ps), and at 2.5 ps the whole ff lane still collapsed, at
  14.6 ns, repeatably, while edge sampler 8 decided on data crossing zero. Not fixed. Likely
  cause (inferred from a one-sampler deck that shows it): a latch leaving its metastable point
  with steps much longer than its regeneration time, unseen by the step control, whose charge
  tolerance (1e-14 C, about 10 V on a 1 fF node) is far above the samplers' charges; a tolerance
  of 1e-18 C clears it in the timing decks but takes about four times the time points. The ff
  rows stay pending; the attempts and what was ruled out are in "The lane at the fast corner:
  attempts".
- The first clean-clone CI run of the whole lane failed after 6616 s. Its report was not kept, so
  which check failed is not known here; 6616 s matches the lane bench's 110-minute time-out with
  the tests before it, and that run's typical lane was at 24.6 of 128 simulated ns after 28
  minutes. Cause: three lanes of about 35-46 CPU s a simulated ns at 2 ps steps, after a
  first-cut training of 17 DCO transients in sequence (about 20 minutes with three corners
  running). Fix: 2.5 ps steps (above), and training's DCO transients two at a time beside the
  CTLE's AC run (588 s at tt with the machine loaded, same codes).
  Looser tolerances (vntol 1e-5 to 1e-4, abstol 1e-9 to 1e-8, reltol 2e-3) and trapezoidal
  integration saved nothing: the lane takes about 4.4 Newton iterations a time point at any of
  them, and 85 % of its CPU is device evaluation (about 1,700 BSIM-CMG transistors).
- In every lane, d0 was wrong on about half its bits (stuck at 1 in the first bring-up lane) while
  the other seven data bits were right, and the lane's r1 code source delivered 130 uA. Cause: in
  lw_rx the retimed word's nets r0 and r1 had the names of the CTLE code ports r0 and r1, so E<0>
  and D<0> were shorted to the code's static levels (and UP<0>, DN<0> biased). The block benches
  could not see it: it is a net name of the level. Fix: the retimed word is rt0..rt15.

- The behavioural driver (``pwl()`` of time, which sets no breakpoints) ran to 9.7 V after its
  last corner point in a short check. Cause: ngspice's ``pwl()`` function carries its last
  segment's slope on past the last point, and the last segment is an edge. Fix: a last point
  1 us later at the same level; the driver's test checks it.
- The ff lane, with junction areas and trapezoidal steps of 4 ps, stopped at 1.48 ns as a
  sampler's clock rose; every step of the run had been 4 ps. Cause: the step control does not
  see the BSIM-CMG charges (about 1e-17 C, against the default 1e-14 C charge tolerance), and a
  trapezoidal step longer than twice a deciding latch's regeneration time constant alternates
  in sign, with a singular Newton matrix at exactly twice. Fix: the largest step is 1.4 times
  the samplers' fastest regeneration time constant at the corner, measured by a one-sampler
  deck before the lane runs (record in "The lane at the fast corner: attempts").

- The typical lane, with the re-centred ring, slipped through its whole comparison (191 errors
  in 1016 bits, the recovered clock 1.6 UI behind the data over the compared words, CI run of
  2026-12-20). Cause: the acquisition Ki of 1/2 LSB an update wound the integrator up against
  the phase's pull-in during the gear, and the tracking Ki (1/16 LSB) could not bring it back
  before the ring, about 1.5 LSB faster in the lane than in training's deck, left the
  proportional path's reach. The loop model (``model/lewvane/jtol.py``, latency 4 updates,
  0.0066 UI a LSB, 72 cases of +-600 to +-1500 ppm and start errors up to 0.5 UI) slipped after
  update 32 in 14 cases with 1/2 LSB and in 9 with 1/16, those at +-1500 ppm only. Fix: the
  lane's acquisition Ki is the tracking Ki (the register stays). The next entry found the
  ring's slow start behind the slip; since the ring no longer drifts, the lane runs the
  registers' reset gains again, now a gear of 32 updates at 1/4 LSB (Loop logic and
  co-simulation).

- With the acquisition Ki at the tracking value the typical lane still slipped after its release
  at 6 ns. Cause: the re-centred ring starts about 1 % fast from its operating point and slows
  over some 30 ns at a fixed code (ck0's period 617.5 ps at 4 ns, 622.0 ps at 12 ns, 624.4 ps
  at 28 ns, fine code 102, tt), far faster than the integrator can follow; the slow node was not
  found. Fix: the loop is released at 30 ns and compares from update 20 (the gear's 16 updates
  and four at the tracking gain). With the fine DAC steering each bit's current (Clock path)
  the slow start is gone: ck0's period at a fixed code stays within 0.05 % from 4 ns on at tt,
  ss and ff (624.3-624.7 ps at tt, fine 102, lane runs at the CI run's codes), so the loop is
  released at 6 ns again. Which node of the old DAC settled slowly was not found.

- The lane's operating point failed at ff with a shunt of 1e9 ohm from every node, and at tt
  with 1e8 ohm (gmin stepping, source stepping and the transient fallback, which starts from
  uncharged coupling capacitors, all failed); after the retimer and detector changed, the ff lane
  failed with every shunt. Cause: many balanced points at once (the ring, sixteen samplers, the
  TSPC flops' dynamic nodes) under KLU. Fix: the samplers start from a decision (a nodeset), and
  the bench tries a short list of shunts, then holds ring cell 0's outputs apart for the
  operating point, taking the first that converges (``benches/lane.py``, ``OP_TRIES``).

- The lane at ss stopped in its first-cut training: the DCO run at band 31 found no second rise
  ("out of interval"). Cause: at ss band 31 the ring runs at about 0.65 GHz, and two rises after
  the 1.5 ns start-up do not fit in a 4 ns run. Fix: 5.5 ns runs (down to 0.5 GHz).

- The lane spent 36 of its updates (45 ns, a third of its 135.4 ns transient) before comparing,
  and its phase swung from -0.44 to +0.31 and back to -0.22 UI over the gear (CI run of
  2026-12-21, ff). Cause: the deck starts the ring at an arbitrary phase against the data, and
  the gear's proportional gain of 8 LSB with the loop's 3.5 updates of latency overshoots by
  about 0.25 UI, so the phase settled only after the gear's 32 updates. Fix: the lane starts
  as a trained loop is left, in phase with the data (a 9 ns run of the same deck sets the
  driver's start) and with the gear's proportional gain at the tracking 2 LSB; it compares from
  update 8. Lane runs at the CI run's codes (build/al_tt, build/al_ff): 0 errors in 1016 bits
  at tt and ff, phase pk-pk 0.145 and 0.178 UI over the compared words (the pull-in of the
  ring's 0.9 LSB offset at ff lies inside them), 1400 simulated bits against 1733.

- The sampler_mc bench stopped at ss and 0 C (a crossed corner): the operating point of its
  66-copy deck failed at bisection step 6 (gmin and source stepping, singular at SR latch
  nodes). Cause: the deck started its bistable SR latches from no state. Fix: each latch starts
  from a state by ``.nodeset``, alternately one way and the other (2.98 mV sigma at the crossing;
  3.06 mV at ss as before).

- A dco bench run at a crossed corner (ff transistors with passives at 1.15, Crossed corners)
  stopped in its pushing run: ngspice did not know the model type ``bsimcmg_va``. Cause: the
  block runs rewrote their folder's shared ``.spiceinit`` before every run, and an ngspice
  starting beside another run read it half written, so no OSDI model was loaded; the same
  could hit the training's DCO runs in CI. Fix: ``blocks.write_spiceinit`` leaves the file
  alone when it already holds the text and otherwise replaces it whole.

- The lane's tracking start at tt (the registers' tracking gains from training's integrator,
  in phase) did not settle: from training's 146 every vote of 69 updates was down, the phase
  walked to -0.29 UI and back, and the latency measurement could not tell two lags apart.
  Cause: the transistor ring runs 1.6 GHz near fine 141.5, and an offset of 4.5 LSB is beyond
  what Kp 2 holds, while Ki 1/16 takes about 70 updates to pull it in. Fix: the training's DCO
  table times the ring once it has settled (Clock path, above); from 143 the lane settled at
  update 0 (design run at tt, schematic), and from 142 as well (run of the lane's deck at tt's
  codes with the integrator set to 142). The lane fails loudly when its phase does not settle
  within four updates.

- The model's timing budget counted the data sampler's fixed phase offset once against the eye
  width. Cause: each phase lies within e of its place measured from phase 0, so a data sampler
  can sit 2e from the centre that the edge samplers hold, and a fixed offset costs twice itself
  in width. Fix: the spacing term is 4e, at the ``dco_phase_spacing`` allocation of 5 ps (model;
  the tt margin fell from 39.2 to about 20 ps).

- With the fine pins held static (the ``wires`` bench's lane at fixed codes), the lane's first
  operating-point setting (rshunt 1e9 ohm) failed at ss and ff and 1e8 ohm at tt. Fix: the
  bench tries 1e8 ohm first and the doubled run starts from the setting that ran the baseline.

- With each supply domain of ``lw_rx`` fed from vdd through its own 0 V source, the lane's
  transient collapsed ("Timestep too small"): at tt at 50.3 ns with the sources ahead of the
  lane's instance (the ring before it was scaled), and at ff 3.03 ns into the alignment run with
  them behind it, at every operating-point setting the bench tries. The same deck with the
  domains tied to vdd reached 5 ns, and so did the deck with 1 mohm sense resistors in the
  sources' place (the domains' sum within 0.001 % of the supply's total). Cause, as far as these
  runs show: the four branch equations change the matrix that Newton meets at a regenerating
  latch, as with the other step collapses of this kit. Fix: the domains are fed through 1 mohm
  sense resistors (5 uV at 5 mA), whose currents the bench reads.

- The clean-clone CI run on commit 0e95e08 caught neither ``fine_dac_bits`` fault: with the
  fine DAC's slip planted, the training's stepped fine run collapsed ("Timestep too small") at tt
  and the dco bench's near-code run at 85 C found no period, so both benches crashed instead of
  printing failing rows. Cause: a 0 V source on lw_dco's supply, added to every ring deck to read
  the ring's power, changed the numerics of every ring run (1.6 GHz moved from fine 245.7 to 247.9
  at tt). Fix: the source stands only in the dco bench's one power run (commit 0d98487); the
  faulted reruns then read ``temp_spare_pct`` -181 to -36 % and no lock at every corner.
- On the scaled ring the dco_start bench's latch run at ss, band 31 fine 511, failed its
  operating point under KLU. Fix: its runs fall back to the sparse solver, as the ring's other
  decks do.

Measurement
-----------
- An eye window 0.45 UI off stayed uncorrected; a flat-topped eye's best phase landed on the
  plateau's edge; the pattern eye of an ideal channel read 0.625 UI. Cause: the window was
  centred once, on the first maximum. Fix: centre it on the middle of the open run, repeatedly
  (eye and pattern eye), and take the middle of tied phases as the best phase.
- The model's voltage budget read the sampling window's edges (+-0.17 UI) about the eye's
  tallest phase. At CTLE code 26 on the project's channel the eye peaks about 0.3 UI before the
  middle of its open run, so the early edge fell in the crossing: -7 mV at the edge of a 321 mV
  eye. Fix: the window is centred on the middle of the open run, where the bang-bang loop puts
  the data samplers (275 mV at the worse edge). Model, on the front end's AC run at tt from the
  block deck of ``model/lewvane/blocks.py`` through ``signoff sim``.
- A tanh fitted to the front end's DC transfer (pads, CTLE, buffer) read the small-signal gain
  7-10 % above the slope at zero and missed the transfer by up to 8 mV. Cause: the front end
  stays linear longer and then clips harder than tanh. Fix: the soft clip
  ``v / (1 + |v / Y_fs|^n)^(1/n)`` with n fitted (3.0 to 4.2 over the four resistor codes at tt,
  ss and ff), which misses by at most 1.2 mV rms. Schematic DC sweeps
  (``python3 -m lewvane.frontend_dc`` through ``signoff sim`` at tt, ss and ff).

Training firmware
-----------------
- The firmware's tests on a stand-in register file passed, but their messages printed the write
  and wait counts as they stood before the call ("one setting changed: 0 write", "fcal_no_answer
  after 0 cycles"). Cause: the call and the message were arguments of one check, and C++ leaves
  their order of evaluation open. Fix: each result is taken before the check that prints it.

Offset trim
-----------
- Trimmed on live data, the offset trim left -11 to -13 mV at the sampler bus with no front-end
  offset at all, and -19 mV for a -45 mV front end, in the firmware's tests (RTL on the model's
  exports). The trim then ran with the host sending PRBS7 and the ring moved 24 fine LSB off
  lock, so that the samplers' phases swept the data. Cause: the short leaves 70-79 % of the
  line's swing at the pads (``frontend_offset`` bench), and inside the open eye the data
  samplers' vote reads the pattern's balance (64 ones in 127 bits), not the offset, so the
  code stepped on until the offset reached the lower edge of the eye's ones. Fix: the trim runs
  with the host's transmitter at electrical idle, asked through the firmware's bus, and the ring
  is no longer detuned.
- The trim taken once at the CTLE register's reset code (16) left 4.4 mV sigma at the trained
  code 12 (``frontend_offset`` bench at tt, 32 seeds, schematic). Cause: the offset at the
  sampler bus is not the input offset times the DC gain (22.4, 18.7 and 11.8 mV sigma at codes
  0, 12 and 26 against DC gains of 19.2, 15.4 and 1.1 dB), so one code's trim does not carry to
  another. Fix: the firmware trims again at the code the CTLE search chose; at the code in use
  the trim leaves 0.91-1.13 mV at that code.
- On the exports of the clock ring scaled for matching (``make fw-exports`` on commit b57caab),
  the firmware's test ``sequence_ff_+100_ppm`` failed its check "fcal's fine within 2 LSB": it
  read 268 against 264.98. Cause: the check read FINE_START after the whole training, and the
  second offset trim loads FINE_START with the loop's running fine code, which carries the
  loop's proportional steps; fcal itself had loaded 264. Fix: the firmware keeps FINE_START as
  fcal loaded it (``Result::fcal_fine``), and the check reads that.
- The second trim of a training returned at once with the first trim's code. Cause: the
  firmware polled CTRL bit 5 in the refclk cycle after its start write, while the done flag of
  the first trim still stood (the start pulse reaches ``lw_trim`` one cycle later). Fix: the
  firmware waits four refclk cycles after the start, as it does after a PRBS window's start.

Line rates
----------
- The flow with the first rate logic stopped on 4 paths between ck0 and refclk with no named
  bound (the two bits of RATE into their synchronisers), and the SS timing of its routed database
  read a setup slack of -125.76 ps (``signoff sim signoff/lewvane.toml flow`` and an OpenSTA
  rerun on commit f111b30). Cause: the oversampled vote ran from the rate's flops through the
  sample select, the counts and the pair's sum into the integrator in one ck0 cycle. Fix: the
  synchronisers bounded in the SDC, and ``lw_rate`` registers each word's count as it arrives, so
  the vote is a sum of two registered counts.
- The flow to clock-tree synthesis then read -84.34 ps at SS into the offset trim's sum, the
  count of a 16-bit word and the accumulation in one cycle; -74.48 ps into a ck0 copy of the
  checker's errors, the smaller of two 16-bit counts; and -19.77 ps into the loop's fine code
  from the live vote, which now met the extra branch of the oversampled vote after it. Fix: the
  trim counts each half word into flops first; the checker compares and chooses its counts on
  two edges and raises done with the choice; the loop filter registers both outcomes of a step
  on the cycle between updates and lets the live vote select last. ``flow_cts`` then read
  1.22 ps at SS (a ``signoff sim`` on the working copy before the halves were split), and every
  ``logic`` bench figure at 12.8 Gb/s stayed as it was.

- The clean-clone CI run on commit 135c722 ended SIGNOFF FAIL on ``flow_setup_slack``: -17.81
  ps at SS on the routed logic (``flow_cts`` read -5.29 ps on parasitics estimated from
  placement). Cause: the repair left the worst paths at 0 ps before routing, and the routed wires
  took 12.5 ps more; the live word's count through the vote, an adder chain, took 548 ps of the
  cycle. Fix: ``lw_vote`` counts each word with two 8-input sorting networks of AND and OR gates
  and registers the older word's count as a thermometer (UP and DN vote as before for every
  word, ``tb_vote``); the loop filter registers its integrator's sums as a low byte with its
  carry beside the high part stepped by one, and the gear's compare in the cycle between
  updates; the flow repairs setup to 30 ps at clock-tree synthesis and global routing.
  ``signoff sim signoff/lewvane.toml flow`` then read +35.22 ps at SS and 15.86 ps of hold at FF
  with 0 routing violations, and every ``logic`` bench figure stayed as it was.

CI's time
---------
- The project's CI failed on commit 26c9f2e: ``temp_spare_pct`` failed in the spec stage, so the
  ``fine_dac_bits`` fault could catch nothing, and the run ended SIGNOFF FAIL after 3,793 s. The
  part of CI's printout that could be read holds the fault stage and the pending list, not the
  spec stage's lines. Cause, as far as the runs here show: the dco bench took 26.5 minutes of wall
  at tt in the clean-clone run on commit 0a5ed48 against the 30-minute time-out of a bench run,
  with its nine 14.9 ns phase runs two at a time beside the other benches, and CI's machine was
  about 6 % slower over the whole run; a bench over its time-out fails every row it prints. Fix:
  a 40-minute time-out for the dco bench, its phase window sized to the seeds' rings, and the
  wires bench's two loads side by side (25.8 to 26.8 minutes of wall for the dco bench in the
  clean-clone CI run on commit 33fae5b). Three phase runs at a time cut the dco bench to 22.5
  minutes but slowed the lanes beside it, so it runs two.
- The clean-clone CI run on commit 1580c0a (2026-12-24, on a machine with 2 GHz EPYC cores and
  other work beside the run) had spent 4,912 s in the spec stage when the dco bench passed its
  40-minute time-out at every corner and the flow its own 25 minutes, so six rows had no value.
  The run was stopped in the fault stage. Cause: this machine is slower. The lane took 67 to 81
  minutes a corner against 45 minutes at ff before, and the router's first iteration took 11.8
  CPU minutes on the same logic, against about 3.5. Fix: a 60-minute time-out for the dco bench
  and 45 minutes for the flow inside a bench limit of 55; the CPU rows stay on the pending list.

Longer lines
------------
- The lane bench searched the channel's delay from 0.5 ns before to 1.5 ns after the bench
  line's own delay (3.06 ns) and ended its alignment run at a fixed 7.5 ns. On a line with a
  delay of 4.9 ns the alignment found a wrong edge, the eye was measured on misaligned bits, and
  the model's width error then divided by a width of 0; on a line of about 5.8 ns the alignment
  run held too few bits. Cause: both figures were constants of the bench line. Fix: the window,
  the release and the alignment run's end follow the delay of the line in use (19 bits through
  the channel after the window's end), a closed eye prints its width of 0 with the errors and
  bits and no model error, and ``tests/test_lane_deck.py`` covers both.
- On a lossier line the bang-bang loop locks where the crossings put it, away from the eye's
  centre that the alignment chose, so a loop released in phase moved for tens of ns and the
  settling rule found no start within its one-update allowance. Fix: the loss-margin runs release
  the loop with the acquisition gear and an allowance of 48 updates, and every lane run prints
  the lock point's offset from the eye's centre (``lock_offset_ui``).

- The first 10.3125 Gb/s lane (``make lane_rate_r10g3125`` on commit 4c23101) ran its transient
  to the end and then failed its end check, 2.7 ps short. Cause: the deck wrote the stop time to
  six digits, which rounded 110.7272 ns down. Fix: the stop time is taken in whole ps and written
  to nine digits (commit b98f024); the rerun compared its 1016 bits.
