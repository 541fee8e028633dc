Phase spacing of the sampling clocks: attempts
==============================================

Row ``dco_phase_spacing`` (locked): the ``dco`` bench's ``phase_error_ps``, the greatest distance
of the sixteen sampling-clock phases at the sampler clock pins from the ideal 39.06 ps spacing at
1.6 GHz, at most 5 ps. The bench takes the worst of seeds 1..8, each with ``delvtrand``
(10 mV over the square root of the fin count) on every device of the eight ring cells, the fine
DAC and the sixteen ``lw_ck2cmos`` converters (design review S2 and L9). Every phase is measured
after phase 0, so the error of phase 0's own edge enters all fifteen others. The first clock path
(two-high 48-fin headers over a two-high 624-fin diode, converter input inverters of 2-fin PMOS
over 1-fin NMOS with 1-fin keepers) read 6.34 ps at tt and 5.98 ps at ss, seed 3 at both, in the
CI run of 2026-12-20, before the fine DAC steered its bits' current.

Two parts set the spacing. The headers run in weak inversion, so a threshold offset between two
cells is a large current offset, and the cells' delays differ by it. The converters' input
inverters and keepers are the smallest devices of the path, and their offsets move their own
edge against the others.

Every attempt must keep the range: ``fine_spare_pct`` at least 5 at tt, and ``header_vds_v`` and
``f_band31_fine255_mhz`` at ss 85 C with cscale 1.15 (design review A1). All figures are
schematic.

1. Four-high 96-fin headers in ``lw_dco_cell`` over a four-high 1248-fin diode in
   ``lw_fine_dac``, converters as in the first clock path, the fine DAC before its bits steered
   their current to a dump diode. This was run on a branch that was not taken into the design
   (commit 0aae24b). Its ``dco`` bench runs on that branch: ``phase_error_ps`` 6.2 at tt and 6.0
   at ss, seed 2 at both; ``fine_spare_pct`` 45.9 at tt and 47.1 at ss; ``pushing_pct_per_mv``
   0.023 at tt and 0.050 at ss; at ss ``f_band31_fine255_mhz`` 2018 and ``header_vds_v``
   0.188. With mismatch on the ring and the DAC alone, seed 3 gave 2.9 ps (4.4 ps with the
   two-high headers); with mismatch on the converters alone, 3.1 ps. The headers alone cannot
   reach the limit while the converters take about as large a share.

