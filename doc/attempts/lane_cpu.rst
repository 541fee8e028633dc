The lane's CPU time: attempts
=============================

Figure of the project's own: ``lane.cpu_s_per_bit``, the CPU seconds of the lane's transient
over its simulated bits, at most 1.5 at every corner (goal 1.0), with about 1,800 BSIM-CMG
transistors through OSDI. Every attempt is the lane bench's own deck (transistors).

1. Gear integration, largest step 2.5 ps, a PWL driver (a breakpoint at every corner point):
   2.9 CPU s a bit at tt and ss in the clean-clone CI run of the first lane; ff collapsed.
2. Trapezoidal steps of 4 ps and a behavioural driver without breakpoints: every step of the
   run was 4 ps (250 time points a simulated ns), at 0.085 to 0.11 CPU s a time point with the
   machine loaded; the ff lane collapsed at 1.48 ns ("The lane at the fast corner: attempts").
3. The largest step from the samplers' regeneration time constant (3.7 ps at tt, 4 ps at ss,
   3.0 ps at ff), with junction areas and the retimer's and detector's feet (about 120 more
   transistors): 1.96 CPU s a bit at tt and 1.81 at ss in the CI run of 2026-12-20 (commit
   11ba80e, three lanes and the block benches side by side on 8 cores); 2.06 at tt in a dev run
   of the lane with the earlier ring.

Best figure: 1.81 CPU s a bit (ss). Device evaluation is most of the cost, about 4.4 Newton
iterations a time point; the step now sits at the samplers' numerical limit, so the next lever is
the device count (the fine DAC's sixteen-high unit stacks alone are 150 devices) or fewer
evaluations a point.
