Lewvane datasheet
=================

Lewvane is receive-side clock and data recovery IP for the host-facing electrical side of an
optical module. It recovers 12.8 Gb/s NRZ from a board trace and connector, on ASAP7 low-threshold
FinFETs at 0.7 V. Its defining technique is an eighth-rate bang-bang phase detector. Sixteen
StrongARM samplers with SR latches sit on sixteen phases of a 1.6 GHz ring DCO, eight on data
centres and eight on edges, and a transition detector emits UP and DN to a second-order digital
loop filter. Three source-degenerated CTLE stages and a gain buffer sit ahead of the samplers. The
logic (loop, frequency calibration, CTLE search, PRBS7 checker and registers) is synthesisable
SystemVerilog, and C++ training firmware sequences it through its registers.

Lewvane is a pre-layout design on predictive models. Every analog block is a hand-written
schematic simulated in ngspice with junction areas and estimated wire loads, and no analog block
is drawn. In this datasheet "schematic" marks a figure from those netlists, "model" a figure from
the project's Python link model or from the logic's RTL run on that model, and "extracted" a
figure from the logic's routed layout through the kit's OpenROAD flow. "The CI run" is the
clean-clone run of ``.ci/run`` on commit e07247a (``signoff run signoff/lewvane.toml``, 8
cores), which ended SIGNOFF PASS. The release run, ``signoff run signoff/lewvane.toml
--release`` on commit fc1fa8c, ended SIGNOFF PASS and printed the same figures, CPU aside, but
the ring's seeded phase errors (within 0.025 ps, as the seeded phase runs then started cold) and
the lane's median loop latency (within 0.5 ps).

Block diagram
-------------

.. code-block:: text

    padp, padn (AC-coupled off chip)
      -> lw_pad_term (150 fF pad and ESD, 2 x 50 ohm to VCM)
      -> lw_ctle: 3 x lw_ctle_stage, one code {r1 r0 c2 c1 c0}
      -> lw_buf -> 16 x lw_sampler (StrongARM + SR latch)   <- 16 x lw_ck2cmos <- lw_dco
      -> lw_retime (TSPC flops, one DCO period a word)          (8-cell ring, 5-bit band caps,
      -> lw_tdet (pass-gate XOR + TSPC flops)                    kick on cell 0, headers fed
         d[7:0], up[7:0], dn[7:0] on ck0 (1.6 GHz)              by the 9-bit lw_fine_dac)
      -> lw_digital: lw_demux 1:2 -> lw_vote -> lw_loopfilter (PI) -> fine[8:0]
         lw_fcal (band and fine against refclk, dead-ring retry) -> band[4:0], FINE_START
         lw_ctle_search -> ctle[4:0], lw_prbs7chk, lw_regs (refclk), lw_startup -> kick
    lw_bias: IREF 50 uA -> vbn (every tail and DAC cell), VCM = 0.6 x vdd

Phase p of the ring fires at p x 39.0625 ps in the 625 ps period. Even phases clock the edge
samplers and odd phases the data samplers. The detector sets ``up<i>`` when the edge sample
already holds the new bit (clock late) and ``dn<i>`` when it still holds the old one (clock
early). UP raises the fine code, which raises the DCO frequency.

Pins and supplies
-----------------

The analog and mixed-signal lane is the level ``lw_rx`` (``spice/lw_rx.sp``). Directions are
seen from the lane.

========================== ========= ================================================================
Pin                        Direction Meaning
========================== ========= ================================================================
``padp``, ``padn``         in        data input pads after the board's AC coupling, terminated
                                     2 x 50 ohm to VCM
``iref``                   in        IREF, 50 uA flowing into the pin, the lane's one outside
                                     reference
``c0 c1 c2 r0 r1``         in        CTLE code {r1 r0 c2 c1 c0}, CMOS, shared by the three stages
``b0..b4``                 in        DCO band code, CMOS, b0 the LSB
``f0..f8``                 in        DCO fine code 0..511 (mid 256), CMOS, f0 the LSB
``kick``                   in        ring start, CMOS, active high, which holds cell 0 apart and
                                     stops the ring while it is high
``short``                  in        CMOS, high shorts the CTLE's inputs for the offset trim
``tp0..tp5``, ``tn0..tn5`` in        offset trim code, sign and magnitude, CMOS: ``tp`` raises the
                                     sampler bus's differential, ``tn`` lowers it, about 1.4 mV a
                                     step
``d0..d7``                 out       recovered data word, registered on ck0, d0 the earliest bit
``up0..up7``, ``dn0..dn7`` out       the detector's UP and DN words, registered on ck0
``ck0``                    out       buffered phase 0 (1.6 GHz), clock of d, up, dn and the logic
``vdd_front``              supply    0.70 V to the front end: pads, input short, CTLE, buffer,
                                     offset DAC and bias
``vdd_clock``              supply    0.70 V to the ring DCO with its fine DAC, the sixteen clock
                                     converters and the clock buffers
``vdd_sampler``            supply    0.70 V to the sixteen samplers
``vdd_retime``             supply    0.70 V to the retimer and the transition detector
``vss``                    supply    ground
========================== ========= ================================================================

The four supply pins take the same 0.70 V. They split one supply by domain so that each domain's
current can be measured (Power by domain).

The logic is ``lw_digital`` (``rtl/lw_digital.sv``). Its register port and reset face the host.
Its codes drive the lane's pins through kit buffers.

========================== ========= ================================================================
Pin                        Direction Meaning
========================== ========= ================================================================
``ck0``                    in        the lane's ck0, clock of the loop and the PRBS checker
``refclk``                 in        100 MHz reference, clock of fcal, the CTLE search, the
                                     registers and the start-up sequence
``rst``                    in        power-on reset, active high, asynchronous
``d``, ``up``, ``dn``      in        the lane's detector words, [7:0] each
``reg_addr`` [3:0]         in        register address, on refclk
``reg_we``                 in        register write enable, on refclk
``reg_wdata`` [15:0]       in        register write data
``reg_rdata`` [15:0]       out       register read data, combinational from ``reg_addr``
``fine`` [8:0]             out       DCO fine code to ``f0..f8``
``band`` [4:0]             out       DCO band code to ``b0..b4``
``ctle`` [4:0]             out       CTLE code to {r1 r0 c2 c1 c0}
``trim_p``, ``trim_n``     out       offset trim code to ``tp0..tp5`` and ``tn0..tn5``, [5:0] each,
                                     from refclk flops
``in_short``               out       to the lane's ``short``, high while the offset trim runs
``kick``                   out       to the lane's ``kick``, from a refclk flop
========================== ========= ================================================================

The detector's words change on the rising edge of ck0, 25.74-47.37 ps after it at ss and
11.70-23.05 ps at ff (``tdet`` bench, schematic, clean-clone CI run on commit f04c389). A register
write takes effect on the refclk edge where ``reg_we`` is high. The refclk domain, registers
included, leaves reset on the second refclk edge after ``rst`` falls.

Operating conditions
--------------------

