Logic registers
===============

``lw_regs`` holds eighteen 16-bit registers on refclk (100 MHz), the register clock of
``lw_digital``, at the 5-bit address ``reg_addr``. A write takes effect on the refclk edge where
``reg_we`` is high; a read is combinational from ``reg_addr``, and addresses 18 to 31 read 0.
Every register takes its reset value while the reset is asserted and on the second refclk edge
after its release.

Register map
------------

======= ============ ====== ================================================== ===========
Address Name         Access Fields                                             Reset
======= ============ ====== ================================================== ===========
0       CTRL         W/R    0 fcal start (pulse), 1 loop run, 2 CTLE search     0x0000
                            start (pulse), 3 PRBS window start (pulse), 4
                            offset trim start (pulse); reads bit 1, and the
                            trim's busy (4), done (5) and error (6)
1       GAIN_P       R/W    [7:0] Kp, [15:8] Kp in acquisition, fine LSB a      0x0802
                            vote
2       GAIN_I       R/W    [7:0] Ki, [15:8] Ki in acquisition, 1/256 LSB a     0x4010
                            vote
3       GEAR         R/W    [7:0] updates in acquisition after release,         0x0020
                            [14:8] offset trim code, two's complement,
                            -63..63; loaded by the offset trim
4       CODES        R/W    [4:0] CTLE code {res[1:0], cap[2:0]}, [12:8] band;  0x1010
                            loaded by fcal and by the CTLE search
5       FINE_START   R/W    [8:0] fine code the loop's integrator starts from;  0x0100
                            loaded by fcal
6       FCAL_WINDOW  R/W    [7:0] band count window, [15:8] fine count window,  0xA020
                            refclk cycles
7       FCAL_TIMEOUT R/W    fcal time-out in slots of the longer count window   0x0040
                            plus 16 refclk cycles
8       RELOCK       R/W    wait after each CTLE code change, refclk cycles     0x0064
9       STATUS       R      see below                                           0x0000
10      FINE_READ    R      [8:0] fine code at the DCO                          0x0100
11      INTEG_READ   R      the loop's integrator, 9.7 fixed point (its bits    0x0000
                            16:1)
12      ERRORS       R      PRBS7 errors of the last window, in the order that  0x0000
                            fits better (saturates)
13      CTLE_PASS    R      [7:0] capacitor codes that passed, [11:8] resistor  0x0000
                            codes that passed
14      FCAL_COUNT   R      ck0 cycles of fcal's last count window              0x0000
15      ID           R      0x4C57                                              0x4C57
16      RATE         R/W    [1:0] log2 m, the data samplers a bit (see Line     0x0000
                            rates)
17      FCAL_RATIO   R/W    fcal's target in ck0 cycles a refclk cycle, 5.11    0x8000
                            fixed point (0x8000 is 16.0, 1.6 GHz)
======= ============ ====== ================================================== ===========

The loop reads GAIN_P, GAIN_I, GEAR and FINE_START on ck0 without a synchroniser, so they are
written only while CTRL bit 1 is low and the loop is held. fcal loads FINE_START while
the loop is held, for the same reason. RATE and FCAL_RATIO are also written with the loop held,
before fcal runs.

fcal and the CTLE search load their results into CODES and FINE_START with a one-cycle pulse,
and the offset trim its code into GEAR[14:8].

Offset trim
-----------

``lw_offset_dac`` sinks up to 63 steps of current (one fin of the bias mirror a step, about
1.4 mV at the sampler bus) from one output of the buffer, and ``lw_in_short`` shorts the CTLE's
inputs. ``lw_digital`` drives them from ``lw_trim``: ``trim_p[5:0]`` raises the bus's
differential by the code's magnitude, ``trim_n[5:0]`` lowers it, and ``in_short`` closes the
switch. While the trim is idle the pins carry GEAR[14:8].

