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
  160-fin pair. Fix: 240-fin pair, 0.096 V (still under the 0.10 V budget: open).
- ``ctle`` deck: ``ac lin 2`` left the response a scalar, and a ``meas ... when`` for the peak
  never crossed. Fix: ``ac lin 3`` indexed at [2]; an index search over the AC vector.

Sampler
-------
- First offset estimate too low: the NMOS latch counts about 0.5 at the input, not 0.2, so the
  first sizing (pair 16, latch 6) gave about 4.6 mV against the 4 mV target. Cause: the latch
  cascodes the pair while its drains fall, and the 20 nm devices' low output resistance carries
  the latch's threshold to the pair; a stronger tail makes it worse. Fix: pair 32, latch 12,
  tail 8 fins: 3.3 mV sigma by hand estimate from measured single-device sensitivities.
- The deck's clock edge was 5 ps (20-80 %) at the pin, faster than the converter gives. Fix:
  30 ps ramps into the kit inverter: 6-8 ps at the pin; resolve moved 0.5 ps.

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

Retimer and detector
--------------------
- The kit-cell tdet deck ran over 15 CPU minutes at tt and did not finish. Cause: about 2,400
  transistors of extracted kit cells, on the default solver, with sixteen sample edges a period
  holding the step small. Fix: hand-written TSPC blocks (see Lane integration) and a walk of 8
  words carrying 3-6 transitions each (all 32 direction-position pairs, 7.4 ns): 71-93 CPU s.
- KLU reported a singular matrix at the devices' internal thermal nodes and the TSPC flops'
  dynamic nodes had no DC path: the operating point failed. Fix: ``rshunt=1e9``.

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

- The lane at ss stopped in its first-cut training: the DCO run at band 31 found no second rise
  ("out of interval"). Cause: at ss band 31 the ring runs at about 0.65 GHz, and two rises after
  the 1.5 ns start-up do not fit in a 4 ns run. Fix: 5.5 ns runs (down to 0.5 GHz).

Measurement
-----------
- An eye window 0.45 UI off stayed uncorrected; a flat-topped eye's best phase landed on the
  plateau's edge; the pattern eye of an ideal channel read 0.625 UI. Cause: the window was
  centred once, on the first maximum. Fix: centre it on the middle of the open run, repeatedly
  (eye and pattern eye), and take the middle of tied phases as the best phase.