======================== =================================================================
Condition                Value
======================== =================================================================
Supply                   0.70 V +-5 % (0.665 to 0.735 V), one supply on the four supply pins
Temperature              0 to 85 C
Reference clock          100 MHz on ``refclk``
Bias                     IREF 50 uA into ``iref``
Data                     12.8 Gb/s NRZ within +-100 ppm, PRBS7 during training
Far end                  800 mVppd from 2 x 50 ohm with 20 ps edges (the bench driver)
Channel                  100 nF AC coupling, the project's coupled RLGC channel with 14 dB
                         of loss at 6.4 GHz and 150 fF of pad and ESD at the transmitter
Passives, wires          +-15 % on every R and C, 0.15 fF estimated load on each local net
======================== =================================================================

Every figure is given at the three corners of the locked limits:

====== ========= ============ ==================== ===========
Corner vdd (V)   Temperature  rscale, cscale       Devices
====== ========= ============ ==================== ===========
tt     0.70      25 C         1.0                  typical
ss     0.665     85 C         1.15                 slow
ff     0.735     0 C          0.85                 fast
====== ========= ============ ==================== ===========

The driver and channel are the project's own models (Lewvane specification, Far end and
channel). No compliance with any standard is claimed.

Registers
---------

``lw_regs`` holds eighteen 16-bit registers on refclk at addresses 0 to 17 of a 5-bit address;
addresses 18 to 31 read 0. Every register takes its reset value while the reset is asserted.
GAIN_P, GAIN_I, GEAR, CODES, FINE_START and RATE are read by the loop on ck0 without a
synchroniser of their value, so they must be written only while CTRL bit 1 is low. CTRL bits 0, 2, 3
and 4 are pulses. Bit 1 reads back, and bits 4, 5 and 6 read the offset trim's busy, done and
error. A write to CTRL therefore also sets the loop's run bit, and a pulse written without bit 1
holds the loop.

======= ============ ====== ================================================== ===========
Address Name         Access Fields                                             Reset
======= ============ ====== ================================================== ===========
0       CTRL         R/W    0 fcal start, 1 loop run, 2 CTLE search start,      0x0000
                            3 PRBS window start, 4 offset trim start; reads
                            4 trim busy, 5 trim done, 6 trim error
1       GAIN_P       R/W    [7:0] Kp, [15:8] Kp in acquisition, fine LSB a      0x0802
                            vote
2       GAIN_I       R/W    [7:0] Ki, [15:8] Ki in acquisition, 1/256 LSB a     0x4010
                            vote
3       GEAR         R/W    [7:0] updates in acquisition after release,         0x0020
                            [14:8] offset trim code -63..63, two's
                            complement; loaded by the offset trim
4       CODES        R/W    [4:0] CTLE code {res[1:0], cap[2:0]}, [12:8] band;  0x1010
                            loaded by fcal and by the CTLE search
5       FINE_START   R/W    [8:0] fine code the integrator starts from;         0x0100
                            loaded by fcal
6       FCAL_WINDOW  R/W    [7:0] band count window, [15:8] fine count window,  0xA020
                            refclk cycles
7       FCAL_TIMEOUT R/W    fcal time-out, in slots of the longer count window  0x0040
                            and 16 refclk cycles
8       RELOCK       R/W    wait after each CTLE code change, refclk cycles     0x0064
9       STATUS       R      see below                                           0x0000
10      FINE_READ    R      [8:0] fine code at the DCO                          0x0100
11      INTEG_READ   R      the integrator, 9.7 fixed point (fine LSB x 128)    0x0000
12      ERRORS       R      PRBS7 errors of the last window, saturating         0x0000
13      CTLE_PASS    R      [7:0] capacitor codes passed, [11:8] resistor       0x0000
                            codes passed
14      FCAL_COUNT   R      ck0 cycles of fcal's last count window              0x0000
15      ID           R      0x4C57                                              0x4C57
16      RATE         R/W    [1:0] log2 m, data samplers a bit (m = 1, 2, 4, 8)  0x0000
17      FCAL_RATIO   R/W    fcal's target, ck0 cycles a refclk cycle, 5.11      0x8000
                            fixed point (0x8000 is 16.0, a 1.6 GHz ring)
======= ============ ====== ================================================== ===========

STATUS (address 9) holds these bits:

===== ===================================================================
Bit   Meaning
===== ===================================================================
0     fcal busy
1     fcal done
2     fcal error (no band reaches 1.6 GHz, the time-out ran out, or a dead ring)
3     fcal time-out
4     CTLE search busy
5     CTLE search done
6     CTLE search error (no capacitor code passes)
7     loop run (CTRL bit 1)
8     PRBS window busy
9     PRBS window done
11:10 re-bandings of the last fcal run
12    the loop is in its acquisition gear
13    the last PRBS window had fewer than 2048 transitions
14    fcal found no ck0 edge in its first watch window and kicked the ring again
15    dead ring, no ck0 edge after the second kick either (set with bits 1 and 2)
===== ===================================================================

