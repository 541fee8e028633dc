Acquisition on transistors
==========================

When the loop is released from reset (CTRL bit 1), its integrator starts from FINE_START, the
fine code that fcal has loaded, and the loop runs the acquisition gains for GEAR updates and the
tracking gains after them (Logic registers). The lane bench in CI starts from a trained, settled
loop instead. The chip's acquisition is therefore run separately on the transistor lane, at tt
and ss, outside CI:

.. code-block:: text

   make -j2 acquire          # or make acquire_tt and make acquire_ss as two processes

Each corner is one run of ``LEWVANE_LANE_START=acquire signoff sim signoff/lewvane.toml lane
--corner CORNER --out build/acquire/CORNER``. ``signoff sim`` passes the variable on to the lane
bench, which reads it. No row of the specification is judged on these runs.

Setup
-----

The run is the lane bench with a different start. The training at the corner, the whole
transistor deck with the loop filter's RTL in ``d_cosim``, the bit comparison and the eye,
energy and latency figures are those of the CI lane. Three things differ:

* The integrator starts from fcal's fine code (the training's ``fine_start``), not from the
  training's locked code.
* The loop runs the registers' reset gains, listed below, with the acquisition gear on.
* The run of the deck to 9 ns (7.5 ns since commit bd35d11) finds the driver start that puts
  the data samplers' decisions at the bits' centres, as in the CI lane, and the driver then
  starts half a UI later. At release the data samplers therefore decide at the bits' edges,
  where the bang-bang detector has no preference.

======== ======= =========================================== ====================================
Register Reset   Gain in acquisition                         Gain in tracking
======== ======= =========================================== ====================================
GAIN_P   0x0802  Kp 8 LSB                                    Kp 2 LSB
GAIN_I   0x4010  Ki 64/256 LSB                               Ki 16/256 LSB
GEAR     0x0020  the first 32 updates after release          from update 32 on
======== ======= =========================================== ====================================

The phase is measured from the ck0 edges against the bench's nominal period and referred to the
bits' centres at release. Comparison starts at the first update after release from which the
phase has settled. An update has settled when, over the 127 words that follow it, the phase lies
within ±0.1 UI of its own least-squares line (its drift), about the whole tracking swing of the
logic's harness at Kp 2. The updates 0 to 40 are candidates (the gear's 32 updates and 8
more). The deck's length is fixed before it runs at 140.4 ns (6 ns to release, 42 updates and
131 words), and the run fails when no candidate has settled. The 1016 bits of the 127 words are
compared with the pattern sent.

Results
-------

Both runs are of commit 1bf303e, made with ``make acquire_tt`` and ``make acquire_ss`` side by
side in copies of the project, with their run folders ``build/acquire/tt/spec/lane/tt`` and
``build/acquire/ss/spec/lane/ss``. That commit judged settling with a band of ±0.2 UI, which
passed updates inside the gear (6 at tt, 5 at ss, with 0.36 and 0.30 UIpp of swing over the
compared words). The figures below were measured again from the runs' raw files by the lane's
measurement of commit bbafdd9, with the band of ±0.1 UI stated above. Every figure is schematic
(transistors in ngspice 45, the loop filter's RTL in ``d_cosim``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Starting phase error (UI); fcal's fine code, training's locked code (LSB)
     - 0.5; 144, 146
     - 0.5; 130, 132
   * - Update at which the phase settled; phase at that update against the bits' centres (UI)
     - 34; +0.065
     - 28; +0.091
   * - Bit errors / bits compared
     - 0 / 1016
     - 0 / 1016
   * - Phase over the compared words, pk-pk with drift removed; drift (UI)
     - 0.134; +0.007
     - 0.122; -0.042
   * - The harness's tracking swing at the same gains (UIpp, model)
     - 0.112
     - 0.099
   * - Fine code over the compared words (mean, LSB)
     - 141.8
     - 133.7
   * - Loop latency, first sample to fine code, median / greatest (ns)
     - 3.20 / 3.21
     - 3.22 / 3.23
   * - Inner eye at the sampler inputs over the compared bits (mVppd x UI); eye about 0 V at the
       data samplers' phase (mVppd)
     - 731 x 0.875; 699
     - 765 x 0.875; 723
   * - CPU: training; alignment run and deck, 1912 simulated bits (s)
     - 829; 2976
     - 812; 2643

From half a UI the loop brings the phase to a bit's centre within about 10 updates at Kp 8. At
tt it moved half a UI earlier (from -0.5 to -1.0 UI against the centres at release), at ss half a
UI later (from -0.5 to 0 UI), and it overshot by about 0.2 UI (tt) and 0.13 UI (ss). The gear's
proportional steps then keep a swing of about 0.3 UIpp until the gear ends at update 32. At tt the
phase settles two updates after the gear ends. At ss it settles four updates before, on the way
down from the gear's last overshoot (+0.09 UI at that update), which stays within the band about
the compared words' drift line. No bit of either run was wrong. The gear's integral gain
brought the fine code from fcal's code (144 at tt, 130 at ss) to a mean of 141.8 and 133.7 over
the compared words, 4.2 LSB below and 1.7 LSB above the training's locked code.

``doc/plots/acquisition_phase_tt.png`` and ``doc/plots/acquisition_phase_ss.png`` show the ck0
phase from release on against its level at the end of each run, with the update at which
comparison starts (transistors, the two runs above).

Tracking start at tt
--------------------

The CI lane's run of commit 1bf303e at tt (``signoff sim signoff/lewvane.toml lane --corner tt``,
run folder ``build/signoff/lewvane.sim.lane/spec/lane/tt``) released the loop in phase from the
training's locked code, 146, at the tracking gains. The transistor ring runs at the data rate
near fine code 141.5, about 4.5 LSB lower, which Kp 2 cannot hold. The first update had no vote
and the other 69 all voted down. The phase walked to -0.29 UI by update 35 and came back to 0 UI
at the end of the run, while the fine code fell from 144 to 139. The run stopped in its latency measurement, because a vote sequence
with one value does not fix the loop's lag. Measured from its raw file with the band of
±0.2 UI, it showed 0 errors in 1016 bits, 0.226 UIpp of swing and +0.026 UI of drift over the
compared words, and a mean fine code of 141.7. With the band of ±0.1 UI the lane fails on
settling instead (the least excursion from update 0 to 4 is 0.131 UI). The tracking start needs
an integrator within about 1 LSB of the ring. That training timed the ring before it had settled
(Design failures, Clock path); the training that replaced it locks at 143 at tt.

A design run of the lane bench at tt with the same training's codes but the integrator starting
at 142 (``benches/lane.py --codes``, commit 8b24c4c, with the header and netlist of the run
above) settled at update 0. Its phase at that update was -0.013 UI against the bits' centres,
and over the 1016 compared bits it made no error, with 0.094 UIpp of swing (the harness's 0.112)
and -0.009 UI of drift, a mean fine code of 141.6 and a loop latency of 3.20 ns (transistors,
measured again with the band of ±0.1 UI to the same figures). The deck and its alignment run took
2065 CPU s for 1336 simulated bits.

A design run of the lane bench at tt with that training (``signoff sim signoff/lewvane.toml lane
--corner tt`` on the merge of the new training with commit 8b24c4c, band of ±0.2 UI) released
from 143 and settled at update 0, with the phase at -0.030 UI against the bits' centres. Over the
1016 compared bits it made no error, with 0.079 UIpp of swing (the harness's 0.135 on that
training's export) and +0.009 UI of drift, a mean fine code of 141.7 and a loop latency of
3.20 ns (transistors). The swing lies inside the band of ±0.1 UI.
