The lane at the fast corner: attempts
=====================================

Rows: ``prbs_errors`` and ``prbs_bits`` (every corner), ``model_eye_height`` and
``model_eye_width`` (every corner). At ff the lane bench stops before it compares a bit: ngspice's
time step collapses during the transient, so the rows have no ff figure. First-cut training at ff
is the same in every attempt: CTLE code 14, DCO band 27, fine 102 (transistor block runs).

Every attempt is the lane bench's own deck at ff (``benches/lane.py``, schematic netlists of the
lane's blocks, ngspice 45 with KLU and Gear integration), differing only in the largest step.

1. Largest step 2 ps (clean-clone CI run of the first closed lane, 2026-12-20). The ff lane had
   carried its bits without error to 34.9 ns when its progress was last read; the run ended after
   6616 s and its report was not kept, so whether the ff lane reached its end is not known.
   At about 45 CPU s a simulated ns, three such lanes and their training do not fit in the
   bench's 110 minutes (failures, "The first clean-clone CI run of the whole lane").
2. Largest step 3 ps (``signoff sim ... lane --corner tt,ss,ff``, build/signoff/lane3). The ff lane
   stopped at 26 ps: "Timestep too small; time = 2.612e-11, timestep = 3.75e-24: cause
   unrecorded". The typical lane stopped the same way at 11.08 ns.
3. Largest step 2.5 ps (clean-clone ``.ci/run``, 2026-12-20). The ff lane stopped at 14.6025 ns,
   timestep 3.1e-24 s. A rerun of the same deck that saved the sampler nodes stopped at the same
   time point: the run is repeatable. At that point sampler 8 (edge sample E<4>) was deciding
   while the data crossed zero (v(sp) - v(sn) falling through 20 mV as its clock rose), its
   outputs 40 mV above the supply from clock feedthrough.

What the collapse does not depend on (ff deck, 3 ps, the start-up collapse at 24-26 ps, each a
one-minute run): Gear or trapezoidal or backward-Euler integration; trtol 1, 3 or 7; reltol
1e-3 or 1e-2, abstol 1e-12 to 1e-6, vntol 1e-6 to 1e-4; KLU or the default sparse solver;
rshunt 1e7 (1e12 fails the operating point); itl4 10 or 40; 100 fF or 1 pF on iref; a start-up
kick of the ring (.ic); a 1 mV offset at the samplers' inputs; 1 aF or 0.1 fF on every node
(cshunt); the channel's two lossless lines replaced by wires (the message then reads "trouble
with node iref", the deck's first node after the supplies); the samplers' clocks, inputs or
outputs replaced by ideal sources and loads, one at a time, or two at a time (clock and inputs
ideal with the retimer on the outputs; clock ideal and outputs unloaded; inputs ideal and outputs
unloaded). It does depend on the samplers, and on their being joined to the rest of the lane:
the deck runs past the point with none of the sixteen samplers, with one, or with all sixteen
when their clock, inputs and outputs are all ideal or unloaded and the retimer and detector are
removed; sixteen samplers alone resolve from the same metastable point at 3 ps, and the lane
without its samplers runs 30 ps at 0.05 ps steps, both without a cut. In the start-up case the
operating point leaves all sixteen samplers evaluating on a still ring with equal inputs (outputs
at 0.339 V, their metastable point), and the collapse comes as they leave it.

A smaller deck shows the same collapse: the ff lane with one sampler on an ideal constant clock,
its outputs unloaded, no DCO, clock path, retimer or detector, fed by the real front end and
channel (40 CPU s). There the sampler's outputs, leaving their metastable point, alternate in
sign from step to step and grow about eight times a step (outn - outp: +0.03, -0.24, +2.1,
-19 mV at 3 ps steps). That looks like the spurious root of a Gear step much longer than the
latch's regeneration time (an inference, not shown), which the step control cannot see: its
charge tolerance (chgtol 1e-14 C, about 10 V on a 1 fF node) is far above these charges. With chgtol 1e-17 or 1e-18 C
that deck runs past the point at 3 and 5 ps, and the whole ff deck at 5 ps with 1e-18 C runs its
start-up (at 3 ps it still collapsed); but the step then follows every sampler decision and
averages 0.54 ps (1,850 time points a simulated ns at tt against 434 at 2.5 ps), about four
times the CPU, which CI cannot carry; 1e-16 and 3e-17 C at 5 ps still collapse the whole ff
deck (at 246 and 94 ps). Without the two lossless lines, or
with trapezoidal steps, the small deck runs past the point too; in the whole lane neither is
enough.