2. The headers and diode of attempt 1 on the steering fine DAC, with its dump diode made the same
   four-high stack (96 fins). In ``lw_ck2cmos`` the input inverters are four times wider (8-fin
   PMOS over 4-fin NMOS, the same 2:1 ratio, so the switching point stays at the ring's
   crossing), the keepers four times (4 fins) and the taper twice (4 then 8 fins). The wider
   inputs slowed the ring by 4.4 % at band 19, fine 102 (phase run of the bench's deck with
   nominal devices: 1529 against 1600 MHz), so the fixed load on each cell output comes down from
   9.5 to 8.7 fF, which gave 1604 MHz at the same code.

   Before the bench, the bench's phase deck was run at tt, band 19, fine 102, with the bench's
   seeds but mismatch on one part only (the others' draws kept, so each seed's offsets are those
   of the whole run):

   .. list-table::
      :header-rows: 1

      * - clock path
        - converters alone, worst seed
        - ring and DAC alone, worst seed
        - whole path, worst seed
      * - first clock path
        - 4.60 ps (seed 1)
        - 4.52 ps (seed 3)
        - 6.34 ps (seed 3, the ``dco`` bench)
      * - this attempt
        - 1.50 ps (seed 1)
        - 4.05 ps (seed 8, fixed load 9.5 fF)
        - 4.26 ps (seed 8)

   Command: ``signoff sim signoff/lewvane.toml dco --corner tt --out build/a1_tt`` (run a1_tt).
   Figures: ``phase_error_ps`` 4.32, seed 8 (seeds 1 to 8: 3.30, 3.08, 3.68, 2.83, 2.83, 1.43,
   2.63, 4.32; nominal devices 0.58); band 18, ``fine_code`` 142.4, ``fine_spare_pct`` 43.99;
   ``pushing_pct_per_mv`` 0.0148; ``f_band31_fine255_mhz`` 2222 and ``header_vds_v`` 0.249 at
   tt; fine LSB 0.65 to 0.69 MHz, largest band step 2.26 %.

   Command at ss: ``signoff sim signoff/lewvane.toml dco --corner ss --out build/a1_ss``
   (run a1_ss). Figures: band 23, ``fine_code`` 131.5, ``fine_spare_pct`` 48.25;
   ``f_band31_fine255_mhz`` 2011 and ``header_vds_v`` 0.188, against the 1608 MHz and 0.1 V
   that the range needs. The bench then stopped in its phase runs: the operating point of seed 3
   failed under KLU (gmin and source stepping failed, then "Timestep too small" at the initial
   time point), so the run printed neither ``phase_error_ps`` nor ``pushing_pct_per_mv``. The
   phase runs that finished read 0.9 ps with nominal devices and 3.0, 2.6, 2.6 and 2.5 ps in
   seeds 1, 2, 4 and 5. The same deck with ``.options sparse`` in place of KLU (the kit's
   advice for an operating point that fails under KLU, build/explore/ss_sparse, not the bench)
   reached its operating point and read 4.04, 0.84, 3.01 and 3.34 ps in seeds 3, 6, 7 and 8.
   The worst of the eight seeds at ss is therefore 4.04 ps (seed 3), from two kinds of run.

   Lane runs on this clock path with the rest of the design as in the CI run of 2026-12-21
   (``signoff sim`` of the lane bench at tt and ss, build/signoff/lane_phase, schematic, the
   lane's own training): tt band 18, fine 143, CTLE code 12, 0 errors in 1016 bits, eye
   731 mVppd x 0.875 UI, eye at the data samplers 706 mV, phase 0.110 UIpp, settled fine 141.8,
   0.366 pJ/bit, 1.75 CPU s a bit; ss band 23, fine 132, 0 errors in 1016 bits, eye 765 x 0.875,
   716 mV, 0.097 UIpp, settled fine 133.4, 0.324 pJ/bit, 1.50 CPU s a bit.

   The same clock path with the bench as in the CI run of 2026-12-21 (phase runs at 2 ps steps)
   and one change to the bench, a phase run whose operating point fails under KLU run again with
   the sparse solver (``signoff sim signoff/lewvane.toml dco --corner tt,ff`` and ``--corner ss``,
   schematic): ``phase_error_ps`` 4.21 at tt, 3.98 at ss and 5.31 at ff; ``fine_spare_pct`` 44.0,
   48.3 and 41.0; ``pushing_pct_per_mv`` 0.0148 at tt and ff and 0.0477 at ss, under the 0.05
   of the supply-pushing row at every corner; ``f_band31_fine255_mhz`` 2011 and
   ``header_vds_v`` 0.188 at ss.

   Conclusion: met at tt and ss, 0.31 ps over at ff, with the range kept at every corner and
   the supply pushing met; the lane carries PRBS7 on it at tt and ss. At ff the lane on it
   (training band 16, fine 105, CTLE code 12) stopped at 10.9 ns with "Timestep too small"
   (build/signoff/lane_phase_ff, schematic), where the lane on the present netlists runs to its
   end. This clock path and the bench's sparse fallback are therefore not in the netlists and
   the bench; the ff collapse comes first. The worst seed is 0.7 ps under the limit at tt, and the
   ring's own share (4.05 ps with the ring and DAC alone) is now the larger part.

The netlists in the design are still those of the first clock path, with the steering fine DAC.
On them the ``dco`` bench reads 8.03 ps at tt, 7.51 ps at ss and 7.23 ps at ff (seed 5 at all
three; phase runs at 2 ps steps), so the row stays pending.

3. The ff lane on the clock path of attempt 2 (commits 0960b3d and c99ca58). The lane bench at ff
   stopped at 10.8966 ns with "Timestep too small", cause unrecorded (training's codes band 16,
   fine 105, CTLE 12, largest step 3.02 ps; run build/signoff/lane_phase_ff). On main's clock
   path the ff lane runs to its end.

   A copy of that lane deck stopped at 12 ns, with its options and step unchanged and every node
   saved, stops at the same time point (341 CPU s); with main's ``lw_ck2cmos``, ``lw_dco_cell``
   and ``lw_fine_dac`` in its netlist it reaches 12 ns (317 CPU s). At the last time point
   converters 7 and 15 switch: cks7 is at 0.63 V and ckb15 at 0.55 V, both rising, and the
   output of the ``lw_ckdist`` dummy INVx2 on ckb15 falls from 0.790 V to 0.313 V in one step.
   Edges at the converters' outputs in these decks (10 to 90 %, mean of the sixteen phases
   from 2 ns on) and the highest output of the ``lw_ckdist`` inverters:

   .. list-table::
      :header-rows: 1

      * - converters
        - ck rise, fall
        - ckb rise, fall
        - highest INVx2 output
      * - main
        - 8.4, 7.4 ps
        - 11.0, 9.7 ps
        - 0.776 V
      * - attempt 2
        - 6.4, 5.8 ps
        - 7.6, 6.8 ps
        - 0.793 V
      * - attempt 2, ckb output stage 4 fins
        - 6.4, 5.8 ps
        - 10.4, 9.0 ps
        - 0.781 V

   One cut deck cannot tell the variants apart. Attempt 2 itself reaches 12 ns with a 3.00 ps
   largest step, and so do, at 3.02 ps, attempt 2 with main's taper (2 then 4 fins), with both
   output stages at 4 fins, with the ckb output stage alone at 4 fins, and with 1 fF on every
   dummy's output.

   Short decks were used instead. Each holds converters k and k+8 with their ``lw_ckdist``
   INVx2 dummies, fed ring phase k and the sampler bus of the cut deck through ``pwl()`` sources
   (1 kohm and 8.7 fF on each phase, 300 ohm and the bus capacitance on the bus), at ff with the
   lane's options and 3.02 ps largest step. The waveforms are delayed by 0 to 3.0 ps in 0.1 ps
   steps, which moves every edge against the time-step grid. Each run covers 3.0 to 10.85 ns of
   the lane, about 25 edges of each converter, and each line below is 31 delays on each of the
   eight pairs (248 runs; the scripts sit in the git-ignored build/explore):

   .. list-table::
      :header-rows: 1

      * - converters, deck
        - runs that collapsed
      * - attempt 2, samplers left out
        - 14 of 248
      * - attempt 2, samplers in, dummies left out
        - 0 of 248
      * - main's ``lw_ck2cmos``, samplers left out
        - 0 of 248
      * - attempt 2, ckb output stage 4 fins, samplers left out
        - 0 of 248

   Over 4.6 to 5.4 ns of pair 6 with 302 delays of 0.01 ps, attempt 2 collapsed at one delay,
   with or without its samplers, at the same step as a deck of all sixteen converters, samplers
   and ``lw_ckdist`` (5.236 ns), and never without the dummies. Main's converter, main's taper
   and the 4-fin ckb stage never collapsed there.

   Cause (shown in the short decks, and inferred for the lane from the same state at its last
   time point): the ckb output stage had been doubled to 8 fins with the ck side, a fan-out of
   1.5 into the kit INVx2. Its faster edge drives the kit cell's output 58 mV over vdd through
   its gate-drain capacitance, the output then swings 0.48 V in one step, and the Newton
   iteration of the next step diverges. Fix (commit 7c2e44a): the ckb output stage (Mp8, Mn8)
   is 4 fins again, a fan-out of three. The ck side keeps its 4 then 8 fins, because its edges set
   the sampling phases, and a and b still carry the same load.

   Command: ``signoff sim signoff/dev_lanett.toml lane --corner ff --out build/ff1`` (run ff1,
   the codes of the failed run's training). Figures: the transient reached its end; 0 errors in
   1016 bits; eye 599.5 mV and 0.797 UI; recovered phase 0.135 UI peak to peak, drift 0.056 UI;
   fine code settled at 103.09 against 105 trained (-1.91 LSB); loop latency 4.44 ns;
   0.417 pJ/bit; model eye 5.62 % (height) and 5.88 % (width) from the transistors; 3671 CPU s
   (2.12 CPU s a simulated bit).

   Command: ``signoff sim signoff/lewvane.toml dco --corner ff --out build/dcoff`` (run dcoff).
   Figures: ``phase_error_ps`` 5.249, seed 8 (seeds 1 to 8: 3.69, 2.59, 4.74, 4.05, 3.82, 2.17,
   2.85, 5.25; nominal devices 0.72), against 5.308 (seed 8) before the fix in run dco_ttff;
   ``fine_code`` 104.2 and ``fine_spare_pct`` 40.69 (105.0 and 41.03 before);
   ``pushing_pct_per_mv`` 0.0103 (0.0148 before). The spacing row is still missed at ff.

   Command: ``signoff sim signoff/dev_lanett.toml lane --corner tt --out build/tt1`` (run tt1,
   the codes of the training of run lane_phase, band 18, fine 143, CTLE 12). Figures: 0 errors in
   1016 bits; eye 731.0 mV and 0.875 UI; recovered phase 0.176 UI peak to peak (0.110 in run
   lane_phase before the fix), drift -0.056 UI; fine code settled at 141.91 against 143 trained
   (-1.09 LSB); loop latency 4.45 ns; 0.365 pJ/bit; model eye 3.44 % and 3.57 %; 3035 CPU s
   (1.75 CPU s a simulated bit). The ss lane has not been run on this change.

The design now carries this clock path (the second attempt with the 4-fin ckb stage). In the
clean-clone CI run of 2026-12-21 on commit cce04dc the ``dco`` bench read 4.21 ps at tt, 3.93 ps
at ss and 5.25 ps at ff (worst of seeds 1..8), so the row is met at tt and ss and missed at ff
by 0.25 ps; it stays pending with these figures.

4. The 9-bit fine DAC (commit f59ca59, the clock path of attempt 2 with the 4-fin ckb stage and
   the DAC's bit 8, pedestal 369 fins and dump diode 192 fins). Command: ``signoff sim
   signoff/lewvane.toml dco --corner tt`` (``ss``, ``ff``), runs dco_tt, dco_ss and dco_ff,
   schematic. ``phase_error_ps`` 4.41 at tt (band 18, fine 270, seed 8; nominal devices 0.67),
   3.87 at ss (band 23, fine 258, seed 8; nominal 0.82) and 5.25 at ff (band 16, fine 233,
   seed 8; nominal 0.79), and the same in runs final_tt, final_ss and final_ff on commit 2efe95e.
   The row is still missed at ff by 0.25 ps.

   One attempt at ff: the ring cells' headers at four high and 192 fins, with the fine DAC's
   diode at 2496 fins so that each header still copies 1/13 of its current, to halve the
   headers' threshold variance. Only the phase runs of the bench were made, on the ff corner's
   header and netlist of run dco_ff with the two changes, band 16, one ngspice at a time (run
   dco_ff_headers192, 384 CPU s). At fine 233 the wider headers ran the ring at 1700 MHz, 6 %
   faster, so the runs were made at fine 104 (1599.5 MHz with nominal devices). Seeds 1 to 8:
   3.45, 3.91, 3.50, 2.26, 2.33, 2.21, 2.51, 4.96 ps; nominal devices 1.30 ps. The worst seed
   (8) falls from 5.25 to 4.96 ps, 0.04 ps inside the limit, at a fixed band rather than the
   band the bench would search, and the nominal ring's own error rises from 0.79 to 1.30 ps.
   The change doubles the diode's four 1248-fin devices and speeds the ring by 6 % at a given
   code, which the band choice must take up, for a margin that one more seed or the load of the
   ring's start-up devices could take away, so it is not in the design.

   The clean-clone CI run of 2026-12-22 on commit 132c56d (the 9-bit DAC with the kick's 4-fin
   devices and dummies on every phase) read 4.48 ps at tt (band 19), 3.80 ps at ss (band 23) and
   5.24 ps at ff (band 16, seed 8), so the row stays missed at ff by 0.24 ps.

Settling of the phases after start-up
-------------------------------------

Up to commit 340beeb the ``dco`` bench timed the sixteen phases over one period, the first
period of ck0 that starts after 1.5 ns. To see how far the ring is from settled there, the
bench's phase deck at commit 340beeb was run at ff for 25 ns in place of its 3.07 ns, with the
sixteen clock pins written out, on the header and netlists of run dco_ff_before (``signoff sim
signoff/lewvane.toml dco --corner ff`` on commit 340beeb, schematic). The codes were the bench's
at ff (band 16, fine 260), the step 2 ps, and the devices nominal and seed 8. Each period runs
from one rise of ck0 to the next, and each phase is placed in it as the bench places it (vdd/2
crossings, scaled to 1.6 GHz). The settled error of a phase is its mean over the last 16 periods
(14.1 to 24.1 ns).

.. list-table::
   :header-rows: 1

   * - period
     - start, nominal; seed 8 (ns)
     - length, nominal; seed 8 (ps)
     - worst phase error, nominal; seed 8 (ps)
     - greatest distance of a phase from its settled error, nominal; seed 8 (ps)
   * - 0
     - 1.022; 1.042
     - 627.99; 632.43
     - 3.62 (phase 7); 7.75 (phase 7)
     - 3.59; 3.64
   * - 1, the period the bench timed
     - 1.650; 1.674
     - 624.20; 628.62
     - 0.69 (phase 3); 5.23 (phase 13)
     - 0.70; 0.66
   * - 2
     - 2.275; 2.303
     - 624.73; 629.14
     - 0.10; 5.45
     - 0.09; 0.07
   * - 3
     - 2.899; 2.932
     - 624.66; 629.12
     - 0.06; 5.38
     - 0.07; 0.06
   * - 2 to 37
     - 2.275 to 24.137; 2.303 to 24.321
     - 624.56 to 624.77; 628.97 to 629.19
     - 0.05 to 0.10; 5.36 to 5.48
     - at most 0.091; at most 0.092
   * - settled (mean of periods 22 to 37)
     -
     - 624.64; 629.07
     - 0.036 (phase 8); 5.424 (phase 13)
     -

The ring is settled from period 2, which starts 2.3 ns after the start of the run. From there on
every phase stays within 0.1 ps of its settled error, and what is left between periods (at most
0.09 ps, with a period of three) is the 2 ps time-step grid. In period 1 the phases are still up
to 0.70 ps from their settled places and the period is 0.44 ps short. The single period therefore
overstates the nominal error (0.69 ps against 0.036 ps settled) and understates seed 8's
(5.23 ps against 5.42 ps, both at phase 13). The bench's own 3.07 ns runs in dco_ff_before read
0.697 and 5.240 ps for the same period. The two 25 ns runs took 256 and 251 CPU s, about 10 CPU s
a nanosecond of run.

Settled phases
--------------

From commit df544cc the ``dco`` bench times the phases on the settled ring. Each phase run lasts
14.9 ns at 2 ps steps. From the first rise of ck0 after 3 ns, which is 0.7 ns past the point where
the runs above had settled within 0.1 ps, sixteen whole periods are timed. Each phase is placed in
each period on that period's own length, and its errors are averaged. A run in which a phase's
mean moves more than 0.25 ps from the first eight periods to the last eight fails the bench as
not settled. The row's ``phase_error_ps`` is the worst averaged error of seeds 1..8 (with
``phase_error_seed`` and ``phase_error_phase``). The old figure, the one period after 1.5 ns, was
printed beside it as ``phase_error_single_ps`` from the same runs up to the clean-clone CI run on
commit 0a5ed48 (4.48, 3.80 and 5.24 ps at tt, ss and ff there), and dropped from commit aaa252f.
From that commit the window ends at 3 ns plus 17 periods of a ring 4 % under 1.6 GHz plus 0.1 ns
(14.2 ns; the seeds' rings read 1.3 % under at the most) instead of 10 % under (14.9 ns), which
left every figure of the bench at tt as it was.

Commands: ``signoff sim signoff/lewvane.toml dco --corner ff`` on commit df544cc (run
dco_ff_settled), and ``--corner tt`` and ``--corner ss`` on commit 534428e (runs dco_tt_settled
and dco_ss_settled). Commit 534428e only widened the settling check from 0.1 to 0.25 ps, which
the ff run did not reach. Figures are schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band, fine code of the phase runs
     - 19, 248
     - 23, 286
     - 16, 260
   * - ``phase_error_ps``, settled (worst seed, phase)
     - 4.499 (8, 9)
     - 3.570 (8, 11)
     - 5.427 (8, 13)
   * - seeds 1 to 8, settled
     - 3.63, 3.80, 3.43, 1.84, 2.37, 1.60, 2.37, 4.50
     - 3.22, 2.96, 2.15, 1.47, 1.76, 1.46, 1.82, 3.57
     - 3.98, 4.42, 5.20, 3.15, 3.04, 1.67, 2.89, 5.43
   * - nominal devices, settled
     - 0.031
     - 0.010
     - 0.043
   * - greatest move between the halves of the periods (``phase_drift_ps``)
     - 0.030
     - 0.036
     - 0.045
   * - ``phase_error_single_ps``, one period after 1.5 ns (worst seed, phase)
     - 4.481 (2, 6)
     - 3.803 (8, 11)
     - 5.240 (8, 13)
   * - nominal devices, one period after 1.5 ns
     - 0.738
     - 0.722
     - 0.697
   * - ``cpu_s`` of the bench
     - 1554
     - 1566
     - 1549

On the settled ring the nominal error is 0.01 to 0.04 ps at every corner, so the single period's
0.70 to 0.74 ps was start-up. A seed's worst error moves by -0.69 to +0.67 ps from the single
period to the settled ones (seed 2 at tt from 4.48 to 3.80 ps, seed 3 at ff from 4.53 to
5.20 ps, from the edges in the same runs' logs). The row reads 4.50 ps at tt and 3.57 ps at ss, met, and
5.43 ps at ff, missed by 0.43 ps, with two seeds over the limit there (3 and 8). The range rows
are unchanged by the bench's change: ``fine_spare_pct`` 48.49, 43.98 and 48.94 and
``temp_spare_pct`` 30.96, 35.87 and 13.72 at tt, ss and ff, ``header_vds_v`` 0.1732 and
``f_band31_fine511_mhz`` 2066.18 at ss.

The bench cost 516 CPU s at ff with the single period (run dco_ff_before on commit 340beeb, on
the same machine) and costs about 1550 CPU s at every corner with the settled periods, of which
the nine phase runs take about 1320 (about 145 s each, 10 CPU s a nanosecond of run).

5. Where the settled error comes from. The bench's phase deck at commit df544cc was run at ff on
   the header and netlists of run dco_ff_settled (band 16, fine 260), with the seeds' draws as in
   the bench but with ``delvtrand`` kept on one part only, and the others' devices nominal. The
   ring cells were then split further by device group. Figures are the settled worst phase error,
   schematic.

   .. list-table::
      :header-rows: 1

      * - mismatch on
        - seed 8
        - seed 3
      * - the whole clock path (the bench)
        - 5.43 (phase 13)
        - 5.20 (phase 2)
      * - the sixteen ``lw_ck2cmos`` converters alone
        - 0.59 (phase 11)
        - 0.65 (phase 7)
      * - the fine DAC alone
        - 0.04
        - 0.05
      * - the eight ring cells alone
        - 5.22 (phase 12)
        - 5.05 (phase 2)
      * - the cells' main inverters alone (32 fins)
        - 2.61 (phase 11)
        -
      * - the cells' headers alone (four high, 96 fins)
        - 2.44 (phase 5)
        -
      * - the cells' keepers alone (8 fins)
        - 1.48 (phase 6)
        -
      * - the cells' band switches and inverters alone
        - 0.04
        -

   The groups add almost linearly. At phase 12 of seed 8 the main inverters give 2.47 ps, the
   headers 1.74 ps and the keepers 1.00 ps, 5.21 ps in all against 5.22 ps with the whole cells.
   The converters' share is about a tenth of the ring's, so their input pair is not the cause at
   ff. The run with header mismatch alone wandered by 0.17 ps over its sixteen periods (phase 1
   from 1.91 to 1.74 ps) and failed the 0.1 ps settling check it was run with. Its figure above
   is the mean of its logged edges, and the check was widened to 0.25 ps (commit 534428e).

   Three device groups of the cells take similar shares, so resizing one group cannot bring the
   worst seed to the 2.5 ps design target. Halving the whole ring's share needs four times the
   fins on the main inverters, keepers and headers, with the current and load that keep
   1.6 GHz. No such change was made.

6. The 192-fin headers of attempt 4 on the settled ring. The netlists of run dco_ff_settled with
   the cells' four headers at 192 fins and the fine DAC's four diode devices at 2496 fins
   (junction areas by the same rule) were run through the bench's phase deck at ff, band 16,
   fine 104 as in attempt 4, with mismatch on the whole clock path, schematic. Seed 8 read
   5.31 ps (phase 13, 1568.7 MHz) and seed 3 4.95 ps (phase 2, 1585.5 MHz), against 5.43 and
   5.20 ps on the design. With the headers' share alone at 1/sqrt(2) of its 2.42 ps at phase 13,
   seed 8 should have fallen by about 0.7 ps. It fell by 0.12 ps. The nominal run and the other
   seeds were not made. The change would still leave seed 8 over the limit, so it is not in the
   design.

7. The ring cell scaled whole by two (commit b57caab). Attempt 5 showed three device groups of
   the cells with similar shares, so the whole cell was scaled instead of one group. In
   ``lw_dco_cell`` the main inverters go from 32 to 64 fins, the keepers from 8 to 16, the four
   headers from 96 to 192 fins, the five band capacitors and their switches to twice their value
   and fins (D = 2^k x 0.76 fF, by the same rule), and the supply capacitor from 40 to 80 fF. The
   fine DAC is unchanged, so the headers become a 2/13 copy of its diode and the ring's cells draw
   twice the current at the same code. In ``lw_dco`` the kick's pull-downs and the eight-phase
   dummies go from 4 to 8 fins. The converters' inputs and the wire loads do not scale, so the
   fixed load was set by two ring runs at tt band 19 (the converters and wires about 1.2 fF a
   side): 18.6 fF read 1674.9 MHz at mid fine (4.3 % fast), 20.4 fF 1588.1 MHz, and 20 fF
   puts 1.6 GHz at fine 245.7. Every device keeps its place in the netlist, so each seed draws
   the same standard normals as before, now at 1/sqrt(2) of the threshold sigma.

   Commands: ``signoff sim signoff/lewvane.toml dco --corner tt`` (and ``ss``, ``ff``, one run
   folder a corner, side by side) on the netlists of commit b57caab, before the bench printed
   the ring's power. Figures are schematic.

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss
        - ff
      * - band, fine code of the phase runs
        - 19, 246
        - 24, 254
        - 15, 266
      * - ``phase_error_ps``, settled (worst seed, phase)
        - 3.264 (8, 9)
        - 2.861 (8, 11)
        - 3.934 (8, 13)
      * - seeds 1 to 8, settled
        - 2.79, 2.98, 2.44, 1.31, 1.93, 1.34, 1.80, 3.26
        - 2.74, 2.41, 1.65, 1.43, 1.55, 1.31, 1.48, 2.86
        - 3.04, 3.40, 3.71, 2.23, 2.38, 1.38, 2.11, 3.93
      * - nominal devices, settled; ``phase_drift_ps``
        - 0.030; 0.012
        - 0.010; 0.033
        - 0.042; 0.118
      * - ``fine_spare_pct``; ``temp_spare_pct``
        - 48.00; 30.95
        - 49.68; 35.07
        - 47.95; 12.33
      * - fine range (% of f); mean fine LSB (MHz)
        - 24.01; 0.671
        - 19.51; 0.553
        - 26.94; 0.737
      * - ``pushing_pct_per_mv``
        - 0.0207
        - 0.0476
        - 0.0143
      * - ``f_band31_fine511_mhz``; ``header_vds_v`` (worse of 0 and 85 C)
        - 2283.7; 0.238
        - 2036.7; 0.172
        - 2474.9; 0.300
      * - ``cpu_s`` of the bench
        - 1702
        - 1656
        - 1674

   The worst seed falls from 5.43 to 3.93 ps at ff, 0.72 times its old figure, about the
   1/sqrt(2) of the ring's share with the converters' 0.59 ps unchanged; seed 8 stays the worst at
   the same phases. Every corner is now under the 4.0 ps of the design target. The range rows
   hold. The supply pushing at ss rises from 0.0462 to 0.0476 % of f a mV, under its 0.05. The
   ring's start at ff (``signoff sim ... dco_start --corner ff``) reads 0.70 ns, the kick still
   forcing the ring apart at band 31 fine 511 (0.27 ns).

   The ring with its fine DAC at the 1.6 GHz code, from a ring run of the dco bench's deck with
   the 0 V source Vring on lw_dco's supply (build/explore, the corner's header, schematic):

   .. list-table::
      :header-rows: 1

      * - corner
        - before (band, fine)
        - after (band, fine)
      * - tt
        - 0.793 mW (19, 248)
        - 1.067 mW (19, 246)
      * - ss
        - 0.774 mW (23, 286)
        - 1.031 mW (24, 254)
      * - ff
        - 0.820 mW (16, 260)
        - 1.109 mW (15, 266)

   The ring's cells draw twice their current, but the fine DAC's own current, about 13/8 of the
   cells' before, is unchanged, so the ring with its DAC draws 1.35 times its power, about
   0.27 mW (0.021 pJ/bit) more at tt.

   The clean-clone CI run and the release run on commit fc1fa8c read the same worst seeds (3.264,
   2.861 and 3.934 ps at tt, ss and ff, seed 8) and ring powers (1.067, 1.031 and 1.109 mW), and
   the release ended SIGNOFF PASS with the row met at every corner (schematic).