The loop filter updates once a 16-bit word (800 MHz). With v = +1 for an UP vote, -1 for DN and
0 for a tie, ``fine = sat(floor(integ) + Kp v)`` and ``integ = sat(integ + Ki v / 256)``, both
held within 0..511 and never wrapping. The first GEAR updates after release use the acquisition
gains. The full register behaviour (count windows, handshakes, the checker's rules) is in the
Logic registers manual.

Modes and the training sequence
-------------------------------

**Power-up.** The refclk domain leaves reset on the second refclk edge after ``rst`` falls. The
start-up sequence then raises ``kick`` on refclk edge 1 and drops it on edge 5, and the ck0
domains are released two ck0 edges after refclk edge 8, time for the ring to start (at most
20 ns) and for their synchroniser. The ring is bistable, so the kick is what lifts it out of a
common-mode latch. In mission mode ``kick`` stays low.

**Frequency calibration.** A write of CTRL bit 0 starts fcal. It first watches a ck0 toggle
through two refclk flops for 16 refclk cycles. It then finds the band by a binary search at mid
fine, keeps the nearer of the two bands that bracket 1.6 GHz, and finds the fine code by a
9-step binary search from 256. It moves one band when the fine code ends below 26 or above 485,
and never back to the band just left. The results are loaded into CODES and FINE_START and STATUS
bit 1 rises on the cycle after. With STATUS bit 2 the codes are left as they were.

**Dead-ring retry.** When fcal sees no ck0 edge it reruns the start-up sequence (a second kick
and a new reset of the ck0 domains) and sets STATUS bit 14. A second window without an edge ends
fcal with STATUS bits 1, 2 and 15 set, 0.46 us after the start. A ring that starts only after
the second kick locks in 43.67 us (``logic`` bench, model, CI run).

**Offset trim.** A write of CTRL bit 4 with the loop held closes the switch across the CTLE's
inputs and steps the offset DAC's code from GEAR[14:8]. Each step counts the ones of the eight
data samplers over 256 ck0 words; a majority of ones steps the code down and of zeros up, until
the majority turns, and the code is loaded into GEAR with CTRL bit 5. At -63 or 63 with no turn
it stops with CTRL bit 6. The trim sets the sampler bus where half of the data samplers decide
one, so it also takes out the median of their own offsets. It needs an input with no
differential signal: the host's transmitter must be at electrical idle while it runs, since the
short leaves 70-79 % of a driven line's swing at the pads (``frontend_offset`` bench, schematic).
The front end's offset at the sampler bus depends on the CTLE code, so training trims before the
CTLE search and again at the code the search chose. The trimmed offset is 0.83-1.13 mV sigma at
codes 0, 12 and 26 against 9.1-23.4 mV untrimmed (32 seeds, Performance).

**Loop release.** With CTRL bit 1 the loop starts from FINE_START at the acquisition gains (Kp 8
LSB, Ki 1/4 LSB) for GEAR updates (32), then tracks at Kp 2 LSB and Ki 1/16 LSB. The chip's
acquisition from half a UI at these reset values was run on the schematic lane outside CI, on
commit 1bf303e before the 9-bit fine DAC. The phase settled at update 34 at tt and 28 at ss, with
0 errors in 1016 bits at each (Acquisition on transistors).

**CTLE search.** CTRL bits 1 and 2 start the search with the loop running. It tries capacitor
codes 0 to 7 at resistor code 2, then resistor codes 0 to 3 at the best capacitor code. Each code
is scored by one 8192-bit PRBS7 window after RELOCK refclk cycles, and passes with no error and
at least 2048 transitions. The centre of the widest run of passing codes is loaded into CODES.
When no capacitor code passes, STATUS bit 6 is set and CODES keeps its code.

**Lock check.** CTRL bits 1 and 3 start one window of 512 words (8192 bits). STATUS bit 9 rises
when it ends and ERRORS holds the smaller of the two bit orders' error counts. A window with
fewer than 2048 transitions sets STATUS bit 13.

**Mission mode.** After training CTRL reads 0x0002 and only the integrator follows the ring.
fcal runs once, so the die's temperature drift must stay inside the fine range. The
temperature spare after training is 31.0, 35.1 and 12.3 % of the fine range at tt, ss and ff
(``dco`` bench, schematic, CI run). In the ``logic`` bench a 4.0 % drift ramped over 0 to 85 C in
50 us after lock moved the fine code from 246.9 to 156.8 and to 344.9 with no checker error in
142 windows (model, CI run). The PRBS window serves as a link monitor while the far end sends
PRBS7 (either bit order). On other traffic its count is meaningless. FINE_READ at 0 or 511 means
that the ring can no longer follow the data, and the IP must be trained again. The logic makes no
band change in mission mode, because a band step is a phase hit.

Training firmware
-----------------

``fw/lw_train.h`` and ``fw/lw_train.cpp`` (namespace ``lewvane``) are C++17, built with g++ by
``make fw`` into ``build/fw/liblw_train.a``. The firmware reaches the IP only through a ``Bus`` of
five callbacks that the host supplies:

========================== =========================================================================
Callback                   Contract
========================== =========================================================================
``read(addr)``             returns the 16-bit register at ``addr``
``write(addr, value)``     writes the register at ``addr``
``wait(n)``                returns after n refclk cycles (100 MHz)
``reset()``                asserts and releases ``rst`` (the test harness holds it 8 refclk cycles
                           and returns 16 cycles after the release)
``idle(on)``               with ``on`` true, returns once the host's transmitter holds electrical
                           idle (no differential signal); with ``on`` false, once it sends its
                           training pattern (PRBS7) again
========================== =========================================================================

``Trainer(bus, settings).train()`` runs the steps below in order and returns a ``Result``: the
error, the step that failed, STATUS at the last poll, the PRBS7 errors over the lock check, fcal's
fine code as fcal loaded it into FINE_START (-1 where fcal failed; the trims later load FINE_START
with the loop's code) and a ``Readback`` of CODES, FINE_START, FINE_READ, INTEG_READ / 128, CTLE_PASS, ERRORS, FCAL_COUNT and
STATUS. On any error it holds the loop (CTRL 0), so the fine code returns to FINE_START and the
gains may be written again. Codes that fcal or the search did not load stay as they were.

======================= ============ ===================================================================
Function                Step         Action
======================= ============ ===================================================================
``power_up()``          power_up     ``reset()``, then ID must read 0x4C57
``configure()``         configure    GAIN_P, GAIN_I, GEAR, FCAL_WINDOW, FCAL_TIMEOUT and RELOCK from
                                     the settings, each written only where it differs
``set_rate(bps)``       configure    the rate table's RATE, FCAL_RATIO, fine window and gains, loop
                                     held, then ``configure()``
``calibrate()``         fcal         CTRL bit 0, poll STATUS bit 1
``trim_offset()``       trim         CTRL 0, FINE_START from the loop's code, ``idle(true)``, CTRL
                                     bit 4, poll CTRL bit 5, ``idle(false)``; a loop that ran is
                                     released and waits RELOCK
``release_loop()``      release      CTRL bit 1, wait ``acquire`` refclk cycles
``search_ctle()``       search       CTRL bits 1 and 2, poll STATUS bit 5, then wait RELOCK
``trim_offset()``       retrim       the trim again at the searched CTLE code
``check_lock()``        lock_check   ``lock_windows`` PRBS windows, then FINE_READ
``read_back()``                      the ``Readback`` above
``hold()``                           CTRL 0 unless it already reads 0
``write_register()``                 one write with its field ranges checked
``set_codes()``                      band and CTLE code (0..31 each) into CODES, loop held
``set_fine_start()``                 FINE_START (0..511), loop held
======================= ============ ===================================================================

A write out of a field's range (FINE_START above 511, bits outside CODES' fields, a zero Kp
or count window, a zero time-out, CTRL above bit 4, a trim code of -64), to a read-only register or address 16 and
above, or to GAIN_P, GAIN_I, GEAR, CODES or FINE_START while the loop runs, returns
``bad_argument`` and writes nothing. ``configure()`` checks every setting before it writes any.

======================= ========= ========================================================
Setting                 Default   Use
======================= ========= ========================================================
``kp``, ``kp_acq``      2, 8      GAIN_P, fine LSB a vote
``ki``, ``ki_acq``      16, 64    GAIN_I, 1/256 LSB a vote
``gear``                32        GEAR, updates at the acquisition gains
``band_window``         32        FCAL_WINDOW [7:0], refclk cycles
``fine_window``         160       FCAL_WINDOW [15:8], refclk cycles
``fcal_timeout``        64        FCAL_TIMEOUT, slots of the longer window + 16 cycles
``relock``              100       RELOCK, refclk cycles
``acquire``             200       refclk cycles of loop before the search
``lock_windows``        1         8192-bit windows in the lock check (at least 1)
``fcal_limit``          20000     refclk cycles polled before ``fcal_no_answer``
``search_limit``        20000     refclk cycles polled before ``search_no_answer``
``window_limit``        2000      refclk cycles polled before ``window_no_answer``
``trim_limit``          20000     refclk cycles polled before ``trim_no_answer``
======================= ========= ========================================================

The register defaults equal the register block's reset values, so ``configure()`` writes
nothing after a reset unless a setting is changed.

``bad_argument`` also comes from ``trim_offset()`` when the bus has no ``idle`` callback.

The error codes, the cause of each and the state in which it leaves the registers:

====================== =========== ======================================== ==============================
Error                  Step        Cause                                    State left (CTRL 0 in every
                                                                            case)
====================== =========== ======================================== ==============================
``bad_argument``       configure   a setting out of its field's range, or   nothing written, fcal not
                                   ``lock_windows`` 0                       started
``no_device``          power_up    ID does not read 0x4C57 after the reset  registers as the reset left
                                                                            them
``fcal_no_answer``     fcal        STATUS bit 1 not set within              fcal may still be busy
                                   ``fcal_limit``
``fcal_timeout``       fcal        the logic's time-out ran out (STATUS     CODES and FINE_START unchanged
                                   bits 1, 2, 3)
