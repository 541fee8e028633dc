Crossed corners
===============

The locked corners pair each process card with one end of the supply, temperature and passive
spreads. tt runs at 0.70 V, 25 °C and rscale = cscale = 1.0, ss at 0.665 V, 85 °C and 1.15, ff at
0.735 V, 0 °C and 0.85. The specification allows 0.7 V ±5 %, 0 to 85 °C and passives ±15 %
(Lewvane specification, section 2), so points that no locked corner holds are also in range.
Each block's shortest bench was run once at four of these crossings with ``signoff sim`` and its
``--corner`` and ``--at`` options. These runs are made outside CI. They are not CI benches, no
row was added for them, and nothing here gates a release. Every figure below is schematic
(transistors in ngspice 45, with junction areas and the estimated wire loads) and is judged
against the locked limit of the row that it would feed.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (°C)
     - rscale, cscale
     - Options of ``signoff sim``
   * - 1, slow and cold
     - ss
     - 0.665
     - 0
     - 1.15
     - ``--corner ss --at temp=0``
   * - 2, fast and hot at low supply
     - ff
     - 0.665
     - 85
     - 0.85
     - ``--corner ff --at vdd=0.665 --at temp=85``
   * - 3s, slow transistors, fast passives
     - ss
     - 0.665
     - 85
     - 0.85
     - ``--corner ss --at rscale=0.85 --at cscale=0.85``
   * - 3f, fast transistors, slow passives
     - ff
     - 0.735
     - 0
     - 1.15
     - ``--corner ff --at rscale=1.15 --at cscale=1.15``

Every run is ``signoff sim signoff/lewvane.toml BENCH OPTIONS --out build/FOLDER`` with the
options of its crossing. The tables name each run by its ``--out`` folder. The crossing 1 run of
the ctle bench also carried ``--at vdd=0.665``, the ss corner's own supply.

The ctle and sampler rows already run at ss at both 0 and 85 °C (``at = {temp = [0, 85]}``), so
crossing 1 repeats the point that CI runs for those two rows. Where ``--at`` sets only the
passives, the row's own temperature sweep stays in force, so the sampler runs of crossings 3s and
3f cover both temperatures. The tables give the crossing's own temperature and the notes the
other.

signoff cannot set the passives for the ctle and frontend_ac benches. The command
``signoff sim signoff/lewvane.toml ctle --corner ss --at rscale=0.85 --at cscale=0.85 --out
build/x3s_ctle`` stops with "the deck of bench ctle never uses {rscale}, which this row or its
corners set", and the same options stop frontend_ac with the same message for its own deck, at
3s and at 3f. The resistors of those benches are inside the cells, and signoff takes ``--at``
for a parameter only where the deck itself uses it. These two benches have no signoff run at
crossing 3; the ctle bench's deck was run by hand in its place (CTLE, below), and the item stays
open in ``signoff/pending`` (``own:crossed_frontend_passives``).

CTLE
----

Rows ``ctle_boost_low`` (``ctle.boost_min_db``, at most 6 dB) and ``ctle_boost_high``
(``ctle.boost_max_db``, at least 16 dB), over all 32 codes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Least boost (dB)
     - Greatest boost (dB)
     - Result
   * - 1
     - ``build/x1_ctle``
     - -1.99
     - 29.12
     - both met
   * - 2
     - ``build/x2_ctle``
     - -1.22
     - 26.74
     - both met
   * - 3s, stand-in
     - the ss deck by hand (below)
     - -0.97
     - 23.75
     - both met
   * - 3f, stand-in
     - the ss deck by hand (below)
     - -2.47
     - 36.05
     - both met

The two stand-in runs are the ctle bench's deck as signoff wrote it for ss at 85 °C (CI run of
2026-12-21), with ``.param rscale`` and ``cscale`` set to 0.85 (3s), or with the FF model card,
0 °C, 0.735 V and 1.15 (3f), run with ``ngspice -b``; eight evaluating samplers held their
decision in both. They are not signoff runs. The frontend_ac bench has no stand-in run.

Sampler
-------

