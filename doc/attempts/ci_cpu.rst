CI's CPU time: attempts
=======================

Row of the project's own: ``own:ci_cpu``, the CPU time of a whole clean-clone ``.ci/run``, every
fault's rerun included, against the 20,000 CPU s of the CI budget (Lewvane architecture, section
5), which also gives each bench a ceiling a corner: the ``dco`` bench 17 minutes and 3 more for
its temperature runs, the ``wires`` bench 10 minutes. Figures are CPU seconds (user and system)
of the benches' own ``cpu_s`` lines or of ``/usr/bin/time`` on a run. The machine has 8 cores;
a run's CPU grows by 10 to 30 % when the other cores are busy, so only figures taken side by
side compare closely.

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

What is left
------------

The settled phase spacing needs 16 periods after the ring's start at every seed, so the
phase runs cannot be much shorter; the 2 ps step is the other lever and it fails the settling
check at 3 ps. The remaining levers are the lane (near 0.5 CPU s a bit, a goal the architecture
records), the phase deck's device count, and the flow's fault, which reruns the whole flow
(``own:flow_cpu``).