A pulse on CTRL bit 4 closes the short and starts from the code in GEAR[14:8]. Each step counts
the ones of the kept bits (see Line rates) over 128 words of 16, after 8 words for the bus to
settle, against eight a word. That is 2,048 samples a step at every rate, the eight data
samplers' decisions of 256 ck0 cycles at m = 1. A positive sum steps the code down by one and a negative sum up by one,
until the sum's sign differs from the first step's or is zero; that code is loaded into GEAR and
CTRL bit 5 is set. When the code would pass -63 or 63, the trim stops there with CTRL bit 6.
The data samplers' vote sets the bus where half of them decide one, so the trim takes out the
median of their own offsets with the front end's. At m > 1 only the data samplers that take
bit centres vote, and at m = 8 that is D<0> alone. A step takes about 0.2 us at 12.8 Gb/s, so a
trim from code 0 across the whole range takes about 13 us there. At m > 1 a step lasts m times
as many ck0 cycles.

The vote needs an input with no differential signal, so the trim runs with the host's
transmitter at electrical idle. With a transmitter that sends data, the short leaves about
three quarters of the line's swing at the pads (``frontend_offset`` bench, 2 x 50 ohm source),
and the data samplers' vote follows the data rather than the offset. A line parked at one level
drives the code to the end of its range (CTRL bit 6).

FINE_READ and INTEG_READ are copies of the loop's registers on ck0, refreshed every few refclk
cycles through a toggle handshake; FINE_READ reads 0x0100 a few cycles after the ck0 domains'
release. The integrator has 17 bits (9 integer, 8 fraction), and INTEG_READ drops its last
fraction bit, so INTEG_READ / 128 is the integrator in fine LSB to within 1/128 LSB.

STATUS
------

===== ===================================================================
Bit   Meaning
===== ===================================================================
0     fcal busy
1     fcal done
2     fcal error (no band reaches the target, the time-out ran out, or a dead ring)
3     fcal time-out
4     CTLE search busy
5     CTLE search done
6     CTLE search error (no capacitor code passes)
7     loop run (CTRL bit 1)
8     PRBS window busy
9     PRBS window done
11:10 re-bandings of the last fcal run
12    the loop is in its acquisition gear
13    the last PRBS window had fewer transitions than its least count
14    fcal found no ck0 edge in its first watch window and kicked the ring
      again
15    dead ring: no ck0 edge in the watch window after the second kick
      either (set with bits 1 and 2)
===== ===================================================================

Clocks and resets
-----------------

ck0 (1.6 GHz at 12.8 Gb/s) runs the loop and the PRBS checker. Their 800 MHz half runs on ck0 with the
divider flop ``ck2`` or the strobe of ``lw_demux`` as its enable rather than on a divided clock,
so one reset serves ck0 and ck0/2. Each 16-bit data word stays for two ck0 cycles, so the PRBS
checker has a full 625 ps to take it. The loop does not wait for the registered word, because
its vote reads the detector's live word (see Loop). refclk (100 MHz) runs fcal, the CTLE search,
the registers and the start-up sequence.

Every flop takes an asynchronous reset, asserted at once and released through a two-flop reset
synchroniser on its own clock. The refclk domain's reset follows the power-on reset ``rst``.
The ck0 domains' reset follows ``ck_rst``, a refclk flop of the start-up sequence
(``lw_startup``), and is released on the second ck0 edge after ``ck_rst`` falls. Their flops
are therefore reset even while the ring stands still. A ring that never runs keeps its ck0
domains in reset.

The start-up sequence begins when the refclk domain leaves reset. Its output ``kick`` forces the
ring's cell 0 apart and stops the ring while it is high, so ck0 is dead during the kick. The
kick is a pulse early in the sequence and never lasts to its end. The ck0 domains are released
three refclk cycles after the kick ends, time for the ring to start (20 ns at most) and for
their synchroniser. ``ready`` then tells fcal that the ck0 domains run.

============================================ ==========================
Event                                        refclk edge after the
                                             refclk domain's release
============================================ ==========================
``kick`` rises                               1
``kick`` falls (high for 4 cycles)           5
``ck_rst`` falls                             8
ck0 domains released                         8, plus 2 ck0 edges
``ready`` rises                              10
============================================ ==========================

The refclk domain itself leaves reset on the second refclk edge after ``rst`` falls. fcal can
rerun the sequence (see Frequency calibration), which asserts ``ck_rst`` again at once and
repeats the table from edge 0.

