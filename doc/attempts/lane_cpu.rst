The lane's CPU time: attempts
=============================

Row of the project's own: ``own:lane_cpu``, the figure ``lane.cpu_s_per_bit``, the CPU seconds
of the lane's transient over its simulated bits, at most 1.5 at every corner (goal 1.0), with
about 1,800 BSIM-CMG transistors through OSDI. Every attempt is the lane bench's own deck
(transistors).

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

Later runs of the same deck, with the fine DAC steering each bit's current (about 26 more
transistors) and the loop released at 6 ns: 1.86 CPU s a bit at tt, 1.69 at ss and 2.20 at ff
(lane runs at the codes of the CI run of 2026-12-20, ``build/signoff/lane_v2``, three lanes side
by side with other runs on 8 cores, 2026-12-21). The figure moves by about 10 % with the
machine's load between runs. In the clean-clone CI run of 2026-12-21 (commit 433fe35, the same
deck at the codes of the logic's training): 1.58 at tt, 1.44 at ss and 1.94 at ff.

Best figure: 1.44 CPU s a bit (ss, CI run of 2026-12-21), which meets the 1.5; tt and ff miss it. Device evaluation is most of the cost, about 4.4 Newton
iterations a time point; the step now sits at the samplers' numerical limit, so the next lever is
the device count (the fine DAC's sixteen-high unit stacks alone are 150 devices) or fewer
evaluations a point.

On the second clock path (four-high headers, converters four times wider, the design since
commit cce04dc) the lane costs more a simulated bit: 2.04 CPU s at tt, 1.77 at ss and 2.54 at
ff in the clean-clone CI run of 2026-12-21 (alignment run included, dco runs at crossed corners
sharing the machine), and 12 ns cut decks of the ff lane took 20-30 % more CPU than on the
earlier path. The lane's transient is now 1400 simulated bits instead of 1733 (it starts in
phase with the data), which held its CPU near the earlier run's. Best figure still 1.44 (ss, on
the earlier clock path).


With the tracking start (at most 4 updates of settling, a 95.4 ns transient, 1336 simulated bits
with the alignment run) and the training's smaller DCO table, which leaves the machine less
loaded while the lanes run, the clean-clone CI run of 2026-12-21 on commit 3273698 gave 1.58 CPU
s a bit at tt, 1.36 at ss and 1.91 at ff (transistors, alignment run included). Best figure
now 1.36 (ss); tt and ff still miss the 1.5.
A second clean-clone CI run of the same deck, on commit 20f8e4d the same day, gave 1.15, 0.98
and 1.30 CPU s a bit, with every other figure of the lane the same: the figure moves by about
30 % between runs on this machine, so the 1.5 is met in that run and missed at tt and ff in the
run before it.

The two clean-clone CI runs of 2026-12-22 (the 9-bit fine DAC and the kick, commits 132c56d and
16ffab4, the same deck in both) read 1.10, 0.97, 1.30 and 1.03, 0.90, 1.26 CPU s a bit at tt, ss
and ff. The figure is under 1.5 at every corner in three of the four clean-clone runs so far and
still moves by up to about 30 % between runs, so the row stays listed with every run's figures.
A third run that day, on commit f04c389, read 1.03, 0.90 and 1.27.

With the lead-in and tail cut (a 7.5 ns alignment run and a 90.4 ns lane run, 1,253 simulated
bits), the clean-clone CI run on the sources of commit 1580c0a (then commit 06bc475, not kept, on
the machine used until 2026-12-23) read 1.25, 1.13 and 1.53 CPU s a bit at tt, ss and ff, with the machine's load at 12 on 8 cores while the lanes trained; ``signoff sim`` of the lane
at the three corners side by side on commit bd35d11 read 1.31, 1.18 and 1.61. The ff figure misses
the 1.5 in both.

The clean-clone CI run on commit e07247a (2026-12-24) read 1.03, 0.93 and 1.23 CPU s a simulated
bit at tt, ss and ff (1,253 simulated bits), within the 1.5 at every corner, and the row left
the pending list; the run on commit 135c722 the same day, on the same machine with the same lane,
read 1.30, 1.18 and 1.50.
