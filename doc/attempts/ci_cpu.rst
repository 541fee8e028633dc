CI's CPU time: attempts
=======================

Row of the project's own: ``own:ci_cpu``, the wall and CPU time of a whole clean-clone ``.ci/run``
on 8 cores, every fault's rerun included, against the revised CI budget (Lewvane architecture,
section 5): at most 30 minutes of wall and 14,000 CPU s, the lane bench at ff within 25 minutes.
The budget was 70 minutes and 20,000 CPU s before the ring's scaling, with ceilings a corner of 17
CPU minutes and 3 more for the ``dco`` bench and 10 for the ``wires`` bench. Figures are CPU
seconds (user and system) of the benches' own ``cpu_s`` lines or of ``/usr/bin/time`` on a run.
The machine has 8 cores; a run's CPU grows by 10 to 30 % when the other cores are busy, so only
figures taken side by side compare closely.

Where the CPU goes
------------------

In the clean-clone CI run on commit 0a5ed48 (21,873 + 231 CPU s, 3,567 s of wall) the largest
parts a corner (tt, ss, ff) were the lane's transients (1,710, 1,502 and 2,041), the ``dco``
bench (2,009, 1,932 and 2,031), the ``wires`` bench (1,062, 927 and 1,046), the model bench (335,
334 and 376), and the flow once (1,242). The dco bench's nine phase runs to 14.9 ns, which
average 16 settled periods a seed, took about 1,550 of its CPU s a corner, at about 11.5 CPU s a
nanosecond of run (171 CPU s for seed 8 at ff run alone); the wires bench's two phase runs cost
the same a run. The phase deck holds about 970 transistors: the sixteen samplers 288, the
sixteen converters about 220, the ring's cells about 240 and the fine DAC 192, whose current is
static at a fixed code.

Where the simulated time goes
-----------------------------

Read from the clean-clone CI run on commit fc1fa8c (19,883 + 215 CPU s, 56 minutes): the
simulated time of each long bench a corner, and the part of it that feeds no figure.

.. list-table::
   :header-rows: 1

   * - bench (CPU s a corner in that run)
     - runs
     - simulated time that feeds no figure
   * - ``lane`` (1,424-1,910 of transient, 214-230 of training)
     - a 9 ns alignment run, then a 95.4 ns lane run
     - the alignment run past the 19 bits that fix the channel's delay (1.5 ns, read below); in the
       lane run 6 ns before the release and about 2.3 ns to the first update, which the loop
       needs, then 79.4 ns compared, then 7.5 to 8.0 ns after the last compared word (room for
       four updates of settling that no run has used)
   * - ``dco`` (1,648-1,713)
     - nine phase runs of 14.17 ns (3 ns of start, 16 periods averaged), 18 to 22 ring runs of
       2.7 to 4 ns (1.5 ns of start each), the pushing and ring-power runs
     - the eight seeded runs' 3 ns cold starts (24 ns a corner); the ring runs' 1.5 ns starts
   * - ``wires`` (898-989)
     - two 15.7 ns lane runs (5.8 ns before the first measured bit), two 14.9 ns phase runs
       (3 ns of start), 20 to 26 ring runs
     - the phase runs' and ring runs' cold starts
   * - ``dco_start`` (309-338)
     - two 38 ns power-up runs (30 ns with the kick held, as the logic holds it) and two 11 ns
       latch runs
     - none to speak of: the start is what it measures
   * - ``flow`` fault (1,058, once)
     - the whole flow again with the hold margin's sign planted, 80-85 % of it detailed routing
     - the routing, which the hold repair at clock-tree synthesis does not need

The 16 averaged periods of a phase run are not spare: the per-period errors beat against the
2 ps step with a cycle of 7 to 8 periods (up to +-0.08 ps at ff), so a mean over 8 periods moved
the worst error of a seed by up to 0.06 ps at ff and 0.03 ps at ss (the CI run's own edges, read
again). The lane's 1016 compared bits are 79.4 ns, which at the ff lane's 17-22 CPU s a
simulated nanosecond is 1,350-1,750 CPU s and 23-29 minutes of one thread alone: no cut of the
lead-in brings the ff lane bench within 25 minutes.

Attempts
--------