Single levels cross between the domains through two-flop synchronisers. The gains, the loop's
start code and fcal's code are held still while the loop is held or between fcal's counts. The
fine code's read-back goes through a toggle handshake whose held words stand still while refclk
copies them.

Loop
----

``lw_vote`` takes the sign of count(UP) - count(DN) over the sixteen bit pairs of a word. The
loop filter makes one update for each vote, with v = +1 for vote_up, -1 for vote_dn and 0
otherwise, and n the number of updates since release from reset:

.. code-block:: text

   kp_now = (n < gear_len) ? kp_acq : kp
   fine   = sat_0_511(floor(integ) + kp_now * v)
   ki_now = (n < gear_len) ? ki_acq : ki
   integ  = sat_0_511.996(integ + ki_now / 256 * v)

The integrator has 9 integer and 8 fraction bits. While CTRL bit 1 is low the loop is held at
FINE_START (the integrator at FINE_START.0), and its reset puts it at mid fine (256.0). fine uses the integrator before this
update's step. UP (clock late) raises fine, which raises the DCO frequency. Both fine and integ
saturate and never wrap. The integral gain in acquisition is larger than in tracking so that
the loop pulls in a frequency error of several fine LSB.

fcal runs once, so after training the integrator alone follows the ring's drift with the die's
temperature. At tt the ring runs 4.0 % faster at 85 C than at 0 C at a fixed code, about 95 fine
LSB, and the 9-bit range leaves room for it on either side of the trained code. In the
``logic`` bench the ring's frequency follows 1 + c (T - T_train) while T ramps over the whole
0..85 C range in 50 us after lock, far faster than a die can heat. Trained at 0 C the integrator
moved from 280.9 to 186.0, trained at 85 C from 280.9 to 384.1, each time within 1 LSB of the
ring's code, with no PRBS7 error in 71 windows and no bit wrong (RTL on the provisional 9-bit
copy of the model's typical export, ``signoff sim signoff/lewvane.toml logic`` of 2026-12-21).

