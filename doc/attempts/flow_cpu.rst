The flow's CPU time: attempts
=============================

Row of the project's own: ``own:flow_cpu``, the CPU time of the ``flow`` bench's run of the kit's
stock OpenROAD flow (``flow_cpu_s``, two threads), against the 20 CPU minutes that the CI budget
gives the bench (Lewvane architecture, section 5). The fault ``flow_hold`` reruns the whole flow,
so the fault stage's wall time follows the flow's wall time, against its 10 minutes. The flow was
not to be eased: the core utilisation, the SDC, the corners, the derate, the repair settings and
margins and the detailed route stay as they were. Every figure is from the RTL through the flow
(extracted layout of the logic, kit Liberty). Runs were made one or two at a time on the 8-core
machine beside other work, so CPU figures move by 10 to 20 % with the load. The flow is
deterministic: a repeat of global and detailed routing from attempt 1's clock-tree database took
the same router iterations with the same violation counts (907 CPU s of detailed routing against
905 s).

Where the CPU goes
------------------

CPU seconds (user and system) of each step, from the ``Elapsed time`` lines of the flow's logs.
Pin access and the router's iterations are the router's own ``cpu time`` lines, which leave out
system time. Attempts 2 to 4 reran the flow from placement (attempt 2) or the floorplan (attempts
3 and 4), so their earlier steps are attempt 1's.

===================================  ======  ======  ======  ======  ======
Step                                     1       2       3       4       5
===================================  ======  ======  ======  ======  ======
synthesis (1_*)                        13.5    13.5    13.5    13.5    13.4
floorplan (2_*)                        22.6    22.6    20.4    20.7    17.4
placement (3_*)                        52.0    59.2    52.7    51.7    36.5
clock tree (4_1)                       26.2    24.7    23.2    23.5    14.8
global route (5_1)                     89.0    87.0    88.2    36.4    26.5
global route, pin access                 65      63      66      11      11
detailed route (5_2)                  986.0   776.9   746.1   692.3   666.3
detailed route, pin access               67      66      67      11      11
detailed route, iterations 0 to 2       662     659     611     649     624
detailed route, later iterations        241      36      51      16      15
fill cells, density fill, GDS           9.1     9.4    10.8    10.2     9.7
final report and extraction (6)        18.7    22.2    22.3    20.7    10.4
sum of the steps                     1217.0  1015.6   977.1   869.0   795.0
===================================  ======  ======  ======  ======  ======

Detailed routing is about 80 % of the flow. Its first three iterations
cost about 610 to 660 CPU s whatever the placement. After them, a few violations can stay and
call the router's stubborn-tile pass, which alone took 203 CPU s in attempt 1. Each of the two
pin-access runs (one in global routing, one at the start of detailed routing) took about 65 CPU
s. Beside the 4,895 logic cells of attempt 1, the flow places 648 ``TIEHIx1`` cells, one for the
``SETN`` pin of each of the 648 flops (``DFFASRHQNx1``, the kit's only flop with an asynchronous
reset), each with a net of its own to route. The
whole bench (the flow, the bench's own timing, power and cell sessions and the layout image)
counted 18 CPU s more than the flow.

Attempts
--------

1. The flow as it was, on commit 340beeb: ``signoff sim signoff/lewvane.toml flow --out
   /tmp/flowcpu/base``. ``flow_cpu_s`` 1,235, ``flow_wall_s`` 696; the whole bench 1,253 CPU s
   and 709 s of wall. Detailed routing ended with 0 violations after a stubborn-tile pass
   (iterations: 1,324, 102, 66, 5, 5 and 0 violations). ``setup_slack_ps`` 23.50 (SS),
   ``hold_slack_ps`` 18.08 (FF), 4,895 cells, 671.77 um2, 5.27 mW at TT.

2. ``PLACE_DENSITY`` 0.50 in place of 0.60, so that global placement spreads the cells more
   evenly over the same core. ORFS's make on a copy of commit 340beeb's ``rtl`` and ``flow``
   folders, rerun from global placement on attempt 1's floorplan (``make -f
   $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=... NUM_CORES=2 PLACE_DENSITY=0.50``), then
   the bench's own timing, power and cell sessions on its results: 1,016 CPU s for the steps,
   0 violations (1,058, 118, 55 and 0), setup 20.59
   ps, hold 17.45 ps, 4,930 cells, 675.17 um2, 5.34 mW. Not taken: the first three iterations
   cost the same as in attempt 1, and the saving is only the stubborn-tile pass, which this
   placement happened not to need.