Row ``sampler_resolve`` (``sampler.resolve_ps``, at most 80 ps) is the time from the clock edge to
the SR latch output at 20 mV, the worst of input common modes 0.45, 0.48 and 0.52 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Resolution time (ps)
     - Result
   * - 1
     - ``build/x1_sampler``
     - 38.92
     - met
   * - 2
     - ``build/x2_sampler``
     - 28.22
     - met
   * - 3s (85 °C)
     - ``build/x3s_sampler``
     - 40.05
     - met
   * - 3f (0 °C)
     - ``build/x3f_sampler``
     - 25.39
     - met

The same runs at the other temperature gave 37.63 ps (ss, 0.665 V, 0 °C, passives 0.85) and
26.97 ps (ff, 0.735 V, 85 °C, passives 1.15). Every run printed ``decision_ok = 1``.

Sampler offset
--------------

Row ``sampler_offset_sigma`` (``sampler_mc.offset_sigma_mv``, at most 6 mV), a slow-corner row,
run at crossing 1 only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Offset sigma, 64 seeds (mV)
     - Result
   * - 1
     - ``build/x1_sampler_mc``
     - not measured
     - missed (the bench stopped at bisection step 6)
   * - 1, latches started from a state
     - ``build/x1_smc``
     - 2.98
     - met

Front end
---------

The frontend_ac bench (code 20) feeds no row. Its levels are read against the headroom budget
of the architecture at 0.665 V: input common mode 0.40 to 0.45 V, each stage's output common
mode 0.45 to 0.52 V, tail V_DS at least 0.10 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Input common mode (V)
     - Stage output common modes (V)
     - Least tail V_DS (V)
     - Gain at DC and at 6.4 GHz (dB), bandwidth (GHz)
     - Against the budget
   * - 1
     - ``build/x1_frontend_ac``
     - 0.399
     - 0.459 to 0.488
     - 0.107 (stage 1)
     - 13.2, 28.7, 13.3
     - outputs and tails within
   * - 2
     - ``build/x2_frontend_ac``
     - 0.399
     - 0.500 to 0.515
     - 0.161 (stage 1)
     - 6.0, 17.7, 18.5
     - outputs and tails within
   * - 3s, 3f
     - none
     - 
     - 
     - 
     - 
     - not run (signoff refuses ``--at rscale``)

The input common mode is 0.6 x vdd from the divider of ``lw_bias``, 1 mV under the budget's
0.40 V at any 0.665 V point, as at the ss corner.

Retimer and detector
--------------------

Rows ``tdet_order`` (``tdet.errors``, 0), ``tdet_checked`` (at least 1 bit), ``tdet_hold_margin``
(at least 10 ps) and ``tdet_setup_margin`` (at least 60 ps).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Wrong / checked bits
     - Hold margin (ps)
     - Setup margin (ps)
     - Result
   * - 1
     - ``build/x1_tdet``
     - 0 / 360
     - 41.70
     - 95.35
     - all met
   * - 2
     - ``build/x2_tdet``
     - 0 / 744
     - 25.17
     - 104.03
     - all met
   * - 3s
     - ``build/x3s_tdet``
     - 0 / 360
     - 38.52
     - 95.60
     - all met
   * - 3f
     - ``build/x3f_tdet``
     - 0 / 744
     - 23.52
     - 145.71
     - all met

The bench adds its two mismatch seeds wherever the corner is named ff, so crossings 2 and 3f carry
them. It places the samples' arrival by the supply alone (60 ps after the clock at 0.70 V and 0.571
ps more for each millivolt below it), so at crossing 2 the samples arrive as at ss (80 ps) although
the ff sampler resolves in 28 ps there. That makes the setup margin, limited at ``xret.b15``,
pessimistic at crossing 2. The least hold margin is at a detector flop (``xdet.fn7``, one seed
``xdet.fd7``), whose inputs come from the retimer's flops rather than from the samples.

Clock ring
----------