4. Charge tolerance 1e-18 C with a 5 ps largest step (timing decks only, not a whole lane): the
   start-up collapse is gone at ff; the time points a simulated ns are 4.3 times those at 2.5 ps.

Later attempts, with junction areas on every device, a behavioural driver without breakpoints,
trapezoidal integration and the samplers started decided (``.ic`` alternating on their
StrongARM outputs). Each is a copy of the ff lane deck at first-cut codes chosen by hand (CTLE
14, band 27, fine 128), run by hand in ``build/dev`` for 8 to 20 ns:

5. Trapezoidal, largest step 4 ps, default charge tolerance: stopped at 1.48 ns, as sampler 7's
   clock rose. Every step of the run was 4 ps: the step control never shortened a step, at
   clock edges either. The same deck at tt and ss ran 11.5 ns without a cut (then stopped by
   hand).
6. Trapezoidal with a charge tolerance of 1e-16 C and 4 ps, 3e-17 C and 5 ps, 1e-17 C and 6 ps:
   stopped at 5.55, 3.24 and 7.43 ns; the last averaged 1.5 ps steps (68 CPU s a simulated ns).
   A tighter charge tolerance moves the collapse but does not remove it.
7. Trapezoidal, 2.5 ps and 3 ps, default tolerance: both ran 20 ns without a cut.

The cause, from these runs and two short decks. A five-stage ring of 2-fin kit-model
inverters with a 20 ps largest step stops at 88 ps with the default charge tolerance and runs
with 1e-16 C: the BSIM-CMG charges (about 1e-17 C a node) lie far below ngspice's default
1e-14 C, so its truncation-error control does not see them and the step grows to the largest
allowed. A latch deciding with a trapezoidal step h has the discrete growth factor
(1 + h/2tau)/(1 - h/2tau): past h = 2 tau it alternates in sign, and at h = 2 tau the Newton
matrix is singular; a step cut on the way down passes that point. One lw_sampler deciding
10 uV (clocked through a kit inverter, inputs behind 300 ohm, 0.02 ps steps) grows with a
fastest time constant of 2.2 ps at ff, 2.7 ps at tt and 4.8 ps at ss (least over common modes
of 0.45, 0.55 and 0.65 V; about 20 % apart between them). A 4 ps step is 1.9 tau at ff and
1.5 at tt, which fits attempts 5 and 7.

8. The fix now in the lane bench: the largest step is 1.4 times the samplers' fastest
   regeneration time constant, measured by that deck at the corner before the lane runs, and
   at most 4 ps (about 3.0 ps at ff, 3.7 ps at tt, 4 ps at ss).

With that step, a copy of the ff lane deck at the first-cut codes of the old clock ring ran past
the earlier collapse points (``build/signoff/lewvane.sim.lane``, stopped by hand at 85.6 ns).
The ff lane then failed before its transient, in its operating point, after the retimer's and
detector's flops changed: gmin stepping, source stepping and ngspice's transient fallback all
failed with a shunt of 1e9 ohm from every node, and the tt lane's failed with 1e8 ohm. The bench
now tries, in turn, 1e9, 1e8 and 5e8 ohm, then 1e8 and 1e9 ohm with ring cell 0's outputs held
apart for the operating point (as the ``dco`` bench does); the CI run's ff lane had the first
three only and stopped there. With all five and the loop released at 30 ns, a lane run at the
CI run's ff codes (``signoff sim`` with those codes, ``build/signoff/lane_rel30``) found its
operating point on the fourth try and had carried 632 compared bits without error at 109 ns
(eye at the sampler inputs 223 mVppd x 0.92 UI over them) when this record was written; that run
had not reached its end.