``fcal_dead_ring``     fcal        no ck0 edge after the second kick        CODES and FINE_START unchanged
                                   (STATUS bits 1, 2, 14, 15)
``fcal_no_band``       fcal        no band and fine code reach 1.6 GHz      CODES and FINE_START unchanged
                                   (STATUS bits 1, 2)
``search_no_answer``   search      STATUS bit 5 not set within              the search may still be busy
                                   ``search_limit``
``search_no_data``     search      no code passed and too few transitions,  CTLE code, band and FINE_START
                                   an idle host (STATUS bits 6, 13)         kept
``search_no_code``     search      no code passed on a line with            CTLE code, band and FINE_START
                                   transitions (STATUS bit 6)               kept
``window_no_answer``   lock_check  STATUS bit 9 not set within              trained codes in CODES
                                   ``window_limit``
``window_no_data``     lock_check  fewer than 2048 transitions in the       trained codes in CODES
                                   window (STATUS bit 13)
``lock_lost``          lock_check  PRBS7 errors over the lock check's       trained codes, the count in
                                   windows                                  the result
``fine_at_limit``      lock_check  FINE_READ at 0 or 511, so the ring       trained codes in CODES
                                   cannot follow the data
``trim_no_answer``     trim,       CTRL bit 5 not set within ``trim_limit`` FINE_START put back, the trim
                       retrim      (a ring that stopped)                    may still be busy
``trim_at_limit``      trim,       the code reached -63 or 63 with no turn  the code at the end in GEAR
                       retrim      (an offset beyond the range, or a host
                                   that kept sending)
``rate_unknown``       configure   ``train(bps)`` with a rate that is not   nothing written
                                   in the rate table
``rate_out_of_reach``  fcal        at ``train(bps)``, no band and fine      CODES and FINE_START unchanged
                                   code reach the rate's ring frequency
                                   (STATUS bits 1, 2)
====================== =========== ======================================== ==============================

Firmware tests
--------------

``make fw-test`` (part of ``make test``) links the firmware into the logic's harness, which runs
``lw_digital`` verilated on the model's exports of tt, ss and ff, so its figures are model figures.
The exports were written by ``make fw-exports`` from the model bench's training at each corner
(``signoff sim signoff/lewvane.toml model --corner tt,ss,ff`` on commit b57caab, the ring scaled for
matching). In the CI run the tests gave 286 passed and 0 failed checks in 33 cases. The logic's own
training in the ``logic``, ``model`` and ``lane`` benches runs the same firmware steps.

====== ==== ============= ============ ==== =============================== ============== ==========
Corner Band fcal fine     1.6 GHz code CTLE Integrator, -100 / 0 / +100 ppm Lock check end Bits wrong
====== ==== ============= ============ ==== =============================== ============== ==========
tt     19   245, 245, 245 246.33       12   246.75 / 246.69 / 246.81        44.37 us       0 of 25600
ss     24   253, 253, 253 253.76       12   253.88 / 254.00 / 254.69        44.84 us       0 of 25600
ff     15   264, 264, 264 264.98       12   264.94 / 265.25 / 265.88        44.36 us       0 of 25600
====== ==== ============= ============ ==== =============================== ============== ==========

Each of the nine sequence cases trained without error to the nearer band, passed capacitor codes 1
to 7 and every resistor code (CTLE_PASS 0xffe), left the trim code at 0 with no front-end offset
in the model, and read 0 PRBS7 errors in its 8192-bit lock check. "Lock check end" is the time from the reset to the lock check's end, worst of the three
data rates. The bits checked over the 2 us after training are the worst of the three. The error
paths ended as the table of error codes states:

=============================== ======================================================
Case                            Result
=============================== ======================================================
ring slowed to 0.6 of its speed ``fcal_no_band``, STATUS 0x0006, CODES 0x1010 kept
ring stops inside a count       ``fcal_timeout``, STATUS 0x000e, CODES 0x1010 kept
ring never starts               ``fcal_dead_ring``, STATUS 0xc006, CODES 0x1010 kept
line parked after first trim    ``search_no_data``, STATUS 0x20e2, CTLE code 16 kept
data sampler D3 stuck at 0      ``search_no_code``, STATUS 0x00e2, band 19 kept
noisy line after training       ``lock_lost``, 568 PRBS7 errors
ring out of range after lock    ``lock_lost``, 3988 PRBS7 errors
front end +30, -45, +4 mV       trained; trim codes -21, 31 and -3 leave -0.03, -0.67 and
                                -0.29 mV, each against the offset's sign
front end +120 mV               ``trim_at_limit`` at trim, code -63
host sends a parked line        ``trim_at_limit`` at trim
ring stops before the trim      ``trim_no_answer``, fcal's fine put back
ring stops after training       ``window_no_answer``
writes out of range             12 writes and 2 ``set_codes`` calls refused, registers unchanged,
                                FINE_START and CODES refused while the loop runs
settings out of range           ``bad_argument`` at configure, GAIN_P 0x0802 kept
stand-in register file          ``no_device`` on a wrong ID, ``fcal_no_answer`` and
                                ``search_no_answer`` after their limits, STATUS decoded
6.25 Gb/s, ring at 0.6          ``rate_out_of_reach`` at fcal, STATUS 0x0006, RATE and
                                FCAL_RATIO of the rate, CODES 0x1010 kept
1.25 Gb/s, ring at 1.4          ``rate_out_of_reach`` at fcal, the loop held
7 Gb/s                          ``rate_unknown`` at configure, no register written
12.8, then 6.25 Gb/s            trained again at each corner with RATE 1 and FCAL_RATIO
                                32000, 0 PRBS7 errors in the lock check
=============================== ======================================================

Performance
-----------

Unless the text names another run, every figure below is from the CI run, which met all 31
spec items and caught all six planted faults, as did the release run. "Limit" is the locked
limit of the Lewvane specification (Binding rows), marked "own" where the row is the project's
own. The limits on the eye, CTLE, sampler resolve and sampler offset hold at ss only, and the
energy limit at tt only. A short transient proves no low error rate, so every error count is
given with its bits.

