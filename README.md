# Lewvane

Lewvane is receive-side clock and data recovery IP for the host-facing electrical side of an
optical module: it recovers 12.8 Gb/s NRZ from a board trace and connector, on ASAP7
low-threshold FinFETs at 0.7 V. Its defining technique is an eighth-rate bang-bang phase
detector: sixteen StrongARM samplers with SR latches on sixteen phases of a 1.6 GHz ring DCO,
eight on data centres and eight on edges, whose transition detector emits UP and DN to a
second-order digital loop filter. Three source-degenerated CTLE stages and a gain buffer sit ahead
of the samplers. This is a pre-layout design on predictive models: every analog block is a
hand-written transistor schematic with estimated wire loads; the logic is SystemVerilog.

## Block diagram

```
 bench driver 800 mVppd, 2 x 50 ohm, 20 ps edges, PRBS7
   -> AC coupling 100 nF -> channel (RLGC, 14 dB at 6.4 GHz, 150 fF TX pad)     model/lewvane/channel.py
   -> lw_pad_term (150 fF, 2 x 50 ohm to VCM)                                   spice/lw_pad_term.sp
   -> lw_ctle: 3 x lw_ctle_stage, code {r1 r0 c2 c1 c0}                         spice/lw_ctle*.sp
   -> lw_buf -> 16 x lw_sampler (StrongARM + SR latch)   <- 16 x lw_ck2cmos <- lw_dco (8-cell ring,
   -> lw_retime (TSPC flops, one DCO period a word)                               band caps, lw_fine_dac)
   -> lw_tdet (pass-gate XNOR + TSPC flops): d[7:0], up[7:0], dn[7:0] at 1.6 GHz on ck0
   -> logic (rtl/): lw_demux 1:2 -> lw_vote -> lw_loopfilter (PI) -> fine[7:0] -> lw_fine_dac
 lw_bias: IREF 50 uA -> vbn (all tails and DAC cells), VCM
```

The lane level is `spice/lw_rx.sp`; the conventions that join the blocks are in
`doc/interfaces.rst`; the plan's review is in `doc/design_review.rst`, design failures met in
`doc/failures.rst`.

## Results

Figures of the first-cut lane. "Transistors" means the schematic netlists of the lane's blocks
in ngspice 45 with estimated wire loads (pre-layout, predictive ASAP7 models); "model" means the
project's Python link model. Nothing here is extracted from a layout. A short transient proves
no low error rate: the bit counts are printed beside the errors.