Every flop of the loop is on ck0, with one update every other cycle. The vote registers the
older word's count as a thermometer when ``lw_demux`` takes that word and meets it with the live
word's count, and the loop filter registers fine on the same edge that loads the pair into
``d16``. The older word of a pair
therefore reaches fine 2 ck0 cycles after the edge on which ``lw_tdet`` registered it, and the
newer one 1 cycle. With the 3 cycles of the samplers, retimer and detector, a sampled DCO period
reaches fine within 5 ck0 cycles (3.1 ns, 2.5 updates), inside the loop's latency budget of 3
updates (``logic`` bench on the model's export at tt, RTL). The path from ``lw_tdet``'s outputs
through the vote to fine has one ck0 cycle less ``lw_tdet``'s clock-to-output delay, about
500 ps. To keep it short, the vote counts with sorting networks of AND and OR gates rather than
adders, and the loop filter registers the results of an UP and a DN step on the cycle between
updates, so that the vote only selects one of them or the hold.

Frequency calibration
---------------------

fcal first watches for a running ring, then counts ck0 cycles over windows of refclk cycles.

A ck0 counter cannot see a dead ring, because it cannot clear or answer without ck0. fcal
instead watches a flop on ck0 that toggles every 32 ck0 cycles, held by the ck0 domains' reset
and taken into refclk through two flops. The division keeps refclk, a whole fraction of ck0,
from sampling the toggle at the same phase every cycle. Once the start-up sequence is ready,
fcal waits up to 16 refclk cycles for an edge of the toggle (a running ring gives one in 2 or
3). Without one it reruns the start-up sequence (a second kick and a new reset of the ck0
domains), sets STATUS bit 14 and watches again. A second window without an edge ends fcal with
STATUS bits 1, 2 and 15 set and the codes left as they were, 0.46 us after the start (RTL, the
run of the temperature figures above).

fcal counts ck0 cycles over a window of refclk cycles. Its counter runs on ck0 and is gated by
a refclk level held for exactly the window and synchronised into ck0. The counter's echo of the
gate returns through two flops, and the count is read only after the echo has fallen, when it
stands still. After each code change the DCO is given 4 refclk cycles to settle.

The band is found first, at mid fine. Frequency rises with the band code as it does with the
fine code, so a binary search over 0 to 31 finds the highest band whose count stays below the
target. One more count of the band above it keeps the nearer of the two, or the band above on a
tie. When every band counted reaches the target, band 0 is counted and, if it stays below,
compared with band 1 in the same way. A binary search then finds the highest fine code whose
count stays below the target, in 9 steps from mid fine (256). The target is FCAL_RATIO times the
window in refclk cycles, and the count is compared with it at full precision, its 11 fraction
bits included. The band and fine windows thus aim at the same frequency, FCAL_RATIO / 2048 x
100 MHz. A fine code below 26 means the
band is too fast and moves the search one band down, and a code above 485 moves it one band up,
never back to the band just left. Where no band is left and the code sits at an end of the range, or the time-out runs out,
the error is raised.

The time-out counts slots of the longer of the two windows plus 16 refclk cycles, so a slot
outlasts any one count and the time-out follows the windows. With the reset windows (32 and 160
cycles) a slot is 176 refclk cycles, and the reset value of 64 slots ends fcal 112.64 us after
its start, with STATUS bits 1, 2 and 3 (``logic`` bench, a ring that stops during a count). Otherwise load
pulses for one cycle with the result, and done rises (and busy falls) on the following cycle,
so the codes at the pins never step back to the old register values.

CTLE search
-----------

The search scores each code with one error window of the PRBS checker, taken after RELOCK
refclk cycles for the loop to settle. A code passes on a window with no error and with at
least the least count of transitions (see PRBS checker). The best code of each sweep
is the centre of the widest run of passing codes. An even run gives its lower centre, and of
two equal runs the lower one is kept. load pulses for one cycle with the result, and done rises
(and busy falls) on the following cycle. With no passing capacitor code the error is raised and
the code in use at the start is kept. A line that carries no data (a transmitter held idle, a
stuck data path, or an offset that drives every data sampler to one level) fails every code in
this way.

The window request is a level towards the ck0 side. Its completion returns through two flops,
and the error count and the transition flag are read only while the completion is high, when
they stand still.

PRBS checker
------------

The checker is self-synchronising for PRBS7 on the 16-bit data words, bit 0 being the oldest.
Each received bit is predicted from the seven received before it in two ways: by
x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7], and by the same sequence sent backwards, x^7 + x + 1,
b[n] = b[n-1] xor b[n-7]. The checker therefore needs no seed, locks after seven bits and takes
PRBS7 in either order. Each order has its own error count, and a window reports the smaller
one. One wrong bit counts up to three times, once for itself and once for each of the two
predictions it feeds.

An all-zero history predicts a zero, so the predictors alone would pass a line held at 0. A word
with no transition among its sixteen bits (0x0000 or 0xFFFF) therefore counts all sixteen bits
as errors in both orders. No PRBS7 word is constant, because the longest run of PRBS7 is seven
bits and every 16 consecutive bits of it hold at least three transitions. A line held at either
level thus reads every bit of a window as wrong, 8192 errors, as the predictors already count a
line held at 1.

The checker also counts the window's transitions, one for each bit that differs from the bit
before it, across word boundaries too. A window with fewer than 2048 transitions (one in four
bits) fails its code in the CTLE search, and STATUS bit 13 is set when it ends. PRBS7 holds 64
transitions in its 127 bits, about 4128 in a window, twice the least count.

A window runs a four-phase handshake with the refclk side. The request rises, the counts clear
and run over the next 512 words, then done rises and the counts hold still until the request
falls, and done falls with it.

Training sequence
-----------------

Training is sequenced through the registers. The training firmware (``fw/lw_train.cpp``) runs
these steps after the power-on reset and, at a rate other than 12.8 Gb/s, after writing the
rate's RATE, FCAL_RATIO, FCAL_WINDOW and gains with the loop held (see Line rates), and then a lock check of one PRBS window (CTRL bits 1 and
3, STATUS bit 9, ERRORS 0). Before steps 2 and 4 it runs the offset trim with the loop held and
the host's transmitter at electrical idle, so the trim is taken at the CTLE code in use.