======================================= ========== ============= ============= ============= ========================
Figure                                  Limit      tt            ss            ff            Kind (the CI run)
======================================= ========== ============= ============= ============= ========================
PRBS7 bit errors / bits compared        0 / 1016   0 / 1016      0 / 1016      0 / 1016      schematic
Inner eye at the samplers (mVppd x UI)  60 x 0.5   725 x 0.875   758 x 0.875   592 x 0.797   schematic
Eye about 0 V at the data phase (mVppd)            688           714           571           schematic
Sampler aperture (ps)                              7.7           10.1          6.0           schematic
Model eye error, height, width (%)      20         4.3, 0.0      3.3, 3.6      6.4, 2.0      model against schematic
Model against front-end run (%)         20 own     3.0           2.2           4.3           model against schematic
Statistical eye height (mV)                        742           770           615           model estimate
Bathtub width at 1e-12 (UI)                        0.719         0.680         0.641         model estimate
Voltage budget margin (mV)                         312.2         308.0         216.5         model
Timing budget margin (ps)                          15.5          13.7          11.8          model
Jitter tolerance at 2 MHz (UIpp)        0.5        3.94          3.19          4.03          model estimate
Lane supply energy (pJ/bit)             2.0        0.389         0.346         0.442         schematic
Logic power at TT (mW; pJ/bit)                     4.80; 0.375   not run       not run       extracted
Lane and logic energy (pJ/bit)                     0.764                                     schematic and extracted
Training, reset to lock (us)            150        48.43         48.66         48.42         model (RTL on the model)
Recovered phase pk-pk; drift (UI)                  0.091; +0.011 0.076; +0.013 0.115; +0.013 schematic, RTL loop
Loop latency, median / greatest (ns)               3.20 / 3.20   3.22 / 3.22   3.19 / 3.20   schematic, RTL loop
Trained CTLE code, band                            12, 19        12, 24        12, 15        model (RTL on the model)
fcal's fine; locked fine (LSB)                     246; 247.00   252; 254.00   264; 265.19   model (RTL on the model)
Lane's mean fine code (LSB)                        245.47        254.72        264.22        schematic, RTL loop
======================================= ========== ============= ============= ============= ========================

The lane is released from training's locked code at the tracking gains, in phase with the data,
and compares 1016 bits from the first settled update (update 0 at every corner). The eye at the
data phase is read where the data samplers take their input, their clock edges plus the
sampler's aperture. The model figures are read on the limited model at the trained code. The
budgets, the bathtub and the jitter tolerance assume 0.5 ps rms of DCO jitter and 1 ps rms of
input jitter (1.12 ps rms at the edge samplers, independent from vote to vote) and no supply
noise in the loop. The timing budget takes 5 ps a phase of spacing error and 5 ps of aperture as
allocations, the harness's tracking swing as its dither, and a 1 mV ripple at 50 MHz through the
measured pushing. The bathtub also assumes 1 mV rms of noise at the sampler inputs. Logic power
is the routed logic at the kit's TT Liberty, with d, up and dn at an activity of 0.5 a ck0 cycle
and the other inputs at 0.1. The training time is the worst of 0 and +-100 ppm, read at the end
of the relock wait after the second offset trim. The firmware's lock check ends 44.36-44.84 us
after the reset (Firmware tests).

======================================= ========== ============= ============= ============= ========================
Figure                                  Limit      tt            ss            ff            Kind (the CI run)
======================================= ========== ============= ============= ============= ========================
CTLE boost, codes 0..31, 0 C (dB)       6 to 16                  -2.00 to 29.1               schematic
CTLE boost, codes 0..31, 85 C (dB)      6 to 16                  -1.87 to 27.7               schematic
Sampler resolve at 20 mV, 0, 85 C (ps)  80                       38.9, 41.4                  schematic
Sampler offset sigma, 16 seeds (mV)                3.41          3.45          3.31          schematic, seeded
Sampler offset sigma, 64 seeds (mV)     6                        3.06                        schematic, seeded
Front-end offset sigma, code 12 (mV)               17.1          13.2          17.6          schematic, seeded
Trimmed front-end offset, 32 seeds (mV) 2 own      1.13          1.06          0.91          schematic, seeded
Phase error, worst of 8 seeds (ps)      5          3.26          2.85          3.93          schematic, seeded
Supply pushing (% of f a mV)            0.05 own   0.0207        0.0476        0.0143        schematic
Band, 1.6 GHz fine code                            19, 245.7     24, 254.4     15, 265.5     schematic
Fine spare at 1.6 GHz (%)               5          48.0          49.7          48.0          schematic
Fine range (% of f)                                24.0          19.5          26.9          schematic
Mean fine LSB (% of f)                             0.042         0.035         0.046         schematic
Temperature spare (%)                   5 own      31.0          35.1          12.3          schematic
Ring and fine DAC at 1.6 GHz (mW)                  1.07          1.03          1.11          schematic
Ring start after the kick (ns)          20 own     0.751         0.934         0.701         schematic, seeded
Retimer, wrong / checked bits           0 own      0 / 360       0 / 360       0 / 744       schematic
Retimer, hold; setup margin (ps)        10; 60 own 29.9; 121.7   43.3; 92.2    21.0; 147.0   schematic
======================================= ========== ============= ============= ============= ========================

The CTLE and sampler resolve rows run at ss at 0 and 85 C. The 64-seed sampler offset is the
``sampler_mc`` bench and the 16-seed one the model bench's samplers. The front-end offset at code
12 is the model bench's 8 seeds, untrimmed (after the trim 1.15, 0.98 and 0.91 mV, the voltage
budget's figure). The ``frontend_offset`` bench's 32 seeds read 22.4, 18.7 and 11.8 mV at codes
0, 12 and 26 at tt, 16.5, 13.9 and 9.1 mV at ss and 23.4, 19.5 and 12.4 mV at ff untrimmed; the
trimmed row is the worst of the three codes, each trimmed at its own code. The phase error is
each phase averaged over 16 settled periods from 3 ns, with the ring cell built at twice the
fins, capacitance and current that the frequency needs (before that 4.50, 3.57 and 5.43 ps).
The temperature spare is the fine
range left after training when the die moves to the other end of 0 to 85 C.

No analog block is drawn, so doubled wire loads stand in for layout. The ``wires`` bench runs the
front end and clock path at the lane's trained codes (``tests/cases/trained_codes.txt``, from the
``signoff sim`` lane runs on commit b57caab), once with the corner's wire load and once with every
wire load doubled (schematic):

============================================== ========== ========== ==========
Shift with doubled wire loads (CI run)         tt         ss         ff
============================================== ========== ========== ==========
Eye width loss (%), limit 10 (stretch)         0.00       -1.79      0.00
Eye height shift (%)                           -4.28      -5.08      -4.80
Phase error shift, seed 8, settled (ps)        +0.003     +0.002     +0.009
Ring frequency shift at the trained code (%)   -1.68      -1.67      -1.92
1.6 GHz fine code with doubled loads           288.7      306.5      308.5
Fine spare with doubled loads (%)              43.4       39.9       39.6
Temperature spare, 1x; 2x (%)                  31.0; 29.9 35.1; 36.3 12.3; 10.9
============================================== ========== ========== ==========

The band plan still reaches 1.6 GHz with more than 5 % spare at every corner with doubled loads.
With doubled loads fcal keeps the next faster band, so the temperature spare after training
stays within 1.5 points of its 1x figure.

The logic goes through the kit's stock OpenROAD flow, routed at 45 % core utilisation on the
kit's low-threshold cells, and is timed on its extracted parasitics (``flow`` bench):

