Setup slack of the routed logic: attempts
=========================================

Row ``flow_setup_slack`` (locked): the ``flow`` bench's ``setup_slack_ps``, the worst setup slack
of ``lw_digital`` after the kit's stock OpenROAD flow, timed in one OpenROAD session at the slow
corner (the kit's SS Liberty, 0.63 V and 100 C) and one at the fast corner (FF), each on the
final database with the flow's extracted parasitics, propagated clocks and a 5 % derate early and
late on cells and nets, at least 0 ps. ck0 is 625 ps, and every path of the ck0 domain,
including the 800 MHz pair that ``lw_demux`` marks with an enable, is timed at that period.
Every figure is from the RTL through the flow (extracted layout of the logic, kit Liberty).

Two groups of one-cycle paths miss at SS. The first is the loop's vote: the sixteen UP and DN
bits of a pair are counted, the counts compared, and the result selects the loop filter's next
integrator and fine code, all between two ck0 edges. The second is the PRBS7 checker's count
stage, which counts a word's sixteen error bits and adds them to a saturating 16-bit total in
the same cycle. At FF both have more than 200 ps to spare.

1. The flow as ORFS sets it up for the platform, synthesis mapping every adder and comparator
   to the kit's full- and half-adder cells (``ADDER_MAP_FILE``). The integrator's 17-bit add and
   the gear's 8-bit compare become ripple chains of about 30 cells:
   ``setup_slack_ps`` -521.79 (SS; -589.8 ps in the flow's own session after global routing),
   18.13 ps at FF, 4,853 cells, 647.8 um2. ``flow`` bench run on a copy of commit ebbd666 with
   the line ``export ADDER_MAP_FILE =`` taken out of ``flow/config.mk``.
2. No kit adder map (``export ADDER_MAP_FILE =``): abc maps the adders and comparators with the
   rest of the logic, for delay. ``setup_slack_ps`` -521.79 to -104.32 (SS), 232.30 ps at FF;
   5,502 cells, 729.8 um2. The misses left: ``u_lf.fine`` and ``u_lf.integ`` (26 endpoints,
   worst -104.3 ps) and the checker's ``errors_fwd``, ``errors_rev`` and ``transitions`` (34
   endpoints, worst -51.8 ps). This is the flow as built (``make flow`` on commit ebbd666; the
   flow took 722 s of wall and 1,287 CPU s on two threads).
3. The vote's older half counted a cycle early, on a copy of the RTL: ``lw_demux`` registers
   count(UP) - count(DN) of the older eight bits as it registers them, and ``lw_vote`` adds the
   newer eight bits' difference to it. The vote is the same on every update.
   ``setup_slack_ps`` -104.32 to -62.86 (SS); the loop filter's worst endpoint -104.3 to -34.3
   ps, the checker's -51.8 to -62.9 ps; 5,105 cells, 681.0 um2 (``flow`` bench run on a copy of
   commit 2252e89 with the change, Verilator's lint clean). Not taken into the design:
   the change is to the logic's own RTL and moves the lane's co-simulated loop.
4. The kit's super-low-threshold cells allowed beside the low-threshold ones
   (``ASAP7_USE_VT = LVT SLVT``), so that the flow's repair swaps cells on slow paths:
   ``setup_slack_ps`` -104.32 to +2.36 (SS), hold 17.74 ps (FF), with 670 of the 5,405 cells
   super-low-threshold (``flow`` bench run on a copy of commit fab490a with the change). Not
   taken into the design: the IP is specified on the kit's
   low-threshold devices.

5. Attempt 3 with the checker's word counts registered before they are added (one more stage
   in ``lw_prbs7chk``; the window and its counts move by one ck0 cycle), on a copy of the RTL:
   ``setup_slack_ps`` -62.86 to -9.28 (SS), 286.78 ps at FF, hold 17.73 ps (FF); the checker
   meets, and the loop filter's ``integ`` and ``fine`` miss by at most 9.3 ps on the path from
   the update count through the gear's compare and the gain select into the integrator's add;
   4,844 cells, 665.3 um2, 5.25 mW at TT (``flow`` bench run on a copy of commit 2252e89 with
   both changes, Verilator's lint clean). Not taken into the design, as attempt 3.

6. Attempt 5 with the gear registered, on a copy of the RTL: ``lw_loopfilter`` keeps ``acq`` in
   a flop, loaded with the compare of the next update count against ``gear_len`` (static while
   the loop runs), so the compare leaves the integrator's path and the gain select sees a
   register. ``setup_slack_ps`` -9.28 to +18.21 (SS), 305.68 ps at FF; ``hold_slack_ps`` 18.96
   (FF), 37.95 ps (SS); 0 routing violations; 4,844 cells, 670.7 um2, 5.17 mW at TT; the flow
   took 555 s of wall and 966 CPU s (``flow`` bench run on a copy of commit 2252e89 with the
   three changes, Verilator's lint clean). All three flow rows are met on low-threshold cells.
   On the same copy the ``logic`` bench's log is identical to that of the design (0 failed
   checks of 144, lock 41.8 us) and the ``reset`` test passes (0 unknown of 36 output bits).

7. Attempt 6 taken into the design, with ``lw_demux`` keeping only the older word's count
   difference (``diff_a``) and no longer the older UP and DN words: ``setup_slack_ps`` +1.76 ps
   (SS), the worst path now from the registered gear through the gain select into the
   integrator's add; 4,899 cells, 669.6 um2, 5.08 mW at TT (``make flow`` on commit 37476bd).
   ``lw_cosim`` and the vote's Icarus bench take the new ports; the ``logic`` bench's log is
   identical to that of the design before the change and the ``reset`` test passes.

8. Attempt 7 with the gains also registered beside the gear, a step ahead of the update that uses
   them (``kp_now`` and ``ki_now`` in flops, loaded on the hold and on each update from the next
   gear), so the integrator's add starts from registers. ``lw_cosim`` resets them to its own
   gear. ``setup_slack_ps`` +1.76 to +23.50 ps (SS), 305.52 ps at FF; ``hold_slack_ps`` 18.08 ps
   (FF), 37.70 ps (SS); 0 routing violations; 4,895 cells, 671.8 um2, 5.27 mW at TT; the flow
   took 687 s of wall and 1,213 CPU s on two threads (``make flow`` on commit 98a2366).
   The ``logic`` bench's log is identical to that of the design before attempt 6 and the
   ``reset`` test passes (0 unknown of 36 output bits).

Attempt 8 is the design: the row is met on low-threshold cells with the RTL changes of attempts
3, 5, 6 and 8, which keep every update's vote, gain and code on the same ck0 edge as before.

9. With the line rates' logic in (``lw_rate``, the oversampled vote's branch in the loop filter),
   the routed logic read -17.81 ps at SS in the clean-clone CI run on commit 135c722, the worst
   path from ``up`` through the vote into the integrator. ``lw_vote`` then counted with sorting
   networks and registered the older word's count as a thermometer, the loop filter registered
   its integrator's low byte with its carry and the gear's compare a cycle ahead, and the flow
   repaired setup to a 30 ps margin: ``setup_slack_ps`` +35.22 ps (SS), 307.43 ps at FF;
   ``hold_slack_ps`` 15.86 ps (FF), 34.85 ps (SS); 0 routing violations; 6,591 cells, 4.80 mW
   at TT; the flow took 693 s of wall and 1,242 CPU s (``signoff sim signoff/lewvane.toml flow``
   on the working copy of this change). The ``logic`` bench's figures are those of the CI run.

Since the line rates, attempt 9 is the design.