1. Write CTRL bit 0 and wait for STATUS bit 1. fcal sets the band and fine code for the
   frequency of FCAL_RATIO against refclk and loads them into CODES and FINE_START; with STATUS bit 2 set the codes
   are left as they were, and STATUS bit 15 marks a ring that did not run after two kicks.
2. Write CTRL bit 1. The loop starts from FINE_START with the acquisition gains for GEAR
   updates, then tracks.
3. Write CTRL bits 1 and 2 and wait for STATUS bit 5. The CTLE search tries capacitor codes 0
   to 7 at resistor code 2, then resistor codes 0 to 3 at the best capacitor code, each over
   one window of 8192 bits after RELOCK refclk cycles, and loads the centre of the widest run
   of passing codes into CODES. When no capacitor code passes (for example on a line that
   carries no PRBS7), STATUS bit 6 is set and CODES keeps its code.
4. Write CTRL 0, FINE_START with the loop's fine code (FINE_READ), and CTRL bit 4 with the
   transmitter idle, and wait for CTRL bit 5. Then write CTRL bit 1 and wait RELOCK refclk
   cycles. The offset trim is taken again at the code the search chose, because the front
   end's offset at the sampler bus changes with the CTLE code.

The count windows set fcal's resolution: a window of N refclk cycles counts 16 N ck0 cycles at
1.6 GHz, so the band window of 32 cycles resolves 0.2 % and the fine window of 160 cycles
0.04 % (about one fine LSB). The 9-bit fine code keeps the LSB of the 8-bit one, so the fine
window stays at 160 cycles and the search takes one more step. At other rates the fine window
of the rate table holds at least 2,560 counts, the same 0.04 %. A count takes its window plus
about 10 refclk cycles (settling, the gate's and the echo's synchronisers, the decision), so
fcal takes about 6 x 42 + 9 x 170 = 1782 refclk cycles with the reset windows, without
re-banding. The nominal training of the ``logic`` bench took 17.88 us from the start pulse to
done (RTL on the model's typical export, the same run).

Line rates
----------

The line rate is R = 8 f / m, with f the ring's frequency and m the number of data samplers a
bit (1, 2, 4 or 8). RATE holds log2 m and FCAL_RATIO the ring's frequency against refclk, f /
100 MHz in 5.11 fixed point. At m = 1 the logic is the eighth-rate detector described above, at
any ring frequency that the bands reach. At m > 1 a bit spans m data samplers, so its centre
falls on D<0>, D<m>, and so on, and its boundaries on the data samplers halfway between. The
edge samplers and the UP and DN words of ``lw_tdet`` are then not used.

=== ==== ===================== ======================= ======================= ==============
m   RATE Kept bits a ck0 word  Centre samplers         Boundary samplers       Ring at 1.6 GHz
=== ==== ===================== ======================= ======================= ==============
1   0    8                     D<0> to D<7>            E<0> to E<7>            12.8 Gb/s
2   1    4                     D<0>, D<2>, D<4>, D<6>  D<1>, D<3>, D<5>, D<7>  6.4 Gb/s
4   2    2                     D<0>, D<4>              D<2>, D<6>              3.2 Gb/s
8   3    1                     D<0>                    D<4>                    1.6 Gb/s
=== ==== ===================== ======================= ======================= ==============

``lw_rate`` packs the kept bits into 16-bit words, the oldest bit in bit 0, with a strobe for the
cycle after each word is complete (every 2m ck0 cycles). The PRBS checker, the CTLE search and
the offset trim take these words in place of the demux's, so their windows and the checker's
least count of transitions are counted in kept bits at every rate: 8192 bits a PRBS window, 2048
samples a trim step. At m = 1 it pairs the live words exactly as the demux does.

At m > 1 the loop's vote is derived from the data words. For each centre, UP is set when the
centre before it differs from the boundary between them (the clock is late), and DN when that
boundary differs from the centre. Each word's count (UP less DN) is registered, the vote over a
pair of words is registered where ``ck2`` is low, and the loop filter takes it on the next edge
through a strobe branch of its own. The vote is therefore taken one ck0 cycle later than at m = 1,
and the path from ``up`` and ``dn`` through ``lw_vote`` into fine is the same at every rate. The
extra cycle costs less at m > 1, where the UI is 2 to 8 times longer.

The training firmware holds a table of the host rates (``kRates`` in ``fw/lw_train.cpp``).
For each one it writes RATE, FCAL_RATIO, the fine count window and the loop's gains with the loop
held. FCAL_RATIO is round(f / 100 MHz x 2048), and the fine window is the least number of refclk
cycles that holds 2,560 ck0 counts, for a resolution of 400 ppm. The band window stays at 32
cycles.

============= ==== ========= ========== =========== ==============
Rate (Gb/s)   m    f (GHz)   FCAL_RATIO Fine window Host standard
============= ==== ========= ========== =========== ==============
9.95328       1    1.24416   25480      206         OC-192
10.3125       1    1.2890625 26400      199         10GBASE-R
10.709        1    1.338625  27415      192         OTU2
11.09         1    1.38625   28390      185         OTU2e
12.8          1    1.6       32768      160
5.15625       2    1.2890625 26400      199
6.144         2    1.536     31457      167         CPRI
6.25          2    1.5625    32000      164
2.48832       4    1.24416   25480      206         OC-48
2.5           4    1.25      25600      205
3.125         4    1.5625    32000      164         XAUI
1.25          8    1.25      25600      205         1000BASE-X
============= ==== ========= ========== =========== ==============

At the longest fine window, 206 cycles, a slot of FCAL_TIMEOUT lasts 222 refclk cycles, and the
reset value of 64 slots 142.08 us.

The ``logic`` bench trains at one rate of each m, and at 10.3125 Gb/s, with the data at 0 and
+-100 ppm, through the firmware's steps and the rate table's gains. Every training passed
the checks of the 12.8 Gb/s cases: fcal's band and fine code for the rate's frequency, the CTLE
search, both trims, a lock check with no PRBS7 error, error-free bits after lock, the integrator
within 1 LSB of the data rate's code and no slip. The training time runs from the reset to the
end of the second trim. fcal's error is that of the ring at the codes that fcal loaded, against
the rate's frequency. It does not depend on the data rate's offset.

============= ==== ============= ============= ============= ===========
Rate (Gb/s)   m    Training at   Training at   Training at   fcal error
                   -100 ppm (us) 0 ppm (us)    +100 ppm (us) (ppm)
============= ==== ============= ============= ============= ===========
10.3125       1    54.70         52.74         52.74         -165
6.25          2    61.03         58.09         58.09         -163
3.125         4    83.19         79.35         79.35         -163
1.25          8    157.81        154.17        154.16        -45
============= ==== ============= ============= ============= ===========

RTL on the model's typical export, the ``logic`` bench in the clean-clone CI run on commit
e07247a. The CTLE search's twelve windows and the trims' steps are counted in kept bits, so at
1.25 Gb/s they take about eight times as long as at 10.3125 Gb/s, and the training takes
longer than the 150 us that the specification sets at 12.8 Gb/s. fcal's fine code is the highest
whose count stays below the target. With about 2,560 counts a window and a fine LSB of about
430 ppm, the ring can then sit up to about two LSB below the rate's frequency, and the loop's
integrator takes up the rest.

A rate is changed with the loop held. The firmware's training at a rate starts from the
power-on reset, writes the rate's registers and then runs fcal, the offset trim and the CTLE
search again, as at 12.8 Gb/s. A rate that is not in the table is refused before any register is
written (only CTRL, to hold a running loop). When fcal finds no band for the rate's frequency,
the training ends with the loop held and the codes left at their reset values.

A data sampler that takes bit centres and is stuck at one level makes every kept bit of its
position follow the sampler rather than the line. At m = 2 and 4 the PRBS windows then count
errors with their transitions, every CTLE code fails and the search ends with STATUS bit 6. At
m = 8 D<0> is the only sampler kept. Its vote in the offset trim never changes sign, so the trim
ends at the range's end with CTRL bit 6, and a PRBS window reads every bit wrong and short of
transitions, as on an idle line. In each case the training stops with the loop held.