============================================== ============== ==============
Logic layout figure (extracted, CI run)        slow (SS)      fast (FF)
============================================== ============== ==============
Worst setup slack, 5 % derate (ps), limit 0    35.22          307.43
Worst hold slack, 5 % derate (ps), limit 0     34.85          15.86
ck0 tree latency at the registers (ps)         87.1-118.3     56.3-78.9
============================================== ============== ==============

Detailed routing left 0 violations. The logic, with the offset trim, has 6,591 cells in
919.3 um2 of cells on a 2,297.5 um2 die. The kit's SS Liberty is characterised at 0.63 V and
100 C and its FF Liberty at 0.77 V and 0 C, beyond the lane's ss and ff corners.

Power by domain
~~~~~~~~~~~~~~~

The lane's supply is split by domain at the supply pins of ``lw_rx`` (Lane interfaces, Supply
domains). The lane bench reads each domain's current through its sense resistor over the compared
bits, the span of the lane supply energy row, and fails when the domains' sum differs from the
supply's total by more than 1 %. The figures are from the lane bench in the CI run (transistors,
schematic), in which the domains' sum matched the total within 1e-4 % at every corner. The logic
draws nothing from these pins. Its row is the flow bench's routed power at the kit's TT Liberty
(extracted, CI run).

===================================== ======= ========== ======= ========== ======= ========== ==========
Domain (pin)                          tt mW   tt pJ/bit  ss mW   ss pJ/bit  ff mW   ff pJ/bit  Kind
===================================== ======= ========== ======= ========== ======= ========== ==========
Front end and bias (``vdd_front``)    3.35    0.262      2.97    0.232      3.67    0.287      schematic
Clock (``vdd_clock``)                 1.46    0.114      1.31    0.102      1.80    0.140      schematic
Samplers (``vdd_sampler``)            0.117   0.00911    0.103   0.00807    0.138   0.0107     schematic
Retimer and detector (``vdd_retime``) 0.0439  0.00343    0.0448  0.00350    0.0475  0.00371    schematic
Lane total                            4.97    0.389      4.43    0.346      5.65    0.442      schematic
Logic, routed, at TT                  4.80    0.375      not run            not run            extracted
===================================== ======= ========== ======= ========== ======= ========== ==========

The front end draws 67 % of the lane's power at tt, and the clock 29 %. The bench draws IREF
through the front end's feed, so the front end's row includes its 0.035 mW. The clock domain
holds the ring with its fine DAC (1.07 mW at tt at the 1.6 GHz code in the ``dco`` bench), the
sixteen converters and the clock buffers. The ring's cells are built at twice the fins and
current that the frequency needs, for the matching of the sampling phases; before that the clock
domain drew about 0.27 mW less at tt (Phase spacing of the sampling clocks: attempts, attempt 7).

Line rates (model)
------------------

The lane serves the line rate R = 8 f / m, with f the ring's frequency and m the oversampling
(1, 2, 4 or 8). At m = 1 the lane works as at 12.8 Gb/s with a slower ring. At m > 1 a bit spans
2m phase steps, so the logic takes the bit centres from the data samplers D<0>, D<m>, ... and the
bit boundaries from the data samplers halfway between, and applies the bang-bang rule to those
samples. The loop updates every two ck0 cycles at every rate and carries 16/m bits an update. At
m > 1 it votes one ck0 cycle later than at m = 1. fcal's target is the ratio f / 100 MHz in 5.11
fixed point (ratio x 2048, rounded), which sets the ring of 9.95328, 2.48832 and 11.09 Gb/s up to
16 ppm low.

The firmware's rate table takes the gains below from ``model/lewvane/rates.py``, which prints
them one line a rate (``python3 model/lewvane/rates.py``). Kp is in fine LSB a vote, Ki in 1/256
LSB a vote and the gear in updates. 12.8 Gb/s keeps the registers' reset values.

=== =========== ========== ============ == ====== == ====== ====
m   Rate (Gb/s) Ring (MHz) Ratio (5.11) Kp Kp acq Ki Ki acq Gear
=== =========== ========== ============ == ====== == ====== ====
1   9.95328     1244.16    25480        3  8      24 64     32
1   10.3125     1289.0625  26400        3  8      24 64     32
1   10.709      1338.625   27415        3  8      24 64     32
1   11.09       1386.25    28390        3  8      24 64     32
1   12.8        1600       32768        2  8      16 64     32
2   5.15625     1289.0625  26400        3  8      24 64     64
2   6.144       1536       31457        3  8      24 64     64
2   6.25        1562.5     32000        3  8      24 64     64
4   2.48832     1244.16    25480        3  8      24 64     128
4   2.5         1250       25600        3  8      24 64     128
4   3.125       1562.5     32000        3  8      24 64     128
8   1.25        1250       25600        3  16     24 128    128
=== =========== ========== ============ == ====== == ====== ====

The modes at a glance. The rates each m covers follow from the ring's reach on transistors at each
corner with 5 % of the fine range to spare over 0..85 C (the table below, the ``dco`` bench in the
clean-clone CI run on commit b98f024, schematic), capped at the 1.6 GHz where the logic's timing
closes. The lock time is the ``logic`` bench's training from the reset to the end
of the offset trim at the searched CTLE code, at 0 / -100 ppm, on the typical export (RTL on the
model, ``signoff sim signoff/lewvane.toml`` in the CI run). The energy a bit is the lane's supply
on transistors at tt: at 12.8 Gb/s in the CI run at every corner, at 10.3125 and 6.4 Gb/s in the
runs of Transistor lanes at other rates, below; m = 4 and 8 have no transistor lane.

=== ========================= ==================================== ================= ==============================
m   Rates in the table (Gb/s) Reach tt / ss / ff (Gb/s)            Lock time (us)    Energy a bit
=== ========================= ==================================== ================= ==============================
1   9.95328 to 12.8           8.28 / 7.09 / 9.39 to 12.8           46.75 / 48.43 at  0.389 / 0.346 / 0.442 pJ/bit
                                                                   12.8, 52.74 /     at 12.8 Gb/s; 0.476
                                                                   54.70 at 10.3125  pJ/bit at 10.3125 Gb/s, tt
2   5.15625, 6.144, 6.25      4.14 / 3.55 / 4.69 to 6.4            58.09 / 61.03 at  0.776 pJ/bit at 6.4 Gb/s, tt
                                                                   6.25
4   2.48832, 2.5, 3.125       2.07 / 1.77 / 2.35 to 3.2            79.35 / 83.19 at  not run
                                                                   3.125
8   1.25                      1.03 / 0.89 / 1.17 to 1.6            154.17 / 157.81   not run
                                                                   at 1.25
=== ========================= ==================================== ================= ==============================

The lock time grows with m because the CTLE search's PRBS windows and the offset trim's steps are
counted in kept bits: a window of 8192 kept bits lasts 6.6 us at 1.25 Gb/s. At 1.25 Gb/s the
training takes more than the 150 us that the specification sets for 12.8 Gb/s.

