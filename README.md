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
   -> lw_retime (TSPC flops, one DCO period a word)          band caps, headers fed by lw_fine_dac)
   -> lw_tdet (pass-gate XOR + TSPC flops): d[7:0], up[7:0], dn[7:0] at 1.6 GHz on ck0
   -> logic (rtl/, lw_digital): lw_demux 1:2 -> lw_vote -> lw_loopfilter (PI) -> fine[7:0]
      lw_fcal (band and fine against refclk), lw_ctle_search, lw_prbs7chk, lw_regs
 lw_bias: IREF 50 uA -> vbn (all tails and DAC cells), VCM
```

The lane level is `spice/lw_rx.sp`; the conventions that join the blocks are in
`doc/interfaces.rst`, the logic's registers in `doc/registers.rst`; the reviews of the plan and of
the first lane are in `doc/design_review.rst`, design failures met in `doc/failures.rst`, and the
recorded attempts at unmet figures in `doc/attempts/`.

## Results

"Transistors" means the schematic netlists of the lane's blocks in ngspice 45 with junction
areas and estimated wire loads (pre-layout, predictive ASAP7 models); "model" means the project's
Python link model; "RTL" the logic in Verilator or Icarus. Nothing here is extracted from a
layout. A short transient proves no low error rate: the bit counts are printed beside the errors.
Unless a row says otherwise, the run is the clean-clone `.ci/run` of 2026-12-20 (commit 11ba80e,
`signoff run signoff/lewvane.toml`), called "the CI run" below.

Lane figures come from `signoff sim` runs of the lane bench as committed, at the codes that the CI
run's training found at each corner (`benches/lane.py --codes`, `build/signoff/lane_rel30`,
2026-12-20); the ff run had not reached its end when this was written (0 errors in its first
632 compared bits, to 109 ns; eye 223 mVppd x 0.92 UI over them).

| lane figure | tt | ss | ff | from |
|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 1016 | 0 / 1016 | not run to its end / not run to its end | transistors |
| inner eye at the sampler inputs over the compared bits (mVppd x UI) | 738 x 0.812 | 738 x 0.797 | not run to its end x not run to its end | transistors |
| model's pattern eye, same code and bits (mVppd x UI); error (%) | 773 x 0.906; 4.8, 11.5 | 792 x 0.906; 7.3, 13.7 | not run to its end x not run to its end; not run to its end, not run to its end | model against transistors |
| lane supply energy over the compared bits (pJ/bit) | 0.345 | 0.310 | not run to its end | transistors |
| mean differential at the sampler inputs (mV) | 3.11 | 3.30 | not run to its end | transistors |
| recovered clock phase over the compared words, pk-pk with drift removed; drift (UI) | 0.169; +0.080 | 0.537; -0.021 | not run to its end; not run to its end | transistors (RTL loop) |
| loop latency, first sample to fine code, median / greatest (ns) | 4.45 / 4.46 | 4.47 / 4.49 | not run to its end / not run to its end | transistors (RTL loop) |
| training's fine code; the lane's settled fine code (LSB) | 102; 99.9 | 127; 125.2 | not run to its end; not run to its end | model (training) and transistors |
| CTLE code, DCO band (training) | 5, 19 | 4, 24 | 27, 15 | transistor block runs + model |
| samplers' regeneration time constant; largest step (ps) | 2.65; 3.71 | 4.77; 4.00 | 2.16; 3.02 | transistors |
| lane CPU (s); CPU s a simulated bit | 3843; 2.15 | 3401; 1.91 | not run to its end; not run to its end |  |

| block figure | tt | ss | ff | from | run |
|---|---|---|---|---|---|
| CTLE boost at 6.4 GHz over DC, codes 0..31 (dB) | | -1.99 to 29.1 (0 C), -1.86 to 27.7 (85 C) | | transistors | CI run, `ctle` |
| sampler resolve, 20 mV, worst over input common mode (ps) | | 38.9 (0 C), 41.4 (85 C) | | transistors | CI run, `sampler` |
| sampler offset sigma, 64 seeds (mV) | | 3.06 | | transistors, seeded | CI run, `sampler_mc` |
| front-end offset sigma at the sampler bus, code 26 / code 0, 32 seeds (mV) | 11.8 / 22.4 | 9.1 / 16.5 | | transistors, seeded | `signoff sim ... frontend_offset` (design runs) |
| DCO band and 1.6 GHz fine code, fine spare (%) | 19, 102, 39.8 | 24, 127, 49.7 | 15, 108, 42.4 | transistors | CI run, `dco` (at ff the bench stops in its phase runs) |
| DCO fine LSB (MHz), largest band step (%) | 0.64-0.68, 2.38 | 0.50-0.55, 2.63 | | transistors | CI run, `dco` |
| DCO supply pushing (% of f a mV) | 0.034 | 0.066 | | transistors | CI run, `dco` |
| DCO phase error, worst of 8 seeds (ps) | 6.68 | 5.98 | | transistors, seeded | CI run, `dco` |
| retimer and detector: wrong bits / checked, hold and setup margin (ps) | 0 / 360, 29.9, 121.7 | 0 / 360, 43.3, 92.2 | 0 / 744, 21.0, 147.0 | transistors, seeded at ff | CI run, `tdet` |
| logic bench: failed checks / cases; lock time (us) | 0 / 11; 40.1 at 0 and +-100 ppm | | | RTL on the model's typical export | CI run, `logic` |
| reset test: unknown / checked output bits | 0 / 34 | | | RTL, Icarus | CI run, `reset` |
| sinusoidal jitter tolerance at 2 MHz, stated 1.12 ps rms random jitter (UIpp) | 3.47 | 3.47 | | model estimate | `model/lewvane/jtol.py` on the first lane's figures (design run) |

Plots: `doc/plots/channel_loss.png` (model and ladder netlist); `doc/plots/lane_eye_tt.png`, the
eye at the sampler inputs over the compared bits, and `doc/plots/lane_phase_tt.png`, the
recovered clock's phase against the data from release on (transistors, the typical lane run at
the CI run's codes above). The lane bench writes both into its run folder; `make plots` copies
the newest typical ones to `doc/plots/`.

## Setting up and running

The project needs, on the machine: ngspice 45 (with OSDI and d_cosim), Verilator 5, Icarus 13,
g++, the ASAP7 kit under `$PDK_ROOT/asap7`, and `signoff`, the project's sign-off command. Python
packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by `.ci/run`.

Two commands, from the project root:

    make lane        # the whole transistor lane at the typical corner (about an hour)
    bash .ci/run     # installs what the project uses and runs `make test`: the tests, then signoff

`make test` runs `pytest` on `tests/`, then `signoff run signoff/lewvane.toml` (every bench at
the tt, ss and ff corners) and prints `signoff/pending`, the list of every unmet row and every
part not built yet. The last line of `signoff run` is its verdict: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed stands on the pending list.

## CPU time

The lane is one transistor transient of 130.4 ns (6 ns before the loop's release, 32 loop
updates of acquisition, 127 compared words and a little more) with about 1,800 transistors
(BSIM-CMG through OSDI), after a first-cut training of block runs (the front end's AC run and DC
sweep beside 10-11 rounds of two DCO transients) and a one-sampler run that sets the largest
step. Device evaluation is most of the cost, at about 4.4 Newton iterations a time point. The
largest step is 1.4 times the samplers' fastest regeneration time constant at the corner (3.7 ps
at tt, 4 ps at ss, 3.0 ps at ff): longer trapezoidal steps made the time step collapse ("The lane
at the fast corner: attempts"). The lane's CPU a simulated bit is in the results above; it
misses the 1.5 CPU s a bit aimed at ("The lane's CPU time: attempts").

CI runs the three corners' lanes at once beside the block benches, and takes as long as its
slowest lane. The clean-clone run of commit 11ba80e with an empty HOME took 4083 s (68 minutes)
on 8 cores, with design runs on the machine for part of it, and ended SIGNOFF FAIL: the typical
lane slipped through its comparison (191 errors in 1016 bits), the fast lane found no operating
point, and the dco bench stopped at ff in its phase runs. The lane bench has changed since
(operating-point fallbacks, the loop released at 30 ns and its acquisition Ki, Design failures);
those changes were checked by the lane runs in the table above, not by a second clean-clone run.
On a 2-core machine the three lanes would not finish inside CI's 120 minutes.