1. The phase runs at the lane's largest step, 1.4 times the samplers' regeneration time
   constant (3.02 ps at ff), in place of 2 ps. The bench's own phase decks of the CI run on
   commit 0a5ed48, with only the step changed, run by hand with ngspice (schematic):

   .. list-table::
      :header-rows: 1

      * - deck
        - step
        - CPU s
        - worst error (ps)
        - move between the halves (ps)
      * - ff, seed 8
        - 2 ps
        - 171
        - 5.427
        - 0.019
      * - ff, seed 8
        - 3.02 ps
        - 137
        - 5.410
        - 0.049
      * - ff, seed 8
        - 4 ps
        - 22
        - time step too small at 1.4 ns (node iref)
        -
      * - ss, seed 8
        - 3 ps
        - 122
        - 3.565 (2 ps: 3.570)
        - 0.014
      * - ff, seed 2
        - 3 ps
        - 154
        - failed the settling check
        - 0.319
      * - tt, seed 8
        - 2.5 ps
        - 150
        - 4.498 (2 ps: 4.499)
        - 0.007

   The dco bench at tt with 3 ps steps (``signoff sim signoff/lewvane.toml dco --corner tt``,
   working tree on commit 26c9f2e) read every seed's phases within 0.04 ps of the 2 ps run, and
   its nine phase runs took 101 to 128 s each against about 150 at 2 ps beside it. But at 3 ps a
   phase beats against the step over the periods (seed 8 at tt: phase 7 from 2.97 to 3.34 ps and
   back in 16 periods), and at ff seed 2 the beat moved a phase 0.319 ps between the halves, past
   the 0.25 ps that tells a settled ring. The step stays at 2 ps.

2. The phase window sized to the seeds' rings. The window held 17 periods of a ring 10 % under
   1.6 GHz after 3 ns (14.9 ns); the seeds' rings read at most 1.3 % under (seed 2 at ff,
   1,579.5 MHz), and the wires bench's doubled load needs the 10 %. The dco bench's window now
   holds a ring 4 % under (14.2 ns), 5 % less ring a phase run, with the same figures at tt
   (commit aaa252f). The wires bench keeps 14.9 ns.

3. Runs side by side, for the wall time rather than the CPU: the dco bench ran three ring or
   phase runs at a time (the nine phase runs in three rounds) and the wires bench runs its two
   loads' phase runs and ring runs side by side (commit aaa252f). In ``signoff sim`` at tt the
   dco bench took 10.3 minutes of wall and 1,721 CPU s, with other runs beside it, and the wires
   bench 10.4 minutes and 958 CPU s, both printing what the CI run on 0a5ed48 printed. In the
   clean-clone CI run on commit dd94e10 the dco bench took 20.9 to 22.5 minutes of wall a corner
   (26.5 before) and 1,953 to 2,096 CPU s, but the machine's load rose to 15 and the ff lane took
   51 minutes of wall against 47, so the run took 3,778 s and 22,126 + 239 CPU s. From commit
   33fae5b the dco bench runs two at a time again, with a 40-minute time-out; that clean-clone
   CI run took 3,531 s and 21,600 + 226 CPU s, the dco bench 25.8 to 26.8 minutes and 1,890 to
   2,001 CPU s a corner, the wires bench 953 to 1,074 CPU s, and every figure but the CPU was
   that of the run on 0a5ed48. The clean-clone CI run on commit 08cf4da (a renaming in the dco
   bench, the same runs) took 3,217 s and 19,208 + 205 CPU s, under the budget, on a quieter
   machine: the dco bench 1,668 to 1,748 CPU s and 22.5 to 23.3 minutes a corner, the wires
   bench 886 to 941, the lane 1.15, 1.04 and 1.41 CPU s a bit, the flow 1,113, with the same
   figures again. The budget is met in one run of four since the settled phase runs.

4. The lane's lead-in and tail. The alignment run ends at 7.5 ns in place of 9 ns: the CI run's
   own alignment waveforms, cut at 9, 8.5, 8, 7.5 and 7 ns, gave the same channel delay and
   driver shift at every corner down to 7.5 ns (19 bits in the eye) and moved the shift by 1.2 to
   2.4 ps at 7 ns (13 bits). The lane run keeps room for one update of settling in place of four,
   and two words after the compared ones in place of four: 90.4 ns in place of 95.4 ns, 1,253
   simulated bits in place of 1,336 (6.2 % fewer). ``signoff sim signoff/lewvane.toml lane`` at
   tt, ss and ff side by side on commit bd35d11 (transistors) printed every figure of the CI run
   on commit fc1fa8c but the loop latency's median, which moved by 0.2 to 0.5 ps (3.19997,
   3.21804 and 3.19136 ns against 3.20043, 3.21779 and 3.19145 ns), and the comparison started
   at the first update at every corner as before. The transients took 1,647, 1,472 and 2,016
   CPU s (1.31, 1.18 and 1.61 a simulated bit) beside the dco bench and the flow: more than the
   CI run's 1,578, 1,424 and 1,910 for more bits, as the figure moves by about 30 % with what
   runs beside it, so the saving is read from the simulated time. The ff lane bench took 37
   minutes of wall (3 minutes of training, 2.5 of alignment, 31 of lane run).