| figure | value | unit | corner | from | run |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared after 32 loop updates | 0 / 1016 (tt), 0 / 1016 (ss); ff: none (the transient stops at 14.6 ns, see Design failures) | errors / bits | tt, ss, ff | transistors | clean-clone `.ci/run` of 2026-12-20 (`signoff run`, bench `lane`, 2.5 ps steps) |
| inner eye at the sampler inputs over the compared bits | 285.4 x 0.922 (tt), 414.2 x 0.906 (ss) | mVppd x UI | tt, ss | transistors | same run |
| model pattern eye for the same code and bits | 296.7 x 0.938 (tt, 3.9 % and 1.7 % off), 457.6 x 0.906 (ss, 10.5 % and 0 % off) | mVppd x UI | tt, ss | model against transistors | same run |
| lane supply energy over the compared bits | 0.299 (tt), 0.260 (ss) | pJ/bit | tt, ss | transistors | same run |
| mean differential at the sampler inputs over the compared bits (design review R8) | 1.74 (tt), 2.10 (ss) | mV | tt, ss | transistors | same run |
| loop phase from the votes over the compared bits, peak to peak (R2) | 0.134 (tt), 0.185 (ss) | UI | tt, ss | transistors (RTL loop) | same run |
| first-cut training codes (CTLE, band, fine) | 26, 12, 101 (tt); 26, 1, 170 (ss); 14, 27, 102 (ff) | | tt, ss, ff | transistors (block runs) + model | same run |
| lane CPU time | 4898 (tt), 4864 (ss): 2.9 CPU s a simulated bit | CPU s | tt, ss | transistors | same run |
| CI wall time | 5604 (93 minutes; the machine also carried design runs for part of it) | s | | | same run |
| the same lane at 3 ps steps | 0 errors in 1016 bits, eye 407.5 mVppd x 0.906 UI, model 12.3 % and 0 % off, 0.261 pJ/bit; tt and ff stopped at 11.1 ns and 26 ps | | ss | transistors | `signoff sim signoff/lewvane.toml lane --corner tt,ss,ff` of 2026-12-20 |
| first closed lane (dev run, 41 ns of 128) | slipped one bit every 96: its DCO ran at 1584.5 MHz where training had found 1600.3 MHz; training's DCO deck now carries the lane's wire loads (1584.2 MHz) | | tt | transistors | `benches/lane.py` through `signoff sim`, stopped at 41 ns |
| eye at the sampler inputs, bring-up lane with an ideal 16-phase clock stand-in, CTLE code 20, 50 bits | 684 x 0.906 | mVppd x UI | tt | transistors (clock stand-in) | bring-up run, not a sign-off bench |
| CTLE boost at 6.4 GHz, codes 0..31 | -0.90 to 26.4 | dB | ss 85 C | transistors | `benches/ctle.sp`, design run (not in sign-off yet) |
| CTLE boost, codes 0..31 | -1.00 to 27.8 | dB | ss 0 C | transistors | `benches/ctle.sp`, design run |
| sampler resolve, 20 mV | 25.5 (85 C), 23.7 (0 C) | ps | ss | transistors | `benches/sampler.sp`, design run (not in sign-off yet) |
| sampler offset sigma | 3.3 (hand estimate from single-device sensitivities, not a mismatch run) | mV | ss 85 C | estimate | sampler design notes |
| DCO at band 13, fine 150, lane loads | 1599.4 (without the lane's wire loads) | MHz | tt | transistors | `benches/dco.sp`, design run |
| DCO at band 13, fine 153, with the lane's wire loads | 1584.2 | MHz | tt | transistors | first-cut training deck (`model/lewvane/blocks.py`) |
| DCO band span, fine 128 | 2497 (band 0) to 970 (band 31) | MHz | tt | transistors | `benches/dco_freq.sp`, design runs |
| DCO phase spacing error (no mismatch) | 0.046 | ps | tt | transistors | `benches/dco.sp`, design run |
| retimer + detector walk | 0 wrong of 168 | bits | tt, ss, ff | transistors | `tdet` bench (`signoff run`) |

Plots: `doc/plots/channel_loss.png` (model and ladder netlist); `doc/plots/lane_eye_tt.png`, the
eye at the sampler inputs over the 1016 compared bits, and `doc/plots/lane_phase_tt.png`, the
loop's phase from its votes since release (transistors, the typical lane of the clean-clone run
above). The lane bench writes both into its run folder; `make plots` copies the newest typical
ones to `doc/plots/`.


## Setting up and running

The project needs, on the machine: ngspice 45 (with OSDI and d_cosim), Verilator 5, Icarus 13,
the ASAP7 kit under `$PDK_ROOT/asap7`, and `signoff`, the project's sign-off command. Python
packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by `.ci/run`.

Two commands, from the project root:

    make lane        # the whole transistor lane at the typical corner (about 90 minutes)
    bash .ci/run     # installs the Python packages and runs `make test`: the tests, then signoff

`make test` runs `pytest` on `tests/`, then `signoff run signoff/lewvane.toml` (every bench at
the tt, ss and ff corners) and prints `signoff/pending`, the list of every unmet row and every
part not built yet. The last line of `signoff run` is its verdict: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed stands on the pending list.

## CPU time

The lane is one transistor transient of 130.4 ns (6 ns before release, 32 loop updates of
acquisition, 127 compared words and a little more), with about 1,700 transistors (BSIM-CMG
through OSDI). Measured here (ngspice's own accounting, 8 ns timing decks at tt): 85 % of the CPU
goes into device evaluation, about 4.4 Newton iterations a time point at any step or tolerance,
about 13 us a transistor an iteration. With a 2.5 ps largest step (3 ps and more collapse the
step at tt and ff; 2.5 ps at ff at 14.6 ns: Design failures) the lane costs about 37-43 CPU s a
simulated ns (tt to ff) when three corners run at once: 2.9 CPU s a simulated bit at tt and ss,
against the plan's 1. The
first-cut training before it (one AC run for 32 CTLE codes beside 10-11 rounds of two DCO
transients) takes 9-10 minutes. The lane bench has `minutes = 110`, not the plan's 60.

CI runs the three corners' lanes at once (up to nine ngspice runs during training, three after
it, beside the short tdet bench) and takes as long as its slowest lane: 93 minutes (5604 s) in
the clean-clone run above, whose ff lane stopped at 14.6 ns; a second clean-clone run with the
pending list as committed took 95 minutes (5716 s) and ended SIGNOFF OPEN with the same figures. That is far over the 30-minute aim,
and it assumes 8 cores: on a 2-core machine the three lanes would not finish inside CI's 120
minutes.