3. Global routing's capacity on M2 and M3 reduced by half instead of a quarter
   (``set_global_routing_layer_adjustment M2-M3 0.5`` in a copy of the platform's
   ``fastroute.tcl``, M4 to M7 and the clock's layers as the platform sets them), so that more
   of the wiring leaves the two crowded layers. The same make on the same copy, rerun from the
   floorplan with ``FASTROUTE_TCL`` set to the copy: 977 CPU s for the steps, 0 violations
   (1,198, 56, 36, 4, 4 and 0, with a shorter stubborn-tile pass of 38 s), setup 21.09 ps, hold
   17.73 ps, 4,895 cells, 671.76 um2, 5.26 mW. Not taken: pin access is unchanged, the router
   still needed its stubborn-tile pass, and the flow would need a global-routing script of its
   own beside the platform's.

4. One site of padding on each side of every cell in global and detailed placement
   (``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` 1), with the
   core's size unchanged. With no two cells abutting, pin access has far fewer combinations of
   neighbouring pins to resolve. The same make on the same copy, rerun from the floorplan: pin
   access 11 CPU s in place of 65 in each of global and detailed routing, 869 CPU s for the
   steps, 0 violations without a stubborn-tile pass (1,301, 95, 32 and 0), setup 22.52 ps, hold
   18.40 ps, 4,938 cells, 675.30 um2, 5.32 mW.

5. Attempt 4 with the flow's metric reports (``SKIP_REPORT_METRICS``) and IR-drop analysis
   (``PWR_NETS_VOLTAGES`` and ``GND_NETS_VOLTAGES`` empty) left out, as the bench reads only the
   final database, its parasitics, the GDS and the router's log. This is the flow as built
   (commit 7715db3): ``signoff sim signoff/lewvane.toml flow`` on a copy of the commit.
   ``flow_cpu_s`` 812, ``flow_wall_s`` 468; the whole bench 830 CPU s and 482 s of wall. The
   router took the same iterations as in attempt 4. ``route_violations`` 0, ``setup_slack_ps``
   22.52 (SS; 297.38 ps at FF), ``hold_slack_ps`` 18.40 (FF; 36.80 ps at SS), 4,938 cells,
   675.30 um2, 5.32 mW at TT. With ``tests/faults/flow_hold_repair.patch`` applied to another
   copy of the commit, run beside it: ``hold_slack_ps`` -10.63 ps (FF; -1.94 ps at SS), so
   ``flow_hold_slack`` fails and the fault is caught, ``flow_cpu_s`` 806, ``flow_wall_s`` 464.

6. Attempt 5's flow on the logic with the offset-trim register and its state machine
   (``lw_trim``), the RTL of commit 99684ea, with ``lw_trim.sv`` added to the flow's file list,
   in a copy (``signoff sim signoff/lewvane.toml flow``). The flow ran to
   the end, with 1,285, 127, 34, 5, 5 and 0 violations and a stubborn-tile pass of 154 CPU s:
   1,010 CPU s for the steps, and 1,037 CPU s and 593 s of wall for the whole bench. The bench
   then stopped at its SS session, as 8 paths of ``lw_trim`` between ck0 and refclk have no
   bound in the SDC, so this run has no slack figures. The fault's copy of the same logic took
   891 CPU s for the steps (a stubborn-tile pass of 84 s). Two trials with make from this run's
   floorplan, side by side: ``PLACE_DENSITY`` 0.50 with the padding gave the same router
   iterations with the same violation counts as 0.60 (1,099 CPU s), and global routing's M2
   and M3 capacity halved as in attempt 3 gave 1,168, 100, 44 and 0 violations without a
   stubborn-tile pass (885 CPU s).

Attempt 5 is the flow: 812 CPU s on the committed logic against the budget's 1,200, with the
three flow rows met. The stubborn-tile pass costs 84 to 203 CPU s and comes with some placements
and not with others, so the flow with the offset-trim logic read 1,010 CPU s. The next candidate
is attempt 3's global-routing capacity on top of the padding, which lowered the first
iteration's violations in both of its runs and avoided the pass in one of the two. It needs a
global-routing script of the flow's own in place of the platform's.
