Lane interfaces
===============

The conventions every block of the lane keeps, so that blocks designed apart fit in ``lw_rx``.
Ports and budgets are those of the Lewvane architecture, section 2; this page adds what it leaves
to the designers.

Netlist conventions
-------------------
- One block a file, ``spice/NAME.sp``, one ``.subckt NAME`` with the ports in the plan's order.
- Devices as the kit writes them: ``M... d g s b nmos_lvt L=2e-08 nfin=N`` (``pmos_lvt`` likewise);
  the sign-off tool renames them for the OSDI models.
- Every device carries junction areas and perimeters from its fin count by one rule: a diffusion
  of nfin x 27 nm (the fin pitch) by 35 nm on each side, so ``ADEJ = ASEJ = nfin x 9.45e-16 m2``
  and ``PDEJ = PSEJ = 2 x (nfin x 27 nm + 35 nm)``. The model cards' junction section is empty,
  so without them a device has almost no drain and source capacitance (a 10-fin nmos_lvt's
  drain: 0.11 fF without, 0.39 fF with them, at 0.35 V and 1 GHz, tt). The kit's cells keep
  their own netlists.
- Every resistor ``{R*rscale}``, every capacitor ``{C*cscale}``, and ``{cwire*cscale}`` from each
  local net of the block to vss (the estimated wire load; the doubled-load run sets twice that).
- Supplies are ports ``vdd`` and ``vss``; the bench feeds vdd from ``{vdd}``. The level
  ``lw_rx`` has one supply pin a domain in place of ``vdd`` (Supply domains).
- Kit cells (``*_ASAP7_75t_L``) are instantiated with the kit's port order
  (``VSS VDD inputs... output``); the tool pulls their netlists from the kit.
- No ideal source, switch, delay or amplifier inside or between blocks.

Bias
----
- The bench's one reference is ``IREF`` = 50 uA flowing into ``lw_bias`` pin ``iref``.
- ``vbn`` (from ``lw_bias``, 0.353 V at tt) is the gate line of every NMOS tail and current cell.
  A 1-fin ``nmos_lvt`` at vbn sinks about 4.8 uA at V_DS = 0.1 V at tt; tails are sized in fins
  by simulation against the real ``lw_bias``.
- ``vcm`` (from ``lw_bias``) is 0.6 x vdd: the pads' common mode and the first CTLE stage's input
  common mode.
