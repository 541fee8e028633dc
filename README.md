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
   -> lw_retime (kit DFFs, one DCO period a word)                                 band caps, lw_fine_dac)
   -> lw_tdet (kit XOR/DFF): d[7:0], up[7:0], dn[7:0] at 1.6 GHz on ck0
   -> logic (rtl/): lw_demux 1:2 -> lw_vote -> lw_loopfilter (PI) -> fine[7:0] -> lw_fine_dac
 lw_bias: IREF 50 uA -> vbn (all tails and DAC cells), VCM
```

The lane level is `spice/lw_rx.sp`; the conventions that join the blocks are in
`doc/interfaces.rst`; the plan's review is in `doc/design_review.rst`, design failures met in
`doc/failures.rst`.

## Results

RESULTS-TABLE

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