Rows ``dco_fine_spare`` (``dco.fine_spare_pct``, at least 5 %) and ``dco_phase_spacing``
(``dco.phase_error_ps``, at most 5 ps, the worst of seeds 1..8). For reference the table also
gives ``pushing_pct_per_mv`` against the project's own 0.05 %/mV (``dco_pushing`` in
``signoff/pending``), and the header's V_DS and the top of the range (design review A1).
These runs were made on the clock path before its second design ("Phase spacing of the
sampling clocks: attempts", the second and third attempts: four-high headers, wider
converters), which the design now carries; the second table gives the crossings on it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Band, 1.6 GHz fine code
     - Fine spare (%)
     - Phase error, worst seed and nominal ring (ps)
     - Pushing (% a mV)
     - Header V_DS (V), band 31 at fine 255 (MHz)
     - Result
   * - 1
     - ``build/x1_dco``
     - 25, 112.4
     - 43.92
     - 8.70 (seed 5), 0.80
     - 0.0643
     - 0.183, 1952
     - spare met, phase spacing missed, pushing over 0.05
   * - 2
     - ``build/x2_dco``
     - 12, 106.9
     - 41.76
     - 7.36 (seed 5), 0.07
     - 0.0393
     - 0.251, 2495
     - spare met, phase spacing missed
   * - 3s
     - ``build/x3s_dco``
     - 17, 107.4
     - 41.93
     - 7.09 (seed 5), 0.06
     - 0.0786
     - 0.188, 2256
     - spare met, phase spacing missed, pushing over 0.05
   * - 3f
     - ``build/x3f_dco_rerun``
     - 21, 122.7
     - 47.94
     - 8.66 (seed 5), 0.81
     - 0.0429
     - 0.307, 2149
     - spare met, phase spacing missed

The same four crossings on the second clock path, which the design carries now (``signoff sim
signoff/lewvane.toml dco`` with the options above, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Band, 1.6 GHz fine code
     - Fine spare (%)
     - Phase error, worst seed and nominal ring (ps)
     - Pushing (% a mV)
     - Header V_DS (V), band 31 at fine 255 (MHz)
     - Result
   * - 1
     - ``build/y1_dco``
     - 24, 98.4
     - 38.45
     - 4.31 (seed 8), 1.48
     - 0.0446
     - 0.181, 2006
     - all met
   * - 2
     - ``build/y2_dco``
     - 12, 137.5
     - 45.88
     - 4.71 (seed 3), 0.16
     - 0.0126
     - 0.252, 2429
     - all met
   * - 3s
     - ``build/y3s_dco``
     - 16, 100.1
     - 39.12
     - 3.84 (seed 3), 0.17
     - 0.0461
     - 0.187, 2282
     - all met
   * - 3f
     - ``build/y3f_dco``
     - 22, 106.8
     - 41.72
     - 5.46 (seed 8), 1.55
     - 0.0155
     - 0.308, 2105
     - spare met, phase spacing missed

On the second clock path the phase spacing is missed at crossing 3f (ff devices, 0.735 V, 0 °C,
passives at 1.15) by 0.46 ps, as it is at the ff corner (5.25 ps), and met at the other three;
the pushing is within 0.05 % a mV at all four. With passives at 1.15 the nominal ring's own error
is about 1.5 ps (0.16 ps at 0.85), so the passives' spread adds to the converters' mismatch there.

At every crossing fcal's two neighbouring bands bracket 1.6 GHz and the bench ran its pushing
and phase runs. The first run at crossing 3f (``build/x3f_dco``) stopped in its pushing runs
(see below). In the CI run of 2026-12-21 the locked corners gave phase errors of 8.03, 7.51 and
7.23 ps and pushing of 0.0374, 0.0683 and 0.0384 % a mV at tt, ss and ff (README, Results).

The 9-bit ring at ss cold and ff hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring with the 9-bit fine DAC and the kick (the netlists and dco bench of commit 132c56d, the
clean-clone CI run of 2026-12-22) was run at the two ends of its span, ss at 0 °C (crossing 1, ``signoff sim
signoff/lewvane.toml dco --corner ss --at temp=0 --out build/crossed_dco_ss_0c``) and ff at 85 °C
(``--corner ff --at temp=85 --out build/crossed_dco_ff_85c``). These are the points where a
lane trained at the corner's temperature must follow the ring's drift across the whole range:
trained cold at ss and heated to 85 °C, trained hot at ff and cooled to 0 °C. The row
``temp_spare_pct`` (at least 5 %) is the project's own.

.. list-table::
   :header-rows: 1

   * - Point
     - Band, 1.6 GHz fine code
     - Fine spare (%)
     - Drift at mid fine to the other end (%, codes)
     - Temperature spare (%)
     - Phase error, worst seed (ps)
     - Result
   * - ss, 0.665 V, 0 °C, 1.15
     - 24, 250.2
     - 48.87
     - +1.26, -34.6 (to 85 °C)
     - 35.85
     - 4.49 (seed 2)
     - all three rows met
   * - ff, 0.735 V, 85 °C, 0.85
     - 12, 276.2
     - 45.85
     - -7.51, +167.2 (to 0 °C)
     - 12.00
     - 4.55 (seed 8)
     - all three rows met

What failed
-----------

- On the earlier clock path ``dco_phase_spacing`` is missed at every crossing, as it was at
  every locked corner (it stands in ``signoff/pending`` with its attempts; on the second clock
  path it is missed only at crossing 3f and at ff). The circuit is the cause. The worst case is seed 5 at
  every crossing, which points to the mismatch of the headers in weak inversion and of the
  converters' small input devices ("Phase spacing of the sampling clocks: attempts"). The two
  crossings with passives at 1.15 and 0 °C are the worst points met so far (8.70 ps at crossing
  1 and 8.66 ps at 3f, against 7.23 to 8.03 ps at the locked corners). With passives at 0.85 the
  crossings read 7.09 and 7.36 ps. The nominal ring's error follows the passives too (0.80 and
  0.81 ps at 1.15 and 0 °C, 0.06 and 0.07 ps at 0.85), but no run here separates the ring's
  share from the converters'.