A fine LSB is a fixed share of the ring's frequency (the export's relative slope at the rate's
band and fine code), so one LSB held for one update moves the phase by about 0.0068 / m UI at tt
at any f. The proportional path's slew and the slew of 0.5 UIpp of jitter at 2 MHz x R / 12.8
Gb/s both scale with R, so the slew margin (Kp g over one update, less 100 ppm of drift, against
the jitter's) depends on Kp and the LSB's share of f alone. Kp 3 is the least gain that keeps it
above 3 at every corner. Kp 2 at 12.8 Gb/s gives 3.07 at tt, 2.45 at ss and 3.37 at ff (model,
the runs below). Ki is 8 Kp, as at reset. The gear grows with m up to 128 updates, and Kp acq
doubles at m = 8, so that acquisition pulls the phase as far in UI as at 12.8 Gb/s.

The model bench computes the eye, the budgets and the jitter tolerance at 10.3125 Gb/s and at one
rate of each m > 1 from the corner's block runs, at the CTLE code trained at 12.8 Gb/s and with no
further simulation. The eye is the limited model's pattern eye at the rate's UI. The timing
budget takes the loop model's own swing at the rate's gains in place of the harness's swing, the
harness's latency with one ck0 cycle more at m > 1, and the ring's pushing as the same share of
f. The phase spacing, aperture and random jitter keep their allocations in ps. The figures at tt
(model, ``signoff sim signoff/lewvane.toml model --corner tt`` on commit 15698cd):

======================================= ============ ============ ============ ============
Figure at tt                            10.3125 Gb/s 6.25 Gb/s    3.125 Gb/s   1.25 Gb/s
======================================= ============ ============ ============ ============
m                                       1            2            4            8
Ring band, fine code                    8, 266.9     18, 239.0    18, 239.0    7, 241.8
Fine LSB held one update (UI)           0.00676      0.00342      0.00171      0.00085
Eye (mVppd x UI)                        757 x 0.906  763 x 0.938  764 x 0.969  770 x 0.969
Eye width (ps)                          87.9         150.0        310.0        775.0
Timing budget margin (ps; UI)           27.9; 0.288  92.9; 0.581  254.3; 0.795 715.4; 0.894
Voltage budget margin (mV)              336.2        347.2        345.2        352.2
Jitter tolerance (UIpp)                 5.66         11.19        13.50        26.00
at 2 MHz x R / 12.8 Gb/s (MHz)          1.611        0.977        0.488        0.195
Slew margin                             4.76         4.82         4.82         4.82
======================================= ============ ============ ============ ============

At ss and ff (model, the same bench on commit 15698cd) every rate in the table keeps at least
25.3 ps of timing margin (10.3125 Gb/s at ff), 253.3 mV of voltage margin (10.3125 Gb/s at ff) and
4.88 UIpp of tolerance (10.3125 Gb/s at ss), with a slew margin of at least 3.86 (ss). The rows
of the project's own (``r10g3125_jtol``, ``r10g3125_timing_margin``, ``r10g3125_voltage_margin``
and the same for ``r6g25``, ``r3g125`` and ``r1g25``) hold these figures to 0.5 UIpp, 0 ps and
0 mV. The model bench's CPU time was 722, 637 and 668 s at tt, ss and ff, of which the rates took
7, 9 and 15 s. The rates have no transistor lane run, and the CTLE search, which the firmware
runs again at each rate, may choose another code than the one modelled here.

The ring's reach on transistors comes from the ``dco`` bench at each corner: band 0
at fine code 26 and band 31 at fine code 485, the codes that leave 5 % of the fine range at each
end, at the corner's temperature and at the other ends of 0 to 85 C. The reach is the highest of
the slow points to the lowest of the fast points, so that a trained ring holds its rate while the
die moves over the range. The ring runs faster when hot, so the slow end is set at 85 C. At ss
the fast end is flat over temperature (2022.5 MHz at 0 C, 2022.2 MHz at 85 C). The row of the project's own ``ring_reach_10g3125`` holds 1.2890625 GHz
(10.3125 Gb/s at m = 1) inside it.

===================================== ================ ================ ================
Ring's reach over 0..85 C, transistors tt               ss               ff
===================================== ================ ================ ================
slow end, band 0 fine 26 (MHz)        1034.6 (85 C)    886.7 (85 C)     1173.6 (85 C)
fast end, band 31 fine 485 (MHz)      2262.4 (0 C)     2022.2 (85 C)    2451.3 (0 C)
m = 1 rates reached (Gb/s), to 12.8   8.28 to 12.8     7.09 to 12.8     9.39 to 12.8
10.3125 Gb/s inside the reach (%)     19.74            31.21            8.96
===================================== ================ ================ ================

The ring reaches past 1.6 GHz at every corner, but the logic's timing closes at 1.6 GHz, so every m
is capped at 8 x 1.6 GHz / m. The slowest ring of the rate table, 1244.16 MHz (9.95328 and
2.48832 Gb/s), lies above the slow end at every corner (the ``dco`` bench in the clean-clone CI
run on commit b98f024, schematic). The ring is slower at ss, where the fast end sits at 85 C.

Transistor lanes at other rates
-------------------------------
Two lanes run on transistors at tt outside CI (``make lane-rates``), with the loop's logic in
the co-simulation at the rate table's tracking gains (Kp 3, Ki 24/256, no gear). At 10.3125 Gb/s
(m = 1) the logic trains on the model at that rate (band 8, fine 267) and the lane compares
1016 bits. At 6.4 Gb/s (m = 2) the lane keeps the 12.8 Gb/s training's ring and codes and takes
the bits from D<0>, D<2>, D<4> and D<6>, with ``lw_rate``'s vote from the data word, and compares
508 bits. Both carried PRBS7 without error through the bench channel:

======================================== ============== ==============
Lane at tt (transistors, RTL loop)       10.3125 Gb/s   6.4 Gb/s, m = 2
======================================== ============== ==============
PRBS7 errors / bits                      0 / 1016       0 / 508
eye at the sampler inputs (mVppd x UI)   706 x 0.828    765 x 0.922
model's eye (mVppd x UI)                 731 x 0.875    763 x 0.938
model's error, height and width (%)      3.5, 5.7       0.3, 1.7
lane supply energy (pJ/bit); power (mW)  0.476; 4.91    0.776; 4.97
loop latency, median (ns)                3.95           3.82
======================================== ============== ==============

The runs are ``make lane_rate_r10g3125`` on commit b98f024 and ``make lane_rate_r6g4`` on commit
4c23101 (the README lists every figure). At 6.4 Gb/s the lane draws the same power as at 12.8
Gb/s over half the bits, so its energy a bit doubles.

Loss carried
------------
The lane at 12.8 Gb/s at tt carried PRBS7 without error on the bench line lengthened to 18 and
20 dB at 6.4 GHz (``make lane-loss`` on commit 4c23101, transistors). The model's ladder of the
lengthened line fits the line within 0.2 dB to 20 GHz. On each line the logic trained on the
model of that line, the loop was released at the eye's centre with the acquisition gear and
settled at its own lock point before comparison. The lock point is the bang-bang detector's
balance of early and late crossings. On these three lines it held the centre samplers 0.035 to
0.044 UI ahead of the eye's centre (``lock_offset_ui``, negative where early), a margin that the
eye widths below leave several times over.

