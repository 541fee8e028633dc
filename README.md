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
| PRBS7 bit errors over 1016 bits, typical | not yet measured to the end of a run (CI decides) | errors | tt | transistors | bench `lane` (`signoff run`) |
| the first 128 compared bits of a dev lane (partial raw file, lane.py's own measurement) | 0 errors; eye 287 mVppd x 0.92 UI; mean differential 0.65 mV; phase 0.020 UIpp from the votes; comparison from update 32 (49.4 ns); 0.30 pJ/bit; model eye 297 mV x 0.94 UI (3.5 % and 1.7 % off) | | tt | transistors (model for the model eye) | dev run of `benches/lane.py --codes` (CI's tt training codes), read at 58 ns of 128 |
| first closed lane (dev run, 41 ns of 128) | slipped one bit every 96: its DCO ran at 1584.5 MHz where training had found 1600.3 MHz; training's DCO deck now carries the lane's wire loads (1584.2 MHz) | | tt | transistors | `benches/lane.py` through `signoff sim`, stopped at 41 ns |
| lane supply energy, 20-37 ns of that run | 0.30 (3.84 mW) | pJ/bit | tt | transistors | same dev run (not over compared bits) |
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
| first-cut training (before the wire-load fix) | CTLE code 26, band 13, fine 153 | | tt | transistors (block runs) + model | `python3 -m lewvane.firstcut`, design run |
| model pattern eye, code 26 | 297 x 0.938 | mVppd x UI | tt | model | first-cut training |
| lane CPU time | 3.6 (64-bit timing lane, 2 ps steps, start-up included); about 35-40 s a simulated ns after start-up | CPU s a simulated bit | tt | transistors | `lane.py --timing-bits 64`, and the dev run |

Channel loss: `doc/plots/channel_loss.png` (model and ladder netlist). The lane bench writes the
eye at the sampler inputs and the loop's phase from its votes into its run folder
(`lane_eye.png`, `lane_phase.png`); `make plots` copies the newest typical ones to `doc/plots/`.


## Setting up and running

The project needs, on the machine: ngspice 45 (with OSDI and d_cosim), Verilator 5, Icarus 13,
the ASAP7 kit under `$PDK_ROOT/asap7`, and `signoff`, the project's sign-off command. Python
packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by `.ci/run`.

Two commands, from the project root:

    make lane        # the whole transistor lane at the typical corner (about 30 CPU minutes)
    bash .ci/run     # installs the Python packages and runs `make test`: the tests, then signoff

`make test` runs `pytest` on `tests/`, then `signoff run signoff/lewvane.toml` (every bench at
the tt, ss and ff corners) and prints `signoff/pending`, the list of every unmet row and every
part not built yet. The last line of `signoff run` is its verdict: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed stands on the pending list.

## CPU time

The lane is one transistor transient of about 128 ns (1640 bits: 6 ns before release, 32 loop
updates of acquisition, 127 compared words), with about 1700 transistors. Measured here: the
BSIM-CMG model through OSDI costs about 10 us a device a Newton iteration, and the lane costs
about 35 CPU s a simulated ns at 2 ps maximum steps, 3.6 CPU s a bit with its start-up (64-bit
timing lane). The first-cut training before it (32 CTLE codes in one AC run, about 16 DCO runs)
takes about 9 minutes. The lane bench therefore has `minutes = 110`, not the plan's 60, and CI
takes as long as the typical lane: well over its 30-minute aim. CI wall time: not yet measured to
the end; a clean-clone run here reached 24.6 of 128 simulated ns of its typical lane 28 minutes
after it started (training included), which puts it at about 95-105 minutes.