- On the earlier clock path the ring's supply pushing, a row of the project's own that was
  pending at ss, is over 0.05 % a mV at crossing 1 (0.0643) and at crossing 3s (0.0786, above the ss corner's 0.0683). The circuit
  is the cause, through the headers' output conductance, as recorded in "Supply pushing of the clock
  ring: attempts". The process card sets most of it (0.064 to 0.079 with ss devices, 0.038 to
  0.043 with ff devices). The passives move it by 10 to 15 %, up at 0.85 with ss devices and up
  at 1.15 with ff devices. Why they act in opposite directions was not found in a short look.
- ``sampler_offset_sigma`` is not measured at crossing 1. The bench is the cause, not the sampler.
  At bisection step 6 the operating point of its 66-copy deck fails (gmin and source stepping fail,
  singular matrix at latch nodes such as ``q35``), after steps 0 to 5 had converged. The deck
  differs from step 5 only in the input sources. A copy of ``step06.sp`` with ``.options sparse``,
  run by hand with ``ngspice -b``, fails in the same way. The same copy with a ``.nodeset`` on every
  SR latch output (q at vdd, qb at 0) converges, and all 66 samplers resolve to full swing
  (``build/diag_x1_sampler_mc_step06``). The deck starts its 66 bistable SR latches from no state,
  and at ss and 0 °C Newton fails to find one. The bench now starts every SR latch from a
  state, alternately one way and the other; rerun at crossing 1 (``signoff sim
  signoff/lewvane.toml sampler_mc --corner ss --at temp=0 --out build/x1_smc``) it reads
  2.98 mV, and at the ss corner 3.06 mV as before (``build/ss_smc``: 3.0626 against 3.0601).
- The first dco run at crossing 3f (``build/x3f_dco``) stopped when ngspice did not know the model
  type ``bsimcmg_va`` in the deck with vdd 10 mV down, so the OSDI file had not been loaded. The
  bench is the cause. ``blocks.run_ngspice`` rewrites the folder's ``.spiceinit`` before every run,
  and the dco bench runs two at once in one folder. The file times show the other worker rewriting
  ``.spiceinit`` and writing its own deck after this deck was written and before its log began. The
  same deck, run again by hand with ``ngspice -b``, ran to its end (``build/diag_x3f_dco_down``),
  and the whole bench was run again as ``build/x3f_dco_rerun``. The race can strike any run that
  calls ``run_ngspice`` from two workers in one folder, in CI too. The training's DCO runs in the
  model and lane benches (``exports.block_runs``) do the same. ``.spiceinit`` is now written
  whole and only when its text changes (``blocks.write_spiceinit``).
- Crossing 3 has no signoff run of the ctle and frontend_ac benches, because signoff refuses
  ``--at rscale`` for decks that do not use the parameter themselves (above). This is a limit of
  the command as these benches are written, not a failure of a block. The ctle deck run by hand
  at 3s and 3f meets both boost rows.