5. The flow's fault on the flow to clock-tree synthesis. The flow repairs hold at clock-tree
   synthesis with its margin (``repair_timing`` with ``-hold_margin`` from
   ``HOLD_SLACK_MARGIN`` in the stock flow's ``cts.tcl``), so the bench ``flow_cts`` runs the
   same flow to that stage and times the database at SS and FF on parasitics estimated from
   placement, and its row ``flow_cts_hold_slack`` judges the ``flow_hold`` fault. ``signoff sim
   signoff/lewvane.toml flow_cts`` (placement-estimated, not extracted): hold slack 28.90 ps at
   SS and 15.02 ps at FF, 108 s of wall and 128 CPU s for its flow; the same with the fault's
   patch in a copy: -11.35 and -15.02 ps, 103 s and 120 CPU s. The fault's rerun was the whole
   flow before (1,058 CPU s and 637 s in the CI run on commit fc1fa8c). The flow bench itself, on
   the shared code, printed every figure of the CI run but its time (``signoff sim`` on commit
   8d88763: 713 s of wall and 1,254 CPU s for its flow).

6. The dco bench's seeded phase runs from the nominal run's settled state. The nominal phase run
   still starts cold (3 ns, then its 16 periods) and writes the voltage of every node at its last
   point; each seeded run holds its nodes at those voltages for its operating point (``.ic``
   without ``uic``) and counts its 16 periods from 0.5 ns after the restart, so it ends at
   11.67 ns in place of 14.17 ns. Every seed at every corner, restarted from the state and run
   for 21 periods (schematic), gave its first ck0 rise 0.58 to 0.61 ns after the restart, a first
   period off by at most 0.15 ps and then only the beat against the step; no operating point
   needed gmin stepping or a transient start. ``signoff sim signoff/lewvane.toml dco`` at tt, ss
   and ff, one corner at a time (on the sources now in commit 7492d36): every seed's worst error within
   0.025 ps of the CI run on commit fc1fa8c (the most at ff seed 1, 3.039 to 3.014 ps, whose
   worst phase swings about +-0.09 ps over 17 periods), ``phase_error_ps`` 3.257, 2.851 and
   3.933 ps against 3.264, 2.861 and 3.934, the drift 0.023, 0.048 and 0.084 ps against 0.012,
   0.033 and 0.118, and every frequency and fine figure unchanged. The bench took 1,399, 1,600 and
   1,617 CPU s (12.9, 15.3 and 15.2 minutes of wall) against the CI run's 1,713, 1,648 and 1,691 on
   a busier machine; within the ff run a seeded run took 134 to 162 s against the nominal's 197 s
   from its cold start, about 0.73 of it, some 300 CPU s a corner. The wires bench's two phase
   runs start cold, as it runs no nominal one.

The clean-clone CI run with attempts 4 to 6 in, on the machine used until 2026-12-23 and on the
sources of commit 1580c0a (its own commit of them, 06bc475, was not kept), ended SIGNOFF PASS in
3,209 s (53 minutes) and 19,623 + 190 CPU s, against 3,363 s and 19,883 + 215 on commit fc1fa8c: spec
stage 2,714 s, fault stage 422 s (638 before), every figure the same but the phase errors and the
latency read above. The machine's load stood at 12 on 8 cores while every bench started, and the
benches that did not change took about 30 % more CPU than in the run on commit fc1fa8c (the
model bench's training 254-289 CPU s against 210-220), so the run's CPU shows less of the cut
than the simulated time does. The dco bench took 1,609-1,690 CPU s a corner, the lane transients
1,420-1,917 and the ff lane bench 45 minutes of wall.

What is left
------------

The ff lane bench is the longest chain of the spec stage, and its 1016 compared bits alone are
79.4 ns of one ngspice thread, 23 to 29 minutes at 17 to 22 CPU s a simulated nanosecond: the
lane bench at ff cannot come within 25 minutes, nor CI within 30, by cutting simulated time that
measures nothing. That needs fewer devices in the lane deck (the retimer and detector are 754 of
its 1,868 transistors) or a comparison split over runs side by side, which would give up the
continuous run of 127 words. The CPU left after attempts 4 to 6 is mostly simulated time that
feeds a figure: the three lanes' compared bits, the phase runs' 16 averaged periods, the ring runs
of the dco and wires benches (each with a 1.5 ns cold start, as no two run at the same code), and
the training that the model and lane benches each run at every corner, since benches share no
results.

The clean-clone CI run on commit e07247a (2026-12-24, with the line rates' logic and model rows)
ended SIGNOFF PASS in 2,714 s (45 minutes) and 16,028 + 191 CPU s: spec stage 2,248 s, fault
stage 403 s, the ff lane bench 2,247 s of wall. The benches that did not change took about 20 to
30 % less CPU than in the run on the sources of commit 1580c0a, on another machine, so the two
compare only roughly. ``own:ci_cpu`` stays pending with this run's figures.