- ``lw_fine_dac`` and ``lw_dco`` have a port named ``iref`` (the plan's name): in ``lw_rx`` it is
  tied to ``vbn``, the line that sets their unit current.

Supply domains
--------------

``lw_rx`` takes its supply on four pins, one a domain, and one ``vss``. Every pin is at the same
0.70 V, so signals pass between domains without level shifting. The pins are separate so that
each domain's current can be measured.

================= =================== ===========================================================
Pin               Domain              Blocks
================= =================== ===========================================================
``vdd_front``     front end           ``lw_pad_term``, ``lw_in_short``, ``lw_ctle`` (three
                                      stages), ``lw_buf``, ``lw_offset_dac``, ``lw_bias``
``vdd_clock``     clock               ``lw_dco`` (eight ring cells and ``lw_fine_dac``),
                                      sixteen ``lw_ck2cmos``, ``lw_ckdist``
``vdd_sampler``   samplers            sixteen ``lw_sampler``
``vdd_retime``    retimer, detector   ``lw_retime``, ``lw_tdet``
``vss``           ground              every block
================= =================== ===========================================================

``lw_bias`` is placed in the front end's domain because it sits beside the front end and feeds
its tails. Its line ``vbn`` also sets the unit current of ``lw_fine_dac``, but as a gate line it
carries no supply current into the clock domain. The lane bench feeds each pin from its vdd node
through a 1 milliohm shunt of its own, reads the domain's current through it and draws IREF
through the front end's shunt, so the domains' currents add up to the supply's total. The kit
buffers that stand for the logic's fine-code drivers sit on a supply of their own (``vddl``),
outside every domain.

Signal levels
-------------
- Analog data path (pads -> CTLE -> buffer -> samplers): differential, current-mode, output
  common mode of each stage 0.45-0.52 V at every corner, input common mode of the first stage
  0.40-0.45 V.
- DCO phases ``php<k>``/``phn<k>``, k = 0..7: differential outputs of ring cell k. Phase p of the
  lane (p = 0..15) fires at p x 39.0625 ps in the 625 ps period: phase k is ``php<k>`` against
  ``phn<k>``, phase k+8 is ``phn<k>`` against ``php<k>``.
- ``lw_ck2cmos`` instance p takes ``inp``/``inn`` = phase p's pair and gives rail-to-rail ``ck``
  (rising edge at phase p, drives sampler p's clock pin) and ``ckb`` (its complement, drives one
  kit inverter, INVx2_ASAP7_75t_L, in ``lw_ckdist``: a dummy on 13 phases; on phases 0, 4 and 12
  its output, which rises with phase p, clocks the retimer, detector and logic, ck0 through a
  second stage, BUFx4, for its fan-out). The kit inverters sit in a leaf block of their own
  because a command bench's netlist holds only the kit cells that its listed blocks use.
- ``lw_sampler`` evaluates while ``ck`` is high and precharges while it is low; its SR latch holds
  ``q`` (1 when inp > inn) and ``qb`` through the precharge. ``q`` of sampler p is retimer input
  ``s<p>``.
- Sampler p: p even is edge sampler E<p/2>, p odd is data sampler D<(p-1)/2>.
- Fine code: 9 bits, f0 the LSB; band code: 5 bits, b0 the LSB. Digital control pins are CMOS
  levels driven by kit buffers.

Block ports
-----------

The ports of each block, in the order of its ``.subckt`` line or module header. A bus such as
``b0..b4`` is listed once, LSB first.

``lw_rx``, the lane level that joins the leaf blocks:

============================ ============================================================
Port                         Meaning
============================ ============================================================
``padp``, ``padn``           the lane's input pads, after the board's AC coupling
``iref``                     IREF into the lane, its one outside reference
``c0 c1 c2 r0 r1``           CTLE code {r1 r0 c2 c1 c0}, shared by the three stages
``b0..b4``                   DCO band code
``f0..f8``                   DCO fine code, 0..511 with mid 256, driven by the loop filter
``kick``                     ring start, a CMOS level, active high: while it is high cell 0's
                             outputs are held apart and the ring stands still
``short``                    high shorts the CTLE's inputs (``lw_in_short``) for the offset trim
``tp0..tp5``                 offset trim code's magnitude, raising the sampler bus's
                             differential (``lw_offset_dac``)
``tn0..tn5``                 the same, lowering it; at most one of the two buses is not zero
``d0..d7``                   the transition detector's data word, registered on ck0
``up0..up7``                 the detector's UP word, registered on ck0
``dn0..dn7``                 the detector's DN word, registered on ck0
``ck0``                      the buffered phase 0 clock that registers d, up and dn and
                             clocks the logic
``vdd_front``                supply of the front end and the bias (Supply domains)
``vdd_clock``                supply of the ring, the converters and the clock buffers
``vdd_sampler``              supply of the sixteen samplers
``vdd_retime``               supply of the retimer and the transition detector
``vss``                      ground
============================ ============================================================

The data path is ``lw_pad_term``, ``lw_ctle`` (three stages), ``lw_buf``, sixteen
``lw_sampler``, ``lw_retime`` and ``lw_tdet``. ``lw_in_short`` sits across the pads and
``lw_offset_dac`` on the buffer's outputs, the sampler bus. The clock path is ``lw_dco`` into sixteen
``lw_ck2cmos``. Inside the level, ``cks<p>`` is phase p's sampler clock and ``ckb<p>`` its
complement into ``lw_ckdist``. Decks include the levels ``lw_ctle`` and ``lw_dco`` with their
leaf cells.

``lw_bias``:

=========== ================================================================================
Port        Meaning
=========== ================================================================================
``iref``    IREF from the bench's reference, flowing into the pin
``vbn``     gate line of every NMOS tail and DAC unit cell, from a diode that carries IREF
``vcm``     0.6 x vdd, the pads' termination common mode
=========== ================================================================================

``lw_pad_term``:

===================== =======================================================================
Port                  Meaning
===================== =======================================================================
``padp``, ``padn``    input pads after the board's AC coupling, also the first CTLE stage's
                      inputs
``vcm``               termination common mode from ``lw_bias``
===================== =======================================================================

The termination is 2 x 50 ohm to vcm, 100 ohm differential. The kit's passive spread of 15 %
is the whole of the match budget. The centre tap is decoupled locally, so vcm is an AC ground
for common-mode energy and the divider of ``lw_bias`` does not set the common-mode impedance.

``lw_in_short`` is a transmission gate of 32 fins a device between its ``inp`` and ``inn``,
closed while ``short`` is high, with its own inverter for the PMOS gate.

``lw_offset_dac``:

============================= ================================================================
Port                          Meaning
============================= ================================================================
``outp``, ``outn``            the buffer's outputs, the sampler bus
``vbn``                       the bias line of ``lw_bias``; bit k's source is 2^k fins on it
``tp0..tp5``                  bit k steers its current from ``outn`` (raises outp - outn)
``tn0..tn5``                  bit k steers its current from ``outp`` (lowers outp - outn)
============================= ================================================================

A bit with both switches off draws no current, so code 0 leaves the buffer as it is.

``lw_ck2cmos`` has no bias pin. Its input is a self-biased pseudo-differential stage with a
cross-coupled keeper, followed by two inverters a side:

=================== =========================================================================
Port                Meaning
=================== =========================================================================
``inp``, ``inn``    one phase pair of ``lw_dco``
``ck``              rises when inp - inn crosses zero going up (phase p), drives one sampler's
                    clock pin
``ckb``             the complement of ck, drives one kit INVx2 in ``lw_ckdist``
=================== =========================================================================

Both halves are identical and loaded alike, so the delay is the same for both polarities of
the input and phases p and p + 8 come out half a period apart.

``lw_ckdist`` takes ``ckb0..ckb15`` and gives ``ck0``, ``ck4`` and ``ck12``. Each ``ckb`` is
inverted once, so ck4, ck12 and ck0 (after its BUFx4) rise with their phases, one cell delay
later. ck4 and ck12 clock 16 and 8 flops of ``lw_retime``. ck0 drives the last 16 flops of
``lw_retime``, the 24 of ``lw_tdet`` and the first flops of the logic, which an INVx2 alone
would drive with edges slow enough to move phase 0's sampling through the shared converter.

Retimer and detector words
--------------------------

``lw_retime`` takes the sixteen sampler outputs ``s0..s15`` and gives one word ``r0..r15`` a
DCO period on ck0. A word holds the sixteen samples of one DCO period k in phase order and in
true polarity (``r<p>`` = ``s<p>``). Samples 0 to 7 are caught on ck12 of period k and moved
on ck4 of period k+1, where ck4 also catches samples 8 to 15 directly. All sixteen reach r on
one ck0 edge of period k+2. Without the ck12 stage a word on ck0 would hold phases 8 to 15 of
one period and phases 0 to 7 of the next.

The flops are true-single-phase-clock flops of nine transistors (q = not d). Phases 0 to 7 pass
three flops and an inverter, phases 8 to 15 an inverter, two flops and an inverter, so every r
is static and true. The block holds no clock buffer, because every ck0 load of the lane must
share one edge from the kit buffers of ``lw_ckdist``.

``lw_tdet`` reads E<i> = ``r<2i>`` and D<i> = ``r<2i+1>`` and registers 24 outputs on ck0, one
word after r:

================ ======================== ==================================================
Output           Rule                     Meaning
================ ======================== ==================================================
``d<i>``         D<i>                     the data bit
``up<i>``        D<i-1> xor E<i>          the edge sample already has the new bit (clock late)
``dn<i>``        E<i> xor D<i>            the edge sample still has the old bit (clock early)
================ ======================== ==================================================

D<-1> is D<7> of the previous word, which is ``d7`` itself, registered on the same edge. All
24 outputs change together on ck0.

The next word from ``lw_retime`` reaches the detector's flops soon after ck0, while their
precharged nodes may still be falling (the hold race). Every flop of both blocks has its own
foot device, so a node falls as fast when a whole group of flops evaluates as when one does.
The hold margin is set by the 1-fin feet of the ck0 column of ``lw_retime`` and by its output
inverters, which must not be made faster.

Logic ports
-----------

``lw_digital`` is the whole logic of the lane:

==================================== ========================================================
Port                                 Meaning
==================================== ========================================================
``ck0``                              the lane's ck0, clock of the loop and the PRBS checker
``refclk``                           100 MHz reference, clock of fcal, the CTLE search, the
                                     registers and the start-up sequence
``rst``                              power-on reset, active high and asynchronous
``d``, ``up``, ``dn`` [7:0]          words of ``lw_tdet``, registered on ck0
``reg_addr`` [4:0], ``reg_we``       register address and write enable, on refclk
``reg_wdata``, ``reg_rdata`` [15:0]  register write and read data (Logic registers manual)
``fine`` [8:0]                       DCO fine code to ``f0..f8``, 0..511, mid 256
``band`` [4:0]                       DCO band code to ``b0..b4``
``ctle`` [4:0]                       CTLE code {r1 r0 c2 c1 c0}
``trim_p``, ``trim_n`` [5:0]         offset trim code, sign and magnitude, to ``tp0..tp5``
                                     and ``tn0..tn5``, driven by refclk flops
``in_short``                         to ``short``, high while the offset trim runs
``kick``                             to the ring's ``kick``, a CMOS level, active high,
                                     driven by a refclk flop
==================================== ========================================================

The power-on reset starts a sequence on refclk. ``kick`` is a pulse early in it, and the ring
stands still while it is high. The ck0 domains (ck0 and its enable ck0/2) take a reset that is
asserted at once and released on ck0, three refclk cycles after the kick ends. Counted in
refclk edges from the refclk domain's release (the second refclk edge after ``rst`` falls):

============================================ ==========================
Event                                        refclk edge
============================================ ==========================
``kick`` rises                               1
``kick`` falls                               5
reset request of the ck0 domains falls       8
ck0 domains released                         8, plus 2 ck0 edges
fcal may watch the ring                      10
============================================ ==========================

When fcal sees no ck0 edge it repeats the sequence once (a second kick, and the ck0 domains
reset again) before it reports a dead ring (STATUS bit 15). In mission mode ``kick`` stays low.

``lw_demux`` splits the detector's words on ck0 into 16-bit words at 800 MHz:

==================================== ========================================================
Port                                 Meaning
==================================== ========================================================
``d`` [7:0]                          data words of ``lw_tdet``, registered on ck0, one a DCO
                                     period, bit i is sampler pair i in phase order
``d16`` [15:0]                       pairs of data words for the PRBS checker, the older in
                                     [7:0] and the newer in [15:8], so bit j is later than
                                     bit j-1, loaded on the edges where ``ck2`` is high
``ck2``                              ck0 / 2, the divider flop, high in the cycle before each
                                     new ``d16``
``stb``                              high for the one ck0 cycle after each new ``d16``
==================================== ========================================================

``lw_vote`` takes ``up`` and ``dn`` [7:0] of ``lw_tdet`` and ``ck2``. With n the count of ones
in ``up`` plus the count of zeros in ``dn`` for each word, UP less DN over a pair is the sum of
the two words' n less 16. Each word's counts come as thermometers (bit k high when the count is
at least k) from two 8-input sorting networks of AND and OR gates. On the edges where ``ck2`` is
low, as ``lw_demux`` takes the older data word, ``lw_vote`` registers the older word's
thermometer; the live newer word's thermometers meet it in one AND-OR plane. ``vote_up`` is high
when UP outnumbers DN over the pair (clock late, raise the frequency), ``vote_dn`` when DN
outnumbers UP (clock early), and neither on equal counts, including a pair with no transition.
The two are never high together. The loop filter updates on the edges where ``ck2`` is high,
the same edges that load ``d16``. The newer word's counts, the vote and the loop filter's
selection of its next state therefore lie in the same ck0 cycle as ``lw_tdet``'s
clock-to-output delay, and the logic's flow carries that delay on ``up`` and ``dn`` as an input
delay. Counting the older word a cycle early keeps the votes and their edges exactly as a count
over the whole pair would give them. ``tb_vote`` (pytest) checks every newer word of UP alone
and of DN alone after older words of every difference from -8 to +8 against the counts' sum.

``lw_loopfilter``:

========================== ==================================================================
Port                       Meaning
========================== ==================================================================
``stb``                    one update on each edge where it is high (``ck2`` of ``lw_demux``)
``vote_up_in``             UP vote of ``lw_vote``, read on the update's edge
``vote_dn_in``             DN vote of ``lw_vote``, read on the update's edge
``stb_m``                  one update on each edge where it is high and ``stb`` is low
                           (``ck2`` with RATE above 0)
``vote_up_m``              UP vote of ``lw_rate`` at m > 1, read on the update's edge
``vote_dn_m``              DN vote of ``lw_rate`` at m > 1, read on the update's edge
``kp``, ``kp_acq``         tracking and acquisition gains, fine LSB a vote
``ki``                     integral gain, 1/256 fine LSB a vote
``ki_acq``                 integral gain while the acquisition gear is in use
``gear_len``               updates at the acquisition gains after release; 0 tracks from the
                           start
``rst``                    asynchronous reset to RESET_FINE.0 (parameter, default 256)
``hold``                   synchronous load of ``integ_init`` (the loop held before its run)
``integ_init`` [16:0]      integrator start in 9.8 fixed point
``fine`` [8:0]             the DCO's fine code, 0..511, floor(integ_init) while held
``integ`` [16:0]           the integrator in 9.8 fixed point, for read-back by training
``acq``                    high while the acquisition gear is in use (registered: it follows
                           the update count one edge ahead)
``vote_up``, ``vote_dn``   the vote of the latest update, held
``upd``                    toggles at each update
========================== ==================================================================

The gains come from the register block and are static while the loop runs. ``stb`` takes
precedence over ``stb_m``, and ``lw_digital`` raises only one of them, by RATE. The branch of
``stb_m`` selects among the same precomputed UP and DN results, so the vote of ``lw_vote`` sees
no new logic ahead of it.

``lw_rate`` serves the line rates at m = 2, 4 and 8 (Logic registers manual, Line rates):

==================================== ========================================================
Port                                 Meaning
==================================== ========================================================
``rate`` [1:0]                       log2 m, RATE through two ck0 flops a bit
``d`` [7:0]                          data word of ``lw_tdet``, registered once inside
``ck2``                              the enable of ``lw_demux``
``vote_up``, ``vote_dn``             flops: the vote at m > 1 over the two data words before
                                     the edge where ``ck2`` is high, for that edge
``word`` [15:0]                      16 kept bits, the oldest in bit 0 (at m = 1 the pair of
                                     words that ``lw_demux`` puts in ``d16``)
``word_stb``                         high for the one ck0 cycle after each new ``word``
                                     (``stb`` of ``lw_demux`` at m = 1)
==================================== ========================================================

``lw_cosim`` is the loop's logic (``lw_demux``, ``lw_vote``, ``lw_loopfilter``) as one
d_cosim element of the lane deck. Because vlnggen reorders separate ports, it has one input
and one output vector. d_cosim lists a vector's bits from the most significant down, so the
first node of the instance's input list is ``in[25]``:

=============== ================ ============================================================
Bits            Signal           Meaning
=============== ================ ============================================================
``in[25]``      ck               the lane's ck0
``in[24]``      rst              active high and asynchronous, synchronised inside, release
                                 starts the loop
``in[23:16]``   d[7:0]           the detector's data word
``in[15:8]``    up[7:0]          the detector's UP word
``in[7:0]``     dn[7:0]          the detector's DN word
``out[11:3]``   fine[8:0]        to ``f8..f0`` of ``lw_fine_dac``
``out[2]``      vote_up          the vote of the latest update
``out[1]``      vote_dn
``out[0]``      upd              toggles at each update
=============== ================ ============================================================

The gains and the start code are parameters (KP, KP_ACQ, KI, KI_ACQ, GEAR_LEN, INIT_FINE),
with the defaults of the Logic registers manual, section Register map. The d word enters the
demux for the PRBS checker of the full logic and is not read here.

Simulation
----------
- Lane and block decks run under KLU with ``rshunt``: the default sparse solver stalled next
  to the XSPICE bridges and failed the ring's operating point, and rshunt gives the OSDI
  devices' internal thermal nodes a DC path. The lane, its sampler probes and the DCO decks
  integrate with the trapezoidal rule; the lane's largest step is 4 ps or 1.4 times the
  samplers' fastest regeneration time constant, whichever is shorter (the DCO decks 4 ps, the
  dco bench's phase runs 2 ps). The tdet, sampler and loop decks use Gear integration.
- The loop's logic runs in one d_cosim instance a run, because the vlnggen shim keeps its state
  in statics and a second instance in the same run crashes ngspice. Its gains and start code
  are set when the library is built (``-GINIT_FINE=...``).
- The library is built from the project root with
  ``ngspice vlnggen -- --top-module lw_cosim`` and the sources ``lw_demux.sv``, ``lw_vote.sv``,
  ``lw_loopfilter.sv`` and ``lw_cosim.sv``, run inside an empty folder of its own (a stray
  ``inputs.h`` stops the build). Other gains or start codes are passed as ``-GKP=``,
  ``-GKP_ACQ=``, ``-GKI=``, ``-GKI_ACQ=``, ``-GGEAR_LEN=`` and ``-GINIT_FINE=``. vlnggen names
  its output after an argument ending in ``.v``, so with SystemVerilog sources it writes
  ``.so`` and the library is renamed afterwards: ``cosim/lw_cosim.so`` in the lane's run
  folder, at the tracking gains with ``-GGEAR_LEN=0`` and the training's code (the acquisition
  runs of ``make acquire`` at the defaults and fcal's code), and
  ``build/cosim/lw_cosim_bench.so`` with ``-GKI=255 -GKI_ACQ=255`` for the loop testbench
  ``cosim_loop``.

Hand-run decks
--------------
Three plain decks in ``benches/`` are run by hand (as ``signoff sim`` deck benches or with
``ngspice -b`` on a written header); no CI bench runs them.

- ``dco.sp``: ``lw_dco`` at one band and fine code (parameters ``band`` and ``fine``) with its
  sixteen phases loaded as in the lane. Phase p drives ``lw_ck2cmos`` instance p, each ck a real
  ``lw_sampler`` clock pin and each ckb one kit INVx2 inside ``lw_ckdist``, whose outputs carry
  the retimer, detector and logic clock loads (ck0 25 fF, ck4 4 fF, ck12 8 fF). The sixteen
  samplers share one input pair at 0.49 V +- 10 mV behind 300 ohm a leg, and q and qb carry
  0.5 fF each. Band and fine pins are static CMOS levels behind 1 kohm and the kick is held at
  0. The ring starts from its symmetric operating point with no ``.ic``. 2 ps steps over 3.5 ns.
  It prints ``freq_mhz``, the crossings ``t_<p>`` of each ck at vdd/2 in one period after 2 ns,
  ``spacing_err_<p>_ps`` against T/16 of the measured period T, ``phase_error_ps`` (the worst),
  and ``p_dco_uw`` and ``p_ck2cmos_uw`` from their own supply sources.
- ``dco_freq.sp``: the same ring with stand-in loads (0.9 fF on each ck for a sampler clock pin,
  0.6 fF on each ckb for a kit INVx2 input), 2 ps steps over 4 ns. It prints ``freq_mhz`` (one
  period of php0 - phn0 after 1.5 ns), ``vtune_v``, ``vr_avg`` (cell 0's supply node),
  ``p_dco_uw``, ``p_ck2cmos_uw`` and php0's extremes ``sw_hi`` and ``sw_lo``. It is the deck of
  the temperature runs at a fixed code (``--at temp=0`` and ``--at temp=85``).
- ``cosim_loop.sp``: ``lw_cosim`` in one d_cosim instance, wired as in the lane (ck0, reset and
  the detector words through adc_bridges, fine through dac_bridges, 200 ohm and kit BUFx2
  buffers to f0..f8), built as ``build/cosim/lw_cosim_bench.so`` at KI 255 so that the
  integrator reaches both clamps within 280 updates. Three releases from reset on one 1.6 GHz
  ck0: E at 5 ns with equal UP and DN (fine holds 256 over 12 updates), U at 25 ns with 16 UP
  and 2 DN a word, and D at 383 ns with 2 UP and 16 DN, 280 updates each. From the loop
  filter's equations, fine[n] = sat(floor(256 +- n x 255/256) +- Kp(n)). For U, fine[0] is 264
  (256 + KP_ACQ), fine[15] 278 and fine[16] 273 (the first update at Kp 2); fine is 511 from
  update 254 and the integrator clamps from update 257, where a wrap would drop fine to 2 or
  less. For D, fine[0] is 248, fine[15] 233 and fine[16] 238; fine is 0 from update 254 and the
  integrator clamps at 0, where a wrap would lift fine to 509 or more. It prints
  ``fine_hold_min`` and ``fine_hold_max``, ``fine_up_first``, ``gear_update``, ``fine_up_gear``,
  ``fine_up_clamp`` (the least over updates 254..279) and ``fine_up_max``, the same for D, and
  ``votes_up`` and ``votes_dn``.

Corners
-------
tt 0.70 V 25 C, ss 0.665 V 85 C (rscale = cscale = 1.15), ff 0.735 V 0 C (0.85), cwire
0.15 fF (Lewvane specification, section 2, and the locked limits).