========================================== ================ ================ ================
Bench line at 6.4 GHz, tt (transistors)    14 dB            18 dB            20 dB
========================================== ================ ================ ================
CTLE code (training on the model)          12               12               12
PRBS7 errors / bits                        0 / 1016         0 / 1016         0 / 1016
eye at the sampler inputs (mVppd x UI)     725 x 0.875      590 x 0.750      433 x 0.656
model's eye (mVppd x UI); error (%)        756 x 0.875      650 x 0.813      501 x 0.719
                                           4.3, 0.0         10.2, 8.3        15.8, 9.5
lock point against the eye's centre (UI)   -0.037           -0.035           -0.044
========================================== ================ ================ ================

The loss carried is therefore at least 20 dB at 6.4 GHz at tt, on the runs above; no run was
made at more loss or at ss and ff on a lengthened line. The 14 dB column is the clean-clone CI
run's on commit b98f024.

Plots
-----

.. image:: plots/channel_loss.png
   :alt: SDD21 of the bench channel against frequency

The bench channel's SDD21, the scikit-rf line and its ladder netlist in ngspice, 14.0 dB at
6.4 GHz (model and ladder netlist, ``make plots`` on commit e07247a).

.. image:: plots/lane_eye_ss.png
   :alt: eye diagram at the sampler inputs at ss

The eye at the sampler inputs at ss over the 1016 compared bits, 758 mVppd by 0.875 UI
(schematic, the CI run).

.. image:: plots/lane_eye_20db.png
   :alt: eye diagram at the sampler inputs on the bench line at 20 dB

The eye at the sampler inputs at tt on the bench line lengthened to 20 dB at 6.4 GHz, over the
1016 compared bits, 433 mVppd by 0.656 UI (schematic, ``make lane_loss_20`` on commit 4c23101).

.. image:: plots/lane_phase_20db.png
   :alt: recovered clock phase after release on the bench line at 20 dB

The recovered clock's phase from release on at 20 dB: the acquisition gear's 32 updates, then
tracking from the update at which comparison starts (schematic, the same run).

.. image:: plots/bathtub_tt.png
   :alt: statistical bathtub at tt

The statistical bathtub at tt at the trained code, 1.12 ps rms jitter and 1 mV rms noise
(model estimate, the CI run).

.. image:: plots/jtol_tt.png
   :alt: jitter tolerance against frequency at tt

Sinusoidal jitter tolerance at tt with 1.12 ps rms random jitter at the edge samplers and no
supply noise (model estimate, the CI run). The tolerance is the largest amplitude whose phase
error after acquisition stays within 0.156 UI (the model's limit at tt):

=========== ====== ====== ===== ===== ===== ===== ===== ===== =====
f (MHz)     0.2    0.5    1     2     5     10    20    50    100
UIpp        48.000 19.250 9.812 3.938 0.922 0.391 0.217 0.172 0.293
=========== ====== ====== ===== ===== ===== ===== ===== ===== =====

The tolerance is least at 50 MHz.

.. image:: plots/training_trace_tt.png
   :alt: band, fine code, CTLE code and errors during training at tt

Band, fine code, CTLE code and the data samplers' errors against time in the firmware's training
at tt and 0 ppm (model, the CI run's ``make fw-test``, RTL on the model).
The band settles at 19 within 2 us. After fcal the first offset trim runs with the host's
transmitter idle, the loop is released, the search's twelve codes follow about 1.74 us apart,
and the data errors stop when the search leaves the reset code 16 (capacitor code 0, which
fails). The short burst of errors near 42.5 us is the second trim, at the searched code, while
the transmitter is idle.

.. image:: plots/flow_layout.png
   :alt: routed layout of the logic

The logic's routed layout, metal 2 to 7 over the cell rows (extracted, ``flow`` bench in the CI
run).

Limitations
-----------

Lewvane is signed off at 12.8 Gb/s. The release run (``signoff run signoff/lewvane.toml
--release`` on commit fc1fa8c, a clean clone, 8 cores, 3,567 s) ended SIGNOFF PASS: every spec
item met at every corner that it judges and all six planted faults caught. The earlier release
runs ended SIGNOFF FAIL (commit be1ab8a: the phase spacing at ff, before the ring cell was scaled,
and a stale fault patch) or were stopped (commit 4f52484). The project's own open items, none of
them a limit of the specification:

- **Offset trim and the host.** The trim needs the host's transmitter at electrical idle for
  each of its two runs in training (``idle`` callback). A host that keeps driving its line makes
  the trim fail (``trim_at_limit``) or, with data, trim to the wrong code, because the input
  short leaves 70-79 % of a driven line's swing at the pads.
- **Lane simulation cost.** The lane aims at 1.5 CPU s a simulated bit. The CI run missed it at
  ff (1.25, 1.13 and 1.53 at tt, ss and ff), as did the release run (1.56). It has been met at
  every corner in thirteen of nineteen clean-clone runs, because the figure moves by about 30 %
  with what runs beside the lane.
- **Front end with crossed passives.** The sign-off tool cannot vary the passives of the
  ``ctle`` and ``frontend_ac`` benches, whose resistors sit inside the cells. Slow transistors
  with fast passives, and fast transistors with slow passives, therefore have no sign-off run of
  the front end. The ``ctle`` deck run by hand meets both boost rows there (-0.97 to 23.75 dB at
  ss with passives at 0.85, -2.47 to 36.05 dB at ff with 1.15).
- **Flow CPU.** The logic's flow took 1,137 CPU s on two threads in the CI run, under CI's
  budget of 20 CPU minutes, and 1,207 in the release run, over it (The flow's CPU time:
  attempts). Its fault is judged on the flow to clock-tree synthesis, so the fault stage took
  422 s in the CI run (638 s when the fault reran the whole flow).
- **CI's CPU.** The CI run took 19,623 + 190 CPU s and 53 minutes of wall on 8 cores, its ff
  lane bench 45 minutes, against the revised CI budget of 14,000 CPU s, 30 minutes and 25 minutes
  for the ff lane (Lewvane architecture, section 5); spread over two cores it would take about
  2.8 hours (an estimate from the CPU). The settled phase runs of the dco and wires
  benches and the three lane transients hold most of it (CI's CPU time: attempts).

The figures are pre-layout. Doubled wire loads stand in for the analog layout, the kit has no
mismatch models (the benches draw threshold offsets of 10 mV over the square root of the fin
count), and the devices are silent in transient. 1016 compared bits bound no error rate, and
the bathtub and the jitter tolerance are model estimates. The logic's power is given at TT only.

How the figures were made
-------------------------

``signoff run signoff/lewvane.toml`` runs every bench at tt, ss and ff, holds each figure to its
limit and runs the planted faults. Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list. ``make test`` runs the firmware's tests, the
project's tests and then the sign-off run, and ``bash .ci/run`` does so in a clean clone. In the
CI run the sign-off met all 31 of its spec items and caught all six faults at every corner that
each judges, and ended SIGNOFF PASS.

The lane bench trains the logic on the model built from the corner's schematic block runs, then
runs the whole schematic lane (about 1,870 devices, BSIM-CMG through OSDI in ngspice 45) with the
loop filter's RTL in co-simulation, and compares the recovered bits with those sent. The model
bench computes the eye, the budgets, the bathtub and the jitter tolerance from the same block
runs. The flow bench takes the logic through the kit's stock OpenROAD flow and times the routed,
extracted result at its slow and fast corners.
